vmid_buf loop stability and output impedance

.include ../../cells/bias.spice
.include ../../cells/vmid_buf.spice
.include ../../cells/ccii_n.spice
.include ../../cells/ccii_p.spice
.include ../../cells/r1_ladder.spice
.include ../../cells/osc_core.spice
.include ../../cells/amp_loop.spice
.include ../../cells/comparator.spice
.include ../sel_static.inc

* supplies and bench current source
vsupply vdd 0 {vdd}
vbench bench 0 {vdd}
iref sref 0 10u
xsref sref sref bench bench sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsout ibias sref bench bench sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ven en_int 0 {vdd}
vpre pre 0 {vdd}
vrun run 0 0

* macro blocks during pre, every vmid_buf loop broken at its sense port
xbias ibias en_int vdd 0 nbias pbias bias
xbuf vdd 0 en_int pre nbias pbias vmid vamp n1 n2 vmid_s n1_s n2_s x0 x0_s x1 x1_s x2 x2_s vmid_buf
vb0 vmid_s vmid 0 ac 0
vl0 x0_s x0 0 ac 0
vb1 n1_s n1 0 ac 0
vl1 x1_s x1 0 ac 0
vb2 n2_s n2 0 ac 0
vl2 x2_s x2 0 ac 0
iz 0 vmid dc 0 ac 0
iz1 0 n1 dc 0 ac 0
iz2 0 n2 dc 0 ac 0
xcore n1 n2 cx1 cx2 vmid sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 vdd 0 nbias pbias osc_core
xloop n1 cx1 vmid vamp pre 0 en_int vdd 0 nbias pbias 0 0 0 0 0 0 0 0 amp_loop
xcomp n1 n2 en_int pre vdd 0 nbias pbias clk comparator
cwvmid vmid 0 20f
cclk clk 0 50f

* running buffer into the R1 ladder, whose far end follows n1 at its mean
xbias2 ibias2 en_int vdd 0 nbias2 pbias2 bias
xsout2 ibias2 sref bench bench sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrun vdd 0 en_int run nbias2 pbias2 rvmid rvamp rn1 rn2 rvmid_s rn1 rn2 rx0 rx0_s rx1 rx1 rx2 rx2 vmid_buf
vr0 rvmid_s rvmid 0 ac 0
vrl0 rx0_s rx0 0 ac 0
irz 0 rvmid dc 0 ac 0
xladder rtop rvmid sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 0 r1_ladder
vtop rtop 0 {vdd/3}
crwire rvmid 0 0.2p
crn1 rn1 0 2.2p
crn2 rn2 0 1.8p

.control
echo "vmid_buf_stability: operating point"
op
let pre1_err_mv = (v(n1) - v(vamp))*1e3
let pre2_err_mv = (v(n2) - v(vmid) - 11/9*(v(vamp) - v(vmid)))*1e3
echo "preset_n1_error_mv = $&pre1_err_mv"
echo "preset_n2_error_mv = $&pre2_err_mv"

* break each loop in turn at its sense port
echo "vmid_buf_stability: vmid loop"
alter @vb0[acmag] = 1
ac dec 40 1e3 1e10
let loop = -v(vmid) / v(vmid_s)
let gain_db = db(loop)
let phase = 180 + 180 / pi * cph(loop)
meas ac ugf when gain_db=0 fall=last
meas ac pm find phase at=ugf
let ugf_mhz = ugf / 1e6
let pm = pm - 360 * floor((pm + 180) / 360)
echo "pm_deg = $&pm"
echo "pm_deg_vmid_pre = $&pm"
echo "ugf_mhz_vmid_pre = $&ugf_mhz"
alter @vb0[acmag] = 0
destroy all

echo "vmid_buf_stability: vmid follower"
alter @vl0[acmag] = 1
ac dec 40 1e3 1e10
let loop = -v(x0) / v(x0_s)
let gain_db = db(loop)
let phase = 180 + 180 / pi * cph(loop)
meas ac ugf when gain_db=0 fall=last
meas ac pm find phase at=ugf
let ugf_mhz = ugf / 1e6
let pm = pm - 360 * floor((pm + 180) / 360)
echo "pm_deg = $&pm"
echo "pm_deg_vmid_fvf_pre = $&pm"
echo "ugf_mhz_vmid_fvf_pre = $&ugf_mhz"
alter @vl0[acmag] = 0
destroy all

echo "vmid_buf_stability: n1 preset loop"
alter @vb1[acmag] = 1
ac dec 40 1e3 1e10
let loop = -v(n1) / v(n1_s)
let gain_db = db(loop)
let phase = 180 + 180 / pi * cph(loop)
meas ac ugf when gain_db=0 fall=last
meas ac pm find phase at=ugf
let ugf_mhz = ugf / 1e6
let pm = pm - 360 * floor((pm + 180) / 360)
echo "pm_deg = $&pm"
echo "pm_deg_pre1 = $&pm"
echo "ugf_mhz_pre1 = $&ugf_mhz"
alter @vb1[acmag] = 0
destroy all

