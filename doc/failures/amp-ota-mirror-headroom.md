# Integrating OTA out of headroom at ss_cold

With the loss gate held near the level the core needs, the OTA at ss_cold balanced with about 40 mV between its
inputs, so the loop pulled the gate down and the envelope grew after pre (copies of
benches/blocks/macro_diag.sp with the OTA nodes saved, tools/ngrun, ss_cold, extracted core).

Cause: the pair's inputs sit near 1.2 V, so its sources sit near 0.45 V. The regular-Vt pfet diode of the
mirror needed 1.17 V at -40 C on slow devices, which left the reference side's input device 11 mV of drain
voltage. That device ran in deep triode and took the offset.

Fix: the mirror is a low-Vt pfet pair (w=8, l=4), whose diode leaves the input device its headroom. The
tails were also halved to half the cell current a side, because a ratio error between the sides reaches the
input multiplied by the tail current and the 1.9 Mohm degeneration.
