# Block benches at the crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside CI,
with `make crossings` (tools/ngrun, one ngspice run each, schematic). The four crossings are:

| name | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ff_rc_high | ff | 1.8 V | 27 C | high |
| ss_rc_low | ss | 1.8 V | 27 C | low |

The figures below come from that run, on the circuits of the commit that adds this page.

## Results

| block | what the bench showed at the crossings |
|---|---|
| bias | nbias 0.75 to 0.83 V and every unit at 9.5 to 10.1 uA; the ibias pin draws at most 0.15 nA in power-down (ff_hot_low_supply). |
| enable | pre lasts 281 to 505 ns after en and returns whole after a short low pulse (273 to 479 ns). On the bench's 20 us supply ramp, pre ends with the supply at 1.24 V of 1.62 V at ff_hot_low_supply and 1.54 V of 1.98 V at ss_cold_high_supply, because the supply detector's threshold follows the NMOS threshold. This is listed in signoff/pending as enable_ramp. |
| vmid_buf | vmid 0.53 to 0.66 V, vmid's impedance at most 10.8 ohm at 11 MHz, the n1 preset 89 to 109 mV above vmid, following vamp. |
| ccii_n | DC gain 0.980 to 0.988, X lag 3.0 to 4.0 degrees at 8 MHz (2.2 to 3.1 degrees with R1 at its largest). The bench's own loop estimate gives 30.6 degrees at ss_rc_low and 33.5 degrees at ff_hot_low_supply with R1 at its largest; that estimate is not the stability row's loop break. The stability bench itself, run at those two crossings (below), gives U1's X loop 54.5 to 71.0 degrees. |
| ccii_p | DC gain 0.984 to 0.992, X lag 1.7 to 2.3 degrees at 8 MHz; the bench's own loop estimate gives 40.2 degrees at ss_rc_low and 43.1 degrees at ff_hot_low_supply. The stability bench gives U2's X loop 44.6 degrees at ss_rc_low, under the 45 degrees of the stability row, and 46.3 degrees at ff_hot_low_supply; this is listed in signoff/pending as xloop_crossings. |
| comparator | offset within 0.11 mV (nominal devices), hysteresis 13.6 to 16.2 mV, duty 50.4 to 50.5%, delays 17.5 to 21.4 ns with rise and fall within 0.7 ns. At ff_hot_low_supply the bench's fixed 0.18 and 1.62 V edge thresholds reach the rail, so its rise and fall times there are not valid figures. |
| amp_loop | The block bench was written for the first cut's loop and was only given the new port, so its figures at every crossing (set amplitude near 0 mV, overshoots of thousands of percent) do not describe the loop. The loop is judged in the macro by amploop and startup. This is listed in signoff/pending as amp_loop_block_bench. |
| r1_ladder | R1 rises with the code at every crossing, from 4.23 to 5.54 kohm at code 0 and 11.96 to 15.73 kohm at code 63. |

## Stability bench at two crossings

The stability bench (benches/stability.sp, the loop breaks that the stability row judges) was run once at
ss_rc_low and ff_hot_low_supply, outside CI, with `tools/ngrun benches/stability.sp --corner C` on commit
520583d, schematic of every block including the core. Phase margins in degrees:

| loop | ss_rc_low | ff_hot_low_supply |
|---|---|---|
| U1 X loop, code 0 and code 63 | 70.4 and 54.7 | 71.0 and 54.5 |
| U2 X loop, code 0 and code 63 | 44.6 and 44.6 | 46.3 and 46.3 |
| vmid_buf loops, running | 54.5 to 76.0 | 60.2 to 76.8 |
| vmid_buf loops, during pre | 51.1 to 73.9 | 51.6 to 75.1 |

U2's X loop misses 45 degrees by 0.4 degrees at ss_rc_low, where the low resistor corner and slow devices
meet; the stability row's own corners give 46.2 degrees at worst (ff_hot, extracted core). It is not mended:
a larger Miller capacitor in U2 moves the X lag that the ladder was fitted on.

