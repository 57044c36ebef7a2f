Whole macro running at one code whose select lines then move to another, as the trim search moves them
* The clock starts at code_a, and at tmove the select drivers step to code_b in 0.5 ns. Set the codes with
* tools/ngrun --param code_a=32 --param code_b=16. Each line is a logic output of 1.5 kohm and 20 fF, as in
* sel_static.inc.
* the macro's blocks from cells/, and osc_core as extracted by the last signoff run of signoff/osc_core.toml
.include ../../cells/bias.spice
.include ../../cells/enable.spice
.include ../../cells/vmid_buf.spice
.include ../../cells/amp_loop.spice
.include ../../cells/comparator.spice
.include ../../cells/weirtrim.spice
.include $ROOT/build/signoff/osc_core/netlists/osc_core.spice
* the drawn resistor rows' end dummies float, so every node gets 1 Tohm to ground
.option rshunt=1e12
.include ../macro.inc
.param code_a=32 code_b=16 tmove=10u
vsh0 dh0 0 pwl(0 {vdd*(floor(code_a/8)==0)} {tmove} {vdd*(floor(code_a/8)==0)} {tmove+0.5n} {vdd*(floor(code_b/8)==0)})
rsh0 dh0 sel_hi0 1.5k
csh0 sel_hi0 0 20f
vsh1 dh1 0 pwl(0 {vdd*(floor(code_a/8)==1)} {tmove} {vdd*(floor(code_a/8)==1)} {tmove+0.5n} {vdd*(floor(code_b/8)==1)})
rsh1 dh1 sel_hi1 1.5k
csh1 sel_hi1 0 20f
vsh2 dh2 0 pwl(0 {vdd*(floor(code_a/8)==2)} {tmove} {vdd*(floor(code_a/8)==2)} {tmove+0.5n} {vdd*(floor(code_b/8)==2)})
rsh2 dh2 sel_hi2 1.5k
csh2 sel_hi2 0 20f
vsh3 dh3 0 pwl(0 {vdd*(floor(code_a/8)==3)} {tmove} {vdd*(floor(code_a/8)==3)} {tmove+0.5n} {vdd*(floor(code_b/8)==3)})
rsh3 dh3 sel_hi3 1.5k
csh3 sel_hi3 0 20f
vsh4 dh4 0 pwl(0 {vdd*(floor(code_a/8)==4)} {tmove} {vdd*(floor(code_a/8)==4)} {tmove+0.5n} {vdd*(floor(code_b/8)==4)})
rsh4 dh4 sel_hi4 1.5k
csh4 sel_hi4 0 20f
vsh5 dh5 0 pwl(0 {vdd*(floor(code_a/8)==5)} {tmove} {vdd*(floor(code_a/8)==5)} {tmove+0.5n} {vdd*(floor(code_b/8)==5)})
rsh5 dh5 sel_hi5 1.5k
csh5 sel_hi5 0 20f
vsh6 dh6 0 pwl(0 {vdd*(floor(code_a/8)==6)} {tmove} {vdd*(floor(code_a/8)==6)} {tmove+0.5n} {vdd*(floor(code_b/8)==6)})
rsh6 dh6 sel_hi6 1.5k
csh6 sel_hi6 0 20f
vsh7 dh7 0 pwl(0 {vdd*(floor(code_a/8)==7)} {tmove} {vdd*(floor(code_a/8)==7)} {tmove+0.5n} {vdd*(floor(code_b/8)==7)})
rsh7 dh7 sel_hi7 1.5k
csh7 sel_hi7 0 20f
vsl0 dl0 0 pwl(0 {vdd*(code_a-8*floor(code_a/8)==0)} {tmove} {vdd*(code_a-8*floor(code_a/8)==0)} {tmove+0.5n} {vdd*(code_b-8*floor(code_b/8)==0)})
rsl0 dl0 sel_lo0 1.5k
csl0 sel_lo0 0 20f
vsl1 dl1 0 pwl(0 {vdd*(code_a-8*floor(code_a/8)==1)} {tmove} {vdd*(code_a-8*floor(code_a/8)==1)} {tmove+0.5n} {vdd*(code_b-8*floor(code_b/8)==1)})
rsl1 dl1 sel_lo1 1.5k
csl1 sel_lo1 0 20f
vsl2 dl2 0 pwl(0 {vdd*(code_a-8*floor(code_a/8)==2)} {tmove} {vdd*(code_a-8*floor(code_a/8)==2)} {tmove+0.5n} {vdd*(code_b-8*floor(code_b/8)==2)})
rsl2 dl2 sel_lo2 1.5k
csl2 sel_lo2 0 20f
vsl3 dl3 0 pwl(0 {vdd*(code_a-8*floor(code_a/8)==3)} {tmove} {vdd*(code_a-8*floor(code_a/8)==3)} {tmove+0.5n} {vdd*(code_b-8*floor(code_b/8)==3)})
rsl3 dl3 sel_lo3 1.5k
csl3 sel_lo3 0 20f
vsl4 dl4 0 pwl(0 {vdd*(code_a-8*floor(code_a/8)==4)} {tmove} {vdd*(code_a-8*floor(code_a/8)==4)} {tmove+0.5n} {vdd*(code_b-8*floor(code_b/8)==4)})
rsl4 dl4 sel_lo4 1.5k
csl4 sel_lo4 0 20f
vsl5 dl5 0 pwl(0 {vdd*(code_a-8*floor(code_a/8)==5)} {tmove} {vdd*(code_a-8*floor(code_a/8)==5)} {tmove+0.5n} {vdd*(code_b-8*floor(code_b/8)==5)})
rsl5 dl5 sel_lo5 1.5k
csl5 sel_lo5 0 20f
vsl6 dl6 0 pwl(0 {vdd*(code_a-8*floor(code_a/8)==6)} {tmove} {vdd*(code_a-8*floor(code_a/8)==6)} {tmove+0.5n} {vdd*(code_b-8*floor(code_b/8)==6)})
rsl6 dl6 sel_lo6 1.5k
csl6 sel_lo6 0 20f
vsl7 dl7 0 pwl(0 {vdd*(code_a-8*floor(code_a/8)==7)} {tmove} {vdd*(code_a-8*floor(code_a/8)==7)} {tmove+0.5n} {vdd*(code_b-8*floor(code_b/8)==7)})
rsl7 dl7 sel_lo7 1.5k
csl7 sel_lo7 0 20f
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(xdut.n1) v(xdut.xloop.gate)
tran 0.1n 40u 0 1n
wrdata code_move v(clk) v(xdut.n1) v(xdut.xloop.gate)
meas tran last_rise when v(clk)=0.9 rise=last
let last_rise_us = last_rise * 1e6
echo "last_rise_us = $&last_rise_us"
* swing at n1 and the clock's mean level, in 4 us windows
foreach start 6 12 16 20 24 28 32 36
  let t0 = $start * 1e-6
  let t1 = t0 + 4e-6
  meas tran swing_$start pp v(xdut.n1) from=$&t0 to=$&t1
  meas tran high_$start integ v(clk) from=$&t0 to=$&t1
  meas tran supply_$start avg v(vdd) from=$&t0 to=$&t1
  let swing_mv = swing_$start * 1e3
  let high_pct = high_$start / (4e-6 * supply_$start) * 100
  echo "window_$start n1_pp_mv = $&swing_mv clk_high_pct = $&high_pct"
end
.endc
.end
