# DAC switch gate contacts under metal 1's minimum area

Magic's DRC reported met1.6 (metal 1 area under 0.083 um2) at 24 places in the switch column.

Cause: the switch pairs are generated with gate contacts on both sides of each finger, so that either line can reach either finger. Each contact's metal 1 is 0.31 by 0.23 um, and the two contacts that no line reaches are left as they are generated.

Fix: every gate contact of a switch grows 0.06 um towards the diffusion, which keeps 0.145 um from the strips and gives 0.09 um2.
