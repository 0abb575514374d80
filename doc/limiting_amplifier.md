# Limiting amplifier

The limiting amplifier decides each bit against the threshold. It is a chain of four blocks, all resistively loaded NMOS pairs with tails mirrored from `vbn` except the last:

- `la_input` takes the front end's outputs on one pair and the threshold on a second, cross-connected pair, into one pair of `res_high_po` loads, so its output is a gain of about 3 times `(inp - inn) - (thp - thn)`. It also holds the 4-bit trim and the rounding current.
- Two `la_stage` blocks, each a pair with a 0.3 V load drop and a gain of about 4. Their outputs sit 0.3 V below `vdd` and drive the next pair directly.
- `to_cmos` turns the differential signal into a full-swing `decision` (high when the front end's `outp - outn` is above the threshold) and gates it into `data`, which is `decision` and `done` and not `los`.

During calibration the threshold is shorted (`fast` high), so the chain sees only its own offset and trim, and the FSM searches `la_trim` against `decision`.

## Ports

| Block | Port | Direction | Description |
|-------|------|-----------|-------------|
| `la_input` | `inp`, `inn` | in | Front end's `outp`/`outn` |
| | `thp`, `thn` | in | Threshold |
| | `trim0`..`trim3` | in | Trim code, full-swing CMOS. A higher code moves the decision towards 1 |
| | `round` | in | High adds half a step towards decision 0 (tied to `test`) |
| | `outp`, `outn` | out | To the first `la_stage` |
| | `vbn` | in | 10 uA per 4 um of nfet_01v8 (l=1) |
| `la_stage` | `inp`, `inn`, `outp`, `outn` | in, out | |
| | `vbn` | in | |
| `to_cmos` | `inp`, `inn` | in | From the second `la_stage` |
| | `los`, `done` | in | Full-swing CMOS |
| | `decision` | out | Drives a `sky130_fd_sc_hd__buf_1` on the FSM side |
| | `data` | out | Pin, about 20 fF |
| | `vbn` | in | |

Every block has `vdd` and `vss` last. The signal pair's tail in `la_input` is the node `tail_sig`.

## Sizes

| Block | Devices | Size | Reason |
|-------|---------|------|--------|
| `la_input` | Signal pair | `nfet_01v8_lvt` w=40 l=0.25, 4 fingers | The gain stage's pair, the load the front end was designed for |
| | Threshold pair | same | Same gm as the signal pair, so that `thp - thn` subtracts one for one |
| | Tails | `nfet_01v8` w=60 l=1 | 15 vbn units, 150 uA each |
| | Loads | `res_high_po` w=1.41 l=7.5 | About 2 kohm, 0.3 V at 150 uA, gain near 3 |
| | Trim units | `nfet_01v8` w=1 l=2, one instance a unit | 1, 2, 4 and 8 units on `outn`, 8 always-on units on `outp` to balance code 8 |
| | Half unit | `nfet_01v8` w=1 l=4 | On `outp` while `round` is high |
| | Trim reference | one vbn unit, a `pfet_01v8_lvt` w=4 l=1 mirror, a diode of 7 units | Sets the unit to about 1.5 uA at every corner |
| | Steering switches | `nfet_01v8` w=0.42 l=0.15 | Each bit goes to `outn` or to `vdd`, so no sink collapses |
| `la_stage` | Pair | `nfet_01v8` w=8 l=0.15, 2 fingers | gm/Id near 14 at 60 uA, 5.5 fF of gate for the stage ahead |
| | Loads | `res_high_po` w=1.41 l=20.5 | About 5 kohm, 0.3 V drop |
| | Tail | `nfet_01v8` w=48 l=1 | 12 vbn units, 120 uA |
| `to_cmos` | Pair | `nfet_01v8` w=4 l=0.15 | Small load on the last `la_stage` |
| | Tail | `nfet_01v8` w=16 l=1 | 4 vbn units, 40 uA |
| | Mirrors | `pfet_01v8_lvt` w=3 l=0.35, `nfet_01v8` w=1.5 l=0.3 | Both branches mirrored to a push-pull node `ota` that swings rail to rail |
| | Inverters | 0.84/0.42, then 1.68/0.84 | The first switches at the middle of the `ota` swing |
| | Squelch | NAND3 (pfets 0.84, series nfets 1.26), inverter 3.36/1.68 | `data` into about 20 fF |

A step of the trim at the input is I_unit/gm of the signal pair. The unit is held constant over the corners by the local reference, so the step follows 1/gm, from 0.78 mV at ss_cold to 1.26 mV at ff_hot. Code 8 gives zero with nominal devices, and the range is -8 to +7 steps. The half unit is about half a step (0.48 to 0.64 of it over the corners), so that the SAR search rounds instead of truncating.

The plain mirror load of a 5-transistor stage cannot pull its output below the pair's tail, which sits near the middle of the supply with inputs 0.3 V below `vdd`. `to_cmos` therefore mirrors both branches to a push-pull output. The level where `ota` rests with balanced inputs is not the first inverter's threshold, and the difference appears at the chain's input as 0.09 mV at tt and 0.52 mV at ff_hot. The trim removes it with the chain's own offset.

The design failure notes "Trim unit spread over corners", "to_cmos mirrors and duty distortion" and "Trim sweeps slow under HSPICE compatibility" record how the trim reference, the `to_cmos` mirrors and the bench's ramps came about.

## Testbench

`benches/blocks/limiting.sp` is run by `signoff sim benches/blocks/blocks.toml limiting --corner C`, and its post script `post_limiting.py` prints the figures. The chain under test is threshold, `la_input`, two `la_stage` and `to_cmos` on a supply of its own, with `decision` into a `sky130_fd_sc_hd__buf_1` and 20 fF on `data`.

- The front end is modelled by an ideal source at the corner's common mode (`vcm`) through 400 ohm with 60 fF per side. `vbn` comes from the `bias` block with its 20 uA reference.
- The trim bits, `round`, `fast`, `done` and `los` come through 50 ohm into `sky130_fd_sc_hd__buf_2` cells.
- Gains and bandwidth come from `.ac` at code 8. Gains are read at 30 MHz, well above the threshold's corner. `bw_mhz` is the -3 dB frequency of the last `la_stage` output against the source.
- The trim is read from a copy of the chain whose threshold pair is held at the common mode, as during calibration, because the threshold passes DC. Each code gets a transient ramp of 40 mV in 800 ns, and codes 4, 8 and 12 get one more with `round` high. The switching input is where `decision` crosses half the supply. The ramp moves 0.05 mV a nanosecond and the chain takes about 0.8 ns, so every switching point reads about 0.04 mV high.
- `chain_gain_db` is 80 % of the supply over the input span in which `decision` rises from 10 % to 90 %, at code 8. The ramp's points are 0.1 mV apart, so it is a lower bound. `to_cmos_gain_db` is that less the slope of the last `la_stage` output within 0.5 mV of the switching point. `decision_low_v` and `decision_high_v` are `decision` 5 mV either side of the switching point.
- The chain under test then gets its own code by a search like the FSM's, one bit at a time from the top with `round` high, each bit cleared when `decision` is high at zero input. A 300 Mb/s square wave of +/-5 mV runs at that code (`square_code`). `delay_ns` is from the input's zero crossing to `decision` at half the supply, `duty_distortion_ps` is the mean rising delay less the mean falling delay, and `idd_ua` is the chain's mean supply current over the wave.
- During the same wave `los` is high from 22 to 30 ns and `done` low from 30 to 40 ns. `data_errors` counts points, 1 ns or more after any input of the gate changed, where `data` differs from `decision` and `done` and not `los`.

## Results

From `signoff sim benches/blocks/blocks.toml limiting --corner C`, schematic, nominal devices:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Needed |
|--------|----|---------|--------|---------|--------|--------|
| `la_input` gain | 2.79 | 3.43 | 2.71 | 2.65 | 2.07 | about 3 |
| `la_stage` gain, first / second | 3.84 / 3.83 | 4.72 / 4.72 | 4.01 / 4.01 | 3.88 / 3.85 | 2.89 / 2.87 | about 4 |
| Gain to the last `la_stage` (dB) | 32.2 | 37.6 | 32.7 | 31.9 | 24.7 | |
| `to_cmos_gain_db` | 50.5 | 40.5 | 50.8 | 53.4 | 55.8 | |
| `chain_gain_db`, lower bound | 82.9 | 78.3 | 83.7 | 85.5 | 80.6 | at least 54 at tt, 46 at every corner |
| `decision` at -5 / +5 mV (V) | 0.00 / 1.80 | 0.00 / 1.65 | 0.00 / 1.65 | 0.00 / 1.95 | 0.00 / 1.95 | rail to rail |
| `bw_mhz` | 641 | 546 | 510 | 799 | 778 | at least 350 at tt, 250 at every corner |
| `trim_step_mv` | 0.96 | 0.78 | 1.16 | 0.86 | 1.26 | about 1 at tt |
| Smallest and largest step (mV) | 0.91, 1.00 | 0.72, 0.80 | 1.10, 1.20 | 0.81, 0.88 | 1.21, 1.29 | |
| Range, code 15 to code 0 (mV) | -6.65 to +7.79 | -5.37 to +6.27 | -7.99 to +9.37 | -5.89 to +6.95 | -8.32 to +10.60 | about +/-8 at tt |
| `offset_code8_mv` | 0.09 | 0.09 | 0.17 | 0.12 | 0.52 | |
| `round_step_mv` | 0.57 | 0.49 | 0.55 | 0.50 | 0.62 | half a step |
| `delay_ns`, 300 Mb/s +/-5 mV | 0.83 | 0.88 | 1.02 | 0.67 | 0.85 | |
| `duty_distortion_ps` | -17 | -61 | -1 | -19 | +101 | |
| `data_errors` | 0 | 0 | 0 | 0 | 0 | 0 |
| `idd_ua` | 707 | 689 | 702 | 720 | 744 | receiver at most 1200 at tt |

The duty distortion at ff_hot comes from the 0.52 mV left at code 8, which the search keeps because it is under half of the 1.26 mV step. It is 3 % of the 3.33 ns bit. The trim range at tt is about -6.7 to +7.8 mV, a little short of +/-8 mV, and narrowest at ss_cold (-5.4 to +6.3 mV), where the step is smallest.

### Mismatch

Ten fixed-seed samples at tt (`signoff sim benches/blocks/blocks.toml limiting --corner tt --samples 10`, schematic, run before the bias block's DAC reference was doubled and not repeated since) put the switching point at code 8 between -6.96 and +3.53 mV, with a sigma of 3.46 mV. The chain under test and the copy for the ramps draw their mismatch separately, and the search on the chain under test ended on codes 2 to 15, once on the end of the range. Every sample passed the square wave with no missed edge, with duty distortion between -119 and +31 ps.

The trim range of about +/-7 mV at tt covers only 2 sigma, so the row that keeps `la_trim` within codes 1 to 14 over the mismatch samples will fail. Most of the sigma comes from the two pairs of `la_input`, whose device is fixed by the front end (design failure note "Limiting amplifier offset exceeds the trim range").

The sign-off run bears this out in the whole receiver. Over the 20 samples of the `cal` bench `la_trim` ends between 0 and 15 at tt and at ss_cold, at 0 in sample 13 and at 15 in sample 18 at both corners (row `la_trim_range` of `signoff run signoff/runeye.toml` in the clean-clone CI run recorded in the README, front end extracted and schematic receiver). The run before the four blocks were drawn had drawn other samples and ended at 15 in 4 samples at each corner. The row is listed in `signoff/pending`. A fifth trim bit or larger `la_input` pairs has not been tried.

### Operating point at tt

From the same run at tt, code 8, inputs balanced:

| Node | Voltage |
|------|---------|
| `inp`, `thp` (common mode) | 1.108 V |
| `la_input` outputs | 1.462 V |
| `la_input` `tail_sig`, threshold pair's tail | 0.465 V, 0.465 V |
| First `la_stage` outputs, tail | 1.483 V, 0.637 V |
| Second `la_stage` outputs, tail | 1.483 V, 0.656 V |
| `to_cmos` tail, `ota` | 0.662 V, 0.852 V |
| Supply current of the chain (operating point) | 726 uA |

At ss_cold `tail_sig` is 0.205 V, the lowest of the five corners, against about 0.11 V of saturation voltage for a vbn mirror at ss_cold.
