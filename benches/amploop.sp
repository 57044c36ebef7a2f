weirtrim amplitude loop response to set-point steps
.include cells.inc
.include sel_static.inc

* supplies, bias source and enable as in the macro fixture
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
cdec vdd 0 20p
vbench vbench 0 {vdd}
iref bref 0 10u
xpref bref bref vbench vbench sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpout ibias bref vbench vbench sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ven end 0 pwl(0 0 20n 0 20.2n {vdd})
ren end en 1k
cen en 0 10f

* the macro's blocks, with the loop's reference taken from the bench
xbias ibias en_int vdd 0 nbias pbias bias
xenable en clk vdd 0 vmid nbias en_int pre enable
xvmid vdd 0 en_int pre nbias pbias vmid vamp_buf n1 n2 vmid n1 n2 fvf0 fvf0 fvf1 fvf1 fvf2 fvf2 vmid_buf
xcore n1 n2 x1 x2 vmid sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 vdd 0 nbias pbias osc_core
xloop n1 vmid vamp pre en_int vdd 0 nbias pbias amp_loop
xcomp n1 n2 en_int pre vdd 0 nbias pbias clk comparator
cclk clk 0 50f
cwvamp vamp_buf 0 5f

* set point: the buffer's own vamp until the step, then 15 mV up or down through 100 kohm
.param tstep=8u dstep=0.015
bsetpoint vamp_step 0 v = v(vamp_buf) + (time > {tstep} ? dstep * min((time - {tstep}) / 20n, 1) : 0)
rset vamp_step vamp 100k
cset vamp 0 0.2p

.control
set wr_singlescale
set wr_vecnames
save v(n1) v(xloop.gate) v(vmid)
alterparam dstep = 0.015
reset
tran 0.2n 20u 0 1n
wrdata amploop_up v(n1) v(xloop.gate) v(vmid)
destroy all
alterparam dstep = -0.015
reset
tran 0.2n 20u 0 1n
wrdata amploop_down v(n1) v(xloop.gate) v(vmid)
.endc
.end
