* Amplitude loop

.subckt amp_loop n1 x1 vmid vamp pre settle en_int vdd vss nbias pbias sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7

* control inverters
xpreinvn pre_b pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpreinvp pre_b pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvn en_b en_int vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xeninvp en_b en_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low current reference for the detector loads and the replica
xnsub plow nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ smallest unit slice, 2 uA
xplow plow plow vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=1 ad=2.436 as=2.436 pd=17.38 ps=17.38  $ 10:1 down to the follower loads

* n1 or vmid onto the coupling plates
* The plates sit on vmid during pre so that the coupling caps already hold the charge of an orbit centred on vmid when n1 is released.
* An NMOS alone turns off when n1 rises past 1 V, which clips the gate and lets a large swing grow further.
xcouplerun n1 pre_b couple vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 kohm against 40 kohm of the plates at 8 MHz
xcouplerunp n1 pre couple vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoupleprs vmid pre couple vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* valley detector on n1 around its own average
* The detector gate is AC coupled and rides on vamp, so its valley is vamp - A and the DC level of n1 drops out.
xccouple couple sense sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1  $ 0.4 pF
xrsense sense vamp vss sky130_fd_pr__res_high_po w=0.35 l=508  $ 500 kohm, high-pass at 0.8 MHz, no DC from vamp
* Tie sense to vamp during pre. The high-pass alone keeps the kick of the vmid ramp for about 0.2 us after pre.
xsensepre sense pre vamp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low Vt, since vmid's rise lifts sense near 1 V, where a regular switch is off when slow and cold
xpdet vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 6 fingers, so the gate loads the 0.4 pF coupling by about 10%
xpdet1 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet2 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet3 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet4 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet5 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref vss vset hold_ref hold_ref sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to the detector, same fingers and load
xpref1 vss vset hold_ref hold_ref sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref2 vss vset hold_ref hold_ref sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref3 vss vset hold_ref hold_ref sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref4 vss vset hold_ref hold_ref sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref5 vss vset hold_ref hold_ref sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpldet hold_det plow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 0.2 uA, detector pole near 0.6 MHz
xplref hold_ref plow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xchdet hold_det vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF
xchref hold_ref vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* set point
* The reference follower sits a third of vamp - vmid below the detector's DC level, about 33 mV, the shift
* that a valley of about 115 mV makes on the detector at tt. Both sides are alike, so the set point is a
* resistor ratio and does not move with the followers' threshold.
xrset0 vamp set1 vss sky130_fd_pr__res_high_po w=0.35 l=508  $ 500 kohm pieces, 16 nA from vmid_buf's tap
xrset1 set1 set2 vss sky130_fd_pr__res_high_po w=0.35 l=508
xrset2 set2 set3 vss sky130_fd_pr__res_high_po w=0.35 l=508
xrset3 set3 vset vss sky130_fd_pr__res_high_po w=0.35 l=508
xrset4 vset set4 vss sky130_fd_pr__res_high_po w=0.35 l=508
xrset5 set4 set5 vss sky130_fd_pr__res_high_po w=0.35 l=508
xrset6 set5 set6 vss sky130_fd_pr__res_high_po w=0.35 l=508
xrset7 set6 set7 vss sky130_fd_pr__res_high_po w=0.35 l=508
xrset8 set7 set8 vss sky130_fd_pr__res_high_po w=0.35 l=508
xrset9 set8 set9 vss sky130_fd_pr__res_high_po w=0.35 l=508
xrset10 set9 set10 vss sky130_fd_pr__res_high_po w=0.35 l=508
xrset11 set10 vmid vss sky130_fd_pr__res_high_po w=0.35 l=508
* Codes 0 to 7 short one piece above the tap, which lowers the set point by about a fifth. At code 0 U1's X
* stage runs near its current limit, and the full set point lets the swing grow into the large orbit.
xsetlow vset sel_hi0 set3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 10 kohm on, against 500 kohm pieces

