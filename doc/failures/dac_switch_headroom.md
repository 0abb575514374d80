# Standard-threshold DAC switches left no headroom

With standard-threshold PMOS steering switches, the node of the 32-unit bit had to sit near 1.2 V at ss_cold to pass 32 uA into a 0.75 V output, where the units start losing current above about 1.23 V.

Cause: the switch's threshold at ss, -40 C with its gate at 0 V and its body at vdd.

Fix: low-threshold PMOS switches (0.35 um, the shortest low-threshold length), which bring that node to 1.09 V at ss_cold (see the DAC note).
