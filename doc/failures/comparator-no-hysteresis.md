# Comparator showed no hysteresis

Cause: the cross-coupled loads were 0.8 times the diode loads, so the first stage only had gain and never
latched.

Fix: the cross-coupled devices are 1.15 times the diodes, which gives 4.4 mV of hysteresis at tt
(comparator_tb). A ratio of 1.25 gave 15 mV, more than the input can spare at the highest R1.
