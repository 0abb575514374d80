# Via1 enclosure on the drawn core

The first GDS of `rgc_core` failed DRC in `signoff run signoff/rgc_core.toml --only drc,lvs`: Magic found 320 via.5a and 120 met2.5 errors, and the KLayout deck 20 m2.5 errors, all at the vias that the layout script drew.

Cause: each via1 was painted as Magic's minimum 0.26 um square on a 0.23 um finger strip or a 0.3 um metal 2 track. Magic asks for metal 1 and metal 2 0.03 um past that square in one direction, and the KLayout deck for 0.085 um of metal 2 around the 0.15 um cut on two adjacent sides.

Fix: every via1 now gets 0.32 um squares of metal 1 and metal 2 around it, and each track runs 0.2 um past its last via. The strips keep 0.165 um to their neighbours. With this and the MIM spacing fix, the next run passed DRC.
