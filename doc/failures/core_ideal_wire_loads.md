# Ideal wire loads failed the core's LVS

The first LVS run of the drawn core failed before any wiring was compared: the schematic of `rgc_core` still held its six estimated wire loads (20 fF on each input, 15 fF on each output, 5 fF on each M1 gate) as ideal capacitors, which have no counterpart in the layout.

Cause: the estimates stood in for the wiring while the core was a schematic, and the extraction now supplies the real wiring capacitance.

Fix: the six capacitors were deleted from `cells/rgc_core.spice`. Every bench now gets the core's wiring from the extraction (capacitance only), and the other blocks keep their estimates until they are drawn.
