# First DAC drawing added too much capacitance to in_sig

The first complete drawing of the DAC passed DRC and LVS but missed `dac.out_cap_ff` (at most 50 fF) at every corner but ss_cold. The schematic without wire loads gives 10 to 23 fF (see the DAC note), which leaves 27 to 40 fF for the wiring.

Cause: at mid-code three sum nodes hang on `iout_sig` besides the output itself. `fsum0` and `fsum1` reach it through fine switches that are almost fully on, and `sum5` through the bit 5 switch, which passes a large part of its capacitance, most at ff_hot. In that drawing bit 5 shared a checkerboard with bit 4 over the four outer rows, so `sum5` had four tracks across the array. The fine stacks kept the orientation of their 180 degree image, so one unit of each fine pair had its drain at the far left. Every track ran on metal 3, and where a spine was taken the metal 4 stub from a switch turned a long way along it.

Fix:

- Bit 5 fills the two outer rows, one track in each half. Bit 4 takes the checkerboard with the small coarse bits in the next two rows.
- The stacks keep their drains next to the spines, and the stacks facing them across a channel have theirs at the far end.
- The nets that reach `iout_sig` run on metal 4 at the edges of their channel, with the other tracks packed away from them, and have the first spines.
- Each switch is placed at the height of one of its net's tracks, so its stub meets the track end without a turn where that is free.
- The replica unit moved to the end of row 12, beside the spines, so both output tracks are short.

The drawing now adds 12 to 24 fF, and `signoff run signoff/dac.toml` gives 46.6 fF at ff_hot (see the DAC note).
