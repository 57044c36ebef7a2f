# weirtrim datasheet

weirtrim is a trimmed 8.00 MHz clock macro for a low-power SKY130 microcontroller without a crystal. Its
oscillator is a grounded-capacitor FDNR core of one CCII- and one CCII+ with grounded MIM capacitors, whose
frequency is set by the grounded resistor R1 alone. A 6-bit ladder trims R1 in steps of about 0.78%. An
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
| en | input | high runs the clock; low powers the macro down |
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

## Characteristics

The figures come from the whole run `signoff run signoff/weirtrim.toml` of commit 520583d, with osc_core
simulated from its extracted layout (Magic, capacitance only) and the other blocks on their schematics.
Jitter is a model figure.

| parameter | condition | limit | figure | source | status |
|---|---|---|---|---|---|
| untrimmed frequency, code 32 | tt | 7.2 to 8.8 MHz | 8.035 MHz | extracted core | met |
| untrimmed frequency, code 32 | every corner | 5.6 to 11.0 MHz | 6.436 to 8.135 MHz | extracted core | met |
| trimmed frequency error | tt, 1.8 V, 27 °C | ±1% | -0.35% (code 33) | extracted core | met |
| trimmed frequency error | ff, 1.8 V, 27 °C | ±1% | no settled clock at code 63 (stuck_high) | extracted core | open |
| trimmed frequency error | ss, 1.8 V, 27 °C | ±1% | no settled clock at code 4 | extracted core | open |
| drift, code trimmed at 1.8 V, 27 °C | tt, 1.62 to 1.98 V, -40 to 85 °C | ±5% | -2.92 to +1.14% at five points, no settled clock at 1.98 V, -40 °C | extracted core | open |
| model against the macro | 1.8 V, 27 °C | ±0.5% | +0.13% (tt), none at ss and ff | model and extracted core | open |
| start-up, enable to periods within 2% | every corner, 8 mismatch samples, codes 0 and 63 | 4 µs | 12 of 24 runs with a code that never settles; 0.70 to 6.91 µs where both settle | extracted core | open |
| duty cycle | every corner, codes 0, 32, 63 | 45 to 55% | 50.04 to 50.20% at tt; 50.20 and 50.34% at ss_cold codes 32 and 63, no clock at code 0; 52.2 to 61.8% at ff_hot | extracted core | open |
| supply current | tt, every code | 450 µA | 426.7 to 427.3 µA at codes 0, 32 and 63 | extracted core | met |
| power-down current | ff_hot | 200 nA | 68.2 nA | schematic | met |
| largest trim step | every corner | 0.8% | 0.786% (core bench) | extracted core | met |
| phase margin of every feedback amplifier | every corner | 45° | 46.2° | extracted core | met |
| amplitude-loop overshoot | every corner | 30% | 11.6% (tt), 0.16% (ss_cold); no held envelope to step at ff_hot | extracted core | open |
| trim logic bench failures | RTL, Icarus | 0 | 0 | RTL | met |
| trim logic reset failures | RTL, Icarus | 0 | 0 | RTL | met |
| trim logic setup slack | slow corner, 5% derate | 0 ns | 75.52 ns | routed logic | met |
| trim logic hold slack | fast corner, 5% derate | 0 ns | 0.092 ns | routed logic | met |
| trim logic routing violations | | 0 | 0 | routed logic | met |
| period jitter, rms (stretch) | every corner | 50 ps | 336 to 411 ps, estimate from .noise | model | missed |
| sine THD at C1 (stretch) | every corner | -40 dBc | -49.2 to -15.1 dBc | extracted core | missed |

The project's own rows of the same run: the shortest clock pulse over enables and disables is 39.5% of a
period at ff_hot against 40%; the duty cycle and the amplitude in the start-up samples are missed (33.2 to
63.1% where measured, 0.014 to 508 mV at n1 against 85 to 130 mV); vmid's impedance is 32.4 Ω or less from
6 to 11 MHz; the comparator's offset is 2.54 mV σ; the conveyors' current error and offsets are 2.67 µA,
4.02 mV and 5.23 mV σ against 1.5 µA and 3 mV.
The drawn core passes Magic and KLayout DRC with no error and matches in netgen LVS
(`signoff run signoff/osc_core.toml` on commit 520583d), and its area is 73 632 µm².

## Open rows

The macro is held back by its amplitude loop's start. The loss that the core needs differs between corners
and mismatch samples by more than the loop, which crosses over near 0.1 MHz, can pull in before the
envelope leaves the conveyors' linear range. At tt every code starts and holds in the small orbit; at
ss_cold code 0 stops, at ff_hot every code runs in a large orbit of about 300 mV at a lower frequency, and
in the mismatch samples some codes stop or orbit. Every open row, with its figures and reason, is in
signoff/pending, and the attempts are recorded in the documents amp_loop and startup under doc/attempts/.
The trim range also ends above 8.00 MHz at fast process (8.18 MHz at code 63 in the model), so fast parts
are flagged stuck_high by the search.

## Curves

![Frequency against code](datasheet_f_vs_code.png)

![Trimmed frequency against temperature and supply](datasheet_trim_drift.png)

![Start-up](datasheet_startup.png)

![Clock and the voltage across R2](datasheet_duty.png)

![Layout of osc_core](osc_core_layout.png)

The curves are drawn by tools/datasheet_plots.py from the folders of the runs named above: the frequency
against code from the trimstep bench, the drift from the trim bench, the start-up from mismatch sample 1 at
tt (whose code 63 settles 0.92 µs after en at 104 mV), and the clock from the clock bench at tt.
