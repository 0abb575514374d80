# Single long fine unit fell short of a quarter

The DAC's first cut with the fine trim made each 0.25 uA unit one pfet_01v8 of w=1 l=16 on the coarse units' `vbp`, the coarse unit's overdrive with four times its length. The DAC testbench on that netlist (`signoff sim benches/blocks/blocks.toml dac` at the five corners, nominal devices, schematic) put the fine unit at 0.2307 of the coarse unit at ss_cold and 0.2337 at ff_cold, but 0.2539 at ss_hot and 0.2416 at tt. At ss_cold the fine span then ended 1.683 uA above the zero trim with nominal devices, against the 1.698 uA that the coarse search can leave around the widest step of the 20 mismatch samples.

Cause: the threshold of a w=1 pfet depends on its length, and it moves differently with temperature at l=4 and at l=16, so no single length gives a quarter of the coarse unit at both ends of the temperature range.

Fix: each fine unit is four w=1.12 l=4 segments in series. Every segment has the coarse unit's length, and w=1.12 makes up for the body effect of the three lower segments. The fine unit is then 0.2480 to 0.2544 of the coarse unit over the five corners (see the DAC note).
