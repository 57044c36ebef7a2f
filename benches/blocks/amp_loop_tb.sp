Amplitude loop on a bench tank
.include ../../cells/amp_loop.spice

.param lt=180u ct=2.1p gneg=25u
.param tpre=0.4u tstep=12u tback=24u tdown=36u tstop=48u

* supply and bias diodes
vsup vdd 0 {vdd}
inb vdd nbias 10u
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipb pbias 0 10u
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vmid from a 50 ohm source, vamp held on a capacitor
vmidsrc vmid_s 0 0.6
rmid vmid_s vmid 50
* Step vamp by +15 mV and -8 mV, which moves the amplitude by about 30% through the detector's gain
vampsrc vamp_s 0 pwl(0 0.7 {tstep} 0.7 {tstep+10n} 0.715 {tback} 0.715 {tback+10n} 0.7 {tdown} 0.7 {tdown+10n} 0.692)
ramp vamp_s vamp 100k
camp vamp 0 1p

* control inputs with 1 ns edges through 1 kohm
ven en_s 0 pwl(0 0 20n 0 21n {vdd})
ren en_s en_int 1k
vpre pre_s 0 pwl(0 0 20n 0 21n {vdd} {tpre} {vdd} {tpre+1n} 0)
rpre pre_s pre 1k

* tank with negative conductance, preset to the peak while pre is high
vgn gn 0 {gneg}
bneg vmid n1 i=v(gn)*(v(n1)-v(vmid))
ct n1 0 {ct}
lt n1 lsw {lt}
vlt lsw lsw2 0
slt lsw2 vmid 0 pre swrun
vpreset preset 0 0.7
spre preset n1 pre 0 swpre
.model swrun sw vt=-0.9 vh=0.05 ron=1 roff=1e12
.model swpre sw vt=0.9 vh=0.05 ron=100 roff=1e12

* device under test, current probe on n1
vprobe n1 n1_dut 0
vidd vdd vdd_dut 0
* The tank has no U1, so the twin's drain sits on vmid and carries nothing.
xdut n1_dut vmid vmid vamp pre 0 en_int vdd_dut 0 nbias pbias 0 0 0 0 1 0 0 0 amp_loop

* envelope from the tank current in quadrature
benv env_raw 0 v=sqrt((v(n1)-v(vmid))^2+({lt}/{ct+0.1p})*i(vlt)^2)
renv env_raw env 800
cenv env 0 100p

.save v(xdut.replica_drain) v(xdut.replica_top) v(xdut.stail) v(n1) v(vmid) v(env) v(xdut.gate) v(xdut.zero) i(vprobe) i(vidd) v(vamp) v(xdut.filt_det) v(xdut.filt_ref)
.tran 2n {tstop} 0 2n

.control
run
echo "amploop: transient done"
meas tran vgate_pre find v(xdut.gate) at=0.39u
meas tran rep_drain find v(xdut.replica_drain) at=0.39u
meas tran rep_top find v(xdut.replica_top) at=0.39u
meas tran stail find v(xdut.stail) at=0.39u
meas tran a_start find v(env) at=0.9u
meas tran a_set avg v(env) from=10u to=11.5u
meas tran vgate avg v(xdut.gate) from=10u to=11.5u
meas tran a_hi avg v(env) from=22u to=23.5u
meas tran a_back avg v(env) from=34u to=35.5u
meas tran a_lo avg v(env) from=46u to=47.5u
meas tran env_min_back min v(env) from=24u to=36u
meas tran a_2us find v(env) at=14u
meas tran idd avg i(vidd) from=10u to=11.5u
meas tran env_max_up max v(env) from=12u to=24u
meas tran env_min_dn min v(env) from=36u to=48u
let vn = v(n1)-v(vmid)
let pin = i(vprobe)*vn
let p2 = vn*vn
meas tran pin_avg avg pin from=10u to=11.5u
meas tran p2_avg avg p2 from=10u to=11.5u
meas tran idc avg i(vprobe) from=10u to=11.5u
meas tran gl_pre_fall avg pin from=0.43u to=0.68u
meas tran p2_pre_fall avg p2 from=0.43u to=0.68u
let gl_us = pin_avg/p2_avg*1e6
let gl_start_us = gl_pre_fall/p2_pre_fall*1e6
let a_set_mv = a_set*1e3
let idd_ua = idd*1e6
let loss_dc_na = idc*1e9
let ov_up = (env_max_up-a_hi)/(a_hi-a_set)*100
let ov_dn = (a_lo-env_min_dn)/(a_back-a_lo)*100
let ov_back = (a_back-env_min_back)/(a_hi-a_back)*100
let settle_frac = (a_2us-a_set)/(a_hi-a_set)
echo "a_set_mv = $&a_set_mv"
echo "gl_us = $&gl_us"
echo "gl_start_us = $&gl_start_us"
echo "vgate_v = $&vgate"
echo "vgate_pre_v = $&vgate_pre"
echo "idd_ua = $&idd_ua"
echo "loss_dc_na = $&loss_dc_na"
echo "overshoot_up_pct = $&ov_up"
echo "overshoot_down_pct = $&ov_dn"
echo "overshoot_back_pct = $&ov_back"
echo "step_done_at_2us = $&settle_frac"
let a_start_mv = a_start*1e3
let a_hi_mv = a_hi*1e3
let a_lo_mv = a_lo*1e3
echo "a_start_mv = $&a_start_mv"
echo "a_hi_mv = $&a_hi_mv"
echo "a_lo_mv = $&a_lo_mv"
set gate_final = "$&vgate"

* drive the OTA to its ceiling with the set point below vmid
* The margin keeps 0.1 V for the output device to stay saturated.
alter @ven[pwl] = [ 0 1.8 1 1.8 ]
alter @vpre[pwl] = [ 0 0 1 0 ]
alter @vampsrc[pwl] = [ 0 0.55 1 0.55 ]
op
let ceiling = v(xdut.gate)
let margin = ceiling - 0.1 - $gate_final
echo "ota_ceiling_v = $&ceiling"
echo "gate_margin_v = $&margin"
.endc
.end
