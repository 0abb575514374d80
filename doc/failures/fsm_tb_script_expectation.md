# Logic bench expected the wrong trims when a scripted window missed its edge

The second run of the FSM testbench reported 800 failures, every one of them in the scripted cases whose window opens just after or closes just before the sampling edge. `la_trim` and `los_trim` came out as the complement of the expected codes from the first trim decision (edge 33) on.

Cause: for these cases the scripted task complemented the window word, so that the FSM would read the word itself, while `calibrate` still took the expected trims as if the window had been sampled. Both inversions together inverted the expectation. The FSM read the value present at the sampling edge, as intended.

Fix: the window word is the same in every case, a flag tells `calibrate` whether the window covers the sampling edge, and the expected trims follow from that flag.
