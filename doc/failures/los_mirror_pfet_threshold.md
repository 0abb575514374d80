# LOS comparator mirror load with a standard PMOS

In the first cut of the loss-of-signal detector the third stage's mirror load was `pfet_01v8` w=2 l=1. The switching point at tt lay about 4 mV below `refp - refn` at every code, and the step response to a 5 mV input took 35 ns.

Cause: a standard PMOS of that size needs about 1.24 V of Vsg at 5 uA, so the mirror diode sat near 0.56 V. That is below the third pair's tail node, which put the pair into triode, cost the stage its gain and left a large systematic offset. The mirror output also had to swing from 0.64 V to above 1.2 V before the output stage moved.

Fix: the mirror and the output device are `pfet_01v8_lvt` (w=4 l=0.5 and w=8 l=0.5), which puts the diode at 1.11 V at tt and 0.79 V at ss_cold, and the third stage's tail is two `vbn` units. The switching point moved to within 0.4 mV of `refp - refn` at code 8, and the 5 mV response fell to 26 ns before the reference pair was enlarged.
