weirtrim frequency step between adjacent codes
.include cells.inc
.include macro.inc
.include sel_sweep.inc

.control
set wr_singlescale
set wr_vecnames
save v(clk)
tran 0.1n 68.2u 0 1n
wrdata trimstep v(clk)
.endc
.end
