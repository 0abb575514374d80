# DAC array too far from its n-taps

Magic's full DRC reported LU.3 (p-diffusion more than 15 um from an n-tap) at the units near the middle of the array, when the DAC's n-well had taps only round its edge.

Cause: the array is about 46 um wide and 40 um tall, so its middle lay more than 15 um from the taps round the edge.

Fix: every channel between two rows holds an n-tap 0.27 um from both rows' diffusion, and its metal 1 is the rows' vdd rail. The channels grew from 0.74 um to 0.95 um, and every row now has the same surroundings. An n-tap bar on the right of the array also keeps the switch column within reach.
