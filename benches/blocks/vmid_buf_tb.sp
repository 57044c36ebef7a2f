vmid_buf testbench

.include ../../cells/bias.spice
.include ../../cells/vmid_buf.spice

* supplies and bench current source
vsupply vdd 0 {vdd}
vbench bench 0 {vdd}
iref sref 0 10u
xsref sref sref bench bench sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsout ibias sref bench bench sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* logic drivers for en_int and pre
ven enstep 0 pwl(0 0 0.2u 0 0.202u {vdd})
vendc enin enstep 0
ren enin en_int 1k
vpre prestep 0 pwl(0 0 0.2u 0 0.202u {vdd} 1.0u {vdd} 1.002u 0)
vpredc prein prestep 0
rpre prein pre 1k

* blocks under test
xbias ibias en_int vdd 0 nbias pbias bias
vidd vdd vddc 0
xbuf vddc 0 en_int pre nbias pbias vmid vamp vpre1 vpre2 vmid vpre1 vpre2 x0 x0 x1 x1 x2 x2 vmid_buf

* vmid load: ladder to the X follower, wiring, current probe
cvm vmid 0 0.2p
rlad vmid lad 10k
clad lad 0 100p
iload 0 vmid dc 0 ac 1

* preset loads: n1 and n2 with the currents of the held core
cl1 vpre1 0 2.2p
rl1 vpre1 vmid 20k
cl2 vpre2 0 1.8p
rl2 vpre2 vmid 2.7k

.control
save v(vdd) v(vmid) v(vamp) v(vpre1) v(vpre2) v(en_int) v(pre) i(vidd)

* measure power-down
echo "vmid_buf: power-down operating point"
op
let idd_off_na = i(vidd)*1e9
echo "idd_off_na = $&idd_off_na"

* measure the running point with pre low
echo "vmid_buf: running, pre low"
let supply = v(vdd)
set supplyv = "$&supply"
alter vendc = $supplyv
op
let vmid_v = v(vmid)
let vamp_mv = (v(vamp) - v(vmid))*1e3
let idd_run_ua = i(vidd)*1e6
echo "vmid_v = $&vmid_v"
set vmidv = "$&vmid_v"
echo "vamp_minus_vmid_mv = $&vamp_mv"
echo "idd_run_ua = $&idd_run_ua"

* sweep the output impedance
ac dec 40 100k 1g
meas ac z6 find vm(vmid) at=6e6
meas ac z8 find vm(vmid) at=8e6
meas ac z11 find vm(vmid) at=11e6
meas ac zpeak max vm(vmid) from=11e6 to=1e9
echo "zout_6mhz_ohm = $&z6"
echo "zout_8mhz_ohm = $&z8"
echo "zout_11mhz_ohm = $&z11"
echo "zout_peak_ohm = $&zpeak"

* sink and source 35 uA
echo "vmid_buf: 35 uA steps"
alter iload = 35u
op
let vmid_sink = v(vmid)
set sinkv = "$&vmid_sink"
alter iload = -35u
op
let vmid_source = v(vmid)
let sink_shift_mv = ($sinkv - $vmidv)*1e3
echo "vmid_sinking_35ua_v = $sinkv"
echo "vmid_sourcing_35ua_v = $&vmid_source"
let source_shift_mv = (vmid_source - $vmidv)*1e3
echo "vmid_shift_sink_35ua_mv = $&sink_shift_mv"
echo "vmid_shift_source_35ua_mv = $&source_shift_mv"
alter iload = 0

* preset levels under load
echo "vmid_buf: preset on"
alter vpredc = $supplyv
op
let vpre1_mv = (v(vpre1) - v(vmid))*1e3
let vpre2_mv = (v(vpre2) - v(vmid))*1e3
let ipre2_ua = (v(vpre2) - v(vmid))/2.7e3*1e6
let idd_pre_ua = i(vidd)*1e6
let vmid_pre_v = v(vmid)
echo "vpre1_minus_vmid_mv = $&vpre1_mv"
echo "vpre2_minus_vmid_mv = $&vpre2_mv"
echo "vpre2_load_ua = $&ipre2_ua"
echo "vmid_during_pre_v = $&vmid_pre_v"
echo "idd_pre_ua = $&idd_pre_ua"

* settle after enable
echo "vmid_buf: enable transient"
alter vendc = 0
alter vpredc = 0
tran 0.5n 2u
meas tran vmid_end find v(vmid) at=0.99u
meas tran vmid_pre_end find v(vmid) at=0.99u
meas tran vpre1_end find v(vpre1) at=0.99u
meas tran vpre2_end find v(vpre2) at=0.99u
let lo = vmid_end - 0.001
let hi = vmid_end + 0.001
meas tran t_last_lo when v(vmid)=$&lo cross=last from=0.2u to=0.99u
meas tran t_last_hi when v(vmid)=$&hi cross=last from=0.2u to=0.99u
let t_settle = t_last_lo
if t_last_hi > t_last_lo
  let t_settle = t_last_hi
end
let settle_ns = (t_settle - 0.201e-6)*1e9
meas tran vmid_late find v(vmid) at=1.9u
let vmid_error_at_pre_end_mv = (vmid_pre_end - vmid_late)*1e3
let vpre1_at_pre_end_mv = (vpre1_end - vmid_pre_end)*1e3
let vpre2_at_pre_end_mv = (vpre2_end - vmid_pre_end)*1e3
echo "vmid_settle_1mv_ns = $&settle_ns"
echo "vmid_error_at_pre_end_mv = $&vmid_error_at_pre_end_mv"
echo "vpre1_at_pre_end_mv = $&vpre1_at_pre_end_mv"
echo "vpre2_at_pre_end_mv = $&vpre2_at_pre_end_mv"
.endc
.end
