# The documents claimed more than their runs held

Five statements in the datasheet, the README, the production procedure and signoff/pending said more than
the runs behind them showed.

1. Every code at tt. The datasheet said that at tt every code starts and holds in the small orbit, and the
   README that the start was open only away from tt's nominal sample. The clock bench runs 6 us at codes 0,
   32 and 63, so it cannot see a clock that leaves the small orbit later. Held at one code for 60 us
   (benches/blocks/clock_hold.sp, tools/ngrun at tt, extracted core, commit 927cd0c) the clock leaves the
   small orbit 15 to 19 us and stops 34 to 43 us after en at codes 8, 12, 15, 16, 20 and 24, and code 0
   stops at 8 us and restarts in a large orbit at 28 us; a move from code 32 to 16
   (benches/blocks/code_move.sp) stops the clock 22 us after the move. The trim-yield record trims on the
   model, which assumes a clock at every code that the search visits.
2. The trim step. The datasheet and README gave the trimstep bench's figure, taken on the core with its
   next stages idle, as met. In the running macro the step across a sel_hi group boundary is larger
   (clock_hold at tt, frequency over 50 to 60 us): 0.899% at codes 31 to 32, 0.903% at 39 to 40,
   0.913% at 47 to 48 and 0.922% at 55 to 56, against 0.806% at codes 32 to 33 inside a group.
3. The production count check compared count, which holds the window of the search's last trial, with the
   returned code's count, though the search may keep the other code of its final pair, so a part whose
   returned code is the nearer one would fail it by one trim step (found by reading the search, document
   Trim logic, Search; no tester run was made).
4. en during a supply ramp. Nothing said whether en may be high while vdd ramps. With en tied high through
   a 20 us ramp at tt (benches/blocks/enable_ramp.sp, tools/ngrun, schematic) pre ends with vdd at 1.41 V,
   and the core starts in a large orbit of about 600 mV peak to peak at n1, still there at 28 us, the end
   of the run, with code 0 at 57% duty.
5. A crossing. The document Block benches at the crossings named amp_loop only as a block bench that does
   not describe the loop. The whole macro at code 32 (clock_hold, extracted core) stops 3.2 us after en at
   ss devices, 1.98 V, -40 C with high resistors and capacitors, and at ff devices, 1.98 V, -40 C with low
   ones runs in the large orbit at 57.4 to 57.9% duty and stops 15.3 us after en.

Fix: each statement now says what its run showed, with the run named; the production check is made only
when count belongs to the returned code; en is to be raised only once vdd is within 1.62 to 1.98 V. The
circuits are not changed by this note: the clock that stops is the open item amp_loop_start.
