# DAC nitride poly cut notches

The KLayout deck reported npc.2 (nitride poly cut spacing under 0.27 um, to be merged by hand) at 16 places in the rows next to the fine signal and fine rounding units.

Cause: Magic makes the nitride poly cut around the gate contacts of each generated device on its own. Where two rows' gate contacts face each other across a vbp line and the metal 1 of the top cell joins them, the cut is recomputed for the joined area and leaves notches between the pieces, here where the gaps between the fine stacks' contacts and between the coarse pairs' contacts fall 0.28 um apart.

Fix: the top cell carries a mask hint (`MASKHINTS_NPC`) with one cut over each vbp boundary, from the contacts of one row to those of the other, and one over each run of contacts. The cut stays 0.1 um clear of the diffusion, so it covers no gate.
