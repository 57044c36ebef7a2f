CCII- conveyor testbench
.include ../../cells/ccii_n.spice

* supply and bias units
vsup vdd 0 {vdd}
vmid vmid 0 0.6
ibn vdd nbias 10u
xmbn nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp pbias 0 10u
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dc transfer into the lowest R1, z held at vmid
vddd vddd 0 {vdd}
vyd yds 0 0.6
ryd yds yd 1k
xdc yd xd xd zd vddd 0 nbias pbias ccii_n
vixd xd xdr 0
r1d xdr vmid 5.95k
cxd xdr 0 0.15p
vizd zd 0 0.6

* ac response at both ends of R1
vya yas 0 0.6 ac 1
rya yas ya 1k
vdda vdda 0 {vdd}
xlo ya xlo xlo zlo vdda 0 nbias pbias ccii_n
vixlo xlo xlor 0
r1lo xlor vmid 5.95k
cxlo xlor 0 0.15p
vizlo zlo 0 0.6
vddb vddb 0 {vdd}
xhi ya xhi xhi zhi vddb 0 nbias pbias ccii_n
vixhi xhi xhir 0
r1hi xhir vmid 12.96k
cxhi xhir 0 0.15p
vizhi zhi 0 0.6

* power-down
vddp vddp 0 {vdd}
xpd vmid xp xp zp vddp 0 0 vddp ccii_n
rxp xp vmid 5.95k
vizp zp 0 0.6

.control
save v(yd) v(xd) i(vixd) i(vizd) i(vddd) i(vddp) v(ya) v(xlo) v(xhi) i(vixlo) i(vizlo) i(vixhi) i(vizhi)

* operating point
op
let idd = -i(vddd)*1e6
let ipd = -i(vddp)*1e9
let offset = (v(xd) - v(yd))*1e3
let iz_error = (i(vizd) + i(vixd))*1e6
echo "idd_ua = $&idd"
echo "ipd_na = $&ipd"
echo "offset_mv = $&offset"
echo "iz_error_ua = $&iz_error"

* dc transfer, figures over x1's swing of vmid +-130 mV
dc vyd 0.35 0.85 0.01
let err = (v(xd) - v(yd))*1e3
let ierr = (i(vizd) + i(vixd))*1e6
let dxmax = vecmax(abs(err[12,38]))
let dimax = vecmax(abs(ierr[12,38]))
let ixpk = vecmax(abs(i(vixd)[12,38]))*1e6
let gain_iz = -(i(vizd)[38] - i(vizd)[12]) / (i(vixd)[38] - i(vixd)[12])
let gain_v = (v(xd)[38] - v(xd)[12]) / (v(yd)[38] - v(yd)[12])
echo "vx_err_max_mv = $&dxmax"
echo "iz_err_max_ua = $&dimax"
echo "ix_peak_ua = $&ixpk"
echo "dc_gain_v = $&gain_v"
echo "dc_gain_iz = $&gain_iz"

* z output conductance
dc vizd 0.35 0.85 0.01
let gz = -deriv(i(vizd))*1e6
let gz0 = gz[25]
let gzmax = vecmax(abs(gz[5,45]))
echo "gz_us = $&gz0"
echo "gz_max_us = $&gzmax"

* closed-loop and loop gain, lowest R1
ac dec 50 1k 10g
let h = v(xlo)/v(ya)
let hdb = db(h)
let hph = 180/pi*cph(h)
let loop = h/(1 - h)
let ldb = db(loop)
let lph = 180/pi*cph(loop)
let giz = -i(vizlo)/i(vixlo)
let gizm = mag(giz)
let gizp = 180/pi*cph(giz)
meas ac bw_lo when hdb=-3
meas ac ph8_lo find hph at=8e6
meas ac gizm8_lo find gizm at=8e6
meas ac gizp8_lo find gizp at=8e6
meas ac gizm_dc_lo find gizm at=1e4
meas ac ugf_lo when ldb=0
meas ac lph_lo find lph at=ugf_lo
meas ac peak_lo max hdb

* same at the highest R1
let h = v(xhi)/v(ya)
let hdb = db(h)
let hph = 180/pi*cph(h)
let loop = h/(1 - h)
let ldb = db(loop)
let lph = 180/pi*cph(loop)
let giz = -i(vizhi)/i(vixhi)
let gizm = mag(giz)
let gizp = 180/pi*cph(giz)
meas ac bw_hi when hdb=-3
meas ac ph8_hi find hph at=8e6
meas ac gizm8_hi find gizm at=8e6
meas ac gizp8_hi find gizp at=8e6
meas ac gizm_dc_hi find gizm at=1e4
meas ac ugf_hi when ldb=0
meas ac lph_hi find lph at=ugf_hi
meas ac peak_hi max hdb

let bwlo = bw_lo/1e6
let bwhi = bw_hi/1e6
let pmlo = 180 + lph_lo
let pmhi = 180 + lph_hi
let ugflo = ugf_lo/1e6
let ugfhi = ugf_hi/1e6
echo "bw_mhz = $&bwlo"
echo "bw_r1max_mhz = $&bwhi"
echo "x_phase_8mhz_deg = $&ph8_lo"
echo "x_phase_8mhz_r1max_deg = $&ph8_hi"
echo "peaking_db = $&peak_lo"
echo "peaking_r1max_db = $&peak_hi"
echo "loop_ugf_mhz = $&ugflo"
echo "loop_ugf_r1max_mhz = $&ugfhi"
echo "pm_deg = $&pmlo"
echo "pm_r1max_deg = $&pmhi"
echo "iz_gain_dc = $&gizm_dc_lo"
echo "iz_gain_8mhz = $&gizm8_lo"
echo "iz_phase_8mhz_deg = $&gizp8_lo"
echo "iz_gain_8mhz_r1max = $&gizm8_hi"
echo "iz_phase_8mhz_r1max_deg = $&gizp8_hi"
.endc
.end
