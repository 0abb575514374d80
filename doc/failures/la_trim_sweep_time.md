# Trim sweeps slow under HSPICE compatibility

The first limiting amplifier bench found each trim code's switching point with a `.dc` sweep of 801 points. Under `signoff sim` a sweep took about 1.5 minutes, and the run was stopped after 11 minutes with seven of the 19 sweeps done.

Cause: `signoff` runs ngspice with `ngbehavior=hsa`. In that mode every point of the sweep took about 700 Newton iterations, where without it the same sweep took 2 s (scratch runs of the same netlist). Removing either pair of `la_input`, or its trim units, also made the sweep fast. The cause inside ngspice was not found. Steering the clear bits' units to `vdd` instead of leaving their sinks without a drain path did not change it, though that steering is kept.

Fix: each code gets a transient ramp of 40 mV in 800 ns instead of a sweep. The whole bench, 19 ramps, the `.ac`, the 300 Mb/s wave and the threshold run, takes about 25 s of CPU at one corner.
