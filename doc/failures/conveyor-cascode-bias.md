# NMOS cascodes of the conveyors left saturation

A longer NMOS cascode-bias diode raised the cascode gate instead of lowering it, and at x = 0.35 V the
cascodes fell out of saturation by 24 mV (ccii_headroom, tt, schematic).

Cause: at this current density the longer diode's Vt roll-up outweighed its lower current density.

Fix: the diode is l = 1.5 um, and every device of both conveyors stays saturated over the swing at tt.
