# gain_stage

A low-threshold NMOS pair with `res_high_po` loads and a tail mirrored from `vbn`, followed by low-threshold source followers. Each follower sits in its own p-well in deep n-well with its body tied to its source, which removes its body effect. In the analog top the stage drives the comparator and the receiver that follows it, whose threshold RC and `la_input` hang on `outp` and `outn`. The core's own bench still loads the stage with a second `gain_stage`.

| Port | Function |
|---|---|
| `inp`, `inn` | Inputs, from the core's `out_sig` and `out_rep` |
| `outp`, `outn` | Follower outputs to the comparator and the receiver |
| `vbn` | Tail and sink bias from the bias block |
| `vdd`, `vss` | Supply and ground |

| Device | Size | Reason |
|---|---|---|
| Pair | nfet_01v8_lvt 40/0.25, 4 fingers | at 0.25 um the low-threshold device has a lower Vth at ss_cold than at 0.15 um |
| RL | 400, two 800 segments in parallel a side (res_high_po 2.85/5.76) | 0.1 V drop keeps the follower outputs up at ss_cold |
| Tail | nfet_01v8 200/1 | 50 vbn units, 0.5 mA |
| Followers | nfet_01v8_lvt 60/0.25, deep n-well | low current density, body tied to source |
| Follower sinks | nfet_01v8 48/1 | 120 uA each |

The loads were one w=4 resistor a side until the stage was drawn. The kit's generators draw `res_high_po` only at a few widths, so each load is now two 2.85 um segments in parallel, whose length gives the same 400 ohm by the kit model's nominal sheet and head resistance. The schematic holds no capacitor. The p-well to deep n-well junction of each follower is left to the extraction, which gives it as a capacitance of about 7 fF to vdd (below), and the wire loads come from the extraction too.

The stage must drive a pair like its own, since `la_input`'s signal pair is the same device. That sets `vdd - V_RL - Vgs_follower - Vgs_pair` at least the tail's saturation voltage at ss_cold, and drove three choices: a 0.1 V load drop, a longer low-threshold pair and followers, and the bias block's `vbn` at 10 uA per 4 um (about 0.11 V saturation voltage at ss_cold, where 10 uA per 2 um gave 0.15 V, both from scratch operating-point runs).

## Operating point

From `make review` (`ac` bench, the gain stage as schematic with the extracted RGC core ahead of it). These runs predate the receiver, so the next stage was then a second `gain_stage`. `la_input`'s signal pair runs its 40/0.25 devices at 75 uA each, less than the gain stage's 250 uA, on a tail of the same current density, so its tail sits higher than the figure below.

| Node | tt | ss_cold | ss_hot | ff_cold | ff_hot | Needed |
|---|---|---|---|---|---|---|
| `outp`, `outn` common mode (V) | 1.108 | 0.880 | 0.962 | 1.260 | 1.344 | at least 0.85 |
| Next stage's tail (V) | 0.410 | 0.159 | 0.288 | 0.549 | 0.686 | above its saturation voltage (0.11 V at ss_cold in a scratch operating-point run) |

With the new loads the `stage` bench of `signoff run signoff/gain_stage.toml` (extracted) gives an output common mode of 1.108, 0.881, 0.962, 1.260 and 1.344 V at the same corners, and the same bench on the schematic gives 0.881 V at ss_cold.

## Large signal

The full 100 uA photocurrent moves the pair's input by about 240 mV differential, where the pair (overdrive about 0.1 V) limits. In the `eye` run at tt the settled swing is 208 mV against 370 mV from the small-signal transimpedance. The eye row is met with the stage limiting, but the plan's aim of staying within 20 % of the small-signal gain up to the full photocurrent is not met. Nothing in the specification binds it.

## Layout

`layout/gain_stage.tcl` draws the stage in Magic from the kit's device generators, and `make layout-gain_stage` writes `build/layout/gain_stage.gds`. The picture below was rendered from it by `layout/render_png.py`, as `make layout-png` does. The GDS is not kept in the repository.

Every row is centred on x = 0, with the p side (`drain_p`, `outp`) on the left and the n side on the right. The rows, from the bottom:

| Row | Devices, left to right | Arrangement |
|---|---|---|
| Tail | MT, one generated device of 20 fingers | sources drop to the tap bar below |
| Pair | dummy, A B B A A B B A, dummy (A is XMPP on `inp`, B is XMPN on `inn`), single fingers of w = 10 um on their own diffusion | common centroid, mirrored |
| Loads | dummy, P N N P, dummy (2.85 um segments) | common centroid, mirrored |
| Followers | MFP and MFN, six fingers each, in one deep n-well | mirrored |
| Sinks | MSP and MSN in one generated device of 12 fingers, sharing the middle source | mirrored |

