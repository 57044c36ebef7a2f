* weirtrim cells for hand runs
.include ../cells/bias.spice
.include ../cells/enable.spice
.include ../cells/vmid_buf.spice
.include ../cells/ccii_n.spice
.include ../cells/ccii_p.spice
.include ../cells/r1_ladder.spice
.include ../cells/amp_loop.spice
.include ../cells/comparator.spice
.include ../cells/osc_core.spice
.include ../cells/weirtrim.spice
