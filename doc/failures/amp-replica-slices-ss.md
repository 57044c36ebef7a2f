# Replica slices cut off at ss_cold

At ss_cold every code started from the same loss gate, 1.175 V when pre fell, although codes 0 to 55 add a
slice of current to the replica (copies of the clock deck at ss_cold, codes 0 and 63, 3 us, with the replica,
switch and bias nodes saved, ngspice, extracted core).

Cause: the replica's drain sits near 0.71 V during pre, and the nfet switch that joins the current sources to
it has only 0.91 V of gate drive on a source lifted 0.18 V above vmid; slow and cold, with body effect, that is
about its threshold. The common source node of the sources rose to 1.35 V to push the base current through,
and there the slice selectors, nfets with their gates at 1.62 V, are off: slice 0 carried 7 pA against its
2 uA at tt.

Not mended. Low-Vt switches would restore the slices, but at ss_cold the gate that the core needs falls from
code 32 (1.167 V) to code 0 (about 1.14 V: a small orbit at 1.14 V, the large orbit at 1.12 V and a decay at
1.16 V with the gate held, 6 us), the opposite of the rise at tt that the slices follow, so the slices would
move codes 0 to 55 further from their need at ss_cold. The item stays in signoff/pending (amp_loop_start).
