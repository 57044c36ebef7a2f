weirtrim clock pulse widths across enable and disable
.include cells.inc
.include macro.inc
.include sel_static.inc

* four enable bursts of 2.5 us, each disabled 31 ns later in the clock's phase than the last
.param ren_en=1e12
ven2 en2 0 pwl(0 0 20n 0 20.2n {vdd} 2.52u {vdd} 2.5202u 0 3.5u 0 3.5002u {vdd} 6.031u {vdd} 6.0312u 0
+ 7u 0 7.0002u {vdd} 9.562u {vdd} 9.5622u 0 10.5u 0 10.5002u {vdd} 13.093u {vdd} 13.0932u 0)
ren2 en2 en 1k

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(en)
tran 0.1n 14u 0 1n
wrdata pulses v(clk) v(en)
.endc
.end
