Whole-macro start-up waveforms at one code
.include ../cells.inc
.include ../macro.inc
.include ../sel_static.inc
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.n1) v(xdut.n2) v(xdut.x1) v(xdut.x2) v(xdut.vmid) v(xdut.vamp) v(xdut.pre) v(xdut.en_int) v(xdut.xloop.gate) v(xdut.xloop.filt_det) v(xdut.xloop.filt_ref) v(xdut.nbias) v(xdut.pbias)
tran 0.1n 8u 0 1n
wrdata macro_diag v(clk) v(xdut.n1) v(xdut.n2) v(xdut.x1) v(xdut.x2) v(xdut.vmid) v(xdut.vamp) v(xdut.pre) v(xdut.en_int) v(xdut.xloop.gate) v(xdut.xloop.filt_det) v(xdut.xloop.filt_ref) v(xdut.nbias) v(xdut.pbias)
.endc
.end
