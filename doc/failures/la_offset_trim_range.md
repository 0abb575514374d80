# Limiting amplifier offset exceeds the trim range

Ten mismatch samples of the limiting amplifier's bench at tt gave a switching point at code 8 with a sigma of 3.46 mV (-6.96 to +3.53 mV), against a trim range of about -6.7 to +7.8 mV. The search on the chain under test ended once on code 15, the end of the range, so `la_trim_range` (codes 1 to 14 over the samples) cannot be met. The plan assumed a sigma of about 1.8 mV for the two pairs of `la_input` together.

Cause: both pairs of `la_input` are the gain stage's pair, `nfet_01v8_lvt` w=40 l=0.25, 10 um2 a device. With the kit's threshold mismatch for that device (about 5.5 mV um over the square root of the area) one pair gives about 2.5 mV and the two pairs about 3.5 mV. The pair of the first `la_stage` (w=8 l=0.15) adds an estimated 2 mV more once referred to the input through the gain of `la_input`.

Fix: not made yet. The step cannot grow without raising the rounded residual above 0.5 mV at tt, so the range needs a fifth trim bit (an FSM and interface change), or `la_input` pairs of larger area, which changes the load that the front end was designed for. A larger pair in the first `la_stage` removes only its own share.
