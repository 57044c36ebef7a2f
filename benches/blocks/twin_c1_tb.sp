Frequency against C1 with the loss twin at code 63
.include ../cells.inc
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

* macro blocks, closed loop
xbias ibias en_int vdd 0 nbias pbias bias
xenable en clk vdd 0 vmid nbias en_int pre settle enable
xvmid vdd 0 en_int pre nbias pbias vmid vamp n1 n2 vmid n1 n2 fvf0 fvf0 fvf1 fvf1 fvf2 fvf2 vmid_buf
xcore n1 n2 x1 x2 vmid sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 vdd 0 nbias pbias osc_core
xloop n1 x1 vmid vamp pre settle en_int vdd 0 nbias pbias sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 amp_loop
xcomp n1 n2 en_int pre vdd 0 nbias pbias clk comparator
cclk clk 0 50f
cwvamp vamp 0 5f

* added plate on n1
* C1 is 33 by 33 um. A plate of 4.67 by 4.67 um has 2% of its area, and 1 by 1 um stands for none.
.param side=1
xcadd n1 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(n1) v(xloop.gate)
foreach side 1 4.67
  alterparam side = $side
  reset
  tran 0.2n 50u 0 1n
  meas tran first when v(clk)=0.9 rise=1 td=44u
  meas tran last when v(clk)=0.9 rise=25 td=44u
  meas tran gate avg v(xloop.gate) from=44u to=50u
  meas tran n1_max max v(n1) from=44u to=50u
  meas tran n1_min min v(n1) from=44u to=50u
  let f_mhz = 24 / (last - first) / 1e6
  let amp_mv = (n1_max - n1_min) * 500
  echo "f_mhz_side$side = $&f_mhz"
  echo "gate_v_side$side = $&gate"
  echo "n1_amp_mv_side$side = $&amp_mv"
  destroy all
end
.endc
.end
