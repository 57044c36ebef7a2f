# amp_loop: envelope overshoot after a 30% step of the amplitude set point

The specification's amp_loop row bounds the envelope's overshoot after a step of the set point.
The amploop bench steps the set point by +30% and by -30% and prints overshoot_pct for each.

## Attempt 1

The fast path of the start-up work (two offset input pairs beside the integrator's pair, described under
startup, attempt 2) was also meant to shorten the loop's response. Run:
`signoff sim signoff/weirtrim.toml amploop --corner tt`, schematic. The overshoot after the +30% step went
from 43% to 47.5%, and 17.9% after the -30% step: the extra gain for large errors overshoots further.
At ss_cold and ff_hot the same bench gave 214.6% and 575.8% in the first whole run, where the loop
starts far from its working point. Result: missed.

## Attempt 2

The loss device and its replica were widened from w=1 to w=2 um, to give the loop more loss per volt of
gate drive and so need less swing of the gate. Run: `signoff sim signoff/weirtrim.toml clock --corner
ss_cold` and `--corner ff_hot`, schematic. At ss_cold the amplitude at code 32 rose from 257 to 363 mV
(worse), and at ff_hot code 0 collapsed to 22 mV at 4.8 MHz. The change was taken back. Result: missed.

Two attempts are recorded; the row stays on the pending list with its figures.
