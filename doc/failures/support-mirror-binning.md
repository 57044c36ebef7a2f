# Scaled PMOS source gave 41 uA instead of 58 uA

Cause: a PMOS scaled to w=24 does not carry the multiple of a w=4 unit, because the models are binned by
width.

Fix: every current source in bias, enable and vmid_buf is a repeated w=4 or w=2 unit.
