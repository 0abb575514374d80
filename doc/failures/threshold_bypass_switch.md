# Threshold bypass gates too resistive at ss_cold

The first bypass gates were a low-threshold nfet and a standard pfet, both w=4 l=0.15. In the limiting amplifier's bench the threshold followed a step with `fast` high at tau_fast = 19.9 ns at ss_cold, against at most 10 ns, and had not settled when `fast` fell 50 ns later.

Cause: at ss_cold the 0.88 V common mode leaves the nfet 0.77 V of gate drive and the standard pfet about as much against its threshold at -40 C. A scratch operating-point run put the gate at 11.5 kohm at ss_cold (2.6 kohm at tt), in series with the front end's 400 ohm and the 2 pF.

Fix: both devices low-threshold, w=16 (the pfet at its shortest length, 0.35 um), about 1 kohm at ss_cold. tau_fast is now 1.3 to 3.3 ns over the corners (see the threshold note).
