# weirtrim datasheet

weirtrim is a trimmed 8.00 MHz clock macro for a low-power SKY130 microcontroller without a crystal. Its
oscillator is a grounded-capacitor FDNR core of one CCII- and one CCII+ with grounded MIM capacitors, whose
frequency is set by the grounded resistor R1 alone. A 6-bit ladder trims R1 in steps of about 0.77% on the core alone, and up to
0.92% in the running macro. An
amplitude loop holds the sine at n1 near 100 mV, a hysteretic comparator squares it into a rail-to-rail
clock, and an enable sequence presets the capacitors so that the clock starts on its final period. The trim
code is found once in production by an on-chip search (document Production trim) and stored.

The macro is not yet released. The figures below show where it stands, and the rows that it misses are
listed under Open rows with their reasons.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 10 µA from a current source referred to vdd |
| en | input | high runs the clock; low powers the macro down. Raise en only once vdd is within 1.62 to 1.98 V: with en high during a slow supply ramp the clock starts in a large orbit or late (document Start-up variants) |
| sel_hi[7:0] | input | one-hot group of the trim code (code[5:3]), from trim_decode |
| sel_lo[7:0] | input | one-hot tap within the group (code[2:0]), from trim_decode |
| clk | output | clock, rail to rail into 50 fF; low while disabled and during the preset |

Code 0 gives the highest frequency and code 63 the lowest. The trim logic (trim_search and trim_decode,
document Trim logic) is separate synthesisable logic on the digital supply.

## Operating conditions

| parameter | range |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| junction temperature | -40 to 85 °C |
| bias current ibias | 10 µA |
| clock load | 50 fF or less |
| trim | at 1.8 V and 27 °C, with the code kept for every later power-up |
| en | raised only once vdd is within 1.62 to 1.98 V; en held high while vdd ramps starts the clock in a large orbit or late |

## Characteristics

The figures come from the whole run `signoff run signoff/weirtrim.toml` of commit 927cd0c, with osc_core
simulated from its extracted layout (Magic, capacitance only) and the other blocks on their schematics.
Jitter is a model figure.

| parameter | condition | limit | figure | source | status |
|---|---|---|---|---|---|
| untrimmed frequency, code 32 | tt | 7.2 to 8.8 MHz | 7.901 MHz | extracted core | met |
| untrimmed frequency, code 32 | every corner | 5.6 to 11.0 MHz | 6.352 to 7.901 MHz | extracted core | met |
| trimmed frequency error | tt, 1.8 V, 27 °C | ±1% | -0.24% (code 31) | extracted core | met |
| trimmed frequency error | ff, 1.8 V, 27 °C | ±1% | no settled clock at code 63 (stuck_high) | extracted core | open |
| trimmed frequency error | ss, 1.8 V, 27 °C | ±1% | no settled clock at code 2 | extracted core | open |
| drift, code trimmed at 1.8 V, 27 °C | tt, 1.62 to 1.98 V, -40 to 85 °C | ±5% | -3.00 to +1.92% at three points; no settled clock at 1.62 V, -40 °C (large orbit, then drifting) and at 1.98 V, 27 and 85 °C (envelope still settling at 10 µs) | extracted core | open |
| model against the macro | 1.8 V, 27 °C | ±0.5% | +0.07% (tt), none at ss and ff | model and extracted core | open |
| start-up, enable to periods within 2% | every corner, 8 mismatch samples, codes 0 and 63 | 4 µs | 12 of 24 runs with a code that never settles; 0.73 to 5.55 µs where both settle | extracted core | open |
| duty cycle | every corner, codes 0, 32, 63 | 45 to 55% | 49.81 to 50.14% at tt at codes 0, 32 and 63 over the clock bench's 6 µs (codes 8 to 24 stop later, Open rows); 50.01 and 50.19% at ss_cold codes 32 and 63, no clock at code 0; 51.0 to 60.8% at ff_hot | extracted core | open |
| supply current | tt, every code | 450 µA | 426.0 to 427.0 µA at codes 0, 32 and 63 | extracted core | met |
| power-down current | ff_hot | 200 nA | 68.2 nA | schematic | met |
| largest trim step | every corner | 0.8% | 0.775% in the core bench with idle next stages (ss_cold); missed in the running macro (tt): 0.899% at codes 31 to 32, rising to 0.922% at codes 55 to 56 across the sel_hi group boundaries, and 0.806% at codes 32 to 33 inside a group | extracted core | missed in the running macro |
| phase margin of every feedback amplifier | every corner | 45° | 45.7° (U2's X loop with osc_core's load, ff_hot) | U2 on its schematic, osc_core's load typed in | met |
| amplitude-loop overshoot | every corner | 30% | 17.5% (tt), 0.17% (ss_cold); no held envelope to step at ff_hot | extracted core | open |
| trim logic bench failures | RTL, Icarus | 0 | 0 | RTL | met |
| trim logic reset failures | RTL, Icarus | 0 | 0 | RTL | met |
| trim logic setup slack | slow corner, 5% derate | 0 ns | 75.52 ns | routed logic | met |
| trim logic hold slack | fast corner, 5% derate | 0 ns | 0.092 ns | routed logic | met |
| trim logic routing violations | | 0 | 0 | routed logic | met |
| period jitter, rms (stretch) | every corner | 50 ps | 393 to 505 ps, estimate from .noise | model | missed |
| sine THD at C1 (stretch) | every corner | -40 dBc | -47.8 to -14.2 dBc | extracted core | missed |

