# Hold boost left the detector reading no swing

After pre the loss gate fell by about 40 mV in the first half microsecond, and the envelope grew into the
large orbit at every code (macro_diag copies at codes 0, 32 and 63, tools/ngrun, tt, schematic core, with
a faster acquisition gain).

Cause: the 10 uA boost that lifts the hold and filter plates ran to the end of pre, which left both holds
about 0.15 V above their followers' levels. The reference side came down at once, but the detector's side
came down only at the valleys, so the OTA saw an error that reads as no swing for the first microsecond.

Fix: the boost ends about 0.15 us after the enable reports the supply and vmid ready (its new settle
output), 0.7 us before pre falls, so both followers reach their levels during pre. The same runs then
started with the detector within 2 mV of its balance.
