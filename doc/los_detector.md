# Loss-of-signal detector

The loss-of-signal detector compares the low-passed threshold pair `thp - thn` with a reference that the FSM trims at power-up. Because the front end's dark output is nulled, `thp - thn` is the mean photocurrent times the transimpedance, so the reference is set in units of photocurrent by the 1.25 uA test current during calibration. `los_raw` is high while `thp - thn` is below the reference. The pin `los` is `los_raw` or not `done`.

The block is a continuous-time comparator with four stages and a few CMOS gates.

- The first stage has two NMOS pairs into one pair of `res_high_po` loads. The signal pair takes `thp`/`thn` and the reference pair takes `refp`/`refn`, cross-connected, so its output follows `(thp - thn) - (refp - refn)`. Each pair has its own one-unit tail from `vbn`, which lets the reference sit at a common mode of its own.
- A second resistively loaded pair follows. Both resistive stages run 40 uA per tail with a 0.5 V load drop, which keeps their time constants near 5 ns.
- A pair with a PMOS mirror load turns the signal single-ended, and a PMOS common-source stage against a `vbn` sink takes it to the rails.
- Two inverters give `los_raw`. A NAND of its complement with `done` gives `los`, and a NAND with an inverter gives `hyst` = `los_raw` and `done`.

There is no positive feedback inside the comparator, so with `done` low it has no hysteresis and the trim search sees a plain threshold.

## Reference and trim

Unit PMOS devices on `vbp` (1 uA each) are steered by the trim bits. A set bit sends its units into `refp_hi`, a clear bit sends them straight into `mid`. Two more units always feed `refn_hi` and three more feed `mid`, so `mid` carries 20 uA whatever the code and the reference common mode does not move with the code. `mid` sits near 0.94 V at tt on a 47.6 kohm resistor to `vss`.

Each side of the divider runs `hi`, Rb, `lo`, Ra, `mid`. Ra is three 2.5 kohm segments in parallel and Rb is eight of the same segments in parallel, so the reference is

