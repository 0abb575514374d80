# LOS offset sigma above 1 mV

With 160 um2 per side in the reference pair and 20 um2 per side in the second pair, the switching point at code 8 had a sigma of 1.17 mV over 20 fixed-seed samples at tt. The clear level moves by 0.375 times this offset after the trim, which at ff_hot takes 0.15 uA of photocurrent per millivolt out of the margin to the 2 uA clear limit.

Cause: the signal pair (80 um2 per side) gives about 0.86 mV, and the reference pair, the second pair divided by the first stage's gain, and the first-stage loads added about 0.6, 0.33 and 0.2 mV.

Fix: the reference pair is 240 um2 per side and the second pair 40 um2 per side. The sigma over the same samples fell to 1.04 mV. The signal pair was not enlarged, because its gate loads the threshold (360 fF per side at tt). The larger reference pair slowed the 5 mV response from 26 ns to 34 ns at tt.
