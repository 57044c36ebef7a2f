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

Run: `make yield` on commit 927cd0c, 1000 samples a corner, seed 1. The corners come from the model bench
on the extracted osc_core with the other blocks from their schematics, at 1.8 V and 27 C, with the running
blocks of the macro around the core.

| corner | nominal code | nominal error | codes of the samples | trimmed error of the samples | within 1% | failures |
|---|---|---|---|---|---|---|
| tt | 31 | -0.17% | 17 to 40 | -0.45 to +0.45% | 100.0% | 0 |
| ss_cold | 2 | -0.32% | 0 to 11 | -6.22 to +0.43% | 80.5% | 195, all at code 0 |
| ff_hot | 63 | +0.66% | 49 to 63 | -0.45 to +11.44% | 59.1% | 409, all at code 63 |

The trim yield misses at both process ends, and every failure is a sample that runs out of codes. At the
trim point the nominal parts need codes from 2 (slow) to just beyond 63 (fast, where code 63 gives 8.05
MHz), a span that the 64 codes barely hold, and the alpha mismatch of the conveyors spreads the untrimmed
frequency by several percent (codes 17 to 40 at tt), so samples leave the range at both ends. The ladder was
fitted on the core bench for 8.23 MHz between codes 31 and 32 (tools/r1_targets.csv), while the model of the
running macro lies about 2.6% below the core bench at tt (7.914 against 8.124 MHz at code 32), so tt trims at code 31.

The record trims each sample on the model, so it assumes that the macro's clock runs at every code that the
search visits. On commit 927cd0c the macro did not meet that assumption at tt: its clock left the small orbit
and stopped after a move from code 32 to 16, the search's first move on every part whose code 32 counts below
target. With the faster amplitude loop of commit f423ab4 the move from code 32 to 16 or 48 keeps the clock
running at tt and at slow process, and stops it at fast process, where code 32 starts in a large orbit
(codemove bench, row search_move, extracted core); held alone there for 100 us, code 32 squegs (hold bench,
row hold_gap_trim), so the search on the running macro would miscount its first trial. The later moves of the
search and the codes of the mismatch samples were not run on the macro, so the 100% at tt still rests on that
assumption (open item amp_loop_start). The record itself was not run again on f423ab4.
