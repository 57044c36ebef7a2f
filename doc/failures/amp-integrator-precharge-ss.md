# Integrator not charged within pre at ss_cold

At ss_cold the loss gate fell by 60 to 190 mV in the first microsecond after pre, and codes 32 and 63 grew
into orbits of 580 to 670 mV, although the start OTA had set the gate to within 30 mV of what the core needs
(copies of benches/blocks/macro_diag.sp with the integrator node saved, tools/ngrun, ss_cold, extracted core).

Cause: during pre the start OTA drives the gate and charges Ci through the bypass. With a gate near 1.1 V,
slow and cold, the nfet of the bypass is off and the pfet (w=10) has little overdrive, so Ci still lay about
100 mV below the gate when pre fell. The gate then settled to Ci through the zero resistor.

Fix: the bypass is a low-Vt pair (nfet w=2, pfet w=10 l=0.35), whose nfet still conducts with Ci near 1.1 V
and whose pfet has the overdrive the regular one lacks. A wider regular pfet (w=30) was tried first and left Ci
still short of the gate at the fall of pre once the preset drivers had been mended, because it starts to
conduct only as the ramp ends.
