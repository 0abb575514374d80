# Trim unit spread over corners

The first trim units (`nfet_01v8` w=1 l=2) were mirrored straight from `vbn`, whose diode is w=4 l=1. In scratch operating-point runs a unit carried 1.29 uA at ss_cold, 1.48 uA at tt and 1.77 uA at ff_hot. The limiting amplifier's bench gave a trim step of 0.67 mV at ss_cold, 0.90 mV at tt and 1.33 mV at ff_hot, and a range of -6.2 to +7.3 mV at tt.

Cause: the narrow, longer unit and the wide l=1 diode have different threshold shifts over the corners, so their current ratio moves. At ff_hot the unit current rose while the pair's gm fell, which makes the step grow twice over, and the rounded residual (half a step) exceeded the 0.65 mV planned for ff_hot.

Fix: a local reference in `la_input`. One `vbn` unit feeds a diode of seven trim units through a low-threshold pfet mirror, and every unit mirrors that diode, so the unit current no longer depends on the geometry of the `vbn` diode. The step now follows 1/gm alone, 0.78 mV at ss_cold, 0.96 mV at tt and 1.26 mV at ff_hot. A standard pfet in that mirror needed 1.34 V of Vsg at ss_cold and left the `vbn` unit 0.31 V, so the mirror is low-threshold.