- A p-tap ring on vss surrounds the block, with tap bars below the tail, between the tail and the pair, between the pair and the loads, between the followers and the sinks, and at the top.
- The deep n-well holds both followers. Its n-well reaches 0.4 um past the deep n-well and 1.05 um into it, and an n-well divider on x = 0 splits the inside into two p-well holes of 4.87 by 11.5 um. An n-tap on vdd runs round the ring and down the divider. Each hole holds its follower and, on its outer side, a p-tap that is wired to the follower's source track, so the well is on `outp` or `outn`.
- The loads' vdd ends run in metal 1 straight into the ring's n-tap, so the n-well ring is also the vdd rail of the loads. The follower drains reach the divider's n-tap on one metal 2 track.
- The dummies have all their terminals (or both ends) on vss, so LVS drops them.
- `inp` and `inn` are metal 2 tracks just above the pair's gate contacts. Both span the same width and stop at the pair, so each carries about 4.5 fF of wire.
- `drain_p` and `drain_n` run on metal 3 spines at x = -7.6 and +7.6 um from the pair's drain tracks past the loads to the follower gates. Each track runs from its own spine as far as the farther side reaches, so the two sides carry equal wire.
- The tail node joins the pair's sources to MT's drains through two metal 3 jumpers at x = -2.2 and +2.2 um.
- `outp` and `outn` each run on one metal 3 jumper from the follower's source track to the sink's drain track, at x = -3.87 and +3.87 um.
- `vbn` runs on a metal 3 spine at x = 0 from the tail's gate bar to the sinks' gate bar.
- Every port is labelled on metal in the top cell, and so are `drain_p` and `drain_n` on their spines.

![gain_stage layout](img/gain_stage_layout.png)

### Sign-off figures

The `stage` bench (`benches/stage.sp`) drives the stage as the RGC does. Each input hangs on a copy of the core's RD (two `res_high_po` 2.85/9.16 segments in series from vdd) with a 186 uA DC sink for M1 and an AC current of +0.5 on one side and -0.5 on the other. `vbn` comes from the bias block fed with 20 uA. The load is what the analog top hangs on the outputs: the comparator with `cmp_en` and `cmp_clk` low, the threshold with `fast` low, `la_input` at trim code 8 with rounding low, and the top's 10 fF wire estimate on each output. These neighbours are schematics. The post script (`benches/post_stage.py`) gives the -3 dB bandwidth of `outp - outn` against the gain at 1 MHz.

| Corner | Schematic (MHz) | Extracted (MHz) | Change |
|---|---|---|---|
| tt | 665.6 | 611.7 | -8.1 % |
| ss_cold | 598.3 | 549.3 | -8.2 % |
| ss_hot | 554.4 | 510.7 | -7.9 % |
| ff_cold | 798.0 | 732.6 | -8.2 % |
| ff_hot | 719.1 | 662.0 | -7.9 % |

The extracted column comes from `signoff run signoff/gain_stage.toml`, and the schematic one from `signoff sim signoff/gain_stage.toml stage --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`. The row can fail for a heavy output load. `tests/faults/gain_output_wire.patch` (400 fF on each output) applied by hand to a copy of the project gives 377.8 MHz at ss_hot (`signoff sim signoff/gain_stage.toml stage --corner ss_hot --schematic` in the copy), against the limit of 450 MHz. It is kept out of CI for the same reason as the comparator's latch-load slip: the drawn block is judged extracted. The row asks for at least 450 MHz at every corner. The plan's 585 to 830 MHz was a schematic figure with a second `gain_stage` as the load, and the receiver loads the stage more.

The same sign-off run ends in SIGNOFF PASS. It gives an area of 1763.6 um2 (`gain_stage.area_um2`, 28.15 by 62.65 um with the implants) and 194.4 fF of extracted wiring capacitance (`gain_stage.wiring_fF`), with no DRC violation in the KLayout deck or Magic's full rules and an LVS match of 11 devices and 7 ports. It takes about 12 s of CPU time. Density rules do not apply to the block, which is not a finished tile. signoff runs no antenna check on a drawn block, so `make antenna` runs Magic's check with the kit's antenna rules in its place (listed in `signoff/pending`), and it finds no violation here.

### Wiring capacitance

Summed from the capacitors of the netlist of the same run (`build/signoff/gain_stage/netlists/gain_stage.spice`):

| Net | p side (fF) | n side (fF) | Largest part |
|---|---|---|---|
| `inp`, `inn` | 4.46 | 4.61 | 1.23 fF between the two |
| `drain_p`, `drain_n` | 28.18 | 27.51 | tail and vss, 16.9 and 16.4 fF |
| `outp`, `outn` | 27.06 | 27.06 | 18.33 fF to vdd |

Of the 18.33 fF from each output to vdd, about 6.7 fF is the p-well over the deep n-well (56 um2 at Magic's 120 aF/um2). The rest is wiring at the follower: its source and drain strips side by side, and its tracks over the n-well ring. In the pair row `drain_p` has four tail strips as neighbours and `drain_n` two tail and two vss strips (of the dummies), so `drain_p` couples 11.35 fF into the tail and `drain_n` 8.70 fF. The tail and vss both carry no differential signal, so the split does not unbalance the stage.

### The old deep n-well estimate

The schematic held 30 fF from each output to vdd for the well junction until the stage was drawn. The extraction gives about 7 fF of it, and the rest (23 fF a side) is what the old estimate added. `benches/stage.sp` has a parameter `cwell_extra`, zero by default, for a capacitor from each output to vdd. Outside CI it was run once on the extracted stage with `signoff sim signoff/gain_stage.toml stage --corner tt,ss_hot --at cwell_extra=23f`:

| Corner | As drawn (MHz) | With 23 fF more a side (MHz) |
|---|---|---|
| tt | 611.7 | 601.2 |
| ss_hot | 510.7 | 501.2 |

The follower output is not the stage's dominant pole, so the rest of the old estimate costs less than 2 % of the bandwidth.