The project's own rows of the same run: the shortest clock pulse over enables and disables is 39.62% of a
period at ff_hot against 40%; the duty cycle and the amplitude in the start-up samples are missed (37.6 to
64.4% where measured, 0.0038 to 330 mV at n1 against 85 to 130 mV); vmid's impedance is 32.5 Ω or less from
6 to 11 MHz; the comparator's offset is 2.54 mV σ; the conveyors' current error and offsets are 2.67 µA,
4.02 mV and 5.23 mV σ against 1.5 µA and 3 mV.
The drawn core passes Magic and KLayout DRC with no error and matches in netgen LVS
(`signoff run signoff/osc_core.toml` on commit 927cd0c), and its area is 73 872 µm².

## Open rows

The macro is held back by its amplitude loop's start and hold. The loss that the core needs differs between
codes, corners and mismatch samples by more than the loop, which crosses over near 0.1 MHz, can pull in
before the envelope leaves the conveyors' linear range. At tt the clock bench's 6 µs hold codes 0, 32 and 63
in the small orbit, but held at one code for 60 µs (clock_hold, tools/ngrun at tt, extracted core, commit
927cd0c) the clock leaves the small orbit and stops at codes 8, 12, 15, 16, 20 and 24, 34 to 43 µs after en,
and code 0 stops at 8 µs and restarts in a large orbit at 28 µs; after a move from code 32 to 16, the search's
first move on a part whose code 32 counts below target, it stops 22 µs after the move (code_move). Codes 31,
32, 33, 39, 40, 47, 48, 55, 56 and 63 hold. At ss_cold code 0 stops, at ff_hot every code runs in a large orbit of about
300 mV at a lower frequency, and in the mismatch samples some codes stop or orbit. Every open row, with its
figures and reason, is in signoff/pending, and the attempts are recorded in the documents amp_loop and
startup under doc/attempts/. The trim range also ends above 8.00 MHz at fast process (8.05 MHz at code 63
in the model), so fast parts are flagged stuck_high by the search.

## Curves

![Frequency against code](datasheet_f_vs_code.png)

![Trimmed frequency against temperature and supply](datasheet_trim_drift.png)

![Start-up](datasheet_startup.png)

![Clock and the voltage across R2](datasheet_duty.png)

![Layout of osc_core](osc_core_layout.png)

The curves are drawn by tools/datasheet_plots.py from the folders of the runs named above: the frequency
against code from the trimstep bench, the drift from the trim bench, the start-up from mismatch sample 1 at
tt (whose code 63 settles 1.73 µs after en at 66 mV), and the clock from the clock bench at tt.
