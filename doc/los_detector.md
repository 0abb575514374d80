# Loss-of-signal detector

The loss-of-signal detector compares the low-passed threshold pair `thp - thn` with a reference that the FSM trims at power-up. Because the front end's dark output is nulled, `thp - thn` is the mean photocurrent times the transimpedance, so the reference is set in units of photocurrent by the 1.25 uA test current during calibration. `los_raw` is high while `thp - thn` is below the reference. The pin `los` is `los_raw` or not `done`.

The block is a continuous-time comparator with four stages and a few CMOS gates.

- The first stage has two NMOS pairs into one pair of `res_high_po` loads. The signal pair takes `thp`/`thn` and the reference pair takes `refp`/`refn`, cross-connected, so its output follows `(thp - thn) - (refp - refn)`. Each pair has its own one-unit tail from `vbn`, which lets the reference sit at a common mode of its own.
- A second resistively loaded pair follows. The first stage has a gain of 5.7 and the second 11.7 at tt (4.3 and 9.4 at ff_hot).
- A pair with a PMOS mirror load turns the signal single-ended, and a PMOS common-source stage against a `vbn` sink takes it to the rails.
- Two inverters give `los_raw`. A NAND of its complement with `done` gives `los`, and a NAND with an inverter gives `hyst` = `los_raw` and `done`.

There is no positive feedback inside the comparator, so with `done` low it has no hysteresis and the trim search sees a plain threshold.

## Reference and trim

Unit PMOS devices on `vbp` (1 uA each) are steered by the trim bits. A set bit sends its units into `refp_hi`, a clear bit sends them straight into `mid`. Two more units always feed `refn_hi` and three more feed `mid`, so `mid` carries 20 uA whatever the code and the reference common mode does not move with the code. `mid` sits near 0.94 V on a 47.6 kohm resistor to `vss`.

Each side of the divider runs `hi`, Rb, `lo`, Ra, `mid`. Ra is three 2.85 kohm segments in parallel and Rb is eight of the same segments in parallel, so the reference is

- `(code - 2) x 1 uA x Ra` with the `lo` taps (about 0.95 mV a code),
- `(code - 2) x 1 uA x (Ra + Rb)` with the `hi` taps, which is 11/8 = 1.375 times as much.

The reference pair's gates take the `lo` taps through transmission gates, and the `hi` taps while `hyst` is high. These switches carry no DC current, so their resistance does not enter the ratio, and the ratio is that of identical resistor segments at every corner. After `done`, the clear level is therefore about 1.38 times the set level, and it scales with the trimmed code. While `done` is low, `hyst` is low and the `lo` taps stay connected.

Code 0 sits two steps below zero, so the range covers a negative total of residual and comparator offset.

## Ports

| Port | Direction | Description |
|------|-----------|-------------|
| `thp`, `thn` | in | Threshold pair, common mode 0.88 V (ss_cold) to 1.34 V (ff_hot) |
| `los_trim0` .. `los_trim3` | in | Trim code, full-swing CMOS; a higher code raises the reference |
| `done` | in | Low during calibration, forces `los` high and holds the hysteresis off |
| `los` | out | `los_raw` or not `done`, drives a pin (about 20 fF) |
| `los_raw` | out | High while `thp - thn` is below the reference, drives the FSM's `sky130_fd_sc_hd__buf_1` |
| `vbn` | in | 10 uA per `nfet_01v8` w=4 l=1 |
| `vbp` | in | 1 uA per `pfet_01v8` w=1 l=4 |
| `vdd`, `vss` | supply | |

## Sizes

