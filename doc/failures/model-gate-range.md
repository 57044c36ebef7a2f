# Model bench stopped at ss_cold on the loss gate's range

The model bench failed at ss_cold when it looked for the loss gate of the running macro: at code 32 the core
needs only 2.8 uS of loss there, below the loss device's swept range, so the search for the gate left its
range and the bench exited (`signoff sim signoff/weirtrim.toml model --corner ss_cold`, extracted core).

Cause: the search assumed that the needed loss always lies inside the gate sweep.

Fix: when the needed loss lies below the range, the bench says so and holds the gate at the bottom of its
range, where the loss device's loading of n1 is least. The same run then wrote its corner file.
