# weirtrim

weirtrim is a trimmed 8.00 MHz clock macro for a low-power SKY130 microcontroller that has no crystal and
must run code within 4 us of wake-up. The oscillator is the grounded-capacitor FDNR circuit of one CCII-
and one CCII+ (circuit 1 of Table 2 in A. M. Soliman, "Generation of oscillators based on grounded
capacitor current conveyors with minimum passive components", sections 4 and 6). Both capacitors are
grounded MIM arrays, and the frequency is set by the grounded resistor R1 alone, so the 6-bit trim moves
R1 and never the oscillation condition. An amplitude loop holds the sine at n1 near 100 mV through a triode
loss device at n1 and its matched twin at x1, which takes the loss out of the frequency and the DC point.
A phase-lead capacitor across R2, which reaches x2 through a small resistor so that U2 does not drive it
bare, cancels most of the conveyors' X lag, so the loss the core needs moves less with the code (23 to 35
uS over the codes at tt, trimstep bench). A hysteretic comparator squares the voltage across R2 (x2 - n1) into the clock, and an
enable sequence presets both capacitors onto the steady orbit. A Python model of the core predicts the
frequency at every code from block simulations at each corner, and a SystemVerilog search finds the code in
production (documents Oscillator model, Trim logic and Production trim). Every circuit is a SPICE subcircuit on the PDK's 1.8 V
devices, cap_mim_m3_1 and res_high_po. The core, osc_core, is drawn with klayout.db and every macro bench
simulates its extracted netlist.

```
 ibias --> bias ------------------------- nbias, pbias to every block (ibias opened when en_int is low)
 en -----> enable --> en_int, pre (pre ends 0.7 us after vdd and vmid are ready)
           vmid_buf --> vmid, vamp, and during pre vpre1 onto n1, vpre2 onto n2
 sel_hi[7:0], sel_lo[7:0] --> r1_ladder --+
  +--------------- osc_core (drawn) ------+---------+
  | ccii_n (U1)  ccii_p (U2)  C1  C2  R2  r1_ladder |
  +---- n1 ---------------- n2 ------- x1 ---- x2 --+
        |  amp_loop: detector, OTA integrator, loss device on n1 and its twin on x1
        +- comparator (x2 - n1, hysteretic, glitch-free gate) --> clk (50 fF)
```

## Results

The figures below come from the whole run `signoff run signoff/weirtrim.toml` of commit 924aac7, whose
circuits are those of commit f423ab4, with osc_core simulated from its extracted layout (Magic, capacitance
only) and the other blocks on their schematics. The weirtrim configuration ends `SIGNOFF
OPEN`: every row that fails is on the list of open items, signoff/pending, with its reason, and the three
planted faults are caught. The datasheet (doc/datasheet.md) holds the same figures with their curves.

