# weirtrim

weirtrim is a trimmed 8.00 MHz clock macro for a low-power SKY130 microcontroller that has no crystal and
must run code within 4 us of wake-up. The oscillator is the grounded-capacitor FDNR circuit of one CCII-
and one CCII+ (circuit 1 of Table 2 in A. M. Soliman, "Generation of oscillators based on grounded
capacitor current conveyors with minimum passive components", sections 4 and 6). Both capacitors are
grounded MIM arrays, and the frequency is set by the grounded resistor R1 alone, so the 6-bit trim moves
R1 and never the oscillation condition. An amplitude loop holds the sine at n1 near 100 mV through a triode
loss device at n1 and its matched twin at x1, which takes the loss out of the frequency and the DC point.
A hysteretic comparator squares the voltage across R2 (x2 - n1) into the clock, and an enable sequence
presets both capacitors onto the steady orbit. Every circuit is a SPICE subcircuit on the PDK's 1.8 V
devices, cap_mim_m3_1 and res_high_po. The core, osc_core, is drawn with klayout.db and every macro bench
simulates its extracted netlist.

```
 ibias --> bias ------------------------- nbias, pbias to every block (ibias opened when en_int is low)
 en -----> enable --> en_int, pre (pre ends 0.3 us after vdd and vmid are ready)
           vmid_buf --> vmid, vamp, and during pre vpre1 onto n1, vpre2 onto n2
 sel_hi[7:0], sel_lo[7:0] --> r1_ladder --+
  +--------------- osc_core (drawn) ------+---------+
  | ccii_n (U1)  ccii_p (U2)  C1  C2  R2  r1_ladder |
  +---- n1 ---------------- n2 ------- x1 ---- x2 --+
        |  amp_loop: detector, OTA integrator, loss device on n1 and its twin on x1
        +- comparator (x2 - n1, hysteretic, glitch-free gate) --> clk (50 fF)
```

## Results

The figures below come from the last whole sign-off run, `.ci/run` in a clean clone of this commit, with
osc_core simulated from its extracted layout (Magic, capacitance only) and the other blocks on their
schematics. The weirtrim configuration ended `SIGNOFF OPEN`: every row that failed is on the list of
open items, signoff/pending, with its reason. The run shows a macro that is not yet working: the core and
its trim ladder behave as designed, but the amplitude loop's start holds no code for long, so the rows
that need a settled clock at every code are missed or cannot be measured. At tt code 32 starts at the
right period but its envelope decays and the clock stops after 4.5 us, so even main_tt, met by the first
cut, is open.

| row | limit | figure | where | status |
|---|---|---|---|---|
| main_tt | 7.2 to 8.8 MHz | not measured: the clock at code 32 runs at 7.76 MHz from 0.5 to 4.5 us and then stops | tt | open |
| main_corners | 5.6 to 11.0 MHz | no clock at tt (after 4.5 us) and ss_cold; 7.42 MHz at ff_hot | code 32 | open |
| trim_corner, trim_vt | -1 to 1%, -5 to 5% | not measured: the search refuses an unsettled clock | every point | open |
| startup | 4 us | 23 of 24 runs with no settled clock | mismatch samples at every corner | open |
| duty | 45 to 55% | codes 32 and 63 give no lasting clock except code 32 at ff_hot (60.6%); code 0 63.4 to 69.2% | every corner | open |
| idd | 450 uA | 414.6 uA at code 0; codes 32 and 63 give no lasting clock | tt | open |
| ipd | 200 nA | 3.66 nA | ff_hot | met |
| trim_step | 0.8% | 0.815% (tt 0.770 to 0.779%) | ss_cold | open |
| stability | 45 deg | 46.2 deg | ff_hot | met |
| amp_loop | 30% | not measured: no held envelope before the step | every corner | open |
| model_agree, logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built | | not built |
| core_f (osc_core) | 5.6 to 11.0 MHz | 6.44 to 9.98 MHz | ss_cold to ff_hot, code 32, core alone | met |
| clk_pulse (project) | 40% of a period | 8.2% | ss_cold | open |
| duty_mismatch (project) | 45 to 55% | not measured | start-up samples | open |
| amp_mismatch (project) | 85 to 130 mV | 0.0006 to 513 mV | start-up samples | open |
| vmid_impedance (project) | 50 ohm | 32.4 ohm | ff_hot | met |
| comparator_offset (project) | 3 mV sigma | 2.54 mV | tt, 30 samples | met |
| conveyor_ierr, conveyor_vos1, conveyor_vos2 (project) | 1.5 uA, 3 mV, 3 mV sigma | 2.67 uA, 4.02 mV, 5.23 mV | tt, 30 samples | open |
| thd (stretch) | -40 dBc | -9.8 dBc | ss_cold, code 0 | missed |
| jitter (stretch) | 50 ps rms | no model yet | | not built |

The drawn core passes KLayout's and Magic's DRC with no error and matches its schematic in netgen's LVS
(signoff/osc_core.toml, same run), and its planted fault, a missing via under each ladder tap, is caught by
LVS. The planted circuit fault of the macro (the ibias input switches of bias tied on) is caught by the ipd
row. The core's natural frequency at every code, with the loss that the core needs solved with its twin
matched, comes from the trimstep bench on the extracted core:

| corner | code 0 (MHz) | code 32 (MHz) | code 63 (MHz) | loss needed (uS) |
|---|---|---|---|---|
| tt | 10.20 | 7.97 | 6.27 | 37 to 85 |
| ss_cold | 8.31 | 6.44 | 5.04 | 30 to 60 |
| ff_hot | 12.49 | 9.98 | 7.95 | 50 to 134 |

The whole of `.ci/run` took 19 minutes of wall time on 8 cores, of which the weirtrim rows took 896 s
and osc_core's checks and bench 136 s. Each ngspice run uses one thread, and the time of each bench,
summed over its runs (`python3 tools/run_record.py`), was:

| bench | runs | summed run time (min) | longest run (s) |
|---|---|---|---|
| amploop | 3 | 17.6 | 401 |
| ccii_dc | 30 | 0.2 | 1 |
| clock | 3 | 8.8 | 182 |
| cmpoffset | 30 | 0.5 | 2 |
| powerdown | 1 | 0.3 | 17 |
| pulses | 3 | 4.7 | 104 |
| stability | 3 | 5.3 | 137 |
| startup | 24 | 35.6 | 110 |
| trim | 9 | 9.9 | 77 |
| trimstep | 3 | 9.2 | 203 |

## Commands

You need ngspice, KLayout's Python module, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy,
matplotlib and pytest, and the project's sign-off command `signoff`, which runs the benches at every
corner, checks the drawn core in Magic, KLayout and netgen, and holds each figure to the specification.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the list of open items, signoff/pending.

| command | what it does |
|---|---|
| `make check` | the test command: checks the generated files against their generators, runs the project's tests and the measurement mutants, draws osc_core, then `signoff run` on each configuration in signoff/ |
| `make layout` | draws build/gds/osc_core.gds and writes the netlist that its LVS reads |
| `make sim` | runs the clock bench at tt and prints its figures |
| `make mutants` | applies each measurement mutant in tests/mutants to a copy and runs the tests against it |
| `make headroom` | conveyor headroom over the code-0 orbit at ss_cold (document Conveyor headroom) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (document Block benches at the crossings) |
| `make variants` | the enable sequence on the whole macro with a slow supply ramp and a short low pulse on en |
| `python3 tools/fit_r1_ladder.py` | fits R1 at every code on the extracted core and writes tools/r1_targets.csv |
| `make yield` | the Monte Carlo trim-yield record from the model (document Trim yield) |
| `make logic` | the trim logic's reset test and search bench in Icarus, against the model's table at tt |
| `make flow` | the trim logic through the stock OpenROAD flow (sky130hd), with its slack and violations |
| `python3 tools/datasheet_plots.py` | draws the datasheet's curves from the folders of a whole run |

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
| cells/ | one subcircuit a block; r1_ladder.spice is typed out by tools/gen_r1_ladder.py from tools/r1_targets.csv |
| layout/ | the klayout.db script that draws osc_core, and its device primitives |
| benches/ | the sign-off benches, one deck a bench, and their fixtures; benches/blocks/ holds block benches |
| model/ | the Python model of the core and its command bench (document Oscillator model) |
| rtl/ | the trim logic in SystemVerilog: trim_search and trim_decode (document Trim logic) |
| flow/ | the script and settings that run the stock OpenROAD flow on the trim logic |
| signoff/ | the configurations, the locked limits and the list of open items |
| tools/ | measurement code, the trim bench, the ladder fit, netlist generators, the yield record, the datasheet's plots and `ngrun` |
| tests/ | tests of the measurement, trim, model and logic code, their synthetic cases, the mutants and the planted faults |
| doc/ | the datasheet, the production procedure, the design review table, layout, crossings, headroom, design failures and attempts |
