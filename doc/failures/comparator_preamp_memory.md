# Larger comparator preamplifier remembered its previous decision

To bring the offset down, a first try gave the preamplifier eight fingers of w=20 l=1 a side (160 um2) and loads of about 23 kohm (four `res_high_po` w=1.41 l=23.2 segments a side). The comparator testbench then showed a hysteresis of -0.078 mV at ss_cold and -0.047 mV at tt with nominal devices, and -0.078 to -0.094 mV at ss_cold over the first 24 mismatch samples, where the first cut stayed within one bisection step (16 uV).

Cause: the trial decision comes 19 ns after the input leaves the -50 mV or +50 mV preamble. The wide pair's drain and overlap capacitance with the larger loads gave the preamplifier's output a time constant near 2.5 ns, so part of the preamble was still on the latch inputs at the clock edge.

Fix: the pair became four fingers of w=20 l=2 a side, the same area with half the drain area and overlap, which brought the hysteresis back to one step at ss_cold. The loads were later lowered to about 20 kohm for the input switches (design failure note "Comparator input switches too resistive").
