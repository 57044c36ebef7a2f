# Replica switches open at ss_cold

With the replica's drain near 0.6 V, the start level at ss_cold fell to 0.1 V while tt and ff_hot gave 1.2 to
1.3 V (macro_diag copies with the replica nodes saved, tools/ngrun, schematic core).

Cause: the switches that connect the replica's current sources during pre were pfets with their gates at 0 V.
At -40 C on slow devices a pfet with 0.6 V on its source does not turn on.

Fix: nfet switches with their gates on pre.
