bias testbench

.include ../../cells/bias.spice

* supplies
vsupply vdd 0 {vdd}
vbench bench 0 {vdd}

* bench current source, a PMOS mirror with its own reference branch
iref sref 0 10u
xsref sref sref bench bench sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsout src sref bench bench sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vpin src ibias 0

* enable through a logic driver impedance
ven enin 0 pulse(0 {vdd} 1u 2n 2n 3u 6u)
ren enin en_int 1k
cen en_int 0 10f

* device under test, supply through an ammeter
vidd vdd vddcell 0
xbias ibias en_int vddcell 0 nbias pbias bias

* gate load of the macro mirrors
cnload nbias 0 0.5p
cpload pbias vddcell 0.5p

* mirror units to check the delivered currents
vnunit nd 0 0.9
xnunit nd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpunit pd 0 0.9
xpunit pd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(ibias) v(nbias) v(pbias) v(en_int) i(vidd) i(vpin) i(vnunit) i(vpunit)

* measure power-down with the bench source left on
echo "bias: power-down operating point"
op
let idd_off_na = i(vidd)*1e9
let ipin_off_na = i(vpin)*1e9
let nbias_off_mv = v(nbias)*1e3
let pbias_off_v = v(pbias)
echo "idd_off_na = $&idd_off_na"
echo "ipin_off_na = $&ipin_off_na"
echo "nbias_off_mv = $&nbias_off_mv"
echo "pbias_off_v = $&pbias_off_v"

* run three enable cycles
echo "bias: three enable cycles"
tran 2n 16u
let cycle = 1
while cycle <= 3
  let t_on = (cycle - 1)*6u + 3.9u
  let t_rise = (cycle - 1)*6u + 1u
  meas tran nbias_run find v(nbias) at=$&t_on
  meas tran pbias_run find v(pbias) at=$&t_on
  let n_target = 0.99*nbias_run
  let p_target = pbias_run + 0.01
  meas tran t_n find time when v(nbias)=$&n_target rise=$&cycle
  meas tran t_p find time when v(pbias)=$&p_target fall=$&cycle
  let nbias_run_v = nbias_run
  let pbias_run_v = pbias_run
  let nbias_settle_ns = (t_n - t_rise)*1e9
  let pbias_settle_ns = (t_p - t_rise)*1e9
  echo "cycle $&cycle"
  echo "nbias_v = $&nbias_run_v"
  echo "pbias_v = $&pbias_run_v"
  echo "nbias_settle_ns = $&nbias_settle_ns"
  echo "pbias_settle_ns = $&pbias_settle_ns"
  let cycle = cycle + 1
end

* report the running currents
meas tran idd_run find i(vidd) at=15.9u
meas tran vpin_run find v(ibias) at=15.9u
meas tran ipin_run find i(vpin) at=15.9u
meas tran in_unit find i(vnunit) at=15.9u
meas tran ip_unit find i(vpunit) at=15.9u
let idd_run_ua = idd_run*1e6
let ipin_run_ua = ipin_run*1e6
let nmos_unit_ua = -in_unit*1e6
let pmos_unit_ua = ip_unit*1e6
echo "idd_run_ua = $&idd_run_ua"
echo "ibias_pin_v = $&vpin_run"
echo "ipin_run_ua = $&ipin_run_ua"
echo "nmos_unit_ua = $&nmos_unit_ua"
echo "pmos_unit_ua = $&pmos_unit_ua"
.endc
.end
