# osc_core layout

The drawn core holds both conveyors (U1, ccii_n, and U2, ccii_p), C1, C2, R2, the phase-lead capacitor Cc
across R2 and the R1 trim ladder in one cell, osc_core. It is drawn by layout/osc_core.py with klayout.db,
from the kit's layers only, and every device is placed and wired by explicit code. The script reads each
device's model, W, L and count from cells/*.spice by instance name every time it runs, so a resized
conveyor or a regenerated ladder needs no edit. `make layout` writes build/gds/osc_core.gds and
build/lvs/osc_core.spice, and `make check` runs it before sign-off.

![osc_core](osc_core_layout.png)

## Floorplan

From the top down, the core is drawn as follows:

- U1 and U2 side by side, each a stack of transistor rows with its Miller resistor and capacitor on top
  and a column of met3 trunks on its right.
- The capacitor array to the right of U2, with Cc in a row of its own on top.
- A band of met4 buses, one for each net that joins the blocks (n1, n2, x1, x2, vdd, vss, nbias,
  pbias, and x2l between Cc and Rs). Signal buses alternate with supply and bias buses.
- The resistor array with its trim switches, a head row for R2, Rs and the fixed part above one row
  for each select group, and the column switches at the bottom.

Each block reaches its buses on met3, with a via3 where it crosses its own bus. The core is
194.1 by 380.6 um.

## Transistor rows

Transistors of one model, one finger width and one body share a row. A device wider than 8 um is split
into equal fingers, and an even count of four or more is drawn in pairs that share their drain. Devices
on the same four nets (the repeated units of a mirror) count as one device. Half of each device's units
are dealt out in turn on the left half of the row and mirrored on the right, so that every device's
centroid is at the row's centre, and an odd unit goes in the middle. Each input pair comes out as
y x x y in 7 um fingers, and each mirror is interleaved with its cascode. Every row ends in a dummy gate
at each end, whose gate, source and drain are on the row's body net, and LVS drops it.

