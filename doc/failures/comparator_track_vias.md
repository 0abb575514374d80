# Via2 and metal 2 notches on the drawn comparator

The first GDS of `comparator` failed DRC in `signoff run signoff/comparator.toml --only drc,lvs,pex`. The KLayout deck found 51 via2.5 errors and Magic 306 via2.4a errors, all at via2 cuts where a metal 3 link or spine lands on the end of a metal 2 track. LVS matched.

Cause: each via2 was painted as Magic's 0.28 um contact on a 0.3 um track that ended 0.16 um past it. That leaves 0.05 um of metal 2 across the track and 0.06 um along it around the 0.2 um cut. The KLayout deck asks for 0.085 um on two sides and Magic for 0.045 um in one direction.

Fix: every via2 gets a 0.37 um square of metal 2, and each track runs 0.2 um past its last via.

The next run failed on metal 2 spacing instead (28 m2.2 errors in the KLayout deck, 84 met2.2 in Magic). A via2 square and a via1 square on one track less than 0.14 um apart leave a notch between them. Pads closer than 0.6 um along a track are now joined at pad height, and the run after that passed DRC.
