# Supply detector fired at 0.9 V during a slow ramp

Cause: with the bias still starved during the ramp, the detector's PMOS load lost to its input device.

Fix: the load is a 1 Mohm res_high_po, and pre now ends at vdd = 1.37 V at tt on a 20 us ramp (enable_tb).
