# Comparator preamp tail out of saturation

With a standard-threshold input pair, the preamp's tail node sat at 0.13 V at ss_cold with a 0.85 V input common mode, against the tail's 0.15 V saturation voltage.

Cause: the pair's Vgs at ss, -40 C from the lowest common mode that the followers give.

Fix: a low-threshold input pair, which lifts the tail node to 0.22 V (see the comparator note).