echo "vmid_buf_stability: n1 preset follower"
alter @vl1[acmag] = 1
ac dec 40 1e3 1e10
let loop = -v(x1) / v(x1_s)
let gain_db = db(loop)
let phase = 180 + 180 / pi * cph(loop)
meas ac ugf when gain_db=0 fall=last
meas ac pm find phase at=ugf
let ugf_mhz = ugf / 1e6
let pm = pm - 360 * floor((pm + 180) / 360)
echo "pm_deg = $&pm"
echo "pm_deg_pre1_fvf = $&pm"
echo "ugf_mhz_pre1_fvf = $&ugf_mhz"
alter @vl1[acmag] = 0
destroy all

echo "vmid_buf_stability: n2 preset loop"
alter @vb2[acmag] = 1
ac dec 40 1e3 1e10
let loop = -v(n2) / v(n2_s)
let gain_db = db(loop)
let phase = 180 + 180 / pi * cph(loop)
meas ac ugf when gain_db=0 fall=last
meas ac pm find phase at=ugf
let ugf_mhz = ugf / 1e6
let pm = pm - 360 * floor((pm + 180) / 360)
echo "pm_deg = $&pm"
echo "pm_deg_pre2 = $&pm"
echo "ugf_mhz_pre2 = $&ugf_mhz"
alter @vb2[acmag] = 0
destroy all

echo "vmid_buf_stability: n2 preset follower"
alter @vl2[acmag] = 1
ac dec 40 1e3 1e10
let loop = -v(x2) / v(x2_s)
let gain_db = db(loop)
let phase = 180 + 180 / pi * cph(loop)
meas ac ugf when gain_db=0 fall=last
meas ac pm find phase at=ugf
let ugf_mhz = ugf / 1e6
let pm = pm - 360 * floor((pm + 180) / 360)
echo "pm_deg = $&pm"
echo "pm_deg_pre2_fvf = $&pm"
echo "ugf_mhz_pre2_fvf = $&ugf_mhz"
alter @vl2[acmag] = 0
destroy all

echo "vmid_buf_stability: running vmid loop"
alter @vr0[acmag] = 1
ac dec 40 1e3 1e10
let loop = -v(rvmid) / v(rvmid_s)
let gain_db = db(loop)
let phase = 180 + 180 / pi * cph(loop)
meas ac ugf when gain_db=0 fall=last
meas ac pm find phase at=ugf
let ugf_mhz = ugf / 1e6
let pm = pm - 360 * floor((pm + 180) / 360)
echo "pm_deg = $&pm"
echo "pm_deg_vmid = $&pm"
echo "ugf_mhz_vmid = $&ugf_mhz"
alter @vr0[acmag] = 0
destroy all

echo "vmid_buf_stability: running vmid follower"
alter @vrl0[acmag] = 1
ac dec 40 1e3 1e10
let loop = -v(rx0) / v(rx0_s)
let gain_db = db(loop)
let phase = 180 + 180 / pi * cph(loop)
meas ac ugf when gain_db=0 fall=last
meas ac pm find phase at=ugf
let ugf_mhz = ugf / 1e6
let pm = pm - 360 * floor((pm + 180) / 360)
echo "pm_deg = $&pm"
echo "pm_deg_vmid_fvf = $&pm"
echo "ugf_mhz_vmid_fvf = $&ugf_mhz"
alter @vrl0[acmag] = 0
destroy all

* output impedance of vmid, running and during pre
echo "vmid_buf_stability: vmid impedance"
alter @irz[acmag] = 1
ac dec 40 1e5 1e9
meas ac z6 find vm(rvmid) at=6e6
meas ac z8 find vm(rvmid) at=8e6
meas ac z11 find vm(rvmid) at=11e6
meas ac zpeak max vm(rvmid) from=1e5 to=1e9
echo "zvmid_ohm_6mhz = $&z6"
echo "zvmid_ohm_8mhz = $&z8"
echo "zvmid_ohm_11mhz = $&z11"
echo "zvmid_peak_ohm = $&zpeak"
destroy all

* output impedance of the preset drivers through their switches
echo "vmid_buf_stability: preset impedance"
alter @irz[acmag] = 0
alter @iz[acmag] = 1
ac dec 40 1e5 1e9
meas ac zpre8 find vm(vmid) at=8e6
echo "zvmid_pre_ohm_8mhz = $&zpre8"
alter @iz[acmag] = 0
alter @iz1[acmag] = 1
ac dec 40 1e5 1e9
meas ac zn1 find vm(n1) at=8e6
echo "zpre1_ohm_8mhz = $&zn1"
alter @iz1[acmag] = 0
alter @iz2[acmag] = 1
ac dec 40 1e5 1e9
meas ac zn2 find vm(n2) at=8e6
echo "zpre2_ohm_8mhz = $&zn2"
.endc
.end
