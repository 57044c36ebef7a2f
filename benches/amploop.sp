weirtrim amplitude loop response to set-point steps
.include cells.inc
.include sel_static.inc

* code 48 runs near 8 MHz at tt with the present ladder
.param code=48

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

* macro blocks wired as in weirtrim.spice, the comparator on x2 and n1, with the loop's supply on its own ammeter
xbias ibias en_int vdd 0 nbias pbias bias
xenable en clk vdd 0 vmid nbias en_int pre settle enable
xvmid vdd 0 en_int pre nbias pbias vmid vamp_buf n1 n2 vmid n1 n2 fvf0 fvf0 fvf1 fvf1 fvf2 fvf2 vmid_buf
xcore n1 n2 x1 x2 vmid sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 vdd 0 nbias pbias osc_core
vloop vdd vdd_loop 0
xloop n1 x1 vmid vamp pre settle en_int vdd_loop 0 nbias pbias sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 amp_loop
xcomp x2 n1 en_int pre vdd 0 nbias pbias clk comparator
cclk clk 0 50f
cwvamp vamp_buf 0 5f
cwvmid vmid 0 20f  $ weirtrim.spice's estimated wire loads
cwnbias nbias 0 10f
cwpbias pbias 0 10f

* set-point divider
* The loop's vamp comes from 18 equal kit pieces on the bench supply, 7/18 of vdd as in vmid_buf. A step on
* vmid_buf's own tap would also move vref and vmid through the shared string, which is a step of loss, not of
* amplitude. vmid_buf's tap stays on its wire load.
xdiv1 vbench tap1 0 sky130_fd_pr__res_high_po w=1 l=7
xdiv2 tap1 tap2 0 sky130_fd_pr__res_high_po w=1 l=7
xdiv3 tap2 tap3 0 sky130_fd_pr__res_high_po w=1 l=7
xdiv4 tap3 tap4 0 sky130_fd_pr__res_high_po w=1 l=7
xdiv5 tap4 tap5 0 sky130_fd_pr__res_high_po w=1 l=7
xdiv6 tap5 tap6 0 sky130_fd_pr__res_high_po w=1 l=7
xdiv7 tap6 tap7 0 sky130_fd_pr__res_high_po w=1 l=7
xdiv8 tap7 tap8 0 sky130_fd_pr__res_high_po w=1 l=7
xdiv9 tap8 tap9 0 sky130_fd_pr__res_high_po w=1 l=7
xdiv10 tap9 tap10 0 sky130_fd_pr__res_high_po w=1 l=7
xdiv11 tap10 vamp 0 sky130_fd_pr__res_high_po w=1 l=7
xdiv12 vamp tap12 0 sky130_fd_pr__res_high_po w=1 l=7
xdiv13 tap12 tap13 0 sky130_fd_pr__res_high_po w=1 l=7
xdiv14 tap13 tap14 0 sky130_fd_pr__res_high_po w=1 l=7
xdiv15 tap14 tap15 0 sky130_fd_pr__res_high_po w=1 l=7
xdiv16 tap15 tap16 0 sky130_fd_pr__res_high_po w=1 l=7
xdiv17 tap16 tap17 0 sky130_fd_pr__res_high_po w=1 l=7
xdiv18 tap17 0 0 sky130_fd_pr__res_high_po w=1 l=7
xcvamp vamp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* set-point step, logic drivers of 1 kohm with 200 ps edges
* The switched kit resistors move the tap by about 85 mV up and 45 mV down. The set point is a third of
* vamp - vmid, so the amplitude steps by about 45% and -33% at tt, and less when cold.
.param tstep=24u up=1
vgup gup_d 0 pwl(0 0 {tstep} 0 {tstep+0.2n} {vdd*up})
rgup gup_d gup 1k
xswup vamp gup up_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrup vbench up_mid 0 sky130_fd_pr__res_high_po w=0.35 l=120
vgdn gdn_d 0 pwl(0 0 {tstep} 0 {tstep+0.2n} {vdd*(1-up)})
rgdn gdn_d gdn 1k
xswdn vamp gdn dn_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn dn_mid 0 0 sky130_fd_pr__res_high_po w=0.35 l=150

.control
set wr_singlescale
set wr_vecnames
save v(n1) v(vmid) v(gup) v(gdn) v(xloop.gate) v(xloop.filt_det) v(xloop.filt_ref) i(vloop)
foreach direction 1 0
  alterparam up = $direction
  reset
  tran 0.2n 52u 0 1n
  if $direction = 1
    wrdata amploop_up v(n1) v(vmid) v(gup) v(gdn) v(xloop.gate) v(xloop.filt_det) v(xloop.filt_ref) i(vloop)
  else
    wrdata amploop_down v(n1) v(vmid) v(gup) v(gdn) v(xloop.gate) v(xloop.filt_det) v(xloop.filt_ref) i(vloop)
  end
  destroy all
end
echo "amploop: both steps done"
.endc
.end
