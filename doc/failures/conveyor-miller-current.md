# Miller capacitor current missing from z

With a 0.15 pF Miller capacitor, |iz/ix| of the conveyors at 8 MHz was 1.075 (ccii_p_tb, tt, schematic).

Cause: the compensation capacitor's current leaves x without passing through the output devices, so the
z copy never sees it.

Fix: the capacitor was cut to 37 to 50 fF with a series res_high_po and a smaller input tail. |iz/ix|
at 8 MHz is now 1.027 in ccii_p and 1.004 to 1.010 in ccii_n. The ccii_p figure is still above the 1%
target.
