# Ratioed conveyor mirrors gave 14 uA at z

The first ccii_n scaled its mirrors by width (w=3.6 against 14.4, and 3 against 12). At tt the z output
carried 14 uA of DC error with x at vmid, which would have moved n1 by roughly 0.25 V.

Cause: the PDK's MOS models are binned by width, so a wider device is not an exact multiple of a narrow one.

Fix: every ratioed device in the conveyors is a repeated identical unit. The DC error at z fell to 0.03 uA
(ccii_n_tb, tt, schematic).
