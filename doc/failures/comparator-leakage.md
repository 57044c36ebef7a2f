# Comparator leaked 389 nA in power-down at ff_hot

powerdown at ff_hot read 390 nA against the specification's 200 nA. A split of the macro's supply by block
(a private bench that gives each block its own vdd source, ff_hot, schematic) put 389 nA in the comparator.

Cause: its gating logic and output buffer were 0.15 um devices, whose off current at 1.98 V and 85 C adds
up to hundreds of nA.

Fix: every logic device of the comparator is l = 0.5 um, and the output buffer is twice as wide to keep
its edges. The comparator then drew 0.11 nA in power-down, and comparator_tb at tt still gave 50.1% duty,
4.5 mV hysteresis and 356 ps rise and 262 ps fall into 50 fF.
