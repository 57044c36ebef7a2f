U2 closed inside the extracted osc_core: n2 driven, x2 against n2, with the comparator on x2 and n1
* the extracted core of the last signoff run of signoff/osc_core.toml
.include $ROOT/build/signoff/osc_core/netlists/osc_core.spice
* the drawn resistor rows' end dummies float, so every node gets 1 Tohm to ground
.option rshunt=1e12
.include ../../cells/bias.spice
.include ../../cells/comparator.spice
.include ../sel_static.inc
vsupply vdd 0 {vdd}
* bias cell fed by a 10 uA PMOS mirror
iref sref 0 10u
xsref sref sref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsout ibias sref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ven en_int 0 {vdd}
vpre pre 0 0
xbias ibias en_int vdd 0 nbias pbias bias
* vmid and n2 held at the orbit's centre, n2 carrying the AC drive
vvmid vmid 0 {0.33*vdd}
vn2 n2 0 {0.33*vdd} ac 1
xcore n1 n2 x1 x2 vmid sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 vdd 0 nbias pbias osc_core
* comparator running, pre low, with its clock load
xcomp x2 n1 en_int pre vdd 0 nbias pbias clk comparator
cclk clk 0 50f
.control
op
ac dec 100 1e5 1e10
let g = db(v(x2)/v(n2))
meas ac peak max g from=1e6 to=1e10
let ph8 = 180/pi*cph(v(x2)/v(n2))
meas ac xlag find ph8 at=8e6
echo "x2_peak_db = $&peak"
echo "x2_phase_deg_8mhz = $&xlag"
.endc
.end
