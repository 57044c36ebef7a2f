Loss device and twin with a forced gate at code 63
.include ../../cells/bias.spice
.include ../../cells/enable.spice
.include ../../cells/vmid_buf.spice
.include ../../cells/ccii_n.spice
.include ../../cells/ccii_p.spice
.include ../../cells/r1_ladder.spice
.include ../../cells/comparator.spice
.include ../../cells/osc_core.spice
.include ../sel_static.inc
.param code=63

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

* macro blocks without amp_loop
xbias ibias en_int vdd 0 nbias pbias bias
xenable en clk vdd 0 vmid nbias en_int pre settle enable
xvmid vdd 0 en_int pre nbias pbias vmid vamp n1 n2 vmid n1 n2 fvf0 fvf0 fvf1 fvf1 fvf2 fvf2 vmid_buf
xcore n1 n2 x1 x2 vmid sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 vdd 0 nbias pbias osc_core
xcomp n1 n2 en_int pre vdd 0 nbias pbias clk comparator
cclk clk 0 50f
cwvamp vamp 0 5f

* loss device and twin drawn as in amp_loop, gate held from the bench
* The gate takes half of n1's swing through the same divider, and its level through the zero resistor's piece.
.param vgate=1.35 twin=1 ceiling=0
vgate gate_src 0 {vgate + ceiling * (vdd - 0.1 - vgate)}
xrgate gate_src gate 0 sky130_fd_pr__res_high_po w=0.35 l=711
xcupper n1 gate sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xclower gate 0 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xloss n1 gate vmid 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vtwin twin_src 0 {twin * (vgate + ceiling * (vdd - 0.1 - vgate))}
xrtwin twin_src twin_gate 0 sky130_fd_pr__res_high_po w=0.35 l=711
xctupper x1 twin_gate sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xctlower twin_gate 0 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xtwin x1 twin_gate vmid 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1.4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(n1) v(x1) v(vmid) v(pre)

* step the gate by 50 mV each way, with and without the twin
foreach on 1 0
  foreach level 1.30 1.35 1.40
    alterparam vgate = $level
    alterparam twin = $on
    reset
    tran 0.1n 1.6u 0 0.5n
    meas tran first when v(clk)=0.9 rise=2
    meas tran last when v(clk)=0.9 rise=7
    let f_mhz = 5 / (last - first) / 1e6
    echo "twin $on, gate $level V: f_mhz = $&f_mhz"
    wrdata twin$on-gate$level v(clk) v(n1) v(x1) v(vmid)
    destroy all
  end
end

* hold the gate at the OTA's ceiling and look for a latch
foreach on 1 0
  alterparam ceiling = 1
  alterparam twin = $on
  reset
  tran 0.2n 4u 0 1n
  meas tran n1_mean avg v(n1) from=3u to=4u
  meas tran vmid_mean avg v(vmid) from=3u to=4u
  meas tran n1_max max v(n1) from=3u to=4u
  meas tran n1_min min v(n1) from=3u to=4u
  let offset_mv = (n1_mean - vmid_mean) * 1e3
  let swing_mv = (n1_max - n1_min) * 500
  echo "twin $on, gate at the ceiling: n1_offset_mv = $&offset_mv"
  echo "twin $on, gate at the ceiling: n1_swing_mv = $&swing_mv"
  destroy all
end
.endc
.end
