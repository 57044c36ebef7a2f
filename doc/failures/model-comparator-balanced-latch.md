# The model's next-stage bench left the comparator on its balanced point

The first model bench read 0.04 to 0.46% above the core bench (model bench and trimstep at tt, ss_cold
and ff_hot, extracted core), rising with frequency. Without the comparator and the amplitude loop a
copy of the core rebuilt from the model's own blocks agreed with the model within 0.06%, and the
currents into the comparator inside that copy were 6% above what the next-stage bench predicted. The
operating point of the next-stage bench, whose comparator inputs are equal, had landed on the balanced,
unstable point of the comparator's cross-coupled first stage (left and right both at 0.771 V at tt),
where the core bench has it latched (0.355 and 0.870 V).

Fix: the next stages have a deck of their own, a nodeset latches each comparator to one side or the
other, and the bench refuses a comparator whose left and right nodes lie within 0.1 V. In the large
deck with the conveyors the operating point fell back on stepping and dropped the nodesets, so the
small deck is needed. The model then agrees with the core bench within 0.05% at every code and corner,
solved as the core bench solves it (document Oscillator model).
