# Integrator's bias cell still starting after pre

The loss gate dipped by up to 120 mV in the first 0.2 us after pre and came back over 0.3 us, and the
envelope reached 280 mV at code 0 (macro_diag copy at code 0 with the OTA nodes saved, tools/ngrun, tt,
schematic core).

Cause: the OTA's beta multiplier ran at 0.2 uA and took about 1 us after pre to reach its current, with a
0.25 uA kick only during pre. Its tails were also held off during pre, so at the fall of pre the diode of
its output mirror was still high, and the pair pulled the gate down until the mirror caught up.

Fix: the cell runs at 1 uA from one resistor piece, so it settles within pre (the pair's degeneration still
sets gm, and gm times the zero resistor is still a ratio of pieces), the kick is 1 uA, and the tails stay on
during pre, where the equalized holds give the OTA no input. The same run gave no dip at the fall of pre.
