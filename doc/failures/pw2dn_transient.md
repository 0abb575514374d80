# Well junction diode stalled the transient

With the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` on each follower output (the isolated p-well to deep n-well junction), every transient of the whole front end stopped with "timestep too small", even at a constant supply, a few picoseconds in. ngspice also warned that the diode's IKR is too small.

Cause: the diode model. Removing the two diodes, and nothing else, made the same deck run through.

Fix: the junction is an estimated 30 fF capacitance from each output to vdd (60 um2 of well and 32 um of edge from the kit's junction parameters), next to the other estimated loads.
