# Comparator

The comparator gives the calibration FSM the sign of the differential input. It has three stages behind a pair of input switches.

- A transmission gate in each input is closed while `en` is high and open while it is low, so that during reception the gain stage's followers see only the switches' diffusions and not the preamplifier's input pair.
- A resistively loaded preamplifier with an NMOS input pair and a tail mirrored from `vbn` gives a gain of about 10 to 12 at tt and ss_cold. It divides the latch offset down and keeps the latch kickback away from the inputs.
- A StrongARM latch evaluates while `clk` is high and precharges while `clk` is low.
- Two minimum inverters and a NOR SR latch hold `out` while the StrongARM latch resets.

`out` goes high when `inp` is above `inn` at the rising edge of `clk`, and it keeps that value until the next evaluation.

When `en` is low, the input switches open, the preamplifier tail gate is pulled to `vss` and the latch clock is gated off. The StrongARM latch is then held in precharge and `out` keeps its last value. The tail gate is switched because the tail has only about 0.27 V across it at ss_cold, which leaves no room for a series switch.

## Ports

| Port | Direction | Description |
|------|-----------|-------------|
| `inp`, `inn` | in | Differential input from the gain stage's source followers, common mode 0.88 V (ss_cold) to 1.34 V (ff_hot) |
| `clk` | in | High evaluates, low precharges |
| `en` | in | High closes the input switches and enables the preamplifier and the latch clock |
| `out` | out | Decision, held between evaluations |
| `vbn` | in | Bias line at 10 uA per 4 um of nfet_01v8 (l=1) |
| `vdd`, `vss` | supply | |

## Sizes

| Devices | Size | Reason |
|---------|------|--------|
| Input switches | `nfet_01v8_lvt` w=20 l=0.15 and `pfet_01v8_lvt` w=40 l=0.35 per side | Low threshold, since a standard gate is nearly off at a 0.88 V common mode on 1.65 V. Wide, because the pair's gate charges through them before each decision |
| Input pair | `nfet_01v8_lvt`, 4 x w=20 l=2 per side | 160 um2 per side for matching. l=2 has half the drain area and overlap of an l=1 pair of the same area, which keeps the preamplifier fast. Low threshold keeps the tail saturated at the lowest common mode (ss_cold) |
| Tail | `nfet_01v8` w=24 l=1 | Six vbn units, about 60 uA |
| Loads | `res_high_po` w=1.41, 4 x l=20 in series per side | About 20 kohm. The segments can be interleaved, and w=1.41 is one of the kit's generator widths |
| StrongARM input pair | w=4 l=0.5 | Matching. The decision takes about 1 ns, so speed is not at stake |
| StrongARM cross-coupled pairs | w=2 l=0.3 | Matching |
| Precharge | w=1 l=0.15 | Reset has 50 ns in the front end |

The pair is four times the first cut's 40 um2, because the pair alone gave about 1.2 mV of the first cut's 1.52 mV offset sigma at ss_cold. With the kit's threshold mismatch for `nfet_01v8_lvt` (5.5 mV um over the square root of the area) 160 um2 per side gives 0.61 mV. The larger loads raise the preamplifier's gain, which divides the latch's share down, and their larger drop puts the latch inputs lower (0.97 V at ss_cold).

The way to these sizes is set out in three design failure notes: "Larger comparator preamplifier remembered its previous decision", "Larger comparator pair loaded the front end's outputs" and "Comparator input switches too resistive". Two earlier ones, a standard-threshold input pair and NAND gates on the StrongARM outputs, are described in the notes "Comparator preamp tail out of saturation" and "Comparator repeated its previous decision".

## Testbench

`benches/blocks/comparator.sp` is run by `signoff sim benches/blocks/blocks.toml comparator --corner C [--samples N]`, so the kit supplies the corner and the mismatch. `make blocks` runs it at the five corners with nominal devices and with 40 fixed-seed mismatch samples at tt and at ss_cold. Every figure below comes from that target, on the schematic.

- `vbn` comes from the `bias` block with its 20 uA reference.
- Each input is driven through 400 ohm with 60 fF to ground, an estimate of the follower output. The common mode is the front end's output common mode at the same corner (the `ac` bench's `out_cm_v`), which the configuration gives as the parameter `vcm`.
- `clk` (20 MHz) and `en` come from `sky130_fd_sc_hd__buf_2` cells, and `out` drives a `sky130_fd_sc_hd__buf_1`.
- Each run makes two decisions. The first takes a preamble input of -50 mV or +50 mV and sets `out` to its sign, and the second, 50 ns later, takes the trial input, which arrives 19 ns before the clock edge. A bisection over -32 to +32 mV in 12 runs finds the switching point after each preamble to 16 uV. A run keeps its mismatch across the runs of a search.
- `offset_mv` is the mean of the two switching points, as `inp - inn`, so the trimmed output of the front end settles near it. `hysteresis_mv` is the switching point after a high decision less that after a low one.
- `decision_ns` is the slower of two decisions 0.25 mV either side of the switching point, each after a decision of the other sign, from `clk` at half the supply at the comparator pin to `out` at half the supply. 0.25 mV is under a quarter of a fine trim step at every corner. `preamp_gain` is the change of the preamplifier's differential output between those two inputs, divided by 0.5 mV, and `pre_level_v` is the preamplifier's output level, which is the latch's input common mode.
- `idd_en_ua` and `idd_off_ua` average the comparator's own supply current over one clock period, with `en` high and with `en` low and `clk` still running.
- `cin_en_ff` and `cin_off_ff` are the capacitance per side at the pins for a differential input at 10 MHz, with `en` high and low, taken from the current through the 400 ohm source less that of the 60 fF.

