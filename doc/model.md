# Oscillator model

The model predicts the frequency of the FDNR core at every trim code from block figures that ngspice
measures at the same corner. It solves the core's own nodal equations, so every effect that the
architecture names has its place in them: the current gains alpha1 and alpha2, the loss Gl on n1 and its
twin on x1, each conveyor's X phase and Rx, the Z node's Gz and Cz, the R1 ladder's admittance at every
code, R2 with the phase-lead capacitor Cc across it, C1, C2 and the wires of the drawn core, and the
blocks of the running macro around the core (vmid_buf, the amplitude loop with its loss gate at the
running level, and the comparator). It is a Python package, `model/`, on numpy and scipy.

## Equations

With ideal conveyors the core obeys the characteristic polynomial

    s^2 R2 (C1 C2 + Cc (C2 - alpha2 C1)) + s (C2 (1 + R2 Gl) - alpha2 C1 + R2 Cc K) + K = 0
    K = alpha1 / R1 + alpha1 Gx - alpha2 Gl

and `model.characteristic_polynomial` returns its three coefficients. Cc adds Cc (C2 - alpha2 C1) to the
s^2 term, which is negative with C1 larger than C2, so it raises f (by about 1.9% for 0.42 pF). Its s term
R2 Cc K supplies part of the damping that the loss would otherwise have to, which is why the loss that the
core needs hardly moves with the code. The model itself writes the core as a nodal matrix of the five
nodes n1, n2, x1, x2 and vmid and the two X currents, because the real blocks add terms that the
polynomial has no room for. Each conveyor is a three-port (Y, X and Z) described by the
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

R2 and Cc are stamped together between x2 and n1. The loss G sits on n1 and its twin on x1, both
returning to vmid. The oscillation condition is the same as in the core bench: with the twin equal to the
loss, the determinant of the nodal matrix is zero for a complex G at each frequency, and the core
oscillates at the frequency where that G is real. In the macro the loss device and its twin are already
part of the running blocks at the gate that code 32 needs, so there G is the loss the amplitude loop must
add to, or take from, that level. The residual of the condition is R2 times the loss present less the
loss needed. It is negative when the oscillation grows and positive when it decays, and with ideal
conveyors and no loss it equals (C2 - alpha2 C1) / C2.

The blocks around the core enter as one admittance on all five nodes n1, n2, x1, x2 and vmid, measured
with those blocks running (see the model bench below). vmid_buf's output impedance is part of it, so the
separate zvmid is used only where the running blocks are left out. `model.bench_fixture` returns the core
as benches/core.sp holds it (vmid from a 20 ohm source, the loss taken to ground, the amplitude loop off
with its gate grounded), which is how the model is compared with the core bench.

## Using the model

| call | returns |
|---|---|
| `model.read_corner(path)` | the parameters of a corner file; a missing, garbled or incomplete file raises ValueError |
| `model.write_corner(path, params)` | writes a corner file |
| `model.frequencies(params)` | numpy array of the 64 frequencies in Hz, index = code |
| `model.nearest_code(params, target_hz=8.0e6)` | (code, Hz) as the trim search finds it: binary search, nearer bracketing code kept |
| `model.residual(params, code=32, loss=0.0)` | residual of the oscillation condition |
| `model.ideal(c1, c2, r1, r2, alpha1, alpha2, cc)` | parameters of ideal conveyors, for hand checks |

From the shell:

    signoff sim signoff/weirtrim.toml model --corner tt -j 2 --out build/signoff/model
    python3 -m model.table build/signoff/model/spec/model/tt/corner_tt.toml
    python3 -m model.compare CORNERFILE codes.txt --twins 67.1 47.9

`model.table` prints one line "code f_hz" a code, and nothing else. `model.compare` sets the model in the
core bench's fixture and prints its error against the codes.txt that benches/core.sp writes at the same
corner, solved exactly or, with `--twins`, as the core bench solves it.

## The model bench

`python3 -m model.bench` is the command bench `model` of signoff/weirtrim.toml. At each corner it splits
the osc_core of `$SIGNOFF_NETLIST` into U1, U2, the R1 ladder and the rest (C1, C2, R2, Cc and the wires),
simulates them and the blocks around them in ngspice (two runs at a time), writes the corner file
corner_CORNER.toml in `$SIGNOFF_DIR`, reads it back, solves it and prints its figures. It exits non-zero
when a simulation fails or a figure is missing. A corner takes about 35 s.

