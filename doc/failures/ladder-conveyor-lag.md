# Core ran 10% slow and its steps were compressed

The first R1 ladder was graded for ideal conveyors, 8 MHz at code 32 with 0.78% steps. With the
transistor conveyors the core ran at 7.19 MHz at code 32 and 9.00 MHz at code 0 (an
uncommitted bench of osc_core with a bench loss element, tt, schematic), so the steps averaged 0.70% and code
32 missed the main_tt window.

Cause: the X followers' phase lag adds growth that the loss must cancel, and the extra loss lowers the
frequency. The lag grows with frequency, so it compresses the steps too.

Fix: tools/gen_r1_ladder.py grades the ladder for ideal conveyors at 8.0/0.90 MHz with 0.88% steps. On
the same bench code 32 then ran at 7.94 MHz. The lasting fix is more X bandwidth, and the model must
carry the lag.
