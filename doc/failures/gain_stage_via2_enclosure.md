# Via2 enclosure and track notches on the drawn gain stage

The first GDS of `gain_stage` failed DRC in `signoff run signoff/gain_stage.toml --only drc`. The KLayout deck found 10 via2.5 errors (metal 3 enclosure of via2 on two adjacent edges) and 4 m2.2 errors, and Magic 48 via2.4a errors and 8 met2.2 errors.

Cause: each via2 had a 0.32 um square of metal 2 and a 0.4 um square of metal 3 around its 0.28 um cut. That leaves 0.02 um of metal 2 where Magic asks for 0.085 um in one direction, and 0.06 um of metal 3 where the KLayout deck asks for 0.085 um on two adjacent edges. The m2.2 errors sat on the follower's output track, where the 0.32 um via squares stood 0.01 um proud of a 0.3 um track and two of them, 0.135 um apart, formed a notch.

Fix: every metal 2 track is 0.36 um wide, so the via1 squares lie inside it. Each via2 gets 0.46 um of metal 2 along its track and a 0.46 um square of metal 3, and the metal 3 spines and jumpers are 0.46 um wide. The next run passed DRC in both decks.
