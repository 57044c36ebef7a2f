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

RESULTS

## Curves

![Frequency against code](datasheet_f_vs_code.png)

![Trimmed frequency against temperature and supply](datasheet_trim_drift.png)

![Start-up](datasheet_startup.png)

![Clock and the voltage across R2](datasheet_duty.png)

![Layout of osc_core](osc_core_layout.png)

The curves are drawn by tools/datasheet_plots.py from the folders of the whole run named above.
