# Comparator repeated its previous decision

A first comparator wired its SR latch's NAND gates straight to the StrongARM's outputs. At ff_hot it repeated its previous decision for a 1.7 mV input.

Cause: the latch load on each StrongARM output depended on the state the SR latch held, so the StrongARM was unbalanced towards the last decision.

Fix: two minimum inverters between the StrongARM and a NOR SR latch, so that both outputs see the same load whatever the held state (see the comparator note).
