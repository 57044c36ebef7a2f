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



## Attempt 3

The envelope was found to squeg at ss_cold (see the design failure note on it): the fast path's pair that
adds loss kept driving the gate while the slow-releasing detector still read a large swing. Five changes
were run on copies of the cells, each through benches/amploop.sp and benches/startup.sp with
tools/ngrun and tools/measure.py at tt, ss_cold and ff_hot, schematic:

| change | overshoot up / down, tt | ss_cold | ff_hot | start-up code 0 / 63, tt |
|---|---|---|---|---|
| fast path as before (overshoot from the second whole run, start-up from startup attempt 2) | 47.4 / 17.9% | 435.5 / 159.2% | 574.1 / 40.3% | 3.06 / 1.83 us |
| no fast path | 34.2 / 28.5% | 37.5 / 10.7% | 22.6 / 150.8% (envelope squegs, 25 mV before the step) | 5.55 / 0.49 us |
| only the pair that removes loss | 39.9 / 17.9% | 39.2 / 9.8% | 26.5 / 70.6% | 5.37 / 0.65 us |
| the same with twice the detector's release current | 34.1 / 18.1% | 34.1 / 7.7% | 180.6 / 70.2% | 5.37 / 0.99 us |
| both pairs with their wide sides on vdd | not kept | | | 5.20 us at code 0 |
| no fast path, a degenerated OTA of 720 nA | not kept | | | 5.46 us at code 0, 6.03 us at ss_cold |

Only the pair that removes loss gave the best figures on these benches (worst overshoot 71% against 574%,
and no squeg at ss_cold), so it was run whole (`signoff run signoff/weirtrim.toml`, schematic, third whole
run). There the gate rose too slowly wherever the core needs much more loss than the replica's start
level: trim_corner went from met to -7.81% at ss (code 1 gave 7.37 MHz), trim_vt went to -6.03% at 85 C,
1.98 V, and trimstep at tt found 2.87% near code 0. The change was taken back, and the amplitude loop is
the one of attempt 2. Three further variants kept the pair that adds loss: the zero resistor cut from 333 to 200 kohm (worst
overshoot 221%), the same with the integrator raised from 4.5 to 6.7 pF (453%), and 6.7 pF alone (324%);
each left code 0 unsettled at tt or ss_cold. Result: missed.

Three attempts are recorded. The row stays on the pending list with its figures from the whole run.
What the analysis of these runs points to: the loss the core needs grows steeply toward code 0 because of
the conveyors' X lag, so the loop must cover a wide range of loss, and with one lvt loss device the loop's gain moves
with mobility and with the OTA's subthreshold gm across the corners (estimated from their temperature
terms, not simulated on its own). A loop that meets 30% at every corner needs either less lag
(more X bandwidth, which also helps the trim_vt row) or a loss device whose conductance per volt is
held constant, for example by a gm-referenced bias of the gate.
