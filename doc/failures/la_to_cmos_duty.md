# to_cmos mirrors and duty distortion

Three versions of the `to_cmos` mirrors failed on offset or duty distortion in the limiting amplifier's bench, with a +/-5 mV square wave at 300 Mb/s.

- Mirrors of l=0.15 (standard pfet w=2, nfet w=1) and a first inverter of 0.84/0.42. The offset at code 8 was 1.38 mV at ff_hot, and with the square wave run at code 8 the duty distortion was +181 ps. At ff_hot `ota` rested 0.14 V below the inverter's threshold with balanced inputs, and the gain from the pair to `ota` was only about 6, so the gap showed at the input.
- Standard pfet mirrors of l=0.3 and a first inverter with a weak pfet (0.42/0.84), whose threshold lay nearer the resting level of `ota`. The offset fell, but the inverter then switched well below the middle of the `ota` swing, and the duty distortion was -168 ps at tt.
- The same mirrors with the 0.84/0.42 inverter. A standard pfet of l=0.3 needs about 1.26 V of Vsg at 20 uA at ss_cold and 1.21 V at ff_cold, which pulled `dp` and `dn` down onto the pair's tail, so the pair worked in triode. The duty distortion was -295 ps at ff_cold.

Fix: `pfet_01v8_lvt` mirrors of l=0.35 (0.6 to 0.8 V of Vsg), nfet mirrors of l=0.3, and the 0.84/0.42 first inverter at the middle of the `ota` swing. The offset that remains is at most 0.52 mV at ff_hot and is trimmed. The bench now runs the square wave at the code that a search like the FSM's finds, and the duty distortion is -62 to +99 ps over the corners (see the limiting amplifier note).
