# Oscillation died after pre

In the first amplitude loop the detector's width ratio of 8:1 between a w=8 and a w=2 low-Vt PMOS
over-compensated the shift, and the loop drove the amplitude to zero after pre (amp_loop_tb, tt).

Cause: the w=8 and w=2 low-Vt devices have different threshold voltages, so the ratio did not scale.

Fix: both sides are repeated w=2 fingers (17 against 4), chosen by a sweep of the detector alone.
