# Block benches at the crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside CI,
with `make crossings` (tools/ngrun, one ngspice run each, schematic). The four crossings are:

| name | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ff_rc_high | ff | 1.8 V | 27 C | high |
| ss_rc_low | ss | 1.8 V | 27 C | low |

The figures below come from that run, on the circuits of the commit that adds this page; the rows of ccii_p
and r1_ladder and the stability bench were run again, by the same commands, on commit 927cd0c.

## Results

| block | what the bench showed at the crossings |
|---|---|
| bias | nbias 0.75 to 0.83 V and every unit at 9.5 to 10.1 uA; the ibias pin draws at most 0.15 nA in power-down (ff_hot_low_supply). |
| enable | pre lasts 281 to 505 ns after en and returns whole after a short low pulse (273 to 479 ns). On the bench's 20 us supply ramp, pre ends with the supply at 1.24 V of 1.62 V at ff_hot_low_supply and 1.54 V of 1.98 V at ss_cold_high_supply, because the supply detector's threshold follows the NMOS threshold. This is listed in signoff/pending as enable_ramp. |
| vmid_buf | vmid 0.53 to 0.66 V, vmid's impedance at most 10.8 ohm at 11 MHz, the n1 preset 89 to 109 mV above vmid, following vamp. |
| ccii_n | DC gain 0.980 to 0.988, X lag 3.0 to 4.0 degrees at 8 MHz (2.2 to 3.1 degrees with R1 at its largest). The bench's own loop estimate gives 30.6 degrees at ss_rc_low and 33.5 degrees at ff_hot_low_supply with R1 at its largest; that estimate is not the stability row's loop break. The stability bench itself, run at those two crossings (below), gives U1's X loop 54.5 to 71.0 degrees. |
| ccii_p | DC gain 0.984 to 0.992, X lag 3.1 to 4.2 degrees at 8 MHz. The bench loads x only with R2 into C1, lighter than osc_core's load, and its own loop estimate on that load gives 24.8 degrees with 11.0 dB of peaking at ss_cold_high_supply, 47.4 degrees at ff_rc_high and 70.3 to 77.8 degrees at the other two; U2 never drives that load in the macro. With osc_core's load on x2 the stability bench (below) gives U2's X loop 45.1 to 59.3 degrees. These figures were run again on commit 927cd0c, after U2's Miller capacitor was enlarged. |
| comparator | offset within 0.11 mV (nominal devices), hysteresis 13.6 to 16.2 mV, duty 50.4 to 50.5%, delays 17.5 to 21.4 ns with rise and fall within 0.7 ns. At ff_hot_low_supply the bench's fixed 0.18 and 1.62 V edge thresholds reach the rail, so its rise and fall times there are not valid figures. |
| amp_loop | The block bench was written for the first cut's loop and was only given the new port, so its figures at every crossing (set amplitude near 0 mV, overshoots of thousands of percent) do not describe the loop. The loop is judged in the macro by amploop and startup. This is listed in signoff/pending as amp_loop_block_bench. The whole macro fails at two further crossings with code 32 (benches/blocks/clock_hold.sp, tools/ngrun, extracted core, commit 927cd0c, listed under amp_loop_start): at ss_cold_high_supply the clock stops 3.2 us after en and starts again at 35 us, swinging 250 to 290 mV at n1; at ff devices, 1.98 V, -40 C with low resistors and capacitors (ff_cold_high_supply in tools/ngrun) it runs in the large orbit (737 to 475 mV at n1) at 57.4 to 57.9% duty and stops 15.3 us after en. |
| r1_ladder | R1 rises with the code at every crossing, from 5.24 to 6.91 kohm at code 0 and 12.93 to 17.05 kohm at code 63 (run again on commit 927cd0c, after the ladder was fitted again). |

## Stability bench at the crossings

The stability bench (benches/stability.sp, the loop breaks that the stability row judges, with U2's X loop
loaded as osc_core loads x2) was run once at each crossing, outside CI, with
`tools/ngrun benches/stability.sp --corner C` on commit 927cd0c, schematic of every block including the
core. Phase margins in degrees:

| loop | ss_cold_high_supply | ff_hot_low_supply | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| U1 X loop, code 0 and code 63 | 80.8 and 72.2 | 69.7 and 54.6 | 80.7 and 71.4 | 69.1 and 54.9 |
| U2 X loop, code 0 and code 63 | 57.7 and 57.7 | 45.1 and 45.1 | 59.3 and 59.3 | 45.7 and 45.7 |
| vmid_buf loops, running | 52.7 to 91.3 | 60.1 to 76.8 | 61.4 to 88.7 | 54.4 to 76.0 |
| vmid_buf loops, during pre | 53.5 to 82.5 | 51.7 to 75.4 | 60.4 to 82.0 | 51.2 to 74.3 |

Every loop keeps the stability row's 45 degrees at every crossing. U2's X loop has the least to spare:
45.07 degrees at ff_hot_low_supply, where fast devices at 1.62 V and 85 C meet the low resistor corner.

The amplitude loop was made faster on commit f423ab4 (document amp_loop, attempt 22). None of the runs of
this document was made again on it; the stability bench, whose loops do not pass through the amplitude loop's OTA,
gives the same figures at tt, ss_cold and ff_hot in the whole run named in the README.
