weirtrim clock at codes 0, 32 and 63
.include cells.inc
.include macro.inc
.include sel_static.inc

* Run 16 us, so that an envelope which leaves the small orbit or collapses some microseconds after the
* start shows in the measured window, the last 3 us.
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.n1) v(xdut.n2) v(xdut.x2) i(vsup) i(vib)
foreach code 0 32 63
  alterparam code = $code
  reset
  tran 0.1n 16u 0 0.5n
  wrdata clock_$code v(clk) v(xdut.n1) v(xdut.n2) v(xdut.x2) i(vsup) i(vib)
  destroy all
end
.endc
.end
