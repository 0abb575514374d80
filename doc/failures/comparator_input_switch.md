# Comparator input switches too resistive

The first input switches were standard-threshold transmission gates (nfet w=2, pfet w=4, l=0.15). In the comparator testbench the bisection did not bracket the switching point at ss_cold, and at tt the output did not change after the trial's clock edge.

Cause: at a 0.88 V common mode on a 1.65 V supply both devices carry about 0.8 V of gate drive against a threshold that body effect and -40 C raise to about as much, so the gate is nearly off. A low-threshold gate of half the final width (nfet w=8 l=0.15, pfet w=16 l=0.35) conducted, but with the pair's gate of about 1 pF behind it the preamplifier's input still lagged, and the hysteresis was -0.109 mV at ss_cold and ss_hot.

Fix: low-threshold gates of nfet w=20 l=0.15 and pfet w=40 l=0.35, and preamplifier loads lowered from about 23 to about 20 kohm, which shortens the output time constant. At 23 kohm the wide gates still left -0.047 mV of hysteresis at ss_hot. With both changes every corner is within one bisection step (see the comparator note).
