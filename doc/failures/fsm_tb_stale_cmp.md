# Logic bench forced a stale comparator during the trims' input toggling

The first run of the FSM testbench with the receiver trims reported 36653 failures. The first calibration of the sweep showed an unknown bit 5 of `code` after edge 14, and the codes were wrong in most calibrations that toggled `decision` and `los_raw` before the trims.

Cause: the toggling of `decision` and `los_raw` before edge 30 used the same `disturb` switch that drives `cmp` from the testbench after `done`. To keep the comparator live, the testbench copied the comparator model into `disturb_cmp` 2 ns after each edge. The model decides 8 ns after `cmp_clk` rises and is unknown until its first decision, so the FSM read the previous cycle's decision, and an unknown one on the first strobe. The FSM was right.

Fix: the receiver inputs have their own switch (`toggle_receiver`), which leaves `cmp` on the model. `disturb` still forces all three inputs after `done`.
