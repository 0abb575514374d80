# gain_stage

A low-threshold NMOS pair with `res_high_po` loads and a tail mirrored from `vbn`, followed by low-threshold source followers. Each follower sits in its own p-well in deep n-well with its body tied to its source, which removes its body effect. The same stage serves as the load of every bench, standing for the limiting amplifier that follows.

| Device | Size | Reason |
|---|---|---|
| Pair | nfet_01v8_lvt 40/0.25, 4 fingers | at 0.25 um the low-threshold device has a lower Vth at ss_cold than at 0.15 um |
| RL | 400 (res_high_po, w=4) | 0.1 V drop keeps the follower outputs up at ss_cold |
| Tail | nfet_01v8 200/1 | 50 vbn units, 0.5 mA |
| Followers | nfet_01v8_lvt 60/0.25, deep n-well | low current density, body tied to source |
| Follower sinks | nfet_01v8 48/1 | 120 uA each |
| Well junction | 30 fF estimated, outp and outn to vdd | see the note on the pw2dn diode model |

The stage must take its own output as input (the next stage is another `gain_stage`). That sets `vdd - V_RL - Vgs_follower - Vgs_pair` at least the tail's saturation voltage at ss_cold, and drove three choices: a 0.1 V load drop, a longer low-threshold pair and followers, and the bias block's `vbn` at 10 uA per 4 um (about 0.11 V saturation voltage at ss_cold, where 10 uA per 2 um gave 0.15 V, both from scratch operating-point runs).

## Operating point

From `make review` (`ac` bench, the gain stage as schematic with the extracted RGC core ahead of it):

| Node | tt | ss_cold | ss_hot | ff_cold | ff_hot | Needed |
|---|---|---|---|---|---|---|
| `outp`, `outn` common mode (V) | 1.108 | 0.880 | 0.962 | 1.260 | 1.344 | at least 0.85 |
| Next stage's tail (V) | 0.410 | 0.159 | 0.288 | 0.549 | 0.686 | above its saturation voltage (0.11 V at ss_cold in a scratch operating-point run) |

## Large signal

The full 100 uA photocurrent moves the pair's input by about 240 mV differential, where the pair (overdrive about 0.1 V) limits. In the `eye` run at tt the settled swing is 208 mV against 370 mV from the small-signal transimpedance. The eye row is met with the stage limiting, but the plan's aim of staying within 20 % of the small-signal gain up to the full photocurrent is not met. Nothing in the specification binds it.
