* osc_core alone, with its next stages, driven at n1
* Two copies run side by side with twins of different conductance, so that the loss the core needs is
* solved for with its twin matched to it, as the amplitude loop keeps them.

.subckt core_probe drive sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 vdd n1 x1 vmid twin_l=14

* bias from kit devices fed by the bench's 10 uA
inb vdd nbias 10u
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnm pmir nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpm pbias pmir 0

* vmid from a 20 ohm source
vvmid vref 0 0.59
rvmid vref vmid 20

* twin of the loss on x1, a kit resistor with a current meter
vtwin x1 twin 0
xtwin twin vmid 0 sky130_fd_pr__res_high_po w=0.35 l={twin_l}

* n1 driven through 100 ohm
rdrive drive n1 100

* hold n2 at the orbit centre for the operating point alone
* n2's DC point is unstable with the loop closed, and the solver can land on the latched one. The 10 H
* bias tee is 190 Mohm at 3 MHz, so it leaves the admittance at n1 alone.
vhold hold 0 0.59
lhold hold n2 10

xcore n1 n2 x1 x2 vmid sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 vdd 0 nbias pbias osc_core

* next stages: the comparator on x2 - n1, and the amplitude loop disabled, its loss gate at ground
vpre pre 0 0
xcomp x2 n1 vdd pre vdd 0 nbias pbias clk comparator
cclk clk 0 50f
vvamp vamp_src 0 0.69
rvamp vamp_src vamp 10k
xloop n1 x1 vmid vamp pre 0 0 vdd 0 nbias pbias sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 amp_loop
.ends core_probe

vsup vdd 0 {vdd}
vdrive drive 0 0.59 ac 1
xa drive sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 vdd n1a x1a vmida core_probe twin_l=14
xb drive sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 vdd n1b x1b vmidb core_probe twin_l=20
