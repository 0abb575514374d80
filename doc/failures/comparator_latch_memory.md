# Drawn comparator repeated its previous decision

The first drawing of the comparator passed its sign-off row in `signoff run signoff/comparator.toml`, with an offset of -0.016 to -0.043 mV on the extracted netlist. The same runs showed a hysteresis of -0.039 mV at tt, ss_cold and ss_hot, -0.047 mV at ff_cold and -0.063 mV at ff_hot. On the schematic it stays within one bisection step (7.8 uV). A negative hysteresis means that `out` tends to repeat its last decision.

Cause: in the gate channel between the StrongARM's pfet and nfet rows, the cross tracks of `out` and `out_b` lay next to those of `set_n` and `reset_n` over about 9 um. During a slow decision the SR latch switches while the StrongARM is still resolving. Which latch output moves depends on the previous decision, and its edge couples into the adjacent `set_n` or `reset_n` track.

Fix: two `clk_latch` tracks now lie between them, each as long as the cross tracks, so the SR latch's tracks no longer neighbour `set_n` and `reset_n`. `clk_latch` couples into both sides alike. The hysteresis is now within two bisection steps at every corner, and the offset within 4 uV (see the comparator note).

When the gate channel's tracks moved, the `pre_p` and `pre_n` spines kept their vias at the old height, and LVS found the StrongARM input gates cut off from the pair's drains and the loads. The spines now take that height from the same table as the tracks.
