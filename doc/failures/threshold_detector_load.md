# Threshold time constant too long with the detector's load

The threshold's 2 pF was sized in the limiting amplifier's bench, where only the gates of `la_input` load `thp`/`thn`, for about 190 ns at tt. In the top the loss-of-signal detector's input pair adds about 0.42 pF a side. The `los` bench of the first sign-off run with the receiver, read afterwards with the same lag measurement that the bench now prints (`threshold_tau_ns`), gave 231 ns at tt and 299 ns at ss_hot, past the 260 ns of the plan. Every receiver row still held, but the pattern wander and the wake to correct data were planned on 140 to 260 ns.

Cause: the capacitor was sized without the detector's load, which grew when the detector's stages were sped up.

Fix: the MIM per side is 28.2 x 28.2 um (1.6 pF). The `los` bench now gives 152 to 254 ns over the five corners, 196 ns at tt (threshold note).
