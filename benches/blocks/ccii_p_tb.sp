CCII+ conveyor testbench
.include ../../cells/ccii_p.spice

* supply and bias units
vsup vdd 0 {vdd}
vmid vmid 0 0.6
ibn vdd nbias 10u
xmbn nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp pbias 0 10u
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dc transfer, R2 returned to vmid, z held at vmid
vddd vddd 0 {vdd}
vyd yds 0 0.6
ryd yds yd 1k
xdc yd xd xd zd vddd 0 nbias pbias ccii_p
vixd xd xdr 0
r2d xdr vmid 9k
vizd zd 0 0.6

* ac response, R2 into C1 at n1
vdda vdda 0 {vdd}
vya yas 0 0.6 ac 1
rya yas ya 1k
xac ya xa xa za vdda 0 nbias pbias ccii_p
vixa xa xar 0
r2a xar n1 9k
c1a n1 0 2.2p
rn1 n1 vmid 10meg
viza za 0 0.6

* power-down
vddp vddp 0 {vdd}
xpd vmid xp xp zp vddp 0 0 vddp ccii_p
rxp xp vmid 9k
vizp zp 0 0.6

.control
save v(yd) v(xd) i(vixd) i(vizd) i(vddd) i(vddp) v(ya) v(xa) i(vixa) i(viza)

* operating point
op
let idd = -i(vddd)*1e6
let ipd = -i(vddp)*1e9
let offset = (v(xd) - v(yd))*1e3
let iz_error = (i(vizd) - i(vixd))*1e6
echo "idd_ua = $&idd"
echo "ipd_na = $&ipd"
echo "offset_mv = $&offset"
echo "iz_error_ua = $&iz_error"

* dc transfer over the swing
dc vyd 0.35 0.85 0.01
let err = (v(xd) - v(yd))*1e3
let ierr = (i(vizd) - i(vixd))*1e6
let dxmax = vecmax(abs(err))
let dimax = vecmax(abs(ierr))
let ixpk = vecmax(abs(i(vixd)))*1e6
let gain_iz = (i(vizd)[45] - i(vizd)[5]) / (i(vixd)[45] - i(vixd)[5])
let gain_v = (v(xd)[45] - v(xd)[5]) / (v(yd)[45] - v(yd)[5])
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

* closed-loop and loop gain
ac dec 50 1k 10g
let h = v(xa)/v(ya)
let hdb = db(h)
let hph = 180/pi*cph(h)
let loop = h/(1 - h)
let ldb = db(loop)
let lph = 180/pi*cph(loop)
let giz = i(viza)/i(vixa)
let gizm = mag(giz)
let gizp = 180/pi*cph(giz)
meas ac bw_mhz when hdb=-3
meas ac ph8 find hph at=8e6
meas ac gizm8 find gizm at=8e6
meas ac gizp8 find gizp at=8e6
meas ac ugf when ldb=0
meas ac lph_ugf find lph at=ugf
meas ac peak_db max hdb
let bw = bw_mhz/1e6
let pm = 180 + lph_ugf
let ugfm = ugf/1e6
echo "bw_mhz = $&bw"
echo "x_phase_8mhz_deg = $&ph8"
echo "peaking_db = $&peak_db"
echo "loop_ugf_mhz = $&ugfm"
echo "pm_deg = $&pm"
echo "iz_gain_8mhz = $&gizm8"
echo "iz_phase_8mhz_deg = $&gizp8"
.endc
.end
