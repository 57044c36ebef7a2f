# pre ended before the start level had settled

pre fell 0.46 us after en at tt, while vmid was still coming down from a 0.8 V overshoot, the integrator's
bias cell was at half its current and the start OTA was still slewing the gate (macro_diag copies,
tools/ngrun, tt, schematic core). The start level at the fall of pre then depended on where that slew had
reached.

Cause: the enable's ready comes when vmid first crosses its reference, and the delay after it was 0.3 us.

Fix: the delay capacitor is 1.1 pF, so pre falls about 0.7 us after ready (0.78, 0.99 and 0.87 us after en
at tt, ss_cold and ff_hot in the same runs).
