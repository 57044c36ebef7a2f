* weirtrim clock macro

.subckt weirtrim vdd vss ibias en sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 clk

* bias and sequencing
xbias ibias en_int vdd vss nbias pbias bias
xenable en clk vdd vss vmid nbias en_int pre settle enable
xvmid vdd vss en_int pre nbias pbias vmid vamp n1 n2 vmid n1 n2 fvf0 fvf0 fvf1 fvf1 fvf2 fvf2 vmid_buf

* oscillator
xcore n1 n2 x1 x2 vmid sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 vdd vss nbias pbias osc_core
xloop n1 x1 vmid vamp pre settle en_int vdd vss nbias pbias sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 amp_loop

* clock output, squaring the voltage across R2
xcomp x2 n1 en_int pre vdd vss nbias pbias clk comparator

* estimated wire loads
cwvmid vmid vss 20f
cwnbias nbias vss 10f
cwpbias pbias vss 10f

.ends weirtrim
