# Oscillator model

The model predicts the frequency of the FDNR core at every trim code from block figures that ngspice
measures at the same corner. It solves the core's own nodal equations, so every effect that the
architecture names has its place in them: the current gains alpha1 and alpha2, the loss Gl on n1 and its
twin on x1, each conveyor's X phase and Rx, the Z node's Gz and Cz, the R1 ladder's admittance at every
code, R2, C1, C2 and the wires of the drawn core, the next stages on n1, x1 and x2, and vmid's impedance.
It is a Python package, `model/`, on numpy and scipy.

## Equations

With ideal conveyors the core obeys the characteristic polynomial

    s^2 C1 C2 R2 + s (C2 (1 + R2 Gl) - alpha2 C1) + (alpha1 / R1 + alpha1 Gx - alpha2 Gl) = 0

and `model.characteristic_polynomial` returns its three coefficients. The model itself writes the core as a
nodal matrix of the five nodes n1, n2, x1, x2 and vmid and the two X currents, because the real blocks
add terms that the polynomial has no room for. Each conveyor is a three-port (Y, X and Z) described by the
parameters below, each a complex figure on a grid of 3 to 15 MHz in 1 MHz steps, so the X phase and the Z
phase at f0 are interpolated linearly between the two grid points around f0.

| parameter | meaning |
|---|---|
| beta | X voltage over Y voltage, open circuit; its angle is the X phase |
| zx | X output impedance; its real part at low frequency is Rx |
| alpha | Z current over the current that leaves X (sign -1 for the CCII-, +1 for the CCII+) |
| yz | Z output admittance, Gz + j omega Cz |
| yy | Y input admittance |
| betaz, yyx, yyz, yzd | the small remaining couplings (Z on X, X and Z on Y, Y straight to Z) |

The loss G sits on n1 and its twin on x1, both returning to vmid. The oscillation condition is the same
as in the core bench: with the twin equal to the loss, the determinant of the nodal matrix is zero for a
complex G at each frequency, and the core oscillates at the frequency where that G is real. That G is the
loss the amplitude loop must hold. The residual of the condition is R2 times the loss present less the
loss needed. It is negative when the oscillation grows and positive when it decays, and with ideal
conveyors and no loss it equals (C2 - alpha2 C1) / C2.

`model.bench_fixture` returns the core as benches/core.sp holds it (vmid from a 20 ohm source, the loss
taken to ground), which is how the model is compared with the core bench.

## Using the model

| call | returns |
|---|---|
| `model.read_corner(path)` | the parameters of a corner file; a missing, garbled or incomplete file raises ValueError |
| `model.write_corner(path, params)` | writes a corner file |
| `model.frequencies(params)` | numpy array of the 64 frequencies in Hz, index = code |
| `model.nearest_code(params, target_hz=8.0e6)` | (code, Hz) as the trim search finds it: binary search, nearer bracketing code kept |
| `model.residual(params, code=32, loss=0.0)` | residual of the oscillation condition |
| `model.ideal(c1, c2, r1, r2, alpha1, alpha2)` | parameters of ideal conveyors, for hand checks |

From the shell:

    signoff sim signoff/weirtrim.toml model --corner tt -j 2 --out build/signoff/model
    python3 -m model.table build/signoff/model/spec/model/tt/corner_tt.toml
    python3 -m model.compare CORNERFILE codes.txt --twins 67.1 47.9

`model.table` prints one line "code f_hz" a code, and nothing else. `model.compare` sets the model in the
core bench's fixture and prints its error against the codes.txt that benches/core.sp writes at the same
corner, solved exactly or, with `--twins`, as the core bench solves it.

## The model bench

`python3 -m model.bench` is the command bench `model` of signoff/weirtrim.toml. At each corner it splits
the osc_core of `$SIGNOFF_NETLIST` into U1, U2, the R1 ladder and the rest (C1, C2, R2 and the wires),
simulates them in four ngspice runs (two at a time), writes the corner file corner_CORNER.toml in
`$SIGNOFF_DIR`, reads it back, solves it and prints its figures. It exits non-zero when a simulation fails or a figure is missing.
A corner takes about 25 s.

