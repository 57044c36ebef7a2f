# U2's X loop had 7 degrees of margin with the load that osc_core puts on x2

The stability bench broke U2's X loop with R2 into C1 as its only load, and gave 46 to 49 degrees. In
osc_core x2 also carries the phase-lead Cc (0.4 pF to n1, which C1 holds near ground at 100 MHz), the
comparator's inputs and about 80 fF of wiring. With that load on the same loop break, U2 kept 6.8 degrees
at tt and 6.0 degrees at ff_hot, crossing near 110 MHz, and as a follower it peaked 19 to 20 dB. Without
Cc it kept 22.5 degrees, without Cc and the comparator 31.6 degrees (tools/ngrun of the stability bench with
the load added, and of a bench of U2 alone with each part of the load taken off, tt, schematic).

Cause: U2's Miller capacitor (4 um square, about 40 fF) was half of node a's 80 fF, so above the dominant
pole the x node was held only weakly: its pole sat near gm(xmnx) Cc / ((Cc + Ca) Cl), about 50 MHz with
0.5 pF on x2. The bench was written before Cc joined n1 to x2 and never carried the comparator.

Fix: the stability bench now loads U2's X loop as osc_core does. U2's Miller capacitor is 6 um square
(80 fF) with a zero resistor of 24 um (25 kohm), and in osc_core Cc reaches x2 through Rs, four pieces of
R2's size (2.8 kohm), so that above about 96 MHz x2 sees a resistor. The larger Miller capacitor nearly
doubles U2's X lag at 8 MHz (1.9 to 3.5 degrees), so Cc went from two units to three (0.6 pF), the R1 ladder
was fitted again and the replica's start slices at tt were set again. More Rs gives more margin but lifts
the loss that the core needs at code 0 above the start level, and less Rs lowers the loss at ss_cold below
it; four pieces was the choice between them. The attempts and their figures are in the document stability,
and the figures of the design as it stands are in the README's whole run.
