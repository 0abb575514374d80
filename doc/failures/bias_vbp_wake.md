# vbp settled too slowly after the supply ramp

The first cut of the bias block missed its settling row on the schematic, before any drawing. We ran the settling bench on the schematic of commit 9ef009a with `signoff sim signoff/bias.toml bias --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --at t_stop=2u` (the bench's default 1.2 us is too short for that schematic, and its post script refuses a line that still moves). `vbp` was the last line at every corner:

| Corner | First cut, schematic (ns) | Fixed, schematic (ns) | Fixed, extracted (ns) |
|---|---|---|---|
| tt | 615.4 | 279.3 | 278.0 |
| ss_cold | 685.1 | 343.1 | 347.0 |
| ss_hot | 696.2 | 356.2 | 359.0 |
| ff_cold | 544.0 | 213.2 | 206.5 |
| ff_hot | 560.6 | 241.0 | 237.2 |

The row asks for at most 400 ns. In the first cut's runs `vbn` settled within 117 to 203 ns and `vbs` within 203 to 311 ns.

Cause: about 140 unit gates of the DAC and the LOS detector hang on `vbp`, referred to vdd. Through the ramp they hold `vbp` near vdd, at 1.73 V at the end of the ramp at tt against a final 0.50 V. After the ramp only XMN2's 8 uA pulled the line down, and at tt it fell by 4 to 5 mV per ns. The diode's own current is small until `vbp` is near its working level, so the fall is a slew of the reference current into the gates.

Fix: two changes in `cells/bias.spice`.

- The DAC reference carries 16 uA in sixteen units (XMN2A and XMN2B, XMPUA to XMPUP). Each unit still carries 1 uA, so the currents of the DAC and the detector do not change. The block draws 8 uA more.
- A pull-down on `vbp` (XMKR, XMKS, XMKIP, XMKIN, XMKN) works while `vbp` is high. A replica DAC unit on `vbp` works against a fraction of a unit from `vbn`. While the replica loses, `kick` is high and XMKN pulls `vbp` down. In operation the replica wins and XMKN is off.

Neither change alone brought ss_hot under 400 ns in trial runs on the schematic. With both, `vbp` is at 0.52 V 50 ns after the ramp at tt on the schematic. The fixed columns come from `signoff sim signoff/bias.toml bias --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic` and from `signoff run signoff/bias.toml`.