The extracted osc_core is flat, so its devices are given to a block by the hierarchical net names that
Magic keeps (xu1_, xu2_, xr1_) and by the unnamed nets that those devices reach. A wire capacitor between
two blocks, or to a net of the core that the block has no port for, is taken to ground. With `--schematic`
the blocks are the cells' own instances.

| bench | what is measured |
|---|---|
| conveyors | each port held at its DC point through a bias tee and driven in turn, giving the 3 x 3 admittance of U1 and of U2 |
| ladder | the DC resistance and the two-port admittance top to vmid at every code, through sel lines of 1.5 kohm |
| core passives | the 5 x 5 admittance of C1, C2, R2 and the wires, turned into C to ground, coupling C and R2 at 8 MHz |
| next stages | the comparator running, its latch set to each side in turn, and the amplitude loop with its loss off, as a three-port on n1, x1 and x2 |
| vmid | vmid_buf running, its output impedance |
| noise | osc_core at code 32 in the core bench's fixture, .noise at n1 |

Printed figures (f_mhz, code and f_code_mhz use vmid_buf's impedance, the loss returned to vmid and the
comparator's two states in the mean; f_bench_mhz and loss_us use the core bench's fixture):

| figure | meaning |
|---|---|
| f_mhz | frequency at code 32 |
| code, f_code_mhz | code nearest 8.00 MHz and its frequency |
| max_step_pct, min_step_pct | largest and smallest step between adjacent codes |
| f_bench_mhz, loss_us | code 32 in the core bench's fixture, and the loss it needs |
| residual | residual of the oscillation condition at code 32 with no loss |
| jitter_ps, noise_pa, tank_pf | period-jitter estimate from .noise at code 32, the noise current at n1 and the tank |
| rx1_ohm, alpha1, xphase1_deg, zphase1_deg, gz1_us, cz1_ff | U1 near 8 MHz (the same with 2 for U2) |
| c1_pf, c2_pf, r2_kohm, r1_code32_kohm, zvmid_ohm | the passives and vmid |
| cload0_n1_ff, cload1_n1_ff | capacitance of the next stages at n1 in each comparator state |

## Corner file

A corner file is TOML. Complex figures are stored as two arrays, NAME_re and NAME_im. Every key below
must be present with exactly this shape and finite values, or `read_corner` refuses the file.

| key | shape | unit |
|---|---|---|
| format, version | "weirtrim-model-corner", 1 | |
| amplitude_v | number | V peak at n1 |
| loss_to_vmid | true or false | |
| grid_hz | N rising | Hz |
| core.c_ground_f | 5 (n1, n2, x1, x2, vmid) | F |
| core.coupling_f | 5 x 5, upper triangle used | F |
| core.r2_ohm | number | ohm |
| core.zvmid_ohm | N complex | ohm |
| u1, u2 | sign (-1, +1) and the nine parameters above, N complex each | S, ohm or none |
| load.y | 2 x N x 3 x 3 complex (comparator state, then n1, x1, x2) | S |
| ladder.r1_ohm | 64 | ohm |
| ladder.y_top, y_through, y_vmid | 64 x N complex | S |

Strings and numbers at the top level (corner, netlist, vdd_v, temp_c) are kept as information.

## Agreement with the core bench

The model in the core bench's fixture against benches/core.sp, both on the extracted osc_core with the
comparator and the amplitude loop from their schematics (runs `signoff sim signoff/weirtrim.toml trimstep`
and `model` at each corner, this commit). The core bench solves the loss from two twins of res_high_po
(14 and 20 um long) and takes the admittance at n1 as linear in the twin, so `model.compare --twins`
solves the model the same way with those two conductances, which an op of the two resistors gives
(67.1 and 47.9 uS at tt, 62.7 and 44.8 uS at ss_cold, 73.7 and 52.6 uS at ff_hot).

