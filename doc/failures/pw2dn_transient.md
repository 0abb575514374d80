# Well junction diode stalled the transient

With the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` on each follower output (the isolated p-well to deep n-well junction), every transient of the whole front end stopped with "timestep too small", even at a constant supply, a few picoseconds in. ngspice also warned that the diode's IKR is too small.

Cause: the diode model. Removing the two diodes, and nothing else, made the same deck run through.

Fix: the schematic holds no junction element. While the gain stage was a schematic, the junction was an estimated 30 fF from each output to vdd (60 um2 of well and 32 um of edge from the kit's junction parameters). The drawn stage has each follower in its own p-well in deep n-well, and Magic's extraction supplies the p-well to deep n-well overlap as a capacitance to vdd, about 7 fF a side (gain_stage note).
