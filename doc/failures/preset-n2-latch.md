# n2's preset latching away from its target

At ff_hot, code 0, n2 sat at 0.288 V through pre against a target of 0.78 V, and n1 was dragged 75 mV
below vamp. At ss_cold, codes 32 and 63, n2 ran up to 1.43 V while x2 clipped near 0.86 V, and came back only
as pre fell. At ss_cold, code 0, n2 settled 38 mV above its target. tt was correct at every code. These
figures come from a copy of benches/blocks/macro_diag.sp run for 1.2 us with tools/ngrun at each corner and
code, on the extracted core.

Cause: U2 copies the current of R2 into n2 in the sense that moves n2 further, so n2 is a negative
resistance of about R2 and its preset holds only while the driver stays in control. Three things took the
control away.

- The n2 switch and its sense switch were regular-Vt NMOS devices, which at ss_cold barely conduct at 0.65 V
  and not at all above about 0.85 V. With the sense switch off, the loop read a stale n2 and pushed the driver
  up while n2 ran away. With 0.6 uA through a nearly-off sense switch, it settled 38 mV high.
- The driver sourced only 60 uA. That is less than the R2 and R1 currents that pull n2 down while n1 is
  far above n2, so n2 stayed low once it had fallen far enough.
- The n1 loop slewed twice as fast as the n2 loop from the start of pre, so n1 rose first and R2 pulled
  n2 down just as the n2 driver was turning on. The n1 switch, the n1 sense switch and the vamp switch also
  had the same headroom fault at ss_cold, which left both preset loops saturated for 0.1 us once vmid and
  vamp came down from their start-up overshoot.

Fix: the n2 switch, the n1 switch, the n1 sense switch and the vamp switch are low-Vt devices of the same
sizes. The n2 sense switch is a low-Vt NMOS and a PMOS of half the old width each, so the diffusion on n1 and
n2 is what it was. The n2 driver is two copies of the n1 driver's devices, which gives 120 uA of source
current and twice the shunt. The n1 loop's Miller capacitor is 1 pF, as in the n2 loop, so both gates slew
together.

The same runs then gave no latch at any corner and code. In the last 100 ns of pre, n1 was within 0.6 mV of
vamp and n2 within 1.2 mV of its target. Both stayed within 5 mV from these times on.

| corner | pre falls | code 0 | code 32 | code 63 |
|---|---|---|---|---|
| tt | 0.80 us | 0.51 us | 0.51 us | 0.50 us |
| ff_hot | 0.91 us | 0.72 us | 0.72 us | 0.71 us |
| ss_cold | 1.01 us | 0.76 us | 0.73 us | 0.72 us |

At ff_hot_low_supply and ss_cold_high_supply, codes 0 and 63, the preset also held, settling by 0.47 and
0.58 us. Mismatch seeds 2, 3 and 4 (tools/ngrun --mismatch) at ss_cold and ff_hot, code 0, held too,
with static errors at the end of pre of up to 9 mV on n1 and 5 mV on n2, which are the preset amplifiers'
offsets. The stability bench (`signoff sim signoff/weirtrim.toml stability`, each of tt, ss_cold and ff_hot,
schematic preset) gave 76.9 to 77.9 degrees for the n2 preset loop, 71.3 to 74.3 degrees for its driver's
local loop and 75.5 to 79.9 degrees for the n1 preset loop. The row's worst, 46.2 degrees at ff_hot, is a
conveyor's X loop and did not change. The powerdown bench at ff_hot gave 3.67 nA.

At ss_cold the slowest part is vamp. vmid's rise lifts the amplitude loop's sense node to about 1 V through
its coupling plates, where that loop's regular-Vt sense switch to vamp is off, so the charge returns through
the 500 kohm sense resistor and holds vamp about 0.13 V high for 0.3 us. With that switch made low-Vt in a
run copy, the same ss_cold runs settled by 0.69 to 0.71 us.
