# vmid impedance of 60 to 100 ohm at 11 MHz

Cause: the amplifier around the flipped voltage follower had too little bandwidth.

Fix: a smaller Miller capacitor (about 70 fF) brought the impedance to 9 ohm at 11 MHz (vmid_buf_tb, tt).
The impedance shows a narrow peak of 1.67 kohm between 11 MHz and 1 GHz, so the loop's phase margin is
open until the stability bench measures it.
