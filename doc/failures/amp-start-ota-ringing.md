# Start level rang during pre

With the replica's current cut to 1 uA to keep the replica in triode, the gate rang between 1.14 and 1.45 V
during pre with a period near 0.15 us, and the start level at the fall of pre did not follow the replica
resistor (macro_diag copy at code 32 with the replica nodes saved, tools/ngrun, tt, schematic core).

Cause: the start OTA's 64 um input pair put about 0.5 pF on each replica node. At 1 uA the replica node's
pole fell to about 8 MHz, under the start loop's unity gain.

Fix: the start OTA's pair is 8 um wide. The same run settled within 0.1 us and held 1.232 V to the fall of
pre.
