# Second transient after reset lost the FSM

The first `cal` deck ran two transients, one held in reset for the untrimmed offset and one from power-up for calibration, with `alterparam` and `reset` between them. The second transient stopped with "timestep too small" 41 ns in.

Cause: not fully found. The first transient ran to the end, and the second failed only after `reset`, so the d_cosim instance carrying its state across the reset is the likely one.

Fix: one transient. The front end powers up held in reset (untrimmed offset at mid-code with the comparator and the half-step unit off), sleeps with supply and bias at zero, and wakes with reset released at the end of the ramp. For this, the FSM holds `cmp_en` low while in reset and raises it on the first clock edge after release.
