# The envelope grows by itself above its set point

With the comparator wired as in weirtrim.spice (x2 and n1), the amploop bench's up step at tt, code 48,
overshoots 124.6%, and at code 31 the envelope does not settle after the step. At ff, 1.8 V, 27 C with low
resistors and capacitors, the trim conditions of a fast part, code 32 squegs: it starts in the large orbit,
the loop pulls it out at about 9 us, the clock is dead to about 15 us, and the cycle repeats every 14 us.
The amploop bench had its comparator on n1 and n2 and printed 45.9%, so it did not load the core as the
macro does, and no bench held code 32 long enough to see the squeg repeat. (Copies of the amploop deck's up
step and of the clock deck with the loop's nodes saved, tools/ngrun, 52 and 40 us, extracted core.)

What the runs show:
- After the up step at code 48 the envelope runs from about 245 to 550 mV peak to peak within about 2 us,
  while the gate moves by about 10 mV. With 8 or 12 degeneration units instead of 4 the same growth happens
  and the slower loop lets it run further: 192.6 and 219.5% (document amp_loop, attempt 25).
- At ff, code 32, the loop pulls the large orbit out with the gate near 1.45 V, the envelope then collapses,
  and the dead core starts again only when the gate has fallen to about 1.29 V, from where it grows straight
  back into the large orbit. No small orbit is held in between.
- The same ff run with the comparator on n1 and n2 leaves the large orbit at 3 us and settles at 233 mV peak
  to peak and 9.76 MHz, with the gate at 1.235 V. Series resistors of 30 and 100 kohm in the comparator's
  inputs do not change the behaviour with x2 and n1 (attempt 26), and neither does a detector with half its
  lag (attempt 27). A capacitor of 200 fF on n2 with the comparator on x2 and n1 lowers the gate that code
  32 needs there to about 1.12 V and the clock to about 9.6 MHz, but the envelope still cycles between about
  20 and 300 mV of amplitude every 14 us, so the comparator's wiring is not a matter of n2's capacitance alone.

Cause, as far as these runs reach: above the set point the loss that the core needs rises with the envelope,
so at a fixed gate a larger envelope grows further, and the envelope grows within a microsecond or two,
faster than the loop's detector and integrator can follow. The comparator on x2 and n1 moves the small orbit
at ff close to that region. Which part of the core makes the envelope grow was not run apart.

Fix: none found in three attempts on the loop (document amp_loop, attempts 25 to 27); the loop keeps its
4 units, 5-unit zero resistor and 12 pF. The benches now show the fault as rows: the amploop bench is wired
as the macro, and the hold bench holds code 32 for 100 us at every corner and at every process corner at
1.8 V and 27 C (rows hold_gap and hold_gap_trim).
