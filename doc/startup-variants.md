# Start-up variants

The enable sequence was run once on the whole macro at tt, ss_cold and ff_hot, outside CI, with
`python3 tools/enable_variants.py tt ss_cold ff_hot` (what `make variants` runs for ss_cold and ff_hot;
benches/blocks/enable_ramp.sp and enable_pulse.sp, tools/ngrun, schematic of every block including the core)
on commit 927cd0c, at codes 0 and 63. Settling is timed as in the startup bench: every later period within
2% of the final one.

## Supply ramp with en tied high

The supply rises from 0 to its corner value in 20 us, with en tied to it through 1 kohm.

| corner | pre fell | last fall of pre | vdd then | code 0 | code 63 |
|---|---|---|---|---|---|
| tt (1.8 V) | twice | 15.69 us | 1.412 V | settled 9.82 us after pre, in a large orbit | settled 6.72 us after pre, in a large orbit |
| ss_cold (1.62 V) | once at code 0, twice at code 63 | 19.36 us | 1.568 V | not settled by the end of the run | settled 0.13 us after pre |
| ff_hot (1.98 V) | twice | 12.91 us | 1.278 V | settled 12.04 us after pre | not settled by the end of the run |

The supply detector's threshold follows the NMOS threshold, so pre ends with the supply at 65% of its final
value at ff_hot and at 78% at tt, and the clock settles only once the ramp is over, if at all. At tt the core
starts in a large orbit: 580 to 620 mV peak to peak at n1 at code 0 from 16 to 28 us, the end of the run,
and 630 to 690 mV at code 63 from 18 us, with code 0 at 57% duty and its frequency still rising 0.9% in
2 us at the end.
Raised once the supply is steady, as the clock bench and the startup bench raise it, en gives a clock at code 63
at tt that settles 0.82 to 2.97 us after en in the five mismatch samples where it settles (startup, whole
run named in the README).
So en must be raised only once vdd is within 1.62 to 1.98 V (datasheet, Ports and Operating conditions).
The ramp is listed in signoff/pending as enable_ramp. Code 0 at ss_cold is the same failure of the
amplitude loop's start that the clock bench shows at that corner (item amp_loop_start).

## Short low pulse on en

en goes low for 100 ns at 3 us.

| corner | first pre | second pre | code 0 | code 63 |
|---|---|---|---|---|
| tt | 0.77 us (code 0), 0.76 us (code 63) | 0.58 us (code 0), 0.76 us (code 63) | decaying before the pulse (104 to 24 mV peak to peak at n1), and stopped by 4.5 us after it | settled 0.87 us after en returned |
| ss_cold | 0.97 us | 0.97 us | settled 1.06 us after en returned | settled 1.10 us after en returned |
| ff_hot | 0.65 us | 0.65 us | settled 3.50 us after en returned | settled 4.36 us after en returned |

The second pre is as long as the first at both codes at ss_cold and ff_hot and at code 63 at tt; at code 0
at tt it is 0.58 us against 0.77 us. At ff_hot both codes settle into the large orbit only after 3.5 to
4.4 us, and at tt code 0 stops as it does without the pulse (item amp_loop_start). Listed in
signoff/pending as enable_pulse.

## Start-up with another seed

The startup bench was run once more with another mismatch seed, outside CI: `signoff sim
signoff/weirtrim.toml startup --seed 2 -j 2 --out build/signoff/seed2` on commit 927cd0c, extracted core,
8 samples at each of tt, ss_cold and ff_hot, codes 0 and 63.

| corner | runs with both codes settled | settling times where both settle | what the others do |
|---|---|---|---|
| tt | 6 of 8 | 0.87 to 6.13 us | sample 8 stops at both codes, code 63 decays to 21 mV in sample 4; code 0 orbits at 252 to 283 mV in samples 1, 2, 4, 5 and 7 |
| ss_cold | 2 of 8 | 1.07 and 1.09 us | code 0 stops in the 6 others; code 63 stops or decays in samples 1, 4 and 8 and orbits at 302 mV in sample 5 |
| ff_hot | 6 of 8 | 3.71 to 6.43 us | code 63 decays to 27 and 33 mV in samples 4 and 8; code 0 runs in a large orbit (268 to 327 mV) in every sample |

The row's verdict with this seed: startup not measured in 10 of 24 runs, duty_mismatch not measured in 9,
amp_mismatch 0.032 to 329 mV with 44 of 48 values outside 85 to 130 mV. This is the same failure as with the
nominal seed (item amp_loop_start).
