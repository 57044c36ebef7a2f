# Conveyor headroom

`make headroom` runs benches/blocks/ccii_headroom.sp at ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and prints the least Vds - Vdsat of every device of both conveyors, input-pair tails
included. tools/gen_headroom.py types the deck out from the cells, so a new device is probed as soon as it
is in a cell. Regenerate the deck after every change to a cell, because `make check-netlists` compares it.

## What the deck sweeps

The deck steps one cycle of the steady orbit at code 0, where the swings are largest, in 5 degree steps.

| node | swing |
|---|---|
| n1 (y and x of U1) | vmid + 130 mV cos(phase) |
| n2 (z of U1, y, x and z of U2) | vmid + 234 mV cos(phase + 50 degrees) |
| x of U1 | into R1 of code 0 (6 kohm) and the twin (25 uS), both to vmid |
| x of U2 | into R2 (9 kohm) back to n1 |

Both conveyors are run at vmid = 0.58 V and at 0.60 V, and each device reports the lesser of its two
margins. Note that n2 leads n1, so U1's largest X current does not fall at n2's extremes; an in-phase
sweep would ask for a swing the core never makes.

## Results

The architecture asks for 100 mV at ss_cold. The figures below are from the schematic of the conveyors in
commit efc4b75 (`make headroom`, and the same deck run at tt with tools/ngrun). `make headroom` on commit
927cd0c, after U2's Miller capacitor was enlarged, gives the same figures at ss_cold.

| corner | least margin, ccii_n | least margin, ccii_p | devices |
|---|---|---|---|
| ss_cold | 28.5 mV | -50.0 mV | input-pair tails of both conveyors |
| tt, 1.8 V, 27 C | 19.4 mV | 19.3 mV | the z cascodes (xmcnz) |

The tails now run from a wide local diode at low current density, which lifted them from -67.6 and
-142.3 mV, but at ss_cold ccii_p's tail still leaves saturation when n2 is near the top of its swing, and
the 100 mV budget is missed in both conveyors. The attempts are in the document Conveyors: X-loop
bandwidth, headroom and current-gain matching, and the row is listed in signoff/pending.
