weirtrim loop stability of the conveyors' X followers and the vmid buffer
.include ../cells/ccii_n.spice
.include ../cells/ccii_p.spice
.include ../cells/r1_ladder.spice
.include sel_static.inc

* supplies and bias references
vsup vdd 0 {vdd}
vbench vbench 0 {vdd}
vmid vmid 0 0.6
iref_n vbench nbias 10u
xbias_n nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref_p pbias 0 10u
xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* U1 into the R1 ladder, loop broken at its sense pin
vy1 y1 0 0.6 ac 0
xu1 y1 x1 xs1 z1 vdd 0 nbias pbias ccii_n
vbrk1 xs1 x1 0 ac 1
xr1 x1 vmid sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 0 r1_ladder
vz1 z1 0 0.6

* U2 into R2 and C1, loop broken at its sense pin
vy2 y2 0 0.6 ac 0
xu2 y2 x2 xs2 z2 vdd 0 nbias pbias ccii_p
vbrk2 xs2 x2 0 ac 1
xr2 x2 n1 0 r2_pieces
xc1 n1 0 sky130_fd_pr__cap_mim_m3_1 w=33 l=33
vz2 z2 0 0.6

* U1 closed, for its X phase and Gz
vy3 y3 0 0.6 ac 1
xu3 y3 x3 x3 z3 vdd 0 nbias pbias ccii_n
xr3 x3 vmid sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 0 r1_ladder
vz3 z3 0 0.6 ac 0

* U2 closed, for its X phase and Gz
vy4 y4 0 0.6 ac 1
xu4 y4 x4 x4 z4 vdd 0 nbias pbias ccii_p
xr4 x4 n4 0 r2_pieces
xc4 n4 0 sky130_fd_pr__cap_mim_m3_1 w=33 l=33
vz4 z4 0 0.6 ac 0

* Gz probes, z driven alone
vy5 y5 0 0.6
xu5 y5 x5 x5 z5 vdd 0 nbias pbias ccii_n
xr5 x5 vmid sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 0 r1_ladder
vz5 z5 0 0.6 ac 1
vy6 y6 0 0.6
xu6 y6 x6 x6 z6 vdd 0 nbias pbias ccii_p
xr6 x6 n6 0 r2_pieces
xc6 n6 0 sky130_fd_pr__cap_mim_m3_1 w=33 l=33
vz6 z6 0 0.6 ac 1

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

.control
foreach code 0 63
  alterparam code = $code
  reset
  ac dec 40 1e4 1e10
  let loop1 = -v(x1) / v(xs1)
  let loop2 = -v(x2) / v(xs2)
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
  let xph1 = 180 / pi * cph(v(x3))
  let xph2 = 180 / pi * cph(v(x4))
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
