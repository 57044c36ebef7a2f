# Conveyor headroom

`make headroom` sweeps each conveyor's input over its swing at ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and prints the least Vds - Vdsat of every device. The deck, benches/blocks/ccii_headroom.sp,
is typed out by tools/gen_headroom.py from the cells. U1 (ccii_n) sees y and x at vmid +-125 mV into
4.6 kohm with z at 1.8 times that swing, and U2 (ccii_p) sees y and z together from 0.35 to 0.85 V into
9 kohm. The margins below come from the schematic.

| corner | least margin, ccii_n | least margin, ccii_p | device |
|---|---|---|---|
| tt, 1.8 V, 27 C | 40 mV | 28 mV | NMOS driver and cascode stack |
| ss_cold | -64 mV | -151 mV | input-pair tail source (xmtail) |

The architecture's headroom budget asks for 100 mV at ss_cold. Both conveyors miss it, because the tail
source is a standard-Vt PMOS copy of pbias whose Vdsat is about 0.25 V, and at y = 0.85 V it enters the
triode region. Every other device keeps at least 34 mV at ss_cold. A low-Vt tail mirror (about 6 uA more per
conveyor) is the planned fix, and the row stays listed in signoff/pending until it is made.
