weirtrim clock at code 32 held for 100 us, as the trim search holds its first trial
.include cells.inc
.include macro.inc
.include sel_static.inc

* The search holds code 32 from en and counts the clock against the reference. An envelope that collapses,
* stops the clock and grows again repeats over tens of microseconds, so the run lasts 100 us and the count
* is taken over 20 to 100 us. Steps of up to 1 ns, as in the amploop bench, are short against the gaps
* of a clock period and more that the bench looks for.
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.n1)
tran 0.2n 100u 0 1n
wrdata hold_32 v(clk) v(xdut.n1)
.endc
.end
