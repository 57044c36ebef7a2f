Whole macro held at one static code for 60 us: does the clock keep running
* The code is sel_static.inc's parameter, set for a run with tools/ngrun --param code=N. The clock bench
* runs 6 us; this deck looks for a core that leaves the small orbit later and stops.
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
.include ../sel_static.inc
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(xdut.n1) v(xdut.xloop.gate)
tran 0.1n 60u 0 1n
wrdata clock_hold v(clk) v(xdut.n1) v(xdut.xloop.gate)
meas tran last_rise when v(clk)=0.9 rise=last
let last_rise_us = last_rise * 1e6
echo "last_rise_us = $&last_rise_us"
* swing at n1 and the clock's mean level, in 4 us windows
foreach start 2 10 20 30 40 50 56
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
