# enable leaked 498 nA in power-down at ff_hot

Cause: 0.15 um logic devices leak at 1.98 V and 85 C.

Fix: every logic device in bias, enable and vmid_buf is l = 0.5 um. The enable cell then draws 0.08 nA in
power-down at ff_hot (enable_tb). amp_loop and comparator still hold 0.15 um devices, which powerdown at
ff_hot will show.