| Devices | Size | Reason |
|---------|------|--------|
| Signal pair | `nfet_01v8_lvt`, 2 x w=20 l=2 per side | 80 um2 per side for matching. Low threshold keeps the tail at 0.32 V at ss_cold with a 0.88 V input. Its gate is the load on the threshold, so it is not made larger |
| Reference pair | `nfet_01v8_lvt`, 6 x w=20 l=2 per side | 240 um2 per side. It is driven from about 1 kohm, so its gate area costs only speed |
| First-stage tails | `nfet_01v8` w=4 l=1, one each | One `vbn` unit, 10 uA per pair |
| First-stage loads | `res_high_po` w=1.41, 4 x l=54.3 in series per side | 50 kohm, 0.5 V drop at 10 uA |
| Second pair | `nfet_01v8_lvt`, 2 x w=20 l=1 per side | Its offset is divided by the first stage's gain of about 5.7 |
| Second tail and loads | w=4 l=1, `res_high_po` w=1.41, 4 x l=109.8 per side | 10 uA, 100 kohm, 0.5 V drop |
| Third pair and tail | `nfet_01v8_lvt` w=10 l=1, two `vbn` units | 20 uA to slew the mirror output |
| Mirror load | `pfet_01v8_lvt` w=4 l=0.5 | Low threshold, because a standard PMOS needs about 1.24 V of Vsg and puts the pair into triode (see below) |
| Output stage | `pfet_01v8_lvt` w=8 l=0.5, two `vbn` units as sink | Twice the mirror device against a 20 uA sink, so it balances with the pair |
| Trim units | `pfet_01v8` w=1 l=4 | The `vbp` unit device |
| Steering switches | `pfet_01v8` w=1 l=0.15 | Driven to the rails, their drop is far below the units' headroom |
| Divider segments | `res_high_po` w=1.41 l=11.4 | 2.85 kohm each, a generator width, all identical for the 11/8 ratio |
| Common resistor | `res_high_po` w=1.41, 4 x l=51.6 | 47.6 kohm |
| Tap switches | `nfet_01v8` w=1 and `pfet_01v8` w=2, l=0.15 | The NMOS is weak at 0.95 V on 1.65 V, the PMOS carries the swing |

## Testbench

`benches/blocks/los_detector.sp` runs with `signoff sim benches/blocks/blocks.toml los_detector --corner C`. The post script is `benches/blocks/post_los_detector.py` with its measurements in `runeye_meas/los_detector.py`.

- `vbn` and `vbp` come from the `bias` block with its 20 uA reference. The detector has a supply source of its own.
- `thp` and `thn` are ideal sources at the corner's `vcm`, each through 1 kohm.
- The trim bits and `done` come through `sky130_fd_sc_hd__buf_2` cells. `los_raw` drives a `sky130_fd_sc_hd__buf_1`, and `los` has 20 fF.
- Reference per code: with `done` low, the trim bits count through the 16 codes, 4.4 us each, and the input runs a triangle from -6 to +18 mV and back at 12 mV/us. The reference is the mean of the input at the falling and the rising edge of `los_raw`, which cancels the delay. Half their difference (`sweep_lag_mv`, about 0.5 mV) is the delay times the ramp rate. The simulator's 10 ns step limits the resolution to about 0.06 mV.
- Hysteresis: with code 8, `done` rises 0.5 us after the start with the input below the reference, and then the input ramps at 1 mV/us up through the clear level and back down through the set level. `hysteresis_ratio` is clear over set. The set level agrees with the code-8 reference of the sweep within 0.11 mV, which bounds the ramp's error.
- Response: with code 8 and `done` low, a 5 mV step centred on the reference in both directions (`response_ns`, the slower) and a 1 mV step centred on it (`response_1mv_ns`), from the input step to `los_raw` at half the supply.
- Supply current is averaged over 35 to 45 ns windows with `los_raw` high and low. The larger is `idd_ua`.
- Gating: `los` must stay within 10 % of the supply while `done` is low, and follow `los_raw` once `done` is high, which the post script checks.
- The input capacitance per side is read at 10 MHz for a differential input, 5 mV above the reference.

A run takes about 14 s of CPU.

## Results

Nominal devices, schematic, from `signoff sim benches/blocks/blocks.toml los_detector --corner C` at each corner listed:

| Figure | tt | ss_cold | ff_hot |
|--------|----|---------|--------|
| Reference, code 0 (mV) | -1.98 | -2.28 | -1.74 |
| Reference, code 1 (mV) | -1.02 | -1.14 | -0.84 |
| Reference, code 8 (mV) | 6.18 | 6.66 | 5.58 |
| Reference, code 14 (mV) | 12.42 | 13.38 | 11.10 |
| Reference, code 15 (mV) | 13.38 | 14.46 | 11.95 |
| Step, fitted (mV) | 1.03 | 1.12 | 0.92 |
| Step, least and greatest (mV) | 0.96, 1.08 | 1.08, 1.20 | 0.84, 0.96 |
| Clear level, code 8 (mV) | 8.53 | 9.18 | 7.62 |
| Set level, code 8 (mV) | 6.15 | 6.55 | 5.51 |
| Clear over set | 1.387 | 1.402 | 1.383 |
| Hysteresis (dB) | 2.84 | 2.94 | 2.82 |
| Response, 5 mV step (ns) | 34.1 | 37.3 | 31.5 |
| Response, 1 mV step (ns) | 41.3 | 50.0 | 31.9 |
| Supply current, `los_raw` high (uA) | 90.3 | 87.0 | 93.0 |
| Supply current, `los_raw` low (uA) | 68.9 | 66.0 | 72.6 |
| Input capacitance per side (fF) | 360 | 380 | 341 |

