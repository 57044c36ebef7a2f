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

The figures come from the whole run `signoff run signoff/weirtrim.toml` of commit 924aac7, whose circuits are
those of commit f423ab4, with osc_core simulated from its extracted layout (Magic, capacitance only) and the
other blocks on their schematics. Jitter is a model figure.

| parameter | condition | limit | figure | source | status |
|---|---|---|---|---|---|
| untrimmed frequency, code 32 | tt | 7.2 to 8.8 MHz | 7.904 MHz | extracted core | met |
| untrimmed frequency, code 32 | every corner | 5.6 to 11.0 MHz | 6.352 MHz (ss_cold) and 7.904 MHz (tt); none at ff_hot, where code 32 squegs: its large orbit collapses and the clock stops and restarts, repeatedly | extracted core | open |
| trimmed frequency error | tt, 1.8 V, 27 °C | ±1% | -0.32% (code 31) | extracted core | met |
| trimmed frequency error | ff, 1.8 V, 27 °C | ±1% | not met: code 32, the search's first trial, squegs at these conditions, so the search on the running macro miscounts it; the macro at code 63, the code the search returns on the model's table (stuck_high), runs at +0.52% | extracted core | open |
| trimmed frequency error | ss, 1.8 V, 27 °C | ±1% | no clock at code 2 after 1.98 µs | extracted core | open |
| drift, code trimmed at 1.8 V, 27 °C | tt, 1.62 to 1.98 V, -40 to 85 °C | ±5% | -2.90 to +1.91% | extracted core | met |
| model against the macro | 1.8 V, 27 °C | ±0.5% | +0.17% (tt), +0.17% (ff), none at ss | model and extracted core | open |
| start-up, enable to periods within 2% | every corner, 8 mismatch samples, codes 0 and 63 | 4 µs | 7 of 24 runs with a code that never settles; 0.74 to 6.87 µs where both settle | extracted core | open |
| duty cycle | every corner, codes 0, 32, 63, last 3 µs of 16 µs | 45 to 55% | 49.74 and 50.03% at tt codes 32 and 63; code 0 at tt gives 53.02% in a large orbit at the end of the 16 µs run, and that orbit collapses soon after and its clock stops, so the row is not met there; 50.02 and 50.21% at ss_cold codes 32 and 63, no clock at code 0; 49.81% at ff_hot code 63, 61.01% at code 0, no clock at code 32 | extracted core | open |
| supply current | tt, every code | 450 µA | 425.7 to 426.5 µA at codes 0, 32 and 63 | extracted core | met |
| power-down current | ff_hot | 200 nA | 68.2 nA | schematic | met |
| largest trim step | every corner | 0.8% | 0.775% in the core bench with idle next stages (ss_cold); missed in the running macro (tt, commit 927cd0c): 0.899% at codes 31 to 32, rising to 0.922% at codes 55 to 56 across the sel_hi group boundaries, and 0.806% at codes 32 to 33 inside a group | extracted core | missed in the running macro |
| phase margin of every feedback amplifier | every corner | 45° | 45.7° (U2's X loop with osc_core's load, ff_hot) | U2 on its schematic, osc_core's load typed in | met |
| amplitude-loop overshoot, comparator on x2 and n1 as in the macro | every corner | 30% | 124.7% and 10.8% (tt), 61.1% and 0.09% (ss_cold); no held envelope to step at ff_hot (225 mV before the up step, 42.5 mV after it) | extracted core | open |
| trim logic bench failures | RTL, Icarus | 0 | 0 | RTL | met |
| trim logic reset failures | RTL, Icarus | 0 | 0 | RTL | met |
| trim logic setup slack | slow corner, 5% derate | 0 ns | 75.52 ns | routed logic | met |
| trim logic hold slack | fast corner, 5% derate | 0 ns | 0.092 ns | routed logic | met |
| trim logic routing violations | | 0 | 0 | routed logic | met |
| period jitter, rms (stretch) | every corner | 50 ps | 393 to 505 ps, estimate from .noise | model | missed |
| sine THD at C1 (stretch) | every corner | -40 dBc | -46.9 to -14.8 dBc | extracted core | missed |

The project's own rows of the same run: the shortest clock pulse over enables and disables is 39.61% of a
period at ff_hot against 40%; the duty cycle and the amplitude in the start-up samples are missed (46.3 to
73.3% where measured, 0.0076 to 588 mV at n1 against 85 to 130 mV); the clock keeps running for 30 µs after
the search's first move from code 32 to 16 or 48 at tt and slow process, and stops at fast process; code 32
held 100 µs from en runs without a gap at tt and slow process (longest 0.127 to 0.160 µs between edges) and
squegs at fast process, with gaps of up to 14.48 µs at ff_hot and 5.36 µs at ff, 1.8 V, 27 °C; vmid's
impedance is 32.5 Ω or less from 6 to 11 MHz; the comparator's offset is 2.54 mV σ; the conveyors' current
error and offsets are 2.67 µA, 4.02 mV and 5.23 mV σ against 1.5 µA and 3 mV.
The drawn core passes Magic and KLayout DRC with no error and matches in netgen LVS
(`signoff run signoff/osc_core.toml` in the CI run of commit 2ae0c3c), and its area is 73 872 µm².

## Open rows

The macro is held back by its amplitude loop. The start level does not match the loss that the core needs at
every code and corner, and above its set point the core's envelope grows by itself faster than the loop
follows (design failure note on the envelope's growth above its set point). The search's first move at tt,
from code 32 to 16 or 48, keeps the clock running, but with the comparator wired as in the macro the amploop
bench's up step overshoots 124.7% at tt against 30%. At fast process code 32 squegs, at ff_hot and at the trim
conditions of a fast part alike: its large orbit collapses, the clock stops and restarts, over and over (hold
bench), so the search on the running macro would miscount its first trial and the trim row is not met at fast
process. At tt code 0 leaves the small orbit inside the clock bench's window, and its large orbit collapses
soon after: in a 60 µs copy of the clock deck (tools/ngrun, extracted core, the circuits of commit f423ab4)
its clock stops from about 16 to 39 µs and again from about 51 µs. Code 0 stops at ss_cold, slow process at
the trim conditions stops the search's code 2, and in the mismatch samples code 0 orbits or stops. Every open
row, with its figures and reason, is in signoff/pending, and the attempts are recorded in the documents
amp_loop and startup under doc/attempts/. On the model's table the trim range ends near 8.00 MHz at fast
process (8.05 MHz at code 63), so the search on that table flags fast parts stuck_high.

## Curves

![Frequency against code](datasheet_f_vs_code.png)

![Trimmed frequency against temperature and supply](datasheet_trim_drift.png)

![Start-up](datasheet_startup.png)

![Clock and the voltage across R2](datasheet_duty.png)

![Layout of osc_core](osc_core_layout.png)

The curves are drawn by tools/datasheet_plots.py from the folders of the runs named above: the frequency
against code from the trimstep bench, the drift from the trim bench, the start-up from mismatch sample 1 at
tt (whose code 63 settles 0.92 µs after en at 110 mV), and the clock from the clock bench at tt.
