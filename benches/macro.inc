* weirtrim in its test fixture
* The macro's vdd pin and the ibias pin are measured on their own sources. The bias reference, the
* enable driver and the select drivers have supplies of their own, so that their current is never counted.
* A deck that drives en itself sets ren_en high to take this driver off.

* supplies
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
cdec vdd 0 20p
vbench vbench 0 {vdd}

* bias source, a PMOS mirror with real compliance
iref bref 0 10u
xpref bref bref vbench vbench sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpout ibsrc bref vbench vbench sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vib ibsrc ibias 0

* enable, a logic output of 1 kohm with 200 ps edges
.param ten=20n ren_en=1k
ven end 0 pwl(0 0 {ten} 0 {ten+0.2n} {vdd})
ren end en {ren_en}
cen en 0 10f

* macro with its 50 fF clock load
xdut vdd 0 ibias en sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 clk weirtrim
cclk clk 0 50f
