# Amplitude set point near zero

At tt the loop held code 63 at 16 mV at n1 and code 32 at 54 to 69 mV, against the 85 to 130 mV that the
amplitude rows need, and a core that had died came back at about 0.3 mV/us of loss gate (copies of
benches/blocks/macro_diag.sp at codes 32 and 63, tools/ngrun, tt, extracted core, detector and reference
nodes saved).

Cause: the set point was the difference of two offsets of about 100 mV each. The reference follower had
3 fingers on vmid and the detector 17 fingers on vamp, and the 3-finger device, in moderate inversion,
sat 108 mV above the 17-finger one, against vamp - vmid of 99 mV. With the OTA's own offset of about 4 mV
the loop balanced at almost no swing, where the valley detector's shift grows with the square of the
amplitude, so the loop had next to no gain and no error to recover a dead core with. The difference also
moved with temperature through the followers' thresholds.

Fix: the detector and the reference are alike (6 fingers each, the same load and hold), and the reference
sits on a tap 3/10 of the way from vamp down to vmid (ten 500 kohm pieces). The set point is then the
detector's shift at about 105 mV of swing, a resistor ratio of vamp - vmid. The same runs gave 112 to
121 mV at code 32 and 103 to 110 mV at code 63, and -43 mV of error at ss_cold with the core dead. The
amploop bench's step resistors were shortened to keep its set-point steps near 30%.