- `(code - 2) x 1 uA x Ra` with the `lo` taps (about 0.84 mV a code, 1.0 mV at the input with the pairs' gm ratio),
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
| First-stage tails | `nfet_01v8` w=4 l=1, four each | Four `vbn` units, 40 uA per pair |
| First-stage loads | `res_high_po` w=1.41 l=54.3 per side | 12.5 kohm, 0.5 V drop at 40 uA, and a quarter of the former parasitic capacitance |
| Second pair | `nfet_01v8_lvt`, 2 x w=20 l=1 per side | Its offset is divided by the first stage's gain |
| Second tail and loads | four w=4 l=1, `res_high_po` w=1.41 l=109.8 per side | 40 uA, 25 kohm, 0.5 V drop |
| Third pair and tail | `nfet_01v8_lvt` w=10 l=1, two `vbn` units | 20 uA to slew the mirror output |
| Mirror load | `pfet_01v8_lvt` w=4 l=0.5 | Low threshold, because a standard PMOS needs about 1.24 V of Vsg and puts the pair into triode (see below) |
| Output stage | `pfet_01v8_lvt` w=8 l=0.5, two `vbn` units as sink | Twice the mirror device against a 20 uA sink, so it balances with the pair |
| Trim units | `pfet_01v8` w=1 l=4 | The `vbp` unit device |
| Steering switches | `pfet_01v8` w=1 l=0.15 | Driven to the rails, their drop is far below the units' headroom |
| Divider segments | `res_high_po` w=1.41 l=10.0 | 2.5 kohm each, a generator width, all identical for the 11/8 ratio |
| Common resistor | `res_high_po` w=1.41, 4 x l=51.6 | 47.6 kohm |
| Tap switches | `nfet_01v8_lvt` w=4 l=0.15 and `pfet_01v8_lvt` w=8 l=0.35 | With the reference pair's gate they set the settling after a code change. Standard devices are nearly off at 0.92 V on 1.65 V at -40 C |

## Testbench

`benches/blocks/los_detector.sp` runs with `signoff sim benches/blocks/blocks.toml los_detector --corner C`. The post script is `benches/blocks/post_los_detector.py` with its measurements in `runeye_meas/los_detector.py`.

- `vbn` and `vbp` come from the `bias` block with its 20 uA reference. The detector has a supply source of its own.
- `thp` and `thn` are ideal sources at the corner's `vcm`, each through 1 kohm.
- The trim bits and `done` come through `sky130_fd_sc_hd__buf_2` cells. `los_raw` drives a `sky130_fd_sc_hd__buf_1`, and `los` has 20 fF.
- Reference per code: with `done` low, the trim bits count through the 16 codes, 4.4 us each, and the input runs a triangle from -6 to +18 mV and back at 12 mV/us. The reference is the mean of the input at the falling and the rising edge of `los_raw`, which cancels the delay. Half their difference (`sweep_lag_mv`, 0.18 to 0.24 mV over the corners) is the delay times the ramp rate. The simulator's 10 ns step limits the resolution to about 0.06 mV.
- Hysteresis: with code 8, `done` rises 0.5 us after the start with the input below the reference, and then the input ramps at 1 mV/us up through the clear level and back down through the set level. `hysteresis_ratio` is clear over set. The set level agrees with the code-8 reference of the sweep within 0.11 mV, which bounds the ramp's error.
- Response: with code 8 and `done` low, a 5 mV step centred on the reference in both directions (`response_ns`, the slower) and a 1 mV step centred on it (`response_1mv_ns`), from the input step to `los_raw` at half the supply.
- Supply current is averaged over 35 to 45 ns windows with `los_raw` high and low. The larger is `idd_ua`.
- Gating: `los` must stay within 10 % of the supply while `done` is low, and follow `los_raw` once `done` is high, which the post script checks.
- Trim steps: with `done` low, the code changes as in the FSM's search, one change per 150 ns or more. With the input 0.75 mV below the code-8 reference, the code goes 8 to 4 and 8 to 6. With the input 0.75 mV above the code-4 reference, it goes 4 to 8 and 4 to 6. The time from each code step to `los_raw` at half the supply is printed, and `trim_response_ns` is the slowest. `trim_overdrive_min_mv` is the smallest overdrive after these steps, from the references of the sweep. The moves back between them are not timed.
- The input capacitance per side is read at 10 MHz for a differential input, 5 mV above the reference.

A run takes about 25 s of CPU.

## Results

Nominal devices, schematic, from `signoff sim benches/blocks/blocks.toml los_detector --corner C` at each corner:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|--------|----|---------|--------|---------|--------|
| Reference, code 0 (mV) | -1.98 | -2.10 | -2.40 | -1.62 | -1.74 |
| Reference, code 8 (mV) | 6.06 | 6.36 | 7.20 | 4.86 | 5.52 |
| Reference, code 15 (mV) | 13.14 | 13.74 | 15.60 | 10.58 | 11.94 |
| Step, fitted (mV) | 1.01 | 1.06 | 1.20 | 0.81 | 0.91 |
| Step, least and greatest (mV) | 0.96, 1.08 | 1.02, 1.08 | 1.20, 1.20 | 0.76, 0.86 | 0.84, 0.96 |
| Clear level, code 8 (mV) | 8.29 | 8.72 | 9.86 | 6.67 | 7.55 |
| Set level, code 8 (mV) | 6.06 | 6.36 | 7.20 | 4.90 | 5.51 |
| Clear over set | 1.368 | 1.371 | 1.369 | 1.363 | 1.369 |
| Hysteresis (dB) | 2.72 | 2.74 | 2.73 | 2.69 | 2.73 |
| Response, 5 mV step (ns) | 11.8 | 11.9 | 14.7 | 9.9 | 12.4 |
| Response, 1 mV step (ns) | 15.0 | 14.9 | 18.4 | 13.0 | 13.3 |
| Trim step 8 to 4 (ns) | 10.0 | 10.8 | 11.9 | 8.8 | 10.0 |
| Trim step 8 to 6 (ns) | 13.7 | 14.8 | 15.8 | 12.9 | 13.8 |
| Trim step 4 to 8 (ns) | 8.4 | 9.8 | 9.9 | 7.2 | 7.6 |
| Trim step 4 to 6 (ns) | 11.8 | 13.5 | 13.4 | 10.5 | 10.6 |
| Least overdrive after a trim step (mV) | 1.23 | 1.35 | 1.65 | 0.87 | 1.05 |
| Supply current, `los_raw` high (uA) | 178.5 | 172.1 | 175.8 | 181.5 | 183.5 |
| Supply current, `los_raw` low (uA) | 157.1 | 151.0 | 155.0 | 159.4 | 163.8 |
| Input capacitance per side (fF) | 423 | 450 | 414 | 432 | 387 |

The reference rises monotonically at every corner, and `los` was high throughout while `done` was low and followed `los_raw` after `done`. The 1.20 mV steps at ss_hot are the sweep's resolution (0.12 mV) on a step near 1.2 mV. At ff_cold two codes give only 0.87 mV of overdrive after the 8 to 6 step, and `los_raw` still settles in 12.9 ns. The step follows the front end's transimpedance over corners (both scale with the sheet resistance), so the test level falls on similar codes.

In the analog top (`signoff sim signoff/runeye.toml los --corner C`, schematic) the set level is 1.01 uA at ss_cold and 1.06 uA at tt, the clear level 1.45 uA and 1.53 uA, and the hysteresis 3.19 dB and 3.13 dB.

Operating points at tt, with `los_raw` low (same block run):

| Node | Level |
|------|-------|
| `mid` | 0.939 V (0.971 V at ss_cold, 0.813 V at ff_cold) |
| `refp - refn`, code 8 | 4.98 mV |
| Signal pair tail | 0.509 V (0.265 V at ss_cold) |
| Reference pair tail | 0.416 V (0.289 V at ff_cold) |
| First-stage outputs, common mode | 1.302 V |
| Second-stage outputs, common mode | 1.290 V |
| Third-stage tail | 0.663 V |
| Mirror diode `d3` | 1.126 V (0.792 V at ss_cold) |
| Bit-3 units' drain `src3` | 1.090 V (1.195 V at ss_cold, 0.46 V below the supply) |

The switching point at code 8 is about 1 mV above `refp - refn`, because the wider reference pair runs at a lower current density than the signal pair and has about 20 % more gm. This scales the step as well and is trimmed away with everything else.

## Offset

The comparator's own offset adds to the reference and is trimmed, but the clear level moves by 0.375 times the offset. Over 10 fixed-seed samples at tt (`signoff sim benches/blocks/blocks.toml los_detector --corner tt --samples 10 -j 2`, schematic, run before the bias block's DAC reference was doubled and not repeated since):