## Offset

The offset adds directly to the trimmed output offset, because the comparator reads the front end's outputs.

| Corner | Common mode | Samples (seeds) | Mean | Sigma | Least | Greatest |
|--------|-------------|-----------------|------|-------|-------|----------|
| tt | 1.108 V | 40 (1 to 40) | -0.15 mV | 0.81 mV | -1.95 mV | +1.29 mV |
| ss_cold | 0.880 V | 40 (1 to 40) | -0.12 mV | 0.76 mV | -1.84 mV | +1.38 mV |

The first cut gave a sigma of 1.61 mV at tt and 1.52 mV at ss_cold from the same target. With nominal devices the switching point lies within the 16 uV resolution of zero at all five corners. The hysteresis was at most one resolution step (16 uV) in every sample, so `out` does not remember its last decision.

Forty samples give the sigma to within 0.85 to 1.23 times the estimate (90 % confidence), so at ss_cold it lies between 0.64 and 0.94 mV. The pair alone accounts for about 0.61 mV of it, and the loads and the latch, divided by the preamplifier's gain, for the rest.

## Nominal performance

With nominal devices (`make blocks`, schematic):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|--------|----|---------|--------|---------|--------|
| Input common mode (V) | 1.108 | 0.880 | 0.962 | 1.260 | 1.344 |
| Preamplifier gain | 10.5 | 12.2 | 9.8 | 10.4 | 8.3 |
| Latch input level `pre_level_v` (V) | 1.18 | 0.97 | 0.91 | 1.43 | 1.38 |
| Decision time, 0.25 mV overdrive (ns) | 0.66 | 1.14 | 1.17 | 0.44 | 0.51 |
| Preamplifier tail node (V) | 0.52 | 0.27 | 0.41 | 0.64 | 0.78 |
| Supply current, `en` high (uA) | 66.5 | 65.4 | 66.5 | 67.3 | 68.9 |
| Supply current, `en` low (uA) | 0.001 | 0.003 | 0.03 | 0.00 | 1.09 |
| Input capacitance per side, `en` high (fF) | 1206 | 1235 | 1198 | 1226 | 1129 |
| Input capacitance per side, `en` low (fF) | 29.8 | 31.2 | 32.7 | 26.9 | 28.3 |

Over the 40 samples at ss_cold the decision time stays between 1.08 and 1.20 ns and the gain between 11.7 and 12.7, and the supply current with `en` high between 61 and 69 uA. `out` was within 10 % of a rail at the end of every evaluation, which the measurement checks. The decision time is far below the 10 ns that the calibration sequence allows at ss_cold.

## Input capacitance

The figures below are per side, at the pins, for a differential input. The first cut's figures come from the same testbench on the first cut's netlist, at the five corners with nominal devices.

| `en` | This design | First cut | Added |
|------|-------------|-----------|-------|
| high (calibration) | 1.13 to 1.23 pF | 0.26 to 0.31 pF | 0.87 to 0.94 pF more |
| low (reception) | 27 to 33 fF | 68 to 84 fF | 38 to 52 fF less |

With `en` high nearly all of it is the pair's 160 um2 of gate with its Miller share, seen through the input switches. It loads the followers only during calibration, and the testbench's trial decision, 19 ns after a 50 mV step through the 400 ohm estimate of the follower, shows no hysteresis at any corner. The front end's own settling after a code change with this load is for the `cal` bench to show.

With `en` low the pins carry only the input switches' diffusions and overlaps, so the followers see less than they did with the first cut, whose pair was wired straight to the pins.

## Connecting the block

- `en` closes the input switches and connects the tail gate to `vbn` through a transmission gate. When `en` rises, the pair's gates, left floating while `en` was low, charge to the followers' level through the switches, and the discharged tail gate shares charge with `vbn`, which the gain stage tails' gate area and the bias block's 0.2 pF decoupling hold in the front end. The preamplifier must have settled before the first decision that matters. The FSM waits 12 cycles after reset release, and the `cal` bench is where the result shows.
- When `en` falls at `done`, part of the switches' channel charge goes into `outp` and `outn`. This was not simulated (see below).
- `out` keeps its last value while `en` is low. After power-up it is unknown until the first evaluation.
- The inputs may change at any time while `clk` is low.

## Not run

The following were not run with the committed testbench:

- Kickback at the inputs, the charge that the input switches inject at each edge of `en`, and the settling of `vbn` and of the preamplifier after `en` rises.
- Offset with mismatch at ss_hot, ff_cold and ff_hot.
- Decisions with less than 0.25 mV of overdrive, and transient noise (ngspice devices are silent in transient).
- Layout and extracted parasitics. The wire loads in the netlist are estimates.