At tt the clock bench holds codes 32 and 63 in the small orbit for its 16 us (115 and 113 mV at n1, 49.74
and 50.03% duty, 426 uA), the trim search on the model's table returns code 31, the trimmed clock is within
0.32% of 8.00 MHz with the model within 0.17% of it, and the drift from 1.62 to 1.98 V and -40 to 85 C stays
within -2.90 to +1.91% at code 31. The search's first move on the running macro, from code 32 to 16 or 48,
keeps the clock running at tt and at slow process (codemove). The amplitude loop is still open (open item
amp_loop_start and the design failure note on the envelope's growth above its set point). With the
comparator wired as in the macro, the amploop bench's up step overshoots 124.7% at tt. At fast process code
32 squegs, at ff_hot and at the trim conditions of a fast part alike: its large orbit collapses, the clock
stops and restarts, over and over (hold bench). The search on the running macro would miscount its first
trial there, so the trim row is not met at fast process. At tt code 0 leaves the small orbit inside the clock
bench's window, and its large orbit collapses soon after: in a 60 us copy of the clock deck its clock stops
from about 16 to 39 us and again from about 51 us. Code 0 stops at ss_cold, and in the mismatch samples code
0 orbits or stops. The start-up, duty and amplitude-loop rows and the trim rows at slow and fast process stay
missed. Raise en only once vdd is within 1.62 to 1.98 V (Ports).

| row | limit | figure | where | status |
|---|---|---|---|---|
| main_tt | 7.2 to 8.8 MHz | 7.904 MHz | tt, code 32 | met |
| main_corners | 5.6 to 11.0 MHz | 7.904 MHz at tt, 6.352 MHz at ss_cold; none at ff_hot, where code 32 squegs: its large orbit collapses and the clock stops and restarts, repeatedly | code 32 | open |
| trim_corner | -1 to 1% | -0.32% at tt (code 31); not met at ff, where code 32 squegs at the trim conditions and the search on the running macro miscounts its first trial (the macro at code 63, the code the search returns on the model's table, runs at +0.52%); the clock stops at ss (code 2) | 1.8 V, 27 C | open |
| trim_vt | -5 to 5% | -2.90 to +1.91% at all six points | tt, code 31 | met |
| model_agree | -0.5 to 0.5% | +0.17% at tt, +0.17% at ff; none at ss | 1.8 V, 27 C | open |
| startup | 4 us | 7 of 24 runs with a code that never settles; 0.74 to 6.87 us where both settle | mismatch samples at every corner | open |
| duty | 45 to 55% | 49.74 and 50.03% at tt codes 32 and 63; code 0 at tt gives 53.02% in a large orbit at the end of the 16 us run, and that orbit collapses soon after and its clock stops, so the row is not met there; 50.02 and 50.21% at ss_cold codes 32 and 63, no clock at code 0; 49.81% at ff_hot code 63, 61.01% at code 0, no clock at code 32 | every corner, last 3 us of 16 us | open |
| idd | 450 uA | 425.7 to 426.5 uA | tt, codes 0, 32 and 63 | met |
| ipd | 200 nA | 68.2 nA | ff_hot | met |
| trim_step | 0.8% | 0.775% in the core bench with idle next stages; missed in the running macro at the sel_hi group boundaries, 0.899% at codes 31 to 32 and larger at the higher boundaries, up to 0.922% at codes 55 to 56 (clock_hold on commit 927cd0c, not run again; open item running_trim_step) | ss_cold; tt | met in the core bench, missed in the running macro |
| stability | 45 deg | 45.7 deg, U2's X loop with osc_core's load | ff_hot | met |
| amp_loop | 30% | 124.7% (up) and 10.8% (down) at tt, 61.1% (up) and 0.09% (down) at ss_cold; none at ff_hot, where the envelope is 225 mV before the up step and 42.5 mV after it | every corner, comparator on x2 and n1 as in the macro | open |
| logic_bench, logic_reset | 0 | 0 and 0 | RTL in Icarus | met |
| flow_setup, flow_hold, flow_route | 0 ns, 0 ns, 0 | 75.52 ns, 0.092 ns, 0 | routed logic | met |
| core_f (osc_core) | 5.6 to 11.0 MHz | 6.53 to 10.28 MHz | ss_cold to ff_hot, code 32, core alone | met |
| clk_pulse (project) | 40% of a period | 39.61% | ff_hot | open |
| duty_mismatch (project) | 45 to 55% | 46.3 to 73.3% where measured, not measured in 6 of 24 runs | start-up samples | open |
| amp_mismatch (project) | 85 to 130 mV | 0.0076 to 588 mV | start-up samples | open |
| search_move (project) | clock running 30 us after the move | runs through both moves at tt and ss; stops at ff, where code 32 starts in the large orbit | every process corner, 1.8 V, 27 C | open |
| hold_gap (project) | 0.3 us without a clock edge, code 32 held 100 us | 0.127 us at tt, 0.158 us at ss_cold; 14.48 us at ff_hot, where code 32 squegs (3.45 MHz counted over 20 to 100 us against 8.81 MHz by its median period) | every corner | open |
| hold_gap_trim (project) | 0.3 us without a clock edge, code 32 held 100 us | 0.127 us at tt, 0.160 us at ss; 5.36 us at ff, where code 32 squegs (5.85 MHz counted against 9.86 MHz) | every process corner, 1.8 V, 27 C | open |
| vmid_impedance (project) | 50 ohm | 32.5 ohm | ff_hot | met |
| comparator_offset (project) | 3 mV sigma | 2.54 mV | tt, 30 samples | met |
| conveyor_ierr, conveyor_vos1, conveyor_vos2 (project) | 1.5 uA, 3 mV, 3 mV sigma | 2.67 uA, 4.02 mV, 5.23 mV | tt, 30 samples | open |
| thd (stretch) | -40 dBc | -46.9 to -14.8 dBc | every corner | missed |
| jitter (stretch) | 50 ps rms | 393 to 505 ps, estimate from .noise | model | missed |

The drawn core passes KLayout's and Magic's DRC with no error and matches its schematic in netgen's LVS
(`signoff run signoff/osc_core.toml` in the CI run of commit 2ae0c3c, SIGNOFF PASS, 303 s for its row), its area is
73 872 um2, and its planted fault, a missing via under a ladder tap, is caught by LVS. The macro's planted
faults are caught by their rows: the ibias input switches of bias tied on (ipd), U2's Miller capacitor
shrunk from 6 to 4 um square (stability, 25.6 degrees), and a sign slip in the search's distance
(logic_bench). The core's natural frequency at every code, with the loss that the core needs solved with
its twin matched, comes from the trimstep bench on the extracted core (same whole run):

| corner | code 0 (MHz) | code 32 (MHz) | code 63 (MHz) | loss needed (uS) |
|---|---|---|---|---|
| tt | 10.37 | 8.12 | 6.41 | 23.1 to 35.0 |
| ss_cold | 8.33 | 6.53 | 5.15 | 15.8 to 19.9 |
| ff_hot | 13.04 | 10.28 | 8.15 | 35.5 to 77.7 |

The whole run of commit 924aac7 took 4655 s for weirtrim's rows and 245 s for its faults on 8 cores,
with three hand runs of ngspice beside it for its first half hour. The whole of `.ci/run` took 71 min 19 s
of wall time on 8 cores in a clean clone of commit 8d8b50d with an empty HOME, and ended green with the same
figures: osc_core's rows 208 s, weirtrim's rows 3676 s and its faults 226 s, the rest being the
installation, the 121 tests and the 17 mutants of the measurement code (all caught). The hold bench adds six
runs of 100 us, the longest 1195 s. Each ngspice run uses one
thread, and the time of each bench, summed over its runs (`python3 tools/run_record.py
build/signoff/weirtrim/spec`), was in the whole run of commit 924aac7:

| bench | runs | summed run time (min) | longest run (s) |
|---|---|---|---|
| amploop | 3 | 45.1 | 960 |
| ccii_dc | 30 | 0.3 | 1 |
| clock | 3 | 62.7 | 1304 |
| cmpoffset | 30 | 0.6 | 1 |
| codemove | 3 | 57.0 | 1185 |
| hold | 6 | 106.4 | 1195 |
| model | 3 | 2.7 | 66 |
| powerdown | 1 | 0.7 | 39 |
| pulses | 3 | 8.5 | 173 |
| stability | 3 | 10.4 | 280 |
| startup | 24 | 93.9 | 296 |
| trim | 9 | 132.7 | 986 |
| trimflow | 1 | 4.3 | 257 |
| trimlogic | 1 | 3.4 | 202 |
| trimstep | 3 | 14.4 | 341 |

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
| en | input | high runs the clock; low powers the macro down. Raise en only once vdd is within 1.62 to 1.98 V: with en high during a slow supply ramp the clock starts in a large orbit or late (document Start-up variants) |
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
