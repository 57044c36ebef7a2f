# weirtrim

weirtrim is a trimmed 8.00 MHz clock macro for a low-power SKY130 microcontroller that has no crystal and
must run code within 4 us of wake-up. The oscillator is the grounded-capacitor FDNR circuit of one CCII-
and one CCII+ (circuit 1 of Table 2 in A. M. Soliman, "Generation of oscillators based on grounded
capacitor current conveyors with minimum passive components", sections 4 and 6). Both capacitors are
grounded MIM plates, and the frequency is set by the grounded resistor R1 alone, so the 6-bit trim moves
R1 and never the oscillation condition. An amplitude loop holds the sine at n1 near 100 mV, a hysteretic
comparator squares n2 - n1 into the clock, and an enable sequence presets both capacitors onto the
steady orbit so that start-up never waits on noise. Every circuit is a SPICE subcircuit on the PDK's
1.8 V devices, cap_mim_m3_1 and res_high_po.

```
 ibias --> bias ------------------------- nbias, pbias to every block (ibias opened when en_int is low)
 en -----> enable --> en_int, pre (pre ends 0.3 us after vdd and vmid are ready)
           vmid_buf --> vmid, vamp, and during pre vpre1 onto n1, vpre2 onto n2
 sel_hi[7:0], sel_lo[7:0] --> r1_ladder --+
  +--------------- osc_core --------------+---------+
  | ccii_n (U1)  ccii_p (U2)  C1  C2  R2  r1_ladder |
  +---- n1 ---------------- n2 ---------------------+
        |  amp_loop: detector, OTA integrator, linearised low-Vt loss device on n1
        +- comparator (n2 - n1, hysteretic, glitch-free gate) --> clk (50 fF)
```

## Results

RESULTS_TABLE

## Commands

You need ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and the
project's sign-off command `signoff`, which runs the benches at every corner and holds each figure to the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items, signoff/pending.

| command | what it does |
|---|---|
| `make sim` | runs the clock bench at tt and prints its figures |
| `make check` | the test command: checks the generated netlists against their generators, runs the project's tests, then `signoff run` on each configuration in signoff/ |
| `make headroom` | conveyor headroom sweep at ss_cold (see doc/headroom.md) |
| `make blocks` | every block bench at tt, through tools/ngrun |

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 10 uA from a current source referred to vdd |
| en | input | high runs the clock; low powers the macro down |
| sel_hi[7:0] | input | one-hot group of the trim code (code[5:3]) |
| sel_lo[7:0] | input | one-hot tap within the group (code[2:0]) |
| clk | output | the clock, rail to rail into 50 fF; low while disabled and during the preset |

The trim code runs from 0 (highest frequency, least R1) to 63 (lowest frequency).

## Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a block; r1_ladder.spice is typed out by tools/gen_r1_ladder.py |
| benches/ | the sign-off benches, one deck a bench, and their fixtures; benches/blocks/ holds block benches |
| signoff/ | the configuration, the locked limits and the list of open items |
| tools/ | measurement code, the trim search on transistors, netlist generators and `ngrun` |
| tests/ | tests of the measurement and search code, and the planted faults |
| doc/ | the design review table, headroom record, design failures and attempts |