The running blocks need the loss gate at the level where the macro holds it. The bench first solves code 32
with the core bench's next stages and vmid_buf's impedance, turns the loss found into a gate voltage
through a DC sweep of one loss device (its source on vmid_buf's own output, since vmid follows the supply),
and measures the running blocks there. It then solves code 32 with them, moves the gate to the loss now
needed, and measures again, three passes in all. At tt the gate settles at 1.228 V, within 20 mV of the
1.248 V that the macro's own loop settles to. Where code 32 needs less loss than the device gives with its
gate at the bottom of the sweep, the bench says so and leaves the gate there.

| bench | what is measured |
|---|---|
| conveyors | each port held at its DC point through a bias tee and driven in turn, giving the 3 x 3 admittance of U1 and of U2 |
| ladder | the DC resistance and the two-port admittance top to vmid at every code, through sel lines of 1.5 kohm |
| core passives | the 5 x 5 admittance of C1, C2, R2, Cc and the wires, turned into C to ground, coupling C, R2 and Cc at 8 MHz |
| next stages | the comparator running, its latch set to each side in turn, and the amplitude loop with its loss off, as a three-port on n1, x1 and x2 (the core bench's fixture) |
| running blocks | the bias cell, vmid_buf, the amplitude loop (enabled, pre low, settle high, loss gate held through 10 H) and the comparator, as a five-port on n1, n2, x1, x2 and vmid, once with the latch to each side |
| loss device | a DC sweep of one loss device's gate, its conductance at a few millivolts across it |
| vmid | vmid_buf running, its output impedance |
| noise | osc_core at code 32 in the core bench's fixture, .noise at n1 |

In the running-block bench the four core nodes are held at vmid's level through 10 H and driven through 1 F,
and vmid is left to vmid_buf at DC and driven through 1 F. The operating point of that deck falls back on
gmin stepping, which drops nodesets, so x2 is held 30 mV above or below n1 to set the comparator's latch.
Between 10 and 60 mV this moves code 32 by less than 0.07%.

Printed figures (f_mhz, code, f_code_mhz and the end codes use the running blocks and the comparator's two
states in the mean; f_bench_mhz and loss_us use the core bench's fixture):

| figure | meaning |
|---|---|
| f_mhz | frequency at code 32 |
| code, f_code_mhz | code nearest 8.00 MHz and its frequency |
| max_step_pct, min_step_pct | largest and smallest step between adjacent codes |
| f_bench_mhz, loss_us | code 32 in the core bench's fixture, and the loss it needs |
| residual | residual of the oscillation condition at code 32 with no loss added to the running gate |
| gate_v, loss_run_us | loss gate at which the running blocks were measured, and the whole loss that code 32 needs there |
| jitter_ps, noise_pa, tank_pf | period-jitter estimate from .noise at code 32, the noise current at n1 and the tank |
| rx1_ohm, alpha1, xphase1_deg, zphase1_deg, gz1_us, cz1_ff | U1 near 8 MHz (the same with 2 for U2) |
| c1_pf, c2_pf, r2_kohm, cc_pf, r1_code32_kohm, zvmid_ohm | the passives and vmid |
| cload0_n1_ff, cload1_n1_ff | capacitance of the core bench's next stages at n1 in each comparator state |
| crun0_n1_ff, crun1_n1_ff | capacitance of the running blocks at n1 in each comparator state |

## Corner file

A corner file is TOML. Complex figures are stored as two arrays, NAME_re and NAME_im. Every key below
must be present with exactly this shape and finite values, or `read_corner` refuses the file.

| key | shape | unit |
|---|---|---|
| format, version | "weirtrim-model-corner", 2 | |
| amplitude_v | number | V peak at n1 |
| loss_to_vmid | true or false | |
| grid_hz | N rising | Hz |
| core.c_ground_f | 5 (n1, n2, x1, x2, vmid) | F |
| core.coupling_f | 5 x 5, upper triangle used | F |
| core.r2_ohm | number | ohm |
| core.cc_f | number, not negative | F |
| core.zvmid_ohm | N complex | ohm |
| u1, u2 | sign (-1, +1) and the nine parameters above, N complex each | S, ohm or none |
| load.y | 2 x N x 3 x 3 complex (comparator state, then n1, x1, x2), the core bench's next stages | S |
| running.y | 2 x N x 5 x 5 complex (comparator state, then n1, n2, x1, x2, vmid), the running blocks | S |
| ladder.r1_ohm | 64 | ohm |
| ladder.y_top, y_through, y_vmid | 64 x N complex | S |

Strings and numbers at the top level (corner, netlist, vdd_v, temp_c, and gate_v, vmid_v and
gate_loss_s of the running blocks) are kept as information. All of the capacitance between n1 and x2 is
taken as Cc, since its wiring cannot be told apart from it.

## Agreement with the core bench

The model in the core bench's fixture against benches/core.sp, both on the extracted osc_core with the
comparator and the amplitude loop from their schematics (runs `signoff sim signoff/weirtrim.toml trimstep`
and `model` at each corner, commit 8f92173). The core bench solves the loss from two twins of res_high_po
(14 and 20 um long) and takes the admittance at n1 as linear in the twin, so `model.compare --twins`
solves the model the same way with those two conductances, which an op of the two resistors gives
(67.1 and 47.9 uS at tt, 62.7 and 44.8 uS at ss_cold, 73.7 and 52.6 uS at ff_hot).

| corner | solved as the bench does: code 0, 32, 63 | range over 64 codes | exact solution: range over 64 codes |
|---|---|---|---|
| tt | +0.011%, +0.020%, +0.014% | -0.008 to +0.026% | -0.06 to -0.00% |
| ss_cold | +0.021%, +0.025%, +0.023% | +0.017 to +0.038% | -0.05 to -0.00% |
| ff_hot | +0.019%, +0.024%, +0.012% | +0.012 to +0.059% | -0.06 to +0.07% |

The loss that the model needs lies within 0.6 uS of the core bench's at every code when it is solved as
the bench does. With Cc the needed loss stays between 17 and 73 uS over all codes and corners, so the
bench's extrapolation from its twins no longer reaches far, and the exact solution stays within 0.07%.

The comparator's first stage is a latch, and with its inputs equal the operating point can land on the
latch's balanced, unstable point, where its input admittance is quite different. The next-stage bench
therefore sets the latch to each side by nodeset. The core bench's operating point leaves it with clk low
(state 0), which `bench_fixture` uses. While the clock runs the comparator spends half of each period in
each state, so the model of the macro takes the mean of the two.

## Period jitter estimate

ngspice has no periodic noise analysis, so the jitter is an estimate. The noise bench holds n1 through a
noiseless 100 ohm with the needed loss and its twin as noiseless resistors, and .noise gives the voltage
noise at n1 near f0. Over the impedance at n1 it becomes the white noise current of the core at n1, to
which the loss device and its twin add 4kTG each. That current diffuses the phase of a sine of the set
amplitude (100 mV at n1) by Gamma_rms^2 S T / (2 q^2) a period, with Gamma_rms = 1/sqrt 2 and q the
charge swing of the equivalent tank at n1. The tank's capacitance is half the slope of the core's
susceptance at n1, C1 / 2 for ideal conveyors and equal capacitors, because C2 stores as much energy as
C1. The comparator's own noise and flicker noise are left out.

The figures below come from the model bench at each corner (`signoff sim signoff/weirtrim.toml model`, commit
d930c5b, extracted osc_core, the other blocks schematic). They use the core bench's fixture, as before.

| corner | noise current at n1 | tank | jitter estimate |
|---|---|---|---|
| tt | 11.3 pA/sqrt(Hz) | 1.02 pF | 379 ps rms |
| ss_cold | 9.8 pA/sqrt(Hz) | 1.13 pF | 411 ps rms |
| ff_hot | 12.9 pA/sqrt(Hz) | 0.91 pF | 337 ps rms |

The stretch row jitter (50 ps) is missed by a factor of about seven. The core's noise current is that of a
few tens of microamps of conveyor current, while the tank holds only about 0.1 pC at 100 mV. Cc lowers the
tank's capacitance at n1, since it lets x2 carry part of n1's charge.

## Against the macro

The model of the macro is compared with the clock bench, which runs the whole macro for 6 us at codes 0,
32 and 63 and counts clk over the last 3 us (`signoff sim signoff/weirtrim.toml clock --corner CORNER -j 2`,
at ss_cold and ff_hot with `--at vdd=1.8 --at temp=27`, extracted osc_core, other blocks schematic). The
model figures come from `signoff sim signoff/weirtrim.toml model` at the same corner and point, on commit
4255105 (extracted osc_core split into its blocks, other blocks schematic).

| corner, 1.8 V, 27 C | code | clock bench (extracted) | model | model error |
|---|---|---|---|---|
| tt | 32 | 8.0118 MHz, 91 mV at n1 (8.0012 MHz from n1's crossings) | 8.0914 MHz | +0.99% (+1.13%) |
| tt | 0 | 7.9331 MHz in a 270 mV orbit | 10.5250 MHz | not comparable |
| tt | 63 | no clock | 6.2717 MHz | none |
| ff | 63 | 8.1553 MHz, 68 mV at n1 | 8.2387 MHz | +1.02% |
| ff | 0, 32 | 8.1852 and 8.2377 MHz in 306 and 291 mV orbits | 13.7233 and 10.5868 MHz | not comparable |
| ss | 0, 32, 63 | no lasting clock, decaying at 8.20, 6.31 and 4.90 MHz (n1 crossings, 4 to 6 us) | 8.2965, 6.3646 and 4.9252 MHz | none |

Only the codes that hold a settled orbit of about 100 mV can be compared: code 32 at tt and code 63 at
fast process. At tt, code 32, the clock's edges over the bench's window read 0.13% above n1's own
crossings in the same waveform, because the envelope still grows from 70 to 95 mV there and the
comparator's delay shrinks with it. In the large orbit the conveyors leave their linear range and the
clock runs far below the model, and a decaying oscillation carries a loss that the twin does not cancel,
so its frequency is not the one where the needed loss is real. The model_agree row (within 0.5%) is missed
by the model at both codes that can be compared, with +0.99% and +1.02%. Before the running blocks came
in, the same model bench gave 8.2239 MHz at tt, code 32 (+2.65%).

The trim bench compares the model with the macro on the code that the search returns, over the last 4 us
of a 10 us run, where the envelope has settled further than in the clock bench's 3 to 6 us window. There
the model reads -0.05% at tt (code 32, 8.0229 against 8.0268 MHz) and +0.21% at ff, 1.8 V and 27 C (code
63, 8.1647 against 8.1474 MHz), inside the row's 0.5% (`signoff sim signoff/weirtrim.toml trim` at each
corner on commit f30efed, extracted core). At ss the macro's clock stops at the searched code 3, so the row
has no figure there. In the whole run of commit 520583d, after the amplitude loop's later changes, the model
read +0.13% at tt (code 33, 7.9818 against 7.9717 MHz). In the whole run of commit 927cd0c named in the
README, after U2's X loop was mended, it reads +0.07% at tt (code 31, 7.9866 against 7.9807 MHz), and
neither ff (code 63) nor ss (code 2) gives a settled clock in the macro, so the row has no figure at either.

### What the running blocks change

With the core bench's next stages the model needs 31.3 uS of loss at code 32 and vmid barely moves. In the
running macro the detector's resistor couples n1 into vamp and vref, vmid_buf copies vref onto vmid, and
vmid follows n1 at about 10% and -66 degrees. The model puts vmid at 9.74 mV and -66.5 degrees against
97.7 mV at n1, and the macro's own waveform at tt, code 32, between 7 and 8 us has 9.55 mV at -62.5 degrees
(hand run of the clock bench's deck with the loop's gate, vmid and vamp saved, extracted core). That motion
lowers f by 2.8% (the model with the coupling from n1 into vmid removed gives 8.318 MHz) and the loss that
code 32 needs to about 10 uS, which puts the gate at 1.228 V against 1.248 V in the macro. It is quite
sensitive: turning vmid by 4 degrees to the macro's phase moves code 32 by -0.31%. The same effect leaves
code 32 at ss_cold (1.62 V, -40 C) needing only 2.8 uS of loss, at a gate of 1.15 V near the bottom of the
loss device's range, against 21.4 uS in the core bench's fixture. Without the comparator the model gives
8.037 MHz, so its load raises code 32 by 0.7%.

The model also puts larger trim steps at the group boundaries of the ladder in the macro (0.89 to 0.97%
against 0.79 to 0.83% inside a group at tt), since vmid's motion reaches R1 through the selected group's
switch. The core bench, which holds vmid through 20 ohm, gives 0.772 to 0.775% at every code. The macro
bears this out at tt (hand runs of the clock bench's deck at codes 31, 32 and 33 for 8 us, extracted core,
n1's crossings from 3 to 6 us):

| step | macro | model | core bench |
|---|---|---|---|
| code 31 to 32, a group boundary | 0.914% (8.0743 to 8.0012 MHz) | 0.909% | 0.774% |
| code 32 to 33 | 0.811% (8.0012 to 7.9368 MHz) | 0.811% | 0.774% |

The offset of the model is the same at all three codes (+1.12 to +1.13% against n1's crossings), so the
running blocks account for the step pattern while the offset lies elsewhere. Note that the step across
the group boundary exceeds the specification's 0.8% in the running macro, although the core bench meets
it.

### Attempts at the remaining 1%

Each attempt below was run at tt, code 32, with the extracted core and the other blocks schematic, in hand
decks built from the model bench's own decks. The figure is the model's code 32 against 8.0118 MHz (clock
bench) or 8.0012 MHz (n1 crossings of the same waveform, 3 to 6 us).

1. Running blocks in place of the core bench's next stages (commit 4255105, model bench): 8.2239 to
   8.0914 MHz, +2.65% to +0.99%. Adopted.
2. The comparator by its describing function: the comparator alone, its inputs driven along the model's
   orbit (97.7 mV at n1, x2 at 1.72 times that and +39.7 degrees) for 12 periods, gives 1.51 uS and 30 fF
   at n1 and -0.50 uS and 58 fF at x2. In place of its two latched states it moves code 32 to 8.0954 MHz
   (+1.04%). Not adopted.
3. The running blocks and the core on the orbit: n1, n2, x1, x2 and vmid driven along the orbit in
   transients of 16 to 48 periods, the fundamental currents set against the small-signal admittance. The
   running blocks move code 32 by +0.03%, the core by -0.02%, and with vmid left free vmid over n1 is
   9.99% at -66.7 degrees against 9.97% at -66.5 degrees small-signal. Not adopted.

Other hand runs rule out causes that no block bench has: the macro's transient with reltol 1e-4 and
0.1 ns steps gives 8.0032 MHz against 8.0028 MHz, a 1 mohm supply in place of 0.5 ohm and the core on a
bias of its own change it by less than 0.02%, and the whole macro in AC (running blocks, extracted core,
gate at 1.230 V, latch set by nodeset) needs a real loss at 8.0864 MHz, so the model's blocks add up to
the linearized macro within 0.07%. The remaining 1% therefore lies between the linearized macro and its
transient on the orbit, and no single block's describing function accounts for it. The best figure is
+0.99% at tt, code 32.

The macro also needs more loss than the model: its gate settles 20 mV higher, about 3 uS more. Of the
perturbations of the model that move code 32 by about -1%, only two also raise the loss by about 3 uS:
50 fF more at n1 (-1.0%, +3.4 uS) and 1 degree more X lag in U2 (-1.1%, +3.1 uS). R1, R2 or alpha1 moved
by 2% shift f as much but the loss by less than 1.3 uS, and vmid's coupling turned by 4 degrees gives
-0.37% and +0.55 uS. The search for the rest should start at n1's large-signal load and U2's X loop in
the running macro.

## What the model leaves out

The model is linear about each block's operating point, and the attempts above show that the describing
functions of the comparator, the running blocks and the core at the set amplitude each move f by 0.05%
or less. The DC offsets of the conveyors (Vos, Ierr) do not enter the frequency. The comparator is taken as
the mean of its two latched states, and the loss gate is held at the level code 32 needs at every code,
the difference being the loss that the oscillation condition solves for. The enable block, which takes
vmid and clk as inputs, is not part of the running blocks.
