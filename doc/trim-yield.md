# Trim yield

The trim yield is a Monte Carlo record made with the model, because a transistor run of every sample and
every search step would take hours. Each sample draws the mismatch of the blocks that set the frequency,
applies it to the model's corner at 1.8 V and 27 C, trims it as the search does (binary search over the
64 codes, the nearer of the two bracketing codes kept) and counts the sample good when its trimmed
frequency lies within 1% of 8.00 MHz, the specification's limit for trim at every process corner.

## Running it

    make yield

`make yield` runs tools/trim_yield.py, which first runs the model bench at tt, ss_cold and ff_hot with
`--at vdd=1.8 --at temp=27` (each into build/signoff/yield/CORNER) and then draws 1000 samples a corner
with seed 1. You can give it corner files instead, and `--count` and `--seed`.

## Spreads

| quantity | sigma | source |
|---|---|---|
| alpha1, alpha2 | 4.17% each | ccii_dc, sigma of alpha1 - alpha2 of 5.9% over 30 samples at tt (schematic), split evenly |
| R2 | 0.81% | kit matching of res_high_po, body 2.06% and head 6.3% over the square root of the piece's area or width, 13 pieces |
| R1 | 1.10% at code 0, 0.64% at code 32, 0.40% at code 63 | the same, the fixed part and the graded string piece by piece |
| C1, C2 | 0.014%, 0.016% | kit matching of cap_mim_m3_1, 0.47% over the square root of the unit's area, 11 and 9 units |

The conveyors' offsets (Vos1, Vos2) and their current error (Ierr) move the DC point of the core, which
the linear model has no term for, so they are not drawn. Cc's two MIM units (0.03%), the ladder's switches
and the model's own error against the transistors are not drawn either. That error is within 0.03% of the
core bench at tt but +1.0% against the running macro (document Oscillator model, Against the macro), so
the nominal codes below are likely about one code higher than the macro's.

## Results

Run: `make yield` on this commit, 1000 samples a corner, seed 1. The corners come from the model bench
on the extracted osc_core with the other blocks from their schematics, at 1.8 V and 27 C, with the running
blocks of the macro around the core.

| corner | nominal code | nominal error | codes of the samples | trimmed error of the samples | within 1% | failures |
|---|---|---|---|---|---|---|
| tt | 33 | +0.33% | 21 to 42 | -0.47 to +0.47% | 100.0% | 0 |
| ss_cold | 4 | +0.39% | 0 to 13 | -4.16 to +0.44% | 95.6% | 44, all at code 0 |
| ff_hot | 63 | +2.98% | 55 to 63 | -0.38 to +10.39% | 26.8% | 732, all at code 63 |

The trim yield misses at both process ends, and every failure is a sample that runs out of codes. At the
trim point the nominal parts need codes from 4 (slow) to about 67 (fast, where code 63 still gives 8.24
MHz), a span that the 64 codes do not hold. The previous record, made before Cc and the running blocks
came into the model, had code 63 at 8.16 MHz (+2.02%) there. The ladder is centred on tt in the core bench
(8.00 MHz between codes 31 and 32, tools/r1_targets.csv), while the model of the running macro lies about
1.2% below the core bench at tt, so tt now trims at code 33 and the slow end keeps its margin while the
fast end loses more. The alpha mismatch of the conveyors then spreads the untrimmed frequency by several
percent (codes 21 to 42 at tt), so samples leave the range at both ends, and at fast process most of them.
