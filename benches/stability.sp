weirtrim loop stability of the vmid buffer and the conveyors' X followers

.include ../cells/bias.spice
.include ../cells/vmid_buf.spice
.include ../cells/ccii_n.spice
.include ../cells/ccii_p.spice
.include ../cells/r1_ladder.spice
.include ../cells/osc_core.spice
.include ../cells/amp_loop.spice
.include ../cells/comparator.spice
.include sel_static.inc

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
xloop n1 cx1 vmid vamp pre 0 en_int vdd 0 nbias pbias sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 amp_loop
xcomp cx2 n1 en_int pre vdd 0 nbias pbias clk comparator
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

* U1 into the R1 ladder, loop broken at its sense pin
vy1 u1y 0 0.6 ac 0
xu1 u1y u1x u1xs u1z vdd 0 nbias pbias ccii_n
vbrk1 u1xs u1x 0 ac 0
xr1 u1x mid06 sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 0 r1_ladder
vz1 u1z 0 0.6

* U2 with osc_core's load on x2, loop broken at its sense pin: R2 into C1, the phase-lead Cc from n1
* back to x2 through Rs, the comparator on x2 and n1 with its clock load, and the wiring on x2
vy2 u2y 0 0.6 ac 0
xu2 u2y u2x u2xs u2z vdd 0 nbias pbias ccii_p
vbrk2 u2xs u2x 0 ac 0
xr2 u2x u2n1 0 r2_pieces
xc1 u2n1 0 c1_units
xcc2 u2n1 u2x cc_units
rn1hold u2n1 mid06 1meg
xcmp2 u2x u2n1 en_int prelow vdd 0 nbias pbias u2clk comparator
cclk2 u2clk 0 50f
cwx2 u2x 0 80f
vz2 u2z 0 0.6

* U1 closed, for its X phase and Gz
vy3 u3y 0 0.6 ac 0
xu3 u3y u3x u3x u3z vdd 0 nbias pbias ccii_n
xr3 u3x mid06 sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 0 r1_ladder
vz3 u3z 0 0.6 ac 0

* U2 closed with the same load, for its X phase and Gz
vy4 u4y 0 0.6 ac 0
xu4 u4y u4x u4x u4z vdd 0 nbias pbias ccii_p
xr4 u4x u4n 0 r2_pieces
xc4 u4n 0 c1_units
xcc4 u4n u4x cc_units
rn4hold u4n mid06 1meg
xcmp4 u4x u4n en_int prelow vdd 0 nbias pbias u4clk comparator
cclk4 u4clk 0 50f
cwx4 u4x 0 80f
vz4 u4z 0 0.6 ac 0

* Gz probes, z driven alone
vy5 u5y 0 0.6
xu5 u5y u5x u5x u5z vdd 0 nbias pbias ccii_n
xr5 u5x mid06 sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 0 r1_ladder
vz5 u5z 0 0.6 ac 0
vy6 u6y 0 0.6
xu6 u6y u6x u6x u6z vdd 0 nbias pbias ccii_p
xr6 u6x u6n 0 r2_pieces
xc6 u6n 0 sky130_fd_pr__cap_mim_m3_1 w=33 l=33
vz6 u6z 0 0.6 ac 0

.subckt r2_pieces a b vss
xr0 a m1 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr1 m1 m2 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr2 m2 m3 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr3 m3 m4 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr4 m4 m5 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr5 m5 m6 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr6 m6 m7 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr7 m7 m8 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr8 m8 m9 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr9 m9 m10 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr10 m10 m11 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr11 m11 m12 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr12 m12 b vss sky130_fd_pr__res_high_po w=1.02 l=1.0
.ends r2_pieces

.subckt rs_pieces a b vss
xr0 a m1 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr1 m1 m2 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr2 m2 m3 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr3 m3 b vss sky130_fd_pr__res_high_po w=1.02 l=1.0
.ends rs_pieces

* C1 and Cc as osc_core draws them, in units of 9.95 um square, Cc with Rs to x2
.subckt c1_units a vss
xc0 a vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2 a vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc3 a vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc4 a vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc5 a vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc6 a vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc7 a vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc8 a vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc9 a vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc10 a vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
.ends c1_units
.subckt cc_units a b
xc0 a l sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1 a l sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2 a l sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xrs l b 0 rs_pieces
.ends cc_units

* mid-rail reference of the conveyor loops, and the comparators' pre held low
vmid06 mid06 0 0.6
vprelow prelow 0 0

