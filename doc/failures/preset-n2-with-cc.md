# n2's preset loop unstable once Cc was in the core

With the phase-lead capacitor Cc from n1 to x2, the stability bench gave -138.7 degrees for the n2 preset
loop at tt and -134.1 degrees at ff_hot, with a second unity-gain crossing near 70 MHz, and 43.2 degrees for
the n1 driver's local loop at tt (`signoff sim signoff/weirtrim.toml stability`, extracted core). Without
Cc the same loops gave 77.4 and 51.3 degrees.

Cause: during pre U2 copies Cc's current into n2, which acts as a negative capacitance of about Cc on n2, and
the preset driver's follower, inductive at tens of MHz, rang with it.

Fix: the n2 preset switch is 1 kohm instead of 200 ohm, which damps that resonance, the n2 driver's Miller
capacitor is 1 pF instead of 0.5 pF, and each preset follower's local capacitor is 0.8 pF instead of 0.5 pF.
The same bench then gave at least 46.2 degrees in every loop at tt, ss_cold and ff_hot.
