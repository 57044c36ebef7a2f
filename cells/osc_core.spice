* FDNR oscillator core

.subckt osc_core n1 n2 x1 x2 vmid sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 vdd vss nbias pbias

* conveyors
xu1 n1 x1 x1 n2 vdd vss nbias pbias ccii_n
xu2 n2 x2 x2 n2 vdd vss nbias pbias ccii_p

* grounded capacitors, top plate on the signal
xc1_0 n1 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95  $ 11 equal units, 2.2 pF; C1 = (1 + delta) C2 with delta near 0.2
xc1_1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_2 n1 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_3 n1 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_4 n1 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_5 n1 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_6 n1 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_7 n1 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_8 n1 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_9 n1 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_10 n1 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_0 n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95  $ 9 equal units, 1.8 pF, Cz of both conveyors added on top
xc2_1 n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_3 n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_4 n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_5 n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_6 n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_7 n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_8 n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95

* floating R2
xr2_0 x2 r2_1 vss sky130_fd_pr__res_high_po w=1.02 l=1.0  $ 13 narrow pieces, one length with the R1 ladder
xr2_1 r2_1 r2_2 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr2_2 r2_2 r2_3 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr2_3 r2_3 r2_4 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr2_4 r2_4 r2_5 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr2_5 r2_5 r2_6 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr2_6 r2_6 r2_7 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr2_7 r2_7 r2_8 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr2_8 r2_8 r2_9 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr2_9 r2_9 r2_10 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr2_10 r2_10 r2_11 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr2_11 r2_11 r2_12 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xr2_12 r2_12 n1 vss sky130_fd_pr__res_high_po w=1.02 l=1.0

* phase lead across R2
* R2 Cc cancels the conveyors' X lag, so the loss that the core needs no longer follows the code. Top plate on n1,
* bottom plate on x2 through Rs. Rs keeps Cc from being a bare capacitive load on U2's X output: above
* 1 / (2 pi Rs Cc), near 96 MHz, x2 sees a resistor, which holds U2's X loop margin.
xcc_0 n1 x2l sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95  $ 3 units of C1's size, 0.6 pF, sized with U2's X lag
xcc_1 n1 x2l sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcc_2 n1 x2l sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xrs_0 x2 rs_1 vss sky130_fd_pr__res_high_po w=1.02 l=1.0  $ Rs, 4 pieces of R2's size, 2.8 kohm; more lifts the loss at code 0 past the start level
xrs_1 rs_1 rs_2 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xrs_2 rs_2 rs_3 vss sky130_fd_pr__res_high_po w=1.02 l=1.0
xrs_3 rs_3 x2l vss sky130_fd_pr__res_high_po w=1.02 l=1.0

* trim resistor R1
xr1 x1 vmid sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 vss r1_ladder

.ends osc_core
