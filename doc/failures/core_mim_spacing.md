# MIM dummy too close to the input spine

With the MIM dummy's bottom plate 0.3 um below the end of the `in_rep` spine, DRC failed on metal 3 near the capacitor: capm.11 (1.34 um from the capacitor to other metal 3) and met3.3d in Magic, capm.2b_a (1.2 um from the bottom plate to other metal 3) and m3.3cd in the KLayout deck.

Cause: the spine was spaced by the plain metal 3 rule (0.3 um), but a MIM's bottom plate and a wide metal 3 shape need more.

Fix: the plate sits 1.5 um below the spine ends, and `in_rep` reaches the top plate through a via3 and a short metal 4 strap.
