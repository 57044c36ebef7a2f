# The amplitude envelope squegged at ss_cold

In the second whole run (`signoff run signoff/weirtrim.toml`, schematic) the clock bench printed 483 mV
at n1 for code 0 and 274 mV for code 32 at ss_cold, and the amploop bench gave 435% overshoot there.
The waveforms of benches/blocks/macro_diag.sp at ss_cold, code 32 (tools/ngrun, schematic) showed no
steady large swing: n1's amplitude rose and fell between about 30 and 440 mV with a period near 1.5 us,
and the loss gate swung between 1.2 and 1.35 V with it.

Cause: the fast path of the integrating OTA had two offset pairs, one for each sign of the error. When the
swing was too large, one pair drove the gate up with up to 0.5 uA. The valley detector can release at only
0.2 V/us (0.2 uA into 1 pF), so when n1 fell the detector still read a large swing and the gate kept
rising until the swing had collapsed; then the other pair drove the gate down and the swing grew past
the set point again.

Fix: none kept yet. Taking out the pair that adds loss, and running the remaining pair's wide side to vdd
so that it draws only about 15 nA at balance, stopped the squeg: the same macro_diag run at ss_cold settled
to 100 mV within 1 us, and the clock bench at ss_cold gave 131, 113 and 104 mV at codes 0, 32 and 63. But in
a whole run with that change (`signoff run signoff/weirtrim.toml`, schematic, third whole run) the gate
then rose at the integrator's 180 nA alone wherever the core needs much more loss than the replica's start
level: start-up at tt, code 0 took 5.37 us, the trim search at ss, 1.8 V, 27 C ended at code 1 with
7.37 MHz (trim_corner -7.81%, met before), trim_vt reached -6.03% at 85 C and 1.98 V, and trimstep at tt
found a step of 2.87% near code 0. The change was taken back. The attempts are recorded under amp_loop,
attempt 3, and the squeg stays open under the amp_loop, startup and thd rows.