Body taps close each end of a row, and a long row is broken for another tap every 12 um, so that every
diffusion lies within the 15 um that LU.2 allows. The input pair sits in its own n-well, tied to tail.
Each row has one met2 track per source or drain net above it and one per gate net below it, and the
trunks join the tracks of a net. Ports that the core joins (x and xs, and U2's y and z) share one trunk,
and signal trunks and tracks are kept apart by supply, bias and inner nets.

Note that the models depend on width, and each finger is simulated at its own width. The 8 um limit keeps
every device of ccii_n but its pair at the schematic's width, and splits ccii_p's 12 to 14.4 um devices
into two fingers each.

## Capacitors

C1 and C2 are drawn as 11 and 9 equal cap_mim_m3_1 units of 9.95 by 9.95 um. These are the smallest
counts whose ratio keeps both total areas within 0.2% with a unit no larger than the kit's 30 um, and
they give 1089.0 and 891.0 um2, as in the schematic. Equal units cannot also keep the perimeter of a
single plate, so the drawn C1 has 437.8 um of edge against 132 um. The units are placed in four rows
that mirror left to right, and the three units of Cc (n1 to x2l, the same 9.95 um unit) take a fifth row:

| row | units |
|---|---|
| 5 (top) | - Cc Cc Cc - |
| 4 | C2 C1 C1 C1 C2 |
| 3 | C1 C2 C1 C2 C1 |
| 2 | C2 C1 C2 C1 C2 |
| 1 | C1 C2 C1 C2 C1 |

Each unit of C1 and C2 has its own met3 bottom plate, joined to the others by narrow straps along the
rows and a spine on the left, so that the top-plate buses run over no grounded metal. The top plates are
joined on met4 buses in the gaps between columns, C1 and C2 in alternate gaps, which leave downward to a
met4 bar for C1 and a met3 bar for C2.

Cc's top plates join the two n1 buses beside them, which run up one more row. Its units have met3 bottom
plates of their own, not strapped to the grounded ones. A strap along their row's lower edge takes them
past the end of the grounded spine to a met3 riser just left of the array, which goes down to the x2l bus,
and Rs joins x2l to x2 in the resistor array's head row.
The row fills free space beside U2 and leaves the core's outline as it was. Cc sets a time constant with
R2 rather than a ratio with C1 or C2, and needs no dummies. Its units sit over the three middle
columns, which keeps the array symmetric left to right.

## Resistor array and trim switches

The 13 pieces of R2, the 4 of Rs, the 6 of the fixed part and the 63 of the graded string are
res_high_po pieces of one length, 1.0 um, in one array of rows, and every row ends in a dummy piece at
each end whose heads are joined. R2, Rs and the fixed part form the head row, each a chain of its own,
next to the buses, so x2, x2l, n1 and x1 rise to them directly. Below it each select group (sel_hi0 to sel_hi7) has a row of its own, and each row has one slot
per column net (col0 to col7), as wide as the widest graded piece. The piece that starts at a tap goes in
that tap's row and column, centred in its slot, and pieces are chained by met1 straps that turn at
alternate ends. The switch row under each row holds that group's tap switches, each drain under its own
join, with a met3 wire straight up to it. The switches of one column therefore line up, and each column
net is a single met3 line down through the rows to its column switch at the bottom. The string's node
between two rows (tap8, tap16 and so on, and tap0 from the head row) is carried from the end of one row
to the start of the next on a met2 run. Select lines run on met2 tracks below each switch row, and vmid
and the column nets on tracks above the column switches.

The script refuses a ladder whose taps do not run row by row through the select groups, since that
arrangement is what keeps the column nets short.

## Ports

Every port is labelled in the top cell on the metal that carries it.

| port | layer | where |
|---|---|---|
| n1, n2, x1, x2 | met4 | left end of their buses |
| vdd, vss, nbias, pbias | met4 | left end of their buses |
| vmid, sel_hi0 to sel_hi7, sel_lo0 to sel_lo7 | met3 | top of their trunks, right of the resistor array |

## Checks

The configuration signoff/osc_core.toml reads the layout from build/gds/osc_core.gds and the schematic
from build/lvs/osc_core.spice. That file joins osc_core, ccii_n, ccii_p and r1_ladder. The drawn cells carry
no estimated wire loads, because LVS refuses ideal elements and the drawn wiring takes their place. Use
`signoff extract signoff/osc_core.toml` while you work (a few seconds), and
`signoff run signoff/osc_core.toml --only drc,lvs,pex,faults` for the drawn checks. The planted fault,
tests/faults/ladder_tap_via_missing.patch, drops the via1 under each tap wire's join, and lvs catches it.

The extracted netlist keeps parasitic capacitance only ("c").

| check or figure | result | run |
|---|---|---|
| drc (KLayout and Magic full rules) | no error | `signoff run signoff/osc_core.toml` on commit 927cd0c, extracted |
| lvs | match | same run |
| faults | ladder_tap_via_missing caught by lvs | same run |
| osc_core.area_um2 | 73872 | same run |
| core.f_mhz at code 32 (tt, ss_cold, ff_hot) | 8.12, 6.53, 10.28 MHz | same run |
| capacitance on n1, n2, x1, x2, x2l | 200, 200, 60, 64, 56 fF | `signoff extract signoff/osc_core.toml`, extracted, summed from build/extracted/osc_core.spice |

Of the capacitance on n1 and n2, about 10 fF per MIM unit is Magic's fringe between each unit's top and
bottom plates, so that part keeps C1 and C2 in their 11 to 9 ratio. The same fringe puts about 28 fF
from n1 to x2l, in parallel with Cc. The wiring beyond it is about 60 fF on n1 and 110 fF on n2, because n2
joins three conveyor ports and C2. x2 carries 64 fF, and x2l, between Rs and Cc's bottom plates, 56 fF, of
which 28 fF is that fringe to n1 and 23 fF lies to ground. The ladder was fitted on the extracted core with
Cc's three units drawn and Rs of seven pieces (tools/fit_r1_ladder.py), and not fitted again after Rs was
cut to four pieces.

The end dummies of the resistor rows are drawn without a connection, so their extracted nodes float. The
configurations add 1 Tohm from every node to ground (`rshunt`) so that the operating point exists.

When the core was first drawn, on the first cut's circuits before the repairs, the clock bench at tt gave
9.13, 7.07 and 5.79 MHz at codes 0, 32 and 63 on the extracted core against 9.95, 7.63 and 5.96 MHz on the
schematic. The macro's figures on the core of this commit are in the README.
