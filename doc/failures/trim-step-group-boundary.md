# Larger frequency steps at the trim groups' boundaries

The trimstep bench at tt (whole run, schematic) gives steps of 0.61 to 1.13%, and the trim_step row
allows 0.8%. To separate the ladder from the bench, the same sweep was run at tt with 2 us per code
instead of 1 us, measuring over the last 1 us of each code (a copy of benches/trimstep.sp with
tools/gen_sel_sweep.py set to a 2 us dwell, run through tools/ngrun, schematic). Inside each group of
eight codes the steps then lie between 0.66 and 0.85%, and the seven steps that cross from one sel_hi
group to the next are 1.01 to 1.14%. With 1 us per code the amplitude loop has not settled after each
change, and that adds a scatter of about 0.2% to every step.

Cause: not the ladder's DC resistance. benches/blocks/r1_ladder_tb.sp at tt gives resistance steps that
fall smoothly from 1.56 to 1.28% with no jump at the boundaries. The extra 0.3% therefore comes from the
ladder's capacitance, which changes with the selected group, acting through the conveyors' X lag. The
steps inside the groups also shrink from about 0.82 to 0.72% toward code 63, so the lag correction in
tools/gen_r1_ladder.py, one frequency ratio for every code, is not exact.

Fix: not made yet. Grading the boundary segments and the lag correction from the 2 us sweep at tt would
bring the steps at tt inside 0.8%, but the trim range would then shrink below the ratio of about 1.57 that
the trim at ss and ff needs. That ratio is estimated from the codes the trim search chose in the whole
run (code 1 at ss and code 55 at ff, both at 1.8 V and 27 C), and ss already sits at the range's end. The row stays open, with the bench's 1 us dwell
kept for its run time.
