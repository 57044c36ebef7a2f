# Production trim

Every weirtrim part is trimmed once at wafer or final test. The tester runs the on-chip trim search
(trim_search, described in the document Trim logic) against its own reference clock, reads the code that the
search returns, checks the trimmed clock, and stores the code in the chip's non-volatile memory. At every
later power-up the microcontroller's boot code writes the stored code to the trim register before it enables
the clock.

## Conditions

| item | value |
|---|---|
| supply (vdd) | 1.80 V ± 10 mV at the macro's pins |
| temperature | 27 °C ± 3 °C |
| bias current (ibias) | 10 µA from the chip's reference, as in the application |
| reference clock (ref_clk) | 1.000 MHz, accuracy 10 ppm or better, into trim_search |
| clock load | the application's own load, at most 50 fF on clk |

The trim holds at 1.8 V and 27 °C, and the specification's drift over supply and temperature is counted
from that point, so the part must be trimmed at these conditions.

## Sequence

1. Power the part and let vdd settle. Hold rst_n of trim_search low.
2. Raise en of the macro. The macro presets its capacitors and starts, and clk runs at its untrimmed
   frequency. Wait 100 µs before the next step, so that the amplitude loop has settled. trim_search applies code 32 from reset.
   At fast process code 32 does not settle in that time: it squegs (hold bench, rows hold_gap and
   hold_gap_trim in signoff/pending), so this sequence does not yet trim fast parts.
3. Release rst_n, wait at least two reference cycles, and raise start for one reference cycle. If you use
   a reference other than 1 MHz, first write target_count = 8.00 MHz × window / f_ref and the window through
   load (the window is never shorter than 4000 reference cycles).
4. Wait for done, about 24 ms (28 ms when the search also measures code 0). If busy is still high after
   35 ms, the clock has stopped: reset the logic and reject the part.
5. Read code, count, stuck_low and stuck_high.
6. With the returned code applied, count clk once more over a window of 40 000 reference cycles (40 ms) with
   the tester's own counter, and compute the trimmed frequency.
7. Store the code, and read it back from memory.

## Checks after trim

| check | pass when |
|---|---|
| stuck_low and stuck_high | both low |
| trimmed frequency, step 6 | within ±1.0% of 8.00 MHz (the specification's trim row) |
| last count of the search against the count of step 6, made only when count belongs to the returned code (below) | within 0.1% of each other, the step-6 count scaled to the search's window |
| supply current, clock running | at most 450 µA with the trim logic stopped |
| power-down current, en low | at most 200 nA (screened at test temperature, guaranteed at 85 °C by design) |
| stored code read back | equal to the returned code |

count holds the window of the search's last trial, not of the returned code. Six trials end on the odd code
of the final pair, and the search keeps the nearer code of that pair (document Trim logic, Search), so count
belongs to the returned code only when that code is odd and the search took six trials (done after about
24 ms), or when the returned code is 0 and the search took its seventh trial of code 0 (done after about
28 ms). For any other returned code count belongs to its neighbour, one trim step away, and this check is
not made; a part is not rejected on it.

A part that fails any check is rejected. Do not retry the search with a moved target to force a pass, since
the drift budget over supply and temperature assumes the trim error of the row above.

## Flags

| flag | meaning | action |
|---|---|---|
| done | the search has finished and code holds its result | read the result |
| busy | a search is running | wait |
| stuck_low | even code 0, the fastest, runs below the target: the part is slow beyond the trim range | reject |
| stuck_high | even code 63, the slowest, runs above the target: the part is fast beyond the trim range | reject |

One count at the reset window is 31 ppm and one trim step is about 248 counts, so the search resolves every
code and the nearer of the two codes around the target is kept. The share of parts that the trim brings within
±1% is estimated by the model's Monte Carlo record (document Trim yield). That record covers device and
passive mismatch at 1.8 V and 27 °C only, not tester error.
