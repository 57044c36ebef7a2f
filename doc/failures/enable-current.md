# enable drew 16 uA running

Cause: the ready comparator's high level of 1.05 V left its output inverter half on.

Fix: the inverter's PMOS is a high-Vt device, and enable draws 7.8 uA running at tt (enable_tb).