The reference rises monotonically at every corner, and `los` was high throughout while `done` was low and followed `los_raw` after `done` at all three corners.

Operating points at tt, with `los_raw` low (same run):

| Node | Level |
|------|-------|
| `mid` | 0.939 V |
| `refp - refn`, code 8 | 5.60 mV |
| Signal pair tail | 0.567 V (0.315 V at ss_cold) |
| Reference pair tail | 0.465 V |
| First-stage outputs, common mode | 1.299 V |
| Second-stage outputs, common mode | 1.288 V |
| Third-stage tail | 0.673 V |
| Mirror diode `d3` | 1.112 V (0.789 V at ss_cold) |
| Bit-3 units' drain `src3` | 1.090 V (1.195 V at ss_cold, 0.46 V below the supply) |

The switching point at code 8 is about 0.6 mV above `refp - refn`, mostly because the wider reference pair has about 8 % more gm than the signal pair at the same current, which also makes the step 1.03 mV rather than 0.95 mV. This is trimmed away with everything else.

## Offset

The comparator's own offset adds to the reference and is trimmed, but the clear level moves by 0.375 times the offset. Over 20 fixed-seed samples at tt (`signoff sim benches/blocks/blocks.toml los_detector --corner tt --samples 20 -j 2`, schematic):

| Figure | Mean | Sigma | Least | Greatest |
|--------|------|-------|-------|----------|
| Reference, code 8 (mV) | 6.11 | 1.04 | 4.74 | 8.22 |
| Reference, code 0 (mV) | -2.33 | 1.05 | -4.14 | -0.66 |
| Reference, code 15 (mV) | 13.48 | 1.13 | 11.58 | 16.02 |
| Clear over set, code 8 | 1.41 | 0.07 | 1.31 | 1.55 |

The spread of clear over set at a fixed code comes from the offset. After the trim, the set level equals the test level L at the comparator input, and the clear level is 1.375 L less 0.375 times the offset. With L = 4.5 mV at tt a 1 mV offset moves the ratio by 0.08. The response times stayed within 33 to 35 ns (5 mV step) and 37 to 44 ns (1 mV step) over the samples.

Design failure notes: "LOS comparator mirror load with a standard PMOS", "LOS reference pair gates left floating" and "LOS offset sigma above 1 mV".

## Connecting the block

- The signal pair loads each side of the threshold with about 360 fF at tt (340 to 380 fF), most of it gate. This adds to the threshold's own capacitor and lengthens its time constant by the same fraction, about 18 % with 2 pF.
- If the trimmed reference (`refp - refn`) comes out negative, that is if the LOS comparator's offset exceeds the test level plus the dark residual, the `hi` taps move the reference further down. The hysteresis then has the wrong sign and `los_raw` can oscillate when `thp - thn` lies between the two levels. With the offset sigma of 1 mV and a test level of at least 3.2 mV this takes more than 3 sigma together with a negative residual.
- `los_raw` follows the input with no hysteresis until `done`, so it can toggle on noise near the reference during the search. The FSM's synchronizer takes care of the timing, and a wrong decision there costs at most one trim step.
- With a trim step of one code at the comparator input (about 0.5 mV of overdrive at each side), `los_raw` settles within 50 ns at ss_cold, where the FSM samples it. A smaller overdrive can be resolved late, which is again within one step.

## Not run

- Corners ss_hot and ff_cold, and mismatch at ss_cold.
- Noise at the comparator input in the presence of the threshold's noise, and the effect of the tap switches' charge on the reference.
- Layout and extracted parasitics. The wire loads in the netlist are estimates.
