* Mid-rail buffer and preset references

* Amplifier input stage
.subckt vmid_buf_stage plus minus first rail vdd vss pbias off
xrail rail off vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 uA at a few mV
xtail tail pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one 10 uA unit
xinm diode minus tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low Vt for inputs near 0.6 V, long for offset
xinp first plus tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadd diode diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long mirror for gain and matching
xloadm first diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vmid_buf_stage

* Amplifier output slice, 10 uA
.subckt vmid_buf_slice out first rail vdd vss pbias
xsource out pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one 10 uA unit
xsinka out first vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the mirror load, so first sits at the diode level
xsinkb out first vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vmid_buf_slice

* Flipped voltage follower, 150 uA
.subckt vmid_buf_fvf gate x xgate out vdd vss pbias
xsource1 x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fifteen 10 uA units: the follower's gm puts the vmid pole above the local loop's crossover
xsource2 x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource3 x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource4 x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource5 x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource6 x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource7 x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource8 x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource9 x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource10 x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource11 x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource12 x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource13 x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource14 x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource15 x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollow1 x gate out vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ three 40 um fingers, near weak inversion for the most gm
xfollow2 x gate out vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfollow3 x gate out vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xshunt1 out xgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Vgs near 0.9 V keeps the follower saturated
xshunt2 out xgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshunt3 out xgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends vmid_buf_fvf

* Preset flipped voltage follower, 60 uA while rail is up
.subckt vmid_buf_drive gate x xgate out rail vdd vss pbias
xsource1 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ six 10 uA units, the sourcing limit
xsource2 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource3 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource4 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource5 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource6 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollow x gate out vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ wide, near weak inversion for the most gm
xshunt out xgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ narrow, so x stays above n2 while sourcing 45 uA
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ sets the local loop's crossover below the pole of gm over 2 pF
.ends vmid_buf_drive

* Preset flipped voltage follower for n2, 120 uA while rail is up
.subckt vmid_buf_drive_wide gate x xgate out rail vdd vss pbias
xsource1 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twelve 10 uA units, above the worst R1 and R2 currents at n2
xsource2 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource3 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource4 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource5 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource6 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource7 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource8 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource9 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource10 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource11 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource12 x pbias rail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollow1 x gate out vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ two copies of the n1 driver's devices, so x sits at the same level
xfollow2 x gate out vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xshunt1 out xgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshunt2 out xgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcx1 x vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcx2 x vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends vmid_buf_drive_wide

.subckt vmid_buf vdd vss en_int pre nbias pbias vmid vamp vpre1 vpre2 vmid_s vpre1_s vpre2_s x0 x0_s x1 x1_s x2 x2_s

* enable and preset inverters
xenp en_b en_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic, long against power-down leakage
xenn en_b en_int vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprep pre_b pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpren pre_b pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* divider
xdivsw top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 3.5 uA at under 1 mV
xr1 top t1 vss sky130_fd_pr__res_high_po w=0.5 l=45  $ 18 equal pieces, vref at 6 and vamp at 7
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=0.5 l=45
xr3 t2 t3 vss sky130_fd_pr__res_high_po w=0.5 l=45
xr4 t3 t4 vss sky130_fd_pr__res_high_po w=0.5 l=45
xr5 t4 t5 vss sky130_fd_pr__res_high_po w=0.5 l=45
xr6 t5 t6 vss sky130_fd_pr__res_high_po w=0.5 l=45
xr7 t6 t7 vss sky130_fd_pr__res_high_po w=0.5 l=45
xr8 t7 t8 vss sky130_fd_pr__res_high_po w=0.5 l=45
xr9 t8 t9 vss sky130_fd_pr__res_high_po w=0.5 l=45
xr10 t9 t10 vss sky130_fd_pr__res_high_po w=0.5 l=45
xr11 t10 vamp vss sky130_fd_pr__res_high_po w=0.5 l=45
xr12 vamp vref vss sky130_fd_pr__res_high_po w=0.5 l=45
xr13 vref b1 vss sky130_fd_pr__res_high_po w=0.5 l=45
xr14 b1 b2 vss sky130_fd_pr__res_high_po w=0.5 l=45
xr15 b2 b3 vss sky130_fd_pr__res_high_po w=0.5 l=45
xr16 b3 b4 vss sky130_fd_pr__res_high_po w=0.5 l=45
xr17 b4 b5 vss sky130_fd_pr__res_high_po w=0.5 l=45
xr18 b5 vss vss sky130_fd_pr__res_high_po w=0.5 l=45
xcamp vamp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, 25 ns with the divider

