Whole macro running at one code whose select lines then move to another, as the trim search moves them
* The clock starts at code_a, and at tmove the select drivers of sel_move.inc step to code_b. Set the codes
* with tools/ngrun --param code_a=32 --param code_b=16.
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
.include ../sel_move.inc
.param tmove=10u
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
