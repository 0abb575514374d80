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

`benches/blocks/comparator.sp` is run by `signoff sim benches/blocks/blocks.toml comparator --corner C [--samples N]`, so the kit supplies the corner and the mismatch. `make blocks` runs it at the five corners with nominal devices and with 40 fixed-seed mismatch samples at tt and at ss_cold. Every figure below comes from that target, on the schematic, which carries no wire loads since the block was drawn (the extraction supplies them, see Layout).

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
| tt | 1.108 V | 40 (1 to 40) | -0.14 mV | 0.72 mV | -1.20 mV | +1.62 mV |
| ss_cold | 0.880 V | 40 (1 to 40) | -0.13 mV | 0.67 mV | -1.10 mV | +1.45 mV |

The first cut gave a sigma of 1.61 mV at tt and 1.52 mV at ss_cold from the same target. With nominal devices the switching point lies within the 16 uV resolution of zero at all five corners. The hysteresis was at most one resolution step (16 uV) in every sample, so `out` does not remember its last decision.

Forty samples give the sigma to within 0.85 to 1.23 times the estimate (90 % confidence), so at ss_cold it lies between 0.57 and 0.82 mV. The pair alone accounts for about 0.61 mV of it, and the loads and the latch, divided by the preamplifier's gain, for the rest. The samples draw the bias block's mismatch as well, and a change to the bias block's devices gives each seed a different draw for the comparator too.

## Nominal performance

With nominal devices (`make blocks`, schematic):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|--------|----|---------|--------|---------|--------|
| Input common mode (V) | 1.108 | 0.880 | 0.962 | 1.260 | 1.344 |
| Preamplifier gain | 10.5 | 12.4 | 10.0 | 10.4 | 8.3 |
| Latch input level `pre_level_v` (V) | 1.18 | 0.97 | 0.91 | 1.43 | 1.38 |
| Decision time, 0.25 mV overdrive (ns) | 0.59 | 0.99 | 1.04 | 0.38 | 0.44 |
| Preamplifier tail node (V) | 0.52 | 0.27 | 0.41 | 0.64 | 0.78 |
| Supply current, `en` high (uA) | 66.0 | 64.9 | 66.0 | 66.8 | 68.4 |
| Supply current, `en` low (uA) | 0.001 | 0.003 | 0.03 | 0.00 | 1.09 |
| Input capacitance per side, `en` high (fF) | 1201 | 1230 | 1194 | 1221 | 1124 |
| Input capacitance per side, `en` low (fF) | 29.8 | 31.2 | 32.7 | 26.9 | 28.3 |

Over the 40 samples at ss_cold the decision time stays between 0.96 and 1.08 ns and the gain between 12.0 and 12.9, and the supply current with `en` high between 61 and 68 uA. `out` was within 10 % of a rail at the end of every evaluation, which the measurement checks. The decision time is far below the 10 ns that the calibration sequence allows at ss_cold.

## Input capacitance

The figures below are per side, at the pins, for a differential input. The first cut's figures come from the same testbench on the first cut's netlist, at the five corners with nominal devices.

| `en` | This design | First cut | Added |
|------|-------------|-----------|-------|
| high (calibration) | 1.12 to 1.23 pF | 0.26 to 0.31 pF | about 0.9 pF more |
| low (reception) | 27 to 33 fF | 68 to 84 fF | 38 to 52 fF less |

With `en` high nearly all of it is the pair's 160 um2 of gate with its Miller share, seen through the input switches. It loads the followers only during calibration, and the testbench's trial decision, 19 ns after a 50 mV step through the 400 ohm estimate of the follower, shows no hysteresis at any corner. The front end's own settling after a code change with this load is for the `cal` bench to show.

With `en` low the pins carry only the input switches' diffusions and overlaps, so the followers see less than they did with the first cut, whose pair was wired straight to the pins.

## Connecting the block

- `en` closes the input switches and connects the tail gate to `vbn` through a transmission gate. When `en` rises, the pair's gates, left floating while `en` was low, charge to the followers' level through the switches, and the discharged tail gate shares charge with `vbn`, which the gain stage tails' gate area and the bias block's 0.2 pF decoupling hold in the front end. The preamplifier must have settled before the first decision that matters. The FSM waits 12 cycles after reset release, and the `cal` bench is where the result shows.
- When `en` falls at `done`, part of the switches' channel charge goes into `outp` and `outn`. This was not simulated (see below).
- `out` keeps its last value while `en` is low. After power-up it is unknown until the first evaluation.
- The inputs may change at any time while `clk` is low.

