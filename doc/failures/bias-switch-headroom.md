# bias delivered 3.2 uA at ss_cold

Cause: the stacked standard-Vt NMOS switches in the ibias path left the bench's PMOS source no headroom at
1.62 V and -40 C.

Fix: the switches are stacked low-Vt NMOS (w=10, l=0.5). The stack is kept because a single short switch
leaks several nA at ff_hot with the source still driving the pin.
