* CCII+ conveyor

.subckt ccii_p y x xs z vdd vss nbias pbias

* cascode gate bias
xmbcn vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ 4 uA
xmdcn vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak diode, sets the driver drains near 0.25 V
xmbcp vcp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ 4 uA
xmdcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak diode, sets the pull-up drains near vdd - 0.35 V

* tail bias, a wide diode at low current density so that the tail keeps saturation at ss_cold
xmtn tb nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 5 uA from the 10 uA diode
xmtd tb tb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair
xmtail1 tail tb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 12 uA at the diode's density, Vdsat near 0.1 V
xmtail2 tail tb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtail3 tail tb vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=1 ad=1.86 as=1.86 pd=13.38 ps=13.38
xmy a y tail tail sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ low-Vt pair in its own well for inputs down to 0.35 V
xmx d xs tail tail sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ x sensed on its own pin, so a bench can break the loop
xmld d d vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ driver's current density, so node a rests at the driver's Vgs, four times the area for offset
xmla a d vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* x stage
xmpx1 px pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=14.98 ps=14.98  $ 36 uA in 9 uA units, 1.5 times the peak x current, long because they carry DC alone
xmpx2 px pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmpx3 px pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmpx4 px pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmcpx x vcp px vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmcnx x vcn nx vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnx nx a vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ driver

* miller compensation
* x drives about 0.5 pF in osc_core (the lead Cc through its resistor, the comparator, wiring). The x
* pole then sits near gm(xmnx) Cc / ((Cc + Ca) Cl), so Cc is made as large as node a's 80 fF to lift it
* toward the loop's crossover, at the price of more X lag at 8 MHz, which the core's lead cancels.
* Its current leaves x without reaching z, and sets the z gain error at 8 MHz.
xrz x xc vss sky130_fd_pr__res_high_po w=0.35 l=24  $ 25 kohm, its zero sits near the x pole, for margin with the load
xcc xc a sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ 80 fF

* z copy
xmpz1 pz pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmpz2 pz pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmpz3 pz pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmpz4 pz pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmcpz z vcp pz vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmcnz z vcn nz vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnz nz a vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends ccii_p
