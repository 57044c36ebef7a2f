weirtrim start-up at the end codes
.include cells.inc
.include macro.inc
.include sel_static.inc

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(xdut.n1) v(xdut.n2) v(xdut.vmid) v(xdut.pre) v(xdut.xloop.gate)
foreach code 0 63
  alterparam code = $code
  reset
  tran 0.1n 8u 0 1n
  wrdata startup_$code v(clk) v(en) v(xdut.n1) v(xdut.n2) v(xdut.vmid) v(xdut.pre) v(xdut.xloop.gate)
  destroy all
end
.endc
.end