| corner | solved as the bench does: code 0, 32, 63 | range over 64 codes | exact solution: range over 64 codes |
|---|---|---|---|
| tt | +0.007%, +0.013%, +0.004% | -0.006 to +0.013% | -0.03 to +0.02% |
| ss_cold | +0.019%, +0.018%, +0.002% | +0.002 to +0.022% | -0.03 to +0.02% |
| ff_hot | +0.041%, +0.013%, -0.009% | -0.009 to +0.041% | -0.35 to +0.03% |

The loss that the model needs lies within 0.6 uS of the core bench's at every code when it is solved as
the bench does. The exact solution departs only at ff_hot's lowest codes, where the bench extrapolates
from its twins to the 135 uS that code 0 needs, so there the core bench itself reads up to 0.35% high.

The comparator's first stage is a latch, and with its inputs equal the operating point can land on the
latch's balanced, unstable point, where its input admittance is quite different. The next-stage bench
therefore sets the latch to each side by nodeset. The core bench's operating point leaves it with clk low
(state 0), which `bench_fixture` uses. While the clock runs the comparator spends half of each period in
each state, so the model of the macro takes the mean of the two. The comparison with the trimmed macro
itself, which model_agree judges, waits for the trim bench to print model_err_pct.

## Period jitter estimate

ngspice has no periodic noise analysis, so the jitter is an estimate. The noise bench holds n1 through a
noiseless 100 ohm with the needed loss and its twin as noiseless resistors, and .noise gives the voltage
noise at n1 near f0. Over the impedance at n1 it becomes the white noise current of the core at n1, to
which the loss device and its twin add 4kTG each. That current diffuses the phase of a sine of the set
amplitude (100 mV at n1) by Gamma_rms^2 S T / (2 q^2) a period, with Gamma_rms = 1/sqrt 2 and q the
charge swing of the equivalent tank at n1. The tank's capacitance is half the slope of the core's
susceptance at n1, C1 / 2 for ideal conveyors and equal capacitors, because C2 stores as much energy as
C1. The comparator's own noise and flicker noise are left out.

The figures below come from the model bench at each corner (`signoff sim signoff/weirtrim.toml model`, this
commit, extracted osc_core, the other blocks schematic).

| corner | noise current at n1 | tank | jitter estimate |
|---|---|---|---|
| tt | 10.6 pA/sqrt(Hz) | 1.16 pF | 323 ps rms |
| ss_cold | 9.1 pA/sqrt(Hz) | 1.29 pF | 343 ps rms |
| ff_hot | 12.4 pA/sqrt(Hz) | 1.04 pF | 301 ps rms |

The stretch row jitter (50 ps) is missed by a factor of about six. The core's noise current is that of a
few tens of microamps of conveyor current, while the tank holds only about 0.12 pC at 100 mV.

## Against the macro

The clock bench at tt on this commit (`signoff sim signoff/weirtrim.toml clock --corner tt`, extracted
core, other blocks schematic) gives code 32 at 7.74 to 7.79 MHz between 0.5 and 4.5 us, while its
envelope decays and the clock stops at 4.5 us. The model of the macro gives 8.02 MHz at code 32, 3% higher.
Until the amplitude loop holds a steady orbit the two cannot be compared on a settled clock, and the
model_agree row (0.5%) is likely to be missed by the model as it stands.

## What the model leaves out

The model is linear. The DC offsets of the conveyors (Vos, Ierr) and the loss device's square-law term
do not enter the frequency. The loss device and its twin are conductances with no capacitance of their
own, while the real pair, on at a gate near 1.3 V, adds its channel's capacitance (w = 1 um, l = 1.4 um
each) to n1 and to x1. The next stages are measured as the core bench holds them, with the loss gate
grounded, so the capacitive divider that couples half of n1 onto the gate loads n1 differently from the
running macro, where the gate floats at 8 MHz behind the integrator's 500 kohm. The amplitude does not
enter the frequency either, so any pull of the swing on f is outside the model.