## Layout

`layout/comparator.tcl` draws the comparator in Magic from the kit's device generators, and `make layout-comparator` writes `build/layout/comparator.gds`. `make layout-png` renders it to `build/layout/comparator.png`, from which the picture below was copied. The GDS is not kept in the repository.

The layout is mirrored about its vertical centre line. The set side (`inn`, `inn_gate`, `pre_p`, `set_x`, `set_n`, `set`, `out_b`) lies on the left and the reset side (`inp`, `inp_gate`, `pre_n`, `reset_x`, `reset_n`, `reset`, `out`) on the right. The bands are listed from the bottom:

| Band | Devices | Arrangement |
|---|---|---|
| Logic | enable inverter, clock gating NAND and its inverter, bias switches | nfets below, pfets above, centred |
| StrongARM pfets | precharge, cross-coupled pfets, buffer and NOR pfets | mirrored |
| StrongARM nfets | tail in two halves, input devices, cross-coupled nfets, buffer and NOR nfets | mirrored |
| Preamplifier tail | one device of four fingers | centred |
| Input pair, lower row | dummy, B A A B B A A B, dummy | common centroid over both rows |
| Input pair, upper row | dummy, A B B A A B B A, dummy | |
| Loads | dummy, S R S R S R S R, dummy, with an input switch column on either side | mirrored |

A is a finger on `inp` (drain `pre_n`) and B one on `inn` (drain `pre_p`). S is a segment of `pre_n`'s load and R one of `pre_p`'s.

- Each row of the input pair is one generated device of eight fingers (w=10 l=2), whose fingers the script wires to either side. Each side thus has eight fingers of w=10 in place of the schematic's four of w=20, and five drain strips. Other devices are split too: the tail into four fingers of w=6, each input switch nfet into two of w=10 and each pfet into four, the StrongARM input devices into two of w=2, and the StrongARM tail and the gating inverter into two halves. LVS merges the parts.
- Devices of l=0.15 are drawn as single fingers, because the generators put every other gate contact of a multi-finger l=0.15 device below the diffusion.
- Every strip and gate reaches a metal 2 track of its net along its row through metal 1, and metal 3 links and spines join the tracks of different rows. A gate shared by an nfet and a pfet is one vertical metal 1 line through the channel between their rows. The spines run along both sides, partly over the dummies and the switch columns, from the centre outwards `pre_*`, `in*_gate`, `en`, `en_b` and `vdd`.
- The tracks of one side are the mirror image of the other's. In the input pair each drain and gate track also covers the mirror of its twin's reach, and the two rows swap the heights of the two sides' tracks, so both sides carry the same wire.
- `set_n` and `reset_n` cross the centre line on two tracks of equal length placed symmetrically in the channel between the StrongARM rows, and so do `out` and `out_b`. Two `clk_latch` tracks between the two pairs shield them from each other (design failure note "Drawn comparator repeated its previous decision").
- The two load chains are mirror images, with their vdd ends at the ends of the row. Their middle joints (`load_n_2`, `load_p_2`) overlap and take two track heights, which is the only wiring of the differential path that is not mirrored. As in the RGC core, a mirrored row cannot be common-centroid, and the centroids of the two chains lie one pitch (1.89 um) apart.
- A p-tap ring on vss surrounds the block, with bars between the bands. The logic and StrongARM pfets share one n-well with an n-tap bar between their rows. Each input switch pfet has its own n-well, whose tap is fed from the loads' vdd track.
- The dummies have every terminal on vss, so LVS drops them.
- Every port is labelled on metal in the top cell and numbered in the schematic's port order. The inner nets of the differential path, the loads' joints and the logic's nets are labelled too.

![comparator layout](img/comparator_layout.png)

### Sign-off figures

