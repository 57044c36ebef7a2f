# stability: phase margin of the feedback amplifiers

The stability row asks for 45 degrees on every feedback amplifier. The conveyors' X loops and the vmid
buffer's outer loop and preset loops meet it at tt. The local loop of the flipped voltage follower that
drives vmid does not.

## Attempt 1

The outer vmid loop first crossed at 90 MHz with 16 degrees. Its Miller capacitors were enlarged until it
crossed at 31 MHz with 67 degrees, and the follower's own compensation capacitor went from 2 to 6 um square.
The follower's local loop then showed 27.4 degrees running and 23.8 degrees during pre
(benches/blocks/vmid_buf_stability.sp, tt, schematic). A larger capacitor lowered the margin further,
because the ladder's load puts a pole near 40 MHz. Result: missed.

## Attempt 2

The follower was given fifteen 10 uA sources (150 uA), three 40 um low-Vt follower fingers and three
4/0.5 shunt fingers, so that its gm lifts vmid's own pole above the local loop's crossover. Run:
`signoff sim signoff/weirtrim.toml stability --corner ss_cold,ff_hot`, schematic. At ss_cold every loop
kept 49 degrees or more (local loop 51.5 degrees at 285 MHz). At ff_hot the outer vmid loop fell to 36.1
degrees during pre and 44.9 degrees running, and vmid's impedance reached 54 ohm at 11 MHz. Result: missed
at ff_hot.

## Attempt 3

Longer follower sources (8/2) for more loop gain when hot, and a Miller capacitor of 14 um square in the
outer loop. Same run. ff_hot got worse (63, 98 and 163 ohm at 6, 8 and 11 MHz, 39.9 degrees during pre)
and the local loop at ss_cold fell to 44.0 degrees, because the larger sources load the follower's drain.
Result: missed, and reverted.

## Attempt 4

With the sources back at 4/1 and the Miller capacitor at 10 um square, a second output slice now drives
the follower's gate, which carries about 1 pF of the three fingers. The local loop's capacitor at the
follower's drain was then swept: 9 um square gave 33.0 degrees at ss_cold, 3 um square 48.0 degrees, and
no capacitor 52.3 degrees, so the drain's own capacitance is enough and the capacitor is gone. The outer
loop's zero resistor went from 10 to 16 squares for margin during pre when hot. Run:
`signoff sim signoff/weirtrim.toml stability --corner ss_cold,ff_hot,tt`, schematic, with the conveyors and
amplitude loop of the first cut. Every loop keeps 47.3 degrees or more at every corner (the least is the n2
preset follower at ff_hot), and vmid's impedance from 6 to 11 MHz is at most 4.8 ohm at ss_cold and 34.3
ohm at ff_hot. Result: met on the schematic. The figures after the conveyors' and amplitude loop's repairs
are in the whole run named in the README.

# U2's X loop with the load of osc_core

The stability bench's U2 loop carried R2 into C1 alone. With Cc (n1 to x2), the comparator and 80 fF of
wiring on x2, as osc_core has them, U2 kept 6.8 degrees at tt and 6.0 at ff_hot (design failure note on U2's
X loop). Each attempt below was judged on the stability bench with that load (tools/ngrun at tt, ss_cold,
ff_hot, ss_rc_low and ff_hot_low_supply, schematic), on the core bench (the loss the core needs at every
code) and on the clock bench at tt, extracted core.

## Attempt 1

U2's Miller capacitor from 4 to 8 um square and its zero resistor from 10 to 18 um; Cc from two units to
five (1.0 pF) for U2's larger X lag (1.9 to 5.7 degrees at 8 MHz), through Rs of four R2 pieces (2.8 kohm);
the ladder fitted again. U2's X loop kept 61.5 to 82.1 degrees at the five corners, and as a follower in
the extracted core peaked 0.1 to 1.1 dB. But the loss the extracted core needs at tt rose to 40.8 uS at code
0 and 25.6 uS at code 63 (32.6 and 19.8 uS before), and the clock bench at tt ran codes 0 and 63 in the
large orbit (275 and 247 mV at n1). Result: margin met, start at tt lost.

## Attempt 2

Rs cut to two pieces (1.4 kohm), which lowers the loss at code 0 most; margin 55.5 degrees or more. At tt
the loss became 28.5 to 22.9 uS over the codes, but at ss_cold it fell to 5.5 uS at code 0 and 14.4 uS at
code 32 (16.5 and 19.4 uS before) and at ff_hot rose to 81 and 57 uS (69 and 48 before): the larger lead
and lag do not track over the corners. The clock bench stopped at tt code 0 and at ss_cold code 32, and
start slices for code 0 swept from 0.15 to 1.0 uA either let it into the large orbit or let it decay.
At ss_cold the slices are cut off, so no slice reaches it. Result: margin met, start lost at tt and ss_cold.

## Attempt 3

A smaller change to U2 with more of the margin from Rs: Miller capacitor 6 um square (80 fF), zero
resistor first 18 um, Cc three units (0.6 pF) through Rs of seven pieces (4.8 kohm), and the ladder fitted
again on that core (tools/fit_r1_ladder.py, centre 8.23 MHz, three iterations). On the schematic core bench
with the old ladder the loss at ss_cold (14.3 to 21.2 uS) matched the old core's (14.8 to 21.4 uS), while tt
needed 2 to 7 uS more; the replica's start slices at tt were then set again by clock runs at one code of each
group (3.8 uA at code 0 down to 0.73 uA at code 63, a slice added for codes 56 to 63). U2's X loop kept 52.6
to 67.7 degrees (a bench of U2 alone with an ideal Rs, five corners, schematic). A whole run, stopped before
its end, ran the clock at ss_cold at all three codes, but at tt code 0 ran in the large orbit (264 mV at n1,
57.2% duty) and ff_hot ran every code in the large orbit; the loss at tt code 0 (42.1 uS, extracted) lay
above what the start gate, saturated near 1.34 V, can give, so no slice could mend it.

Rs was then cut to four pieces (2.8 kohm) to bring the loss at code 0 down, and the zero resistor
lengthened to 24 um (25 kohm) to keep the margin that the shorter Rs gives up; the ladder was not fitted
again after this cut. By hand runs of the clock bench's fixture (extracted core, zero resistor 18 um) code
0 at tt fell from 90 to 39 mV at n1 in the small orbit and code 32 at ss_cold ran at 102 to 108 mV. In the
whole run named in the README (stability bench, U2 loaded as osc_core with its Rs and Cc pieces typed in,
schematic) U2's X loop keeps 53.5 degrees at tt, 58.1 at ss_cold and 45.7 at ff_hot, crossing at 84 to
118 MHz, and 45.07 to 59.3 at the four crossings, least at ff_hot_low_supply (tools/ngrun
benches/stability.sp at each crossing, same design, schematic). Result: met at every corner and at the four crossings (document Block benches at the
crossings), with less than a tenth of a degree to spare at ff_hot_low_supply. The rows that held before hold at the same corners (README,
whole run of commit 927cd0c), but trim_vt now gives figures at three of its six points against five before:
at 1.62 V and -40 C, tt, the core enters a large orbit at codes 31 and 33 alike, and at 1.98 V the envelope
is still settling when the trim bench measures (signoff/pending, item amp_loop_start).
