# Trim logic

The trim logic finds the R1 code that brings the clock nearest 8.00 MHz. It lies outside the analog macro
and runs from the tester's reference clock (1 MHz) and from the macro's own clock (clk). trim_search counts
clk cycles over a window of the reference clock, binary-searches the 6-bit code on those counts, and drives
the ladder through trim_decode. Both modules are synthesisable SystemVerilog in rtl/.

## Decoder

trim_decode turns code[5:0] into the two one-hot bytes of the ladder. sel_hi selects the group of eight taps
(code[5:3]) and sel_lo the column within the group (code[2:0]), so code 21 asserts sel_hi[2] and sel_lo[5].
This is the map of the ladder's generator, where tap n hangs on sel_hi[n / 8] and its column on sel_lo[n % 8].
Code 0 gives the least R1 and the highest frequency.

## Ports of trim_search

| port | direction | width | function |
|---|---|---|---|
| ref_clk | input | 1 | tester reference clock, 1 MHz |
| rst_n | input | 1 | asynchronous reset, active low, released through a synchroniser in each clock domain |
| clk | input | 1 | clock of the macro, counted during the window |
| load | input | 1 | takes target_count and window_length into their registers while the search is idle |
| start | input | 1 | starts a search while the search is idle |
| target_count | input | 20 | count of the target frequency over the window |
| window_length | input | 16 | window in reference cycles |
| code | output | 6 | trial code during a search, the result after it |
| sel_hi, sel_lo | output | 8 each | one-hot select bytes of code |
| count | output | 20 | clk cycles counted in the last window |
| busy | output | 1 | a search is running |
| done | output | 1 | the result is on code, until the next start |
| stuck_low | output | 1 | the target lies above the frequency of code 0, and the result is code 0 |
| stuck_high | output | 1 | the target lies below the frequency of code 63, and the result is code 63 |

## Registers

| register | reset value | function |
|---|---|---|
| target | 32000 | 8.00 MHz over 4000 cycles of a 1 MHz reference |
| window | 4000 | window length in reference cycles. A smaller value written through load is raised to 4000 |
| code | 32 | the middle code, so the macro runs untrimmed at its centre before a search |

The reset values come from the parameters REF_HZ (1 MHz), TARGET_HZ (8 MHz), WINDOW_RESET and MIN_WINDOW
(both 4000). A tester that uses its own reference must load target = f_target × window / f_ref. At 8 MHz and
the reset window, one count is 31 ppm of frequency and one trim step (0.775%) is about 248 counts. The
counter holds 20 bits, which covers clk up to 16 MHz with the longest window of 65535 cycles.

## Search

A search starts on start and first applies code 32. Each trial then takes the same steps:

1. The new code is held for 16 reference cycles (SETTLE_CYCLES) while the oscillator settles.
2. The gate is raised for exactly window reference cycles.
3. In the clk domain the gate passes two flip-flops and the counter counts every clk cycle while it is high.
   When it falls, the count freezes and a request is raised.
4. The request crosses to the reference domain through two flip-flops. The frozen count is taken into count
   in one cycle, and an acknowledge goes back. The clk domain drops the request when the acknowledge arrives,
   and the next gate waits until both have fallen, so the count never changes while it is read.
5. Because the frequency falls as the code rises, the trial bit is kept when the count is above target.

Six trials set bits 5 to 0. The result of the bit search and the next code up bracket the target, and the
last kept trial and the last rejected trial measured exactly those two codes. The nearer of the two by count
is kept, the faster on a tie. When every trial fell below target, code 0 has not been measured, so a seventh
trial measures it. A trial takes about 4020 reference cycles with the reset window, so a search takes about
24.1 ms at 1 MHz, or 28.1 ms when code 0 is measured.

## Flags

stuck_low is set when code 0 counts no more than target, because no code reaches the target frequency.
stuck_high is set when code 63 still counts above target. Either flag means that the target lies outside
the trim range, and the part cannot be trimmed to it. Both flags are cleared by start and by reset.

Note that a start or load given within two reference cycles of the release of rst_n is lost, because the
reference domain is still held by its reset synchroniser. If clk is stopped, the search waits for its count
and busy stays high, so the tester must time out and reset the logic.

## Testbench and reset test

The trimlogic bench of the weirtrim configuration runs tools/trimlogic.py, which compiles and runs both
Icarus benches (iverilog -g2012) and prints their figures.

| figure | bench | limit |
|---|---|---|
| reset_failures | tests/logic/trim_reset_tb.sv | 0 |
| failures | tests/logic/trim_search_tb.sv | 0 |

The reset test checks every output for x and z at every reference cycle, and checks the reset values while
rst_n is low. It resets at power-up with clk stopped, in the middle of a window, during the handshake, and
with clk stopped during a search, and runs a whole search after each.

The search bench takes its frequency of every code from the model. tools/trimlogic.py runs the model bench
(python3 -m model.bench) at typical in a folder of its own, reads the table of its corner file with
python3 -m model.table, and fails if either step fails. The oscillator of the bench runs at the table's
frequency of the code that sel_hi and sel_lo select, so the decoder is in the loop. The bench runs 198
searches, with the targets below, and prints the code that it finds for 8.00 MHz.

| targets | expected result |
|---|---|
| 8.00 MHz | the nearer code |
| 5% and half a step above code 0 | code 0, stuck_low |
| 5% and half a step below code 63 | code 63, stuck_high |
| the frequencies of codes 0, 1, 62 and 63 | that code |
| a quarter, a half and three quarters of the way between every two adjacent codes | the nearer code |

A result within 3 counts of the nearest code's distance is accepted, which lets a half-step target go either
way. Each window gains one count, loses one, or neither at its opening and at its closing edge, in the nine
combinations in turn. The oscillator of the bench inserts or drops one clk edge just inside the window, as a
synchroniser that resolves the other way would. Every handed-over count is checked against the table
frequency times the window, with its edge changes, to within one count, and the count must not change
while the request is up. The bench also checks done, busy,
both flags, the number of windows (six or seven), and that both select bytes stay one-hot.

tests/logic/test_trimlogic.py (run by `make test`) checks that a garbled, short or rising table is refused
and that the search bench fails without one.

### Development table

For work on the logic alone, the bench can run on a table of your own instead of the model's:

    python3 tools/trimlogic.py --table FILE

FILE holds one line "code f_hz" for each of the 64 codes. Sign-off never passes this option.