.control
echo "vmid_buf_stability: operating point"
op
let pre1_err_mv = (v(n1) - v(vamp))*1e3
let pre2_err_mv = (v(n2) - v(vmid) - 11/9*(v(vamp) - v(vmid)))*1e3
echo "preset_n1_error_mv = $&pre1_err_mv"
echo "preset_n2_error_mv = $&pre2_err_mv"

* break each loop in turn at its sense port
* loop k is opened by source k of srcs, and its gain is out over sense
set srcs = ( vb0 vl0 vb1 vl1 vb2 vl2 vr0 vrl0 )
set outs = ( vmid x0 n1 x1 n2 x2 rvmid rx0 )
set senses = ( vmid_s x0_s n1_s x1_s n2_s x2_s rvmid_s rx0_s )
set labels = ( vmid_pre vmid_fvf_pre pre1 pre1_fvf pre2 pre2_fvf vmid vmid_fvf )
foreach k 1 2 3 4 5 6 7 8
  set src = $srcs[$k]
  set out = $outs[$k]
  set sense = $senses[$k]
  set label = $labels[$k]
  echo "vmid_buf_stability: loop $label"
  alter $src acmag = 1
  ac dec 40 1e3 1e10
  let loop = -v($out) / v($sense)
  let gain_db = db(loop)
  let phase = 180 + 180 / pi * cph(loop)
  meas ac ugf when gain_db=0 fall=last
  meas ac pm find phase at=ugf
  let ugf_mhz = ugf / 1e6
  let pm = pm - 360 * floor((pm + 180) / 360)
  echo "pm_deg = $&pm"
  echo "pm_deg_$label = $&pm"
  echo "ugf_mhz_$label = $&ugf_mhz"
  alter $src acmag = 0
  destroy all
end

* output impedance of vmid, running and during pre
echo "vmid_buf_stability: vmid impedance"
alter @irz[acmag] = 1
ac dec 40 1e5 1e9
meas ac z6 find vm(rvmid) at=6e6
meas ac z8 find vm(rvmid) at=8e6
meas ac z11 find vm(rvmid) at=11e6
meas ac zpeak max vm(rvmid) from=1e5 to=1e9
meas ac zband max vm(rvmid) from=6e6 to=11e6
echo "zvmid_ohm_6mhz = $&z6"
echo "zvmid_ohm_8mhz = $&z8"
echo "zvmid_ohm_11mhz = $&z11"
echo "zvmid_peak_ohm = $&zpeak"
echo "zvmid_ohm = $&zband"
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

* conveyor X loops at both ends of the code
foreach code 0 63
  alterparam code = $code
  reset
  alter @vbrk1[acmag] = 1
  alter @vbrk2[acmag] = 1
  alter @vy3[acmag] = 1
  alter @vy4[acmag] = 1
  alter @vz5[acmag] = 1
  alter @vz6[acmag] = 1
  ac dec 40 1e4 1e10
  let loop1 = -v(u1x) / v(u1xs)
  let loop2 = -v(u2x) / v(u2xs)
  let gain1db = db(loop1)
  let gain2db = db(loop2)
  let phase1 = 180 / pi * cph(loop1)
  let phase2 = 180 / pi * cph(loop2)
  meas ac ugf1 when gain1db=0 fall=1
  meas ac ugf2 when gain2db=0 fall=1
  meas ac ph1 find phase1 at=ugf1
  meas ac ph2 find phase2 at=ugf2
  let pm1 = 180 + ph1
  let pm2 = 180 + ph2
  let xph1 = 180 / pi * cph(v(u3x))
  let xph2 = 180 / pi * cph(v(u4x))
  meas ac xphase1 find xph1 at=8e6
  meas ac xphase2 find xph2 at=8e6
  let gz1 = real(-i(vz5))
  let gz2 = real(-i(vz6))
  meas ac gzu1 find gz1 at=1e5
  meas ac gzu2 find gz2 at=1e5
  echo "pm_deg = $&pm1"
  echo "pm_deg = $&pm2"
  echo "pm_u1_deg_code$code = $&pm1"
  echo "pm_u2_deg_code$code = $&pm2"
  let ugf1_mhz = ugf1 / 1e6
  let ugf2_mhz = ugf2 / 1e6
  let gz1_us = gzu1 * 1e6
  let gz2_us = gzu2 * 1e6
  echo "ugf_u1_mhz_code$code = $&ugf1_mhz"
  echo "ugf_u2_mhz_code$code = $&ugf2_mhz"
  echo "xphase_u1_deg_8mhz_code$code = $&xphase1"
  echo "xphase_u2_deg_8mhz_code$code = $&xphase2"
  echo "gz_u1_us_code$code = $&gz1_us"
  echo "gz_u2_us_code$code = $&gz2_us"
  destroy all
end
.endc
.end
