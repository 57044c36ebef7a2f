enable testbench

.include ../../cells/bias.spice
.include ../../cells/vmid_buf.spice
.include ../../cells/enable.spice

* supply, stepped or ramped
vsupply vdd 0 pwl(0 {vdd} 1 {vdd})
vbench bench 0 {vdd}

* bench current source
iref sref 0 10u
xsref sref sref bench bench sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsout ibias sref bench bench sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* en and clk from logic drivers
ven enin 0 pwl(0 0 0.5u 0 0.502u {vdd} 2.52u {vdd} 2.522u 0 3.0u 0 3.002u {vdd} 3.2u {vdd} 3.202u 0 3.3u 0 3.302u {vdd} 6.08u {vdd} 6.082u 0)
ren enin en 1k
vclk clkin 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clkin clk 1k
cclk clk 0 50f

* macro blocks around the sequencer
vidd vdd vddc 0
xenable en clk vddc 0 vmid nbias en_int pre settle enable
xbias ibias en_int vdd 0 nbias pbias bias
xbuf vdd 0 en_int pre nbias pbias vmid vamp vpre1 vpre2 vmid vpre1 vpre2 x0 x0 x1 x1 x2 x2 vmid_buf
cen en_int 0 100f
cpre pre 0 50f
cvm vmid 0 0.2p
rlad vmid lad 10k
clad lad 0 100p
cl1 vpre1 0 2.2p
rl1 vpre1 vmid 20k
cl2 vpre2 0 1.8p
rl2 vpre2 vmid 2.7k

.control
* measure power-down current with en low
echo "enable: power-down operating point"
op
let enable_idd_off_na = i(vidd)*1e9
let supply = v(vdd)
set supplyv = "$&supply"
echo "enable_idd_off_na = $&enable_idd_off_na"

save v(en) v(clk) v(en_int) v(pre) v(vmid) v(vdd) i(vidd) v(xenable.supply_ok) v(xenable.vmid_ok) v(xenable.ramp)

* sequence with a steady supply
echo "enable: en pulse, short low pulse, en falling with clk high and low"
tran 1n 7u
meas tran t_pre1 when v(pre)=0.9 fall=1
meas tran t_eni1 when v(en_int)=0.9 rise=1
meas tran t_pre3 when v(pre)=0.9 fall=3
meas tran t_ok when v(xenable.vmid_ok)=0.9 rise=1
meas tran t_sup when v(xenable.supply_ok)=0.9 rise=1
meas tran t_enif1 when v(en_int)=0.9 fall=1
meas tran t_clkf when v(clk)=0.9 fall=21
meas tran t_enif3 when v(en_int)=0.9 fall=3
meas tran idd_run find i(vidd) at=2.4u
meas tran vmid_run find v(vmid) at=2.4u
let pre_ns = (t_pre1 - 0.501e-6)*1e9
let en_int_rise_ns = (t_eni1 - 0.501e-6)*1e9
let supply_ok_ns = (t_sup - 0.501e-6)*1e9
let vmid_ok_ns = (t_ok - 0.501e-6)*1e9
let pre_after_pulse_ns = (t_pre3 - 3.301e-6)*1e9
let hold_clk_high_ns = (t_enif1 - 2.521e-6)*1e9
let en_int_after_clk_fall_ns = (t_enif1 - t_clkf)*1e9
let hold_clk_low_ns = (t_enif3 - 6.081e-6)*1e9
let enable_idd_ua = idd_run*1e6
echo "pre_ns = $&pre_ns"
echo "en_int_rise_ns = $&en_int_rise_ns"
echo "supply_ok_ns = $&supply_ok_ns"
echo "vmid_ok_ns = $&vmid_ok_ns"
echo "pre_after_pulse_ns = $&pre_after_pulse_ns"
echo "hold_clk_high_ns = $&hold_clk_high_ns"
echo "en_int_after_clk_fall_ns = $&en_int_after_clk_fall_ns"
echo "hold_clk_low_ns = $&hold_clk_low_ns"
echo "enable_idd_ua = $&enable_idd_ua"
echo "vmid_v = $&vmid_run"

* ramp the supply over 20 us with en tied high
echo "enable: 20 us supply ramp with en high"
alter @vsupply[pwl] = [ 0 0 20u $supplyv 30u $supplyv ]
alter @ven[pwl] = [ 0 0 20u $supplyv 30u $supplyv ]
tran 2n 24u
meas tran t_ramp_pre when v(pre)=0.9 fall=1
meas tran vdd_at_pre_end find v(vdd) when v(pre)=0.9 fall=1
meas tran vdd_at_supply_ok find v(vdd) when v(xenable.supply_ok)=0.9 rise=1
meas tran vmid_at_pre_end find v(vmid) when v(pre)=0.9 fall=1
let ramp_pre_end_us = t_ramp_pre*1e6
echo "ramp_pre_end_us = $&ramp_pre_end_us"
echo "ramp_vdd_at_pre_end = $&vdd_at_pre_end"
echo "ramp_vdd_at_supply_ok = $&vdd_at_supply_ok"
echo "ramp_vmid_at_pre_end = $&vmid_at_pre_end"
.endc
.end
