# Start-up variants

The enable sequence was run once on the whole macro at ss_cold and ff_hot, outside CI, with
`make variants` (tools/enable_variants.py, benches/blocks/enable_ramp.sp and enable_pulse.sp, tools/ngrun,
schematic of every block including the core) on commit 520583d, at codes 0 and 63. Settling is timed as in
the startup bench: every later period within 2% of the final one.

## Supply ramp with en tied high

The supply rises from 0 to its corner value in 20 us, with en tied to it through 1 kohm.

| corner | pre fell | last fall of pre | vdd then | code 0 | code 63 |
|---|---|---|---|---|---|
| ss_cold (1.62 V) | twice | 19.36 us | 1.568 V | not settled by the end of the run | settled 0.13 us after pre |
| ff_hot (1.98 V) | once | 12.91 us | 1.278 V | settled 12.50 us after pre | settled 10.48 us after pre |

The supply detector's threshold follows the NMOS threshold, so at ff_hot pre ends with the supply at 65% of
its final value and the clock settles only once the ramp is over. At ss_cold pre falls, rises and falls again
during the ramp. Both are listed in signoff/pending as enable_ramp. Code 0 at ss_cold is the same failure of
the amplitude loop's start that the clock bench shows at that corner (item amp_loop_start).

## Short low pulse on en

en goes low for 100 ns at 3 us.

| corner | first pre | second pre | code 0 | code 63 |
|---|---|---|---|---|
| ss_cold | 0.97 us | 0.97 us | not settled by the end of the run | settled 1.10 us after en returned |
| ff_hot | 0.65 us | 0.65 us | settled 3.92 us after en returned | settled 4.08 us after en returned |

The second pre is as long as the first at both corners and codes, so the 100 ns pulse clears the delay
ramp. Code 0 does not settle at ss_cold, and at ff_hot both codes settle into the large orbit only after
about 4 us: the failure of the amplitude loop's start that the startup row shows. Listed in signoff/pending
as enable_pulse.

## Start-up with another seed

The startup bench was run once more with another mismatch seed, outside CI: `signoff sim
signoff/weirtrim.toml startup --seed 2 -j 4 --out build/signoff/seed2` on commit 520583d, extracted core,
8 samples at each of tt, ss_cold and ff_hot, codes 0 and 63.

| corner | runs with both codes settled | settling times where both settle | what the others do |
|---|---|---|---|
| tt | 4 of 8 | 0.84 to 4.71 us | samples 3 and 4 stop at both codes, sample 5 stops at code 63 and decays to 5.7 mV at code 0, sample 8 stops at code 0; code 0 orbits at 249 and 253 mV in samples 2 and 7 |
| ss_cold | 0 of 8 | none | code 0 stops in 7 samples and orbits at 438 mV in sample 7; code 63 settles in 4 samples (1.08 to 1.51 us) |
| ff_hot | 6 of 8 | 0.69 to 5.98 us | code 63 stops in samples 3 and 4; code 0 runs in a large orbit (270 to 319 mV) in every sample |

The row's verdict with this seed: startup not measured in 14 of 24 runs, duty_mismatch not measured in 13,
amp_mismatch 0.039 to 438 mV with 47 of 48 values outside 85 to 130 mV. This is the same failure as with the
nominal seed (item amp_loop_start), a little worse at ss_cold, where code 0 stops in every sample but one.
