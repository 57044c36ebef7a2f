# n2's preset latching away from its target

At ff_hot, code 0, n2 sat at 0.288 V through pre against a target of 0.78 V, and n1 was dragged 75 mV
below vamp. At ss_cold, codes 32 and 63, n2 ran up to 1.43 V while x2 clipped near 0.86 V, and came back only
as pre fell. At ss_cold, code 0, n2 settled 38 mV above its target. tt was correct at every code. These
figures come from a copy of benches/blocks/macro_diag.sp run for 1.2 us with tools/ngrun at each corner and
code, on the extracted core.

Cause: U2 copies the current of R2 into n2 in the sense that moves n2 further, so n2 is a negative
resistance of about R2 and its preset holds only while the driver stays in control. Two things took the
control away. The n2 switch and its sense switch were regular-Vt NMOS devices, which at ss_cold barely conduct
at 0.65 V and not at all above about 0.85 V. With the sense switch off, the loop read a stale n2 and pushed
the driver up while n2 ran away, and with 0.6 uA through a nearly-off sense switch it settled 38 mV high.
The driver also sourced only 60 uA, which is less than the R2 and R1 currents that pull n2 down while n1
and n2 are far apart during the start, so n2 stayed low once it had fallen far enough. The n1 sense switch
and the vamp switch had the same headroom fault at ss_cold, which left the preset loops saturated for 0.1 us
once vmid and vamp settled.

Fix: the n2 switch, the n1 sense switch and the vamp switch are low-Vt devices of the same sizes, and the n2
sense switch is a low-Vt NMOS and a PMOS of half the old width each, so the diffusion on n1 and n2 is what
it was. The n2 driver is two copies of the n1 driver's devices (120 uA of source current and twice the
shunt). The same runs then gave n1 within 0.3 mV and n2 within 1.2 mV of their targets in the last 100 ns
of pre at all three corners and codes 0, 32 and 63, with no latch, settled within 5 mV from 0.51 us at tt,
0.72 us at ff_hot and 0.76 us at ss_cold.

The stability bench (`signoff sim signoff/weirtrim.toml stability`, schematic preset, each of tt, ss_cold
and ff_hot) gave 77.1 to 78.1 degrees for the n2 preset loop and 69.4 to 74.0 degrees for its driver's local
loop, and 46.2 degrees worst overall (the vmid loop during pre at ff_hot, which this fix does not touch). The
powerdown bench at ff_hot gave 3.67 nA.