| Figure | Mean | Sigma | Least | Greatest |
|--------|------|-------|-------|----------|
| Reference, code 8 (mV) | 5.83 | 0.85 | 3.90 | 6.90 |
| Reference, code 0 (mV) | -2.14 | 0.95 | -4.02 | -0.42 |
| Reference, code 15 (mV) | 12.82 | 0.94 | 10.86 | 14.22 |
| Clear over set, code 8 | 1.385 | 0.072 | 1.293 | 1.561 |
| Trim step, slowest (ns) | 13.9 | 0.35 | 13.4 | 14.5 |

The spread of clear over set at a fixed code comes from the offset. After the trim, the set level equals the test level L at the comparator input, and the clear level is 1.375 L less 0.375 times the offset. With L = 4.5 mV at tt a 1 mV offset moves the ratio by 0.08. The response times stayed within 11.7 to 11.9 ns (5 mV step) and 14.9 to 16.0 ns (1 mV step) over the samples.

Design failure notes: "LOS comparator mirror load with a standard PMOS", "LOS reference pair gates left floating", "LOS offset sigma above 1 mV" and "LOS trim response too slow at ss_cold".

## Connecting the block

- The signal pair loads each side of the threshold with about 420 fF at tt (390 to 450 fF), most of it gate. The threshold's capacitor was cut to 1.6 pF to make room for it (threshold note).
- If the trimmed reference (`refp - refn`) comes out negative, that is if the LOS comparator's offset exceeds the test level plus the dark residual, the `hi` taps move the reference further down. The hysteresis then has the wrong sign and `los_raw` can oscillate when `thp - thn` lies between the two levels. With the offset sigma of 1 mV and a test level of at least 3.2 mV this takes more than 3 sigma together with a negative residual.
- `los_raw` follows the input with no hysteresis until `done`, so it can toggle on noise near the reference during the search. The FSM's synchronizer takes care of the timing, and a wrong decision there costs at most one trim step.
- After a code change with 1 mV or more of overdrive, `los_raw` settles within 16 ns at every corner, well inside the 50 ns after which the FSM samples it. A smaller overdrive can be resolved late, which costs at most one step.

## Squelch until done

The pin `los` is `los_raw` or not `done`, so calibration's trial codes and its test current never reach it. The project's row `squelch_until_done` (the `cal` bench counts the stretches between reset release and `done` in which `los` is not high or `data` not low) guards this. To show that the row can fail, `tests/faults/los_pin_without_done.patch` ties the output gate's `done` input to vdd, so that the pin follows `los_raw` from reset on. Applied by hand to a copy and run with `signoff sim signoff/runeye.toml cal --corner tt --samples 0`, it gave `squelch_breaks = 4` and the row missed. It is not one of the faults that `signoff run` applies, because each of those reruns a whole calibration at five corners.

## Not run

- Mismatch at corners other than tt.
- Noise at the comparator input in the presence of the threshold's noise, and the effect of the tap switches' charge on the reference.
- Layout and extracted parasitics. The wire loads in the netlist are estimates.