* equalize and charge the hold nodes during pre
* The 0.2 uA loads alone take microseconds to lift the hold and filter plates, which leaves the OTA inputs
* below its common-mode range after pre. Both nodes get the same boost, so their common decay after pre cancels.
xpbdet boost_det pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA unit
xsbdet hold_det boost_b boost_det vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbref boost_ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbref hold_ref boost_b boost_ref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Boost only until about 0.15 us after the enable reports vmid and the supply ready, 0.7 us before pre ends.
* A boost that lasts to the end of pre leaves both holds about 0.15 V above their followers' levels, and the
* detector's side then comes down only at the valleys, so the loop starts with an error that reads as no swing.
xbstinvp settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbstinvn settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbstset bhold settle_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbstdrain bhold nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 0.5 uA
xcbst bhold vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 0.1 pF
xbstoutp boost_b bhold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbstoutn boost_b bhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

xeqn hold_det pre hold_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeqp hold_det pre_b hold_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ripple filters
xrfdet hold_det filt_det vss sky130_fd_pr__res_high_po w=0.35 l=203  $ 200 kohm with 0.4 pF, 2 MHz
xcfdet filt_det vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xrfref hold_ref filt_ref vss sky130_fd_pr__res_high_po w=0.35 l=203
xcfref filt_ref vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* OTA bias cell
* A beta multiplier gives I = n Vt ln(16) / Rbias. Rbias, the pair's degeneration and the zero resistor are
* pieces of one res_high_po unit, so gm times Rzero is a ratio of piece counts.
xbdiode bn bn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak inversion at 1 uA
xbwide0 bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 units against one
xbwide1 bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbwide2 bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbwide3 bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbwide4 bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbwide5 bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbwide6 bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbwide7 bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbwide8 bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbwide9 bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbwide10 bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbwide11 bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbwide12 bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbwide13 bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbwide14 bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbwide15 bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbias0 bsrc vss vss sky130_fd_pr__res_high_po w=0.35 l=101  $ one unit, 1 uA, so the cell settles within pre
xbpdiode bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpout bn bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start and power-down of the cell
* Kick the cell out of its zero-current state during pre, which follows every enable.
xbkick kick pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ about 1 uA, near the cell current, so the cell leaves pre close to its level
xbkicksw bn pre_b kick vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbpoff bp en_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbnoff bn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* integrating OTA
* The pair is degenerated so that it stays linear over the detector's whole range, and its output current is
* bounded at the cell current. Its tails stay on during pre, where the equalized holds give it no input,
* so that its mirror is settled when pre falls.
* Keep the degeneration light. With 19 units the integrator moved the gate by about 1.5 mV/us for the
* largest error a dead core gives, and an envelope that a code move or a corner started off its set point
* ran into the large orbit or decayed before the gate followed.
xotaon tailgate en_int bn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xotaoff tailgate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtailref srcref tailgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half the cell current a side, since a ratio error between the sides reaches the input times I R
xtaildet srcdet tailgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinref mirror filt_ref srcref vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ weak inversion, large area for offset
xindet gate filt_det srcdet vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrdeg0 srcref deg1 vss sky130_fd_pr__res_high_po w=0.35 l=101  $ 4 units; with the devices' 1/gm in weak inversion the pair's gm is 1/(5.4 units)
xrdeg1 deg1 deg2 vss sky130_fd_pr__res_high_po w=0.35 l=101
xrdeg2 deg2 deg3 vss sky130_fd_pr__res_high_po w=0.35 l=101
xrdeg3 deg3 srcdet vss sky130_fd_pr__res_high_po w=0.35 l=101

xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low Vt, so the diode leaves the pair its headroom when slow and cold
xmirout gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* integrator with series-R zero
* The start OTA charges Ci through the bypass during pre, so the bypass must pass tens of uA with little drop.
xrzero0 gate zres1 vss sky130_fd_pr__res_high_po w=0.35 l=101  $ 5 units, 500 kohm
xrzero1 zres1 zres2 vss sky130_fd_pr__res_high_po w=0.35 l=101
xrzero2 zres2 zres3 vss sky130_fd_pr__res_high_po w=0.35 l=101
xrzero3 zres3 zres4 vss sky130_fd_pr__res_high_po w=0.35 l=101
xrzero4 zres4 zero vss sky130_fd_pr__res_high_po w=0.35 l=101
xcint zero vss sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5  $ 12 pF, zero near 27 kHz for margin at the lowest-gain corner
xbypn gate pre zero vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low Vt pair, so the bypass conducts over the whole ramp when slow and cold
xbypp gate pre_b zero vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loss device with half of n1 on its gate, and its twin on x1
xcupper couple gate sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7  $ ratio set for zero mean loss current
xclower gate vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xloss n1 gate vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 22 uS near 1.3 V gate
* U1 copies the twin's current into n2, which cancels the loss in the core's DC point and frequency.
* Draw it as a common-centroid pair with the loss device.
xtwin x1 gate vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to xloss
xgateoff gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* replica start level, on during pre
xprdrain rsrc_drain bp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 0.15 uA PTAT, the start where the slices are cut off
* The loss that the extracted core needs in the running macro rises from code 63 to code 0 at tt, so each group
* of eight codes adds its own slice to the replica's current. The slices were set by clock runs at tt, one
* code of each group, for a swing near 115 mV over 6 us; at ss_cold they are cut off and the base sets the start.
xprslice0 rslice0 bp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=2.35 ad=2.610 as=2.610 pd=18.58 ps=18.58  $ 3.8 uA at code 0
xprsel0 rsrc_drain sel_hi0 rslice0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprslice1 rslice1 bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2.35 ad=2.320 as=2.320 pd=16.58 ps=16.58  $ 3.4 uA at codes 8 to 23
xprsel1 rsrc_drain sel_hi1 rslice1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprslice2 rslice2 bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2.35 ad=2.320 as=2.320 pd=16.58 ps=16.58
xprsel2 rsrc_drain sel_hi2 rslice2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprslice3 rslice3 bp vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=2.35 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2.7 uA
xprsel3 rsrc_drain sel_hi3 rslice3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprslice4 rslice4 bp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=2.35 ad=1.508 as=1.508 pd=10.98 ps=10.98  $ 2.2 uA at code 32
xprsel4 rsrc_drain sel_hi4 rslice4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprslice5 rslice5 bp vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=2.35 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ 1.8 uA
xprsel5 rsrc_drain sel_hi5 rslice5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprslice6 rslice6 bp vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=2.35 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ 1.3 uA
xprsel6 rsrc_drain sel_hi6 rslice6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprslice7 rslice7 bp vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=2.35 ad=0.507 as=0.507 pd=4.08 ps=4.08  $ 0.73 uA at code 63
xprsel7 rsrc_drain sel_hi7 rslice7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswdrain replica_drain pre rsrc_drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ nfet, since a pfet at 0.6 V turns off when slow and cold
xprtop rsrc_top plow vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xswtop replica_top pre rsrc_top vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreplica replica_drain gate vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica1 replica_drain gate vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Two loss devices in triode carry the bias cell's PTAT current at the drop that ibias's current makes on the
* resistor. The currents are set from the gate that codes 0, 32 and 63 need at tt. The fast, hot corner needs
* 60 to 120 mV more than this level gives.
xrreplica replica_top vmid vss sky130_fd_pr__res_high_po w=1 l=372  $ 120 kohm

* level shift of the replica nodes
* The replica nodes sit about 0.14 V above vmid, below the start pair's common-mode range when slow and cold,
* where its tail fell into triode and the gate ramped too slowly to finish within pre.
xlsdsrc lsd_src pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ 2 uA
xlsdsw ls_drain pre_b lsd_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlsd vss replica_drain ls_drain ls_drain sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ small, so the replica nodes keep their poles far above the start loop
xlstsrc lst_src pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xlstsw ls_top pre_b lst_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlst vss replica_top ls_top ls_top sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start OTA
* Switch the tail on its drain side. A source switch lets the tail's source rise at the end of pre and kicks nbias.
xstail stail_sw nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 120 uA during pre only, settles Ci within pre
xstailsw stail pre stail_sw vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsindrain smirror ls_drain stail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsintop sout ls_top stail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsmirror smirror smirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ low Vt and wide, so the diode leaves the pair its range when slow and cold and the output reaches a 1.5 V gate
xsmirout sout smirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* Release the gate through a small switch. The wide output device alone kicks the gate by about 60 mV as its tail turns off.
xsout gate pre_b sout vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cwcouple couple vss 3f
cwgate gate vss 3f
cwsense sense vss 2f

.ends amp_loop