* vmid loop
xamp vref vmid_s first0 rail0 vdd vss pbias en_b vmid_buf_stage
xampout gate first0 rail0 vdd vss pbias vmid_buf_slice
xampout2 gate first0 rail0 vdd vss pbias vmid_buf_slice  $ a second slice for the follower's 1 pF of gate
xcc0 first0 zero0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrz0 zero0 gate vss sky130_fd_pr__res_high_po w=0.5 l=16  $ zero near the outer crossover, for margin during pre when hot
xfvf gate x0 x0_s vmid vdd vss pbias vmid_buf_fvf
xgoff gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ clamps, logic size
xxoff x0 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff vmid en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire vmid vss 50f

* preset bias and reference
* The preset slices take pbias and vamp through their own switches, which open before the rails fall.
* With the gates on pbias and vamp directly, the collapsing rails kick both by about 50 mV as the core is released.
xpbn pbias pre pbias_pre vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low resistance, so the slices see pbias as before
xpbp pbias pre_b pbias_pre vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpboff pbias_pre pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ logic size
xvan vamp pre vamp_pre vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ low Vt, or at ss_cold the inputs' start-up charge leaks into vamp for 0.3 us
xvap vamp pre_b vamp_pre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* preset driver for n1
* The amplifier senses n1 through its own small switch, so that no gate hangs on n1 after pre.
xpre1 vamp_pre fb1 first1 rail1 vdd vss pbias_pre pre_b vmid_buf_stage
xpre1out gate1 first1 rail1 vdd vss pbias_pre vmid_buf_slice
xcc1 first1 zero1 sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6  $ 1 pF as in the n2 loop, so both gates slew together from pre and n1 does not drag n2 down through R2
xrz1 zero1 gate1 vss sky130_fd_pr__res_high_po w=0.5 l=10
xdrv1 gate1 x1 x1_s drive1 rail1 vdd vss pbias_pre vmid_buf_drive
xg1off gate1 pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ clamps, logic size
xx1off x1 pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw1 drive1 pre vpre1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 200 ohm, 3 mV of charge on C1 at the fall of pre, low Vt to pass n1 up to 1 V at ss_cold
xsense1 vpre1_s pre fb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ gate load only, low Vt to pass n1 up to 1 V at ss_cold

* preset driver for n2, gain 1 + delta from vmid
* U2 copies R2's current back into n2, so n2 looks like -R2 and holds only while this loop keeps control.
* Its driver sources more than the R1 and R2 currents of the start, and both switches pass at any level of n2,
* because a sense switch that opens lets the loop push n2 further away and latch there until pre falls.
xpre2 vamp_pre fb2 first2 rail2 vdd vss pbias_pre pre_b vmid_buf_stage
xpre2out gate2 first2 rail2 vdd vss pbias_pre vmid_buf_slice
xcc2 first2 zero2 sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xrz2 zero2 gate2 vss sky130_fd_pr__res_high_po w=0.5 l=10
xdrv2 gate2 x2 x2_s drive2 rail2 vdd vss pbias_pre vmid_buf_drive_wide
xg2off gate2 pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ clamps, logic size
xx2off x2 pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw2 drive2 pre vpre2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1 kohm, which damps the preset loop against the negative capacitance that U2 and Cc put on n2, low Vt to source at ss_cold
xsense2 vpre2_s pre sense vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries the 0.6 uA of the divider, and with its PMOS puts no more diffusion on n2 than one 2 um switch
xsense2p vpre2_s pre_b sense vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1 sense f1 vss sky130_fd_pr__res_high_po w=0.5 l=30  $ 2 over 11 pieces, 1 + delta = 11/9
xf2 f1 fb2 vss sky130_fd_pr__res_high_po w=0.5 l=30
xg1 fb2 g1 vss sky130_fd_pr__res_high_po w=0.5 l=30
xg2 g1 g2 vss sky130_fd_pr__res_high_po w=0.5 l=30
xg3 g2 g3 vss sky130_fd_pr__res_high_po w=0.5 l=30
xg4 g3 g4 vss sky130_fd_pr__res_high_po w=0.5 l=30
xg5 g4 g5 vss sky130_fd_pr__res_high_po w=0.5 l=30
xg6 g5 g6 vss sky130_fd_pr__res_high_po w=0.5 l=30
xg7 g6 g7 vss sky130_fd_pr__res_high_po w=0.5 l=30
xg8 g7 g8 vss sky130_fd_pr__res_high_po w=0.5 l=30
xg9 g8 vmid vss sky130_fd_pr__res_high_po w=0.5 l=30

.ends vmid_buf
