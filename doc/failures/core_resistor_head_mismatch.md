# Narrow resistor segments doubled the untrimmed offset

The first drawn core split every resistor into two `res_high_po` segments of w = 1.41 um, the narrowest generator width that kept the first cut's values. It passed DRC, LVS and every row. In `signoff run signoff/runeye.toml` on that extracted core, however, the untrimmed offset of the 40 mismatch samples reached 39.5 mV at tt and 53.4 mV at ss_cold, against 21.4 mV for the first cut. The trimmed offset still met its row (4.6 mV worst), because the DAC covers about 64 uA either way. That layout was replaced before it was committed.

Cause: the poly heads. The kit gives each head a mismatch of 6.3 %/sqrt(w) and the body 2.06 %/sqrt(w l). At w = 1.41 um a head is 221 ohm with 5.3 % sigma, and the split doubled the number of heads. By these coefficients RSS went from 0.66 % to 1.26 % sigma and RD from 0.48 % to 0.86 %. RSS sets the sink current, whose difference flows through M1 into RD, so it gives most of the offset. Mismatch in MB, RB and RSB does not change the M1 current and adds almost nothing.

Fix: RD and RSS are drawn at w = 2.85 um (RD segments 9.16 um long, RSS segments 5.32 um), which gives 0.36 % and 0.51 % by the same coefficients, no worse than the first cut. RB and RSB stay at w = 1.41 um. The wider RD adds a few femtofarads to each output.
