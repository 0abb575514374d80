# LOS trim response too slow at ss_cold

In the integrated top at ss_cold, `los_raw` took about 110 ns to fall after the FSM moved `los_trim` from 8 to 4 (3.6 mV of overdrive), while the FSM samples it 50 ns after each code change. The search read a stale 1, cleared bit 2 and ended at code 3 instead of about 7, so the set level sat near the dark level and `los` never set on a falling ramp. The block bench had only timed input steps on `thp`, which never exercise the reference path.

Cause: the reference pair's gates (about 1.5 pF a side) reach the divider taps through transmission gates of `nfet_01v8` w=1 and `pfet_01v8` w=2. With the taps at 0.92 V on a 1.65 V supply at -40 C, both halves were close to their thresholds and the switches measured some hundreds of kohm. The tap voltages settled within 10 ns of a code change, but the gates followed with a time constant of several hundred nanoseconds. The amplifier added about 40 ns on top (10 uA tails into 50 k and 100 k loads).

Fix:

- The tap switches are `nfet_01v8_lvt` w=4 l=0.15 and `pfet_01v8_lvt` w=8 l=0.35. The gates now follow the taps within about 10 ns at ss_cold.
- The first stage runs four `vbn` units per tail (40 uA) into 12.5 kohm, and the second stage four units into 25 kohm, which keeps the 0.5 V load drop and cuts the time constants by about four.
- The divider segments were shortened from l=11.4 to l=10.0 so that the step stays near 1 mV, because the reference pair's gm relative to the signal pair's rose with the current.

A trim-step case (codes 8 to 4, 8 to 6, 4 to 8 and 4 to 6 with the input 0.75 mV on the far side of the starting code's reference) is now part of the block testbench. The worst time from the code step to `los_raw` crossing half the supply fell from more than 150 ns to 15.8 ns (ss_hot), at the cost of about 90 uA more supply current.
