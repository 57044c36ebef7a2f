# startup: enable to periods within 2% of final

The specification allows 4 us from the rise of en at every corner and mismatch sample.

## Attempt 1

In the first whole-macro run (benches/blocks/macro_diag.sp, tt, code 32, schematic) the amplitude at n1
grew to 0.45 V after pre and was still 0.3 V at 8 us. The loop's hold and filter nodes started from 0 V and
took 2.5 us to reach their working range, and the integrator slewed at 0.02 V/us. The hold nodes now get a
10 uA boost during pre, the sense node is tied to vamp during pre, the coupling switch is a transmission
gate, and the integrator's tail went from 60 to 180 nA with its zero resistor cut from 1 Mohm to 333 kohm.
At tt the periods then settled 0.48 us after en at code 32 and 2.35 us at code 63, with n1 at 95 mV.
Code 0 still took 5.8 us: the loss it needs (about 44 uS) differs from the replica's start level, which is
set for code 32, and vpre2 is set for (1 + delta) A where the core needs about 1.4 A. Result: missed at
code 0.


## Attempt 2

Four changes in amp_loop and vmid_buf, each aimed at what attempt 1 showed at code 0. The integrator
capacitor went from 3 to 4.5 pF, because 3 pF rang for microseconds at code 0. Two input pairs with
opposite 16:1 offsets were added beside the integrator's pair, so that an amplitude error beyond about
100 mV drives the gate with up to 0.5 uA instead of the 180 nA tail. The start OTA's tail switch moved
from the tail's source to its drain, because the source switch kicked nbias at the fall of pre. The
preset slices in vmid_buf now take pbias and vamp through their own switches, which open before the
preset rails fall, so that the collapsing rails no longer kick both by about 50 mV.
Run: `signoff sim signoff/weirtrim.toml startup --corner tt --samples 0`, schematic: settled in 3.06 us
at code 0 and 1.83 us at code 63, n1 at 107 and 100 mV (before: 5.71 us at code 0).
With the 8 mismatch samples at tt (`--corner tt`, schematic), 3 of 8 samples still give no clock at one
end code, and n1's DC offset from vmid spans -68 to +56 mV across the samples: the conveyors' current
errors at n2 move n1 as the second review foresaw, and the core leaves its headroom window.
The amplitude-loop row got worse at the same time: the envelope's overshoot after the +30% set-point step
went from 43% to 47% (`signoff sim signoff/weirtrim.toml amploop --corner tt`), as the fast path adds
gain for large errors. Result: met at tt nominal, missed in the mismatch samples.

## Attempt 3

The second whole run showed the envelope squegging at ss_cold (see the design failure note on it), and
the fast path of attempt 2 was its cause. Keeping only the fast path's pair that removes loss stops the
squeg: nominal start-up at ss_cold then takes 3.67 us at code 0 and 2.62 us at code 63, with n1 at 108 and
104 mV, and ff_hot takes 0.64 and 0.54 us (benches/startup.sp through tools/ngrun, schematic). At tt,
code 0 goes back to 5.37 us, because the gate must rise from 1.31 V at the fall of pre to about 1.5 V at the
integrator's own 180 nA. Raising the replica's start level by cutting its resistor from 48 to 38 and
33 kohm moved the gate at the fall of pre only from 1.31 to 1.34 V and gave 4.69 and 4.24 us. At ff_hot,
code 0 runs at 277 mV with the gate at its ceiling (1.83 V at 4 us): the loss device cannot cancel the
growth there. In the third whole run the same change broke the trim_corner row at ss (see amp_loop, attempt 3), so it
was taken back; start-up stands as in attempt 2. Result: missed at ss_cold and in the mismatch samples.

Three attempts are recorded; the row stays on the pending list with its figures from the whole run.

## Attempt 4

The loss device's matched twin on x1 and the redesigned amplitude loop (see the amp_loop attempts 4 to 7),
with the ladder not yet regraded. Run: `signoff sim signoff/weirtrim.toml startup` at tt, ss_cold and ff_hot,
nominal and with the 8 mismatch samples at tt, schematic. With the twin the period is right from the end of
pre, but at tt code 0 settles on a 295 mV orbit with 59% duty and code 63 dies; ss_cold behaves alike, and
ff_hot settles in 0.51 to 1.20 us on orbits of 299 to 365 mV. Result: missed at every corner.

## Attempt 5

The ladder fitted on the extracted core, the first cut's conveyors with longer DC mirrors, and the
replica start level moved from 43 to 38 and 25 kohm (amp_loop attempts 9 and 10). Run: `signoff sim
signoff/weirtrim.toml startup --corner tt --samples 0`, extracted. At every replica value code 0 enters the
large orbit (268 to 283 mV at 4 us, gate 1.41 to 1.51 V) and code 63 dies (gate 1.38 to 1.42 V at 4 us).
The start level that holds one code lies within a few millivolts, and the loss the core needs moves from 37
to 85 uS over the codes at tt (trimstep, extracted). Result: missed; the row stays listed with its figures
from the whole run named in the README.

## Attempt 6

The phase-lead capacitor Cc, the start level made to follow temperature and the code group, the 2 us
acquisition gear, and the mended start of the loop (document amp_loop, attempts 11 to 13). Run: `signoff
run signoff/weirtrim.toml`, the whole run named in the README, extracted core. 9 of the 24 start-up runs
give a figure. Code 0 starts into a large orbit of 246 to 457 mV at every corner, and code 63 stops in most
samples at tt and ss_cold; the settling times printed lie between 0.86 and 5.67 us. Result: missed.

## Attempt 7

The amplitude loop's set point on a resistor tap, the start level per code group, the mended precharge, OTA
mirror and n2 preset, and the lower set point of codes 0 to 7 (document amp_loop, attempts 15 to 21). Run:
`signoff run signoff/weirtrim.toml`, the whole run of commit 520583d named in the README, extracted core. 12
of the 24 start-up runs give a figure, against 9 in attempt 6, with settling times of 0.70 to 6.91 us. At
tt, samples 1, 2, 4, 5 and 8 start code 63 in 0.82 to 0.98 us, but code 0 enters a large orbit of 237 to
273 mV in four of them, and samples 3, 6 and 7 stop at both codes. At ss_cold samples 1, 3, 6 and 7 stop at
both codes. At ff_hot code 0 runs in a large orbit of 286 to 316 mV in every sample. The nominal sample at tt
holds every code in the small orbit (clock bench of the same run), so what is left is the spread of the loss
the core needs between samples and corners (items amp_loop_start and alpha_matching). Result: missed.
