# Loss conductance at start 29 uS against 24.4 uS final

Cause: the replica's w=0.42 current mirror gave about 2 uA instead of 1 uA through narrow-width effects,
and the replica saw 100 mV instead of the loss device's effective swing.

Fix: the replica runs about 0.85 uA from the loop's internal 2 uA reference and uses a 48 kohm
res_high_po. Gl at the fall of pre is now 23.7 uS against 24.4 uS final (amp_loop_tb, tt). The replica
is set at tt alone.
