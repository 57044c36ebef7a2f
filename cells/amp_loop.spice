* Amplitude loop

.subckt amp_loop n1 vmid vamp pre en_int vdd vss nbias pbias

* control inverters
xpreinvn pre_b pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpreinvp pre_b pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvn en_b en_int vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xeninvp en_b en_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low current references
xpsub nlow pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ smallest unit slice, 1 uA
xnlow nlow nlow vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ 17:1 down to the OTA tail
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
xsensepre sense pre vamp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdet vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 17 fingers against 4 set the detector's own shift for 100 mV
xpdet1 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet2 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet3 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet4 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet5 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet6 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet7 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet8 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet9 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet10 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet11 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet12 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet13 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet14 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet15 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet16 vss sense hold_det hold_det sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref vss vmid hold_ref hold_ref sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same finger as the detector, narrow lvt devices differ in Vt
xpref1 vss vmid hold_ref hold_ref sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref2 vss vmid hold_ref hold_ref sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref3 vss vmid hold_ref hold_ref sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpldet hold_det plow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 0.2 uA, detector pole near 0.6 MHz
xplref hold_ref plow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xchdet hold_det vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF
xchref hold_ref vss sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9  $ 4/17 of the detector's, so both holds fall alike after pre

* equalize and charge the hold nodes during pre
* The 0.2 uA loads alone take microseconds to lift the hold and filter plates, which leaves the OTA inputs
* below its common-mode range after pre. Both nodes get the same boost, so their common decay after pre cancels.
xpbdet boost_det pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA unit
xsbdet hold_det pre_b boost_det vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbref boost_ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbref hold_ref pre_b boost_ref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeqn hold_det pre hold_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeqp hold_det pre_b hold_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ripple filters
xrfdet hold_det filt_det vss sky130_fd_pr__res_high_po w=0.35 l=203  $ 200 kohm with 0.4 pF, 2 MHz
xcfdet filt_det vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xrfref hold_ref filt_ref vss sky130_fd_pr__res_high_po w=0.35 l=203
xcfref filt_ref vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* integrating OTA
* It runs through pre as well, so its tail and mirror are settled when the loop closes. The start OTA overrides its 60 nA.
xtail tail nlow vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=1 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ 180 nA, gm near 2.5 uS
xinref mirror filt_ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ large area for offset
xindet gate filt_det tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, so the fast path keeps the gate ceiling
xmirout gate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fast path for large amplitude errors
* Two pairs with opposite 16:1 offsets add little gm near balance and up to 0.5 uA once the error passes about 100 mV.
xftail1 ftail1 nlow vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=1 ad=0.508 as=0.508 pd=3.98 ps=3.98  $ 250 nA
xfref1 mirror filt_ref ftail1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfdet1 gate filt_det ftail1 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xftail2 ftail2 nlow vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=1 ad=0.508 as=0.508 pd=3.98 ps=3.98
xfref2 mirror filt_ref ftail2 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfdet2 gate filt_det ftail2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator with series-R zero
xrzero gate zero vss sky130_fd_pr__res_high_po w=0.35 l=338  $ 333 kohm, keeps the gate pole near 2.4 MHz
xcint zero vss sky130_fd_pr__cap_mim_m3_1 w=47.4 l=47.4  $ 4.5 pF, 3 pF rings for microseconds at code 0
xbypn gate pre zero vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbypp gate pre_b zero vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* loss element with half of n1 on its gate
xcupper couple gate sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7  $ ratio set for zero mean loss current
xclower gate vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xloss n1 gate vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 22 uS near 1.3 V gate
xgateoff gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* replica start level, on during pre
xprdrain rsrc_drain plow vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ 0.85 uA, 44 mV on the replica
xswdrain replica_drain pre_b rsrc_drain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprtop rsrc_top plow vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xswtop replica_top pre_b rsrc_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreplica replica_drain gate vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The replica sees a fixed 40 mV instead of a linearised swing, so it reads low and its resistor is set above R2/delta.
xrreplica replica_top vmid vss sky130_fd_pr__res_high_po w=1 l=148  $ 48 kohm

* start OTA
* Switch the tail on its drain side. A source switch lets the tail's source rise at the end of pre and kicks nbias.
xstail stail_sw nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 30 uA, slews Ci in 0.13 us and settles within pre
xstailsw stail pre stail_sw vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsindrain smirror replica_drain stail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ low Vt for inputs near vmid, long for gain
xsintop gate replica_top stail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsmirror smirror smirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ wide for headroom up to a 1.5 V gate
xsmirout gate smirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* estimated wire loads
cwcouple couple vss 3f
cwgate gate vss 3f
cwsense sense vss 2f

.ends amp_loop
