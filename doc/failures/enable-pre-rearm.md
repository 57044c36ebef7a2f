# pre came back while the clock ran at ff_hot

At ff_hot, code 0 ran in a large-swing relaxation mode at 1.36 MHz with clk high for 7% of the period
(clock bench, ff_hot, schematic). The start-up samples at ff_hot showed pre high for most of the run,
with drops of about 25 ns every 0.35 us.

Cause: the ramp that ends pre was cleared whenever vmid_ok fell. Once pre ended, the preset drivers let go
of n1 and n2, vmid dipped below the ready level, the ramp was cleared, and pre came back. The preset and
the core then drove each other in a loop.

Fix: the ramp now holds itself once it is done, so only en going low or a missing supply before the end
of pre can restart the preset. Code 0 at ff_hot then runs at 7.84 MHz (`signoff sim signoff/weirtrim.toml
clock --corner ff_hot`, schematic), and the enable testbench gives pre of 325 to 505 ns at the three corners.
Its amplitude of 268 mV is still above the headroom window, which stays open under the duty and
amp_loop rows.