The `comparator` bench (`benches/comparator_offset.sp` with `benches/post_comparator_offset.py`) is a short form of the block testbench's offset search. It drives the extracted comparator as the block testbench does, through 400 ohm with 60 fF per side at the corner's `vcm`, with `vbn` from the bias block's schematic and `clk` at 20 MHz through a `sky130_fd_sc_hd__buf_2`. `en` is tied high and `out` drives a `sky130_fd_sc_hd__buf_1`. After a preamble of -50 mV and again after one of +50 mV, a bisection of 11 runs over -8 to +8 mV brackets the switching point to 7.8 uV. `offset_mv` is the mean of the two switching points, which resolves 3.9 uV, and `hysteresis_mv` is their difference as in the block testbench. The post script fails the run if a bracket is wider than 10 uV, if the trials do not bracket the switching point, or if `out` ends more than 10 % of the supply away from a rail.

The extracted figures come from `signoff run signoff/comparator.toml` and the schematic ones from `signoff sim signoff/comparator.toml comparator --corner C --schematic`, all with nominal devices:

| Figure | Netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|---|
| `comparator.offset_mv` (mV) | extracted | +0.004 | -0.004 | -0.004 | +0.004 | +0.004 | -0.5 to +0.5 |
| `comparator.offset_mv` (mV) | schematic | 0 | 0 | 0 | 0 | +0.004 | |
| `comparator.hysteresis_mv` (mV) | extracted | 0 | -0.016 | -0.016 | +0.016 | +0.016 | |
| `comparator.hysteresis_mv` (mV) | schematic | +0.008 | -0.008 | -0.008 | +0.008 | 0 | |

Both netlists lie within one resolution step of zero offset at every corner, so the drawing adds no offset that the bench can resolve. The row can fail for the slip it guards. `tests/faults/comparator_latch_load.patch` (2 fF on `set_n` alone) applied by hand to a copy of the project gives 2.91 mV at tt (`signoff sim signoff/comparator.toml comparator --corner tt --schematic` in the copy), against the limit of 0.5 mV. It is kept out of CI, because the drawn block is judged extracted and the slip is a schematic capacitor. The extracted hysteresis stays within two bisection steps.

The same run ends in SIGNOFF PASS. It finds no DRC violation in the KLayout deck or Magic's full rules, and an LVS match of 55 devices and 8 ports. It gives an area of 2601.8 um2 (`comparator.area_um2`, 29.25 by 88.95 um including the tap implants) and 308.3 fF of extracted wiring capacitance (`comparator.wiring_fF`), and took about 1.5 CPU minutes for the five corners. Density rules do not apply to the block, which is not a finished tile. signoff runs no antenna check on a drawn block, so `make antenna` runs Magic's check with the kit's antenna rules in its place (listed in `signoff/pending`), and it finds no violation here.

The wiring capacitance of the key nets is summed from signoff's extraction (`signoff extract signoff/comparator.toml comparator`, the same netlist as the run above):

| Nets | Set side (fF) | Reset side (fF) |
|---|---|---|
| `inn`, `inp` | 15.79 | 15.79 |
| `inn_gate`, `inp_gate` | 46.20 | 45.75 |
| `pre_p`, `pre_n` | 26.56 | 26.36 |
| `set_x`, `reset_x` | 4.88 | 4.89 |
| `set_n`, `reset_n` | 9.34 | 9.34 |
| `set`, `reset` | 5.04 | 5.04 |
| `out_b`, `out` | 8.46 | 7.71 |

`set_n` and `reset_n` differ by 2 aF and `set_x` and `reset_x` by 7 aF. The larger differences lie on driven nodes that settle long before the clock edge (`pre_*` by 0.20 fF, `in*_gate` by 0.45 fF) or behind the buffers (`out`, `out_b`). The common nodes carry 26.5 fF (`pre_tail`), 4.4 fF (`sa_tail`) and 13.9 fF (`clk_latch`).

## Not run

The following were not run with the committed testbench:

- Kickback at the inputs, the charge that the input switches inject at each edge of `en`, and the settling of `vbn` and of the preamplifier after `en` rises.
- Offset with mismatch at ss_hot, ff_cold and ff_hot.
- Decisions with less than 0.25 mV of overdrive, and transient noise (ngspice devices are silent in transient).
- The block testbench on the extracted netlist. Only the switching point with nominal devices is simulated extracted (see Layout).
