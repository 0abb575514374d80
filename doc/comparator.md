# Comparator

The comparator gives the calibration FSM the sign of the differential input. It has three stages.

- A resistively loaded preamplifier with an NMOS input pair and a tail mirrored from `vbn` gives a gain of about 8 at tt. It divides the latch offset down and keeps the latch kickback away from the inputs.
- A StrongARM latch evaluates while `clk` is high and precharges while `clk` is low.
- Two minimum inverters and a NOR SR latch hold `out` while the StrongARM latch resets.

`out` goes high when `inp` is above `inn` at the rising edge of `clk`, and it keeps that value until the next evaluation.

When `en` is low, the preamplifier tail gate is pulled to `vss` and the latch clock is gated off. The StrongARM latch is then held in precharge and `out` keeps its last value. The tail gate is switched because the tail has only about 0.25 V across it at ss_cold, which leaves no room for a series switch.

## Ports

| Port | Direction | Description |
|------|-----------|-------------|
| `inp`, `inn` | in | Differential input from the gain stage's source followers, common mode 0.88 V (ss_cold) to 1.34 V (ff_hot) |
| `clk` | in | High evaluates, low precharges |
| `en` | in | High enables the preamplifier and the latch clock |
| `out` | out | Decision, held between evaluations |
| `vbn` | in | Bias line at 10 uA per 4 um of nfet_01v8 (l=1) |
| `vdd`, `vss` | supply | |

## Sizes

| Devices | Size | Reason |
|---------|------|--------|
| Input pair | `nfet_01v8_lvt`, 2 x w=20 l=1 per side | Low threshold keeps the tail saturated at the lowest common mode (ss_cold). 40 um2 per side for matching |
| Tail | `nfet_01v8` w=24 l=1 | Six vbn units, about 60 uA |
| Loads | `res_high_po` w=1 l=45 | About 15 kohm |
| StrongARM input pair | w=4 l=0.5 | Matching. The decision takes under 1 ns, so speed is not at stake |
| StrongARM cross-coupled pairs | w=2 l=0.3 | Matching |
| Precharge | w=1 l=0.15 | Reset has 50 ns in the front end |

A standard `nfet_01v8` input pair left the tail node below its saturation voltage at ss_cold, and NAND gates on the StrongARM outputs made the SR latch's load depend on its state. Both are described in the design failure notes, and both were fixed before the testbench below was written.

## Testbench

`benches/blocks/comparator.sp` is run by `signoff sim benches/blocks/blocks.toml comparator --corner C [--samples N]`, so the kit supplies the corner and the mismatch. `make blocks` runs it at the five corners with nominal devices and with 40 fixed-seed mismatch samples at tt and at ss_cold. Every figure below comes from that target, on the schematic.

- `vbn` comes from the `bias` block with its 20 uA reference.
- Each input is driven through 400 ohm with 60 fF to ground, an estimate of the follower output. The common mode is the front end's output common mode at the same corner (the `ac` bench's `out_cm_v`), which the configuration gives as the parameter `vcm`.
- `clk` (20 MHz) and `en` come from `sky130_fd_sc_hd__buf_2` cells, and `out` drives a `sky130_fd_sc_hd__buf_1`.
- Each run makes two decisions. The first takes a preamble input of -50 mV or +50 mV and sets `out` to its sign, and the second, 50 ns later, takes the trial input. A bisection over -32 to +32 mV in 12 runs finds the switching point after each preamble to 16 uV. A run keeps its mismatch across the runs of a search.
- `offset_mv` is the mean of the two switching points, as `inp - inn`, so the trimmed output of the front end settles near it. `hysteresis_mv` is the switching point after a high decision less that after a low one.
- `decision_ns` is the slower of two decisions 1 mV either side of the switching point, each after a decision of the other sign, from `clk` at half the supply at the comparator pin to `out` at half the supply. `preamp_gain` is the change of the preamplifier's differential output between those two inputs, divided by 2 mV.
- `idd_en_ua` and `idd_off_ua` average the comparator's own supply current over one clock period, with `en` high and with `en` low and `clk` still running.

A run takes about 25 s.

## Offset

The offset adds directly to the trimmed output offset, because the comparator reads the front end's outputs.

| Corner | Common mode | Samples (seeds) | Mean | Sigma | Least | Greatest |
|--------|-------------|-----------------|------|-------|-------|----------|
| tt | 1.108 V | 40 (1 to 40) | +0.20 mV | 1.61 mV | -2.70 mV | +3.29 mV |
| ss_cold | 0.880 V | 40 (1 to 40) | +0.15 mV | 1.52 mV | -2.71 mV | +3.02 mV |

With nominal devices the switching point lies within the 16 uV resolution of zero at all five corners. The hysteresis was at most one resolution step (16 uV) in every sample, so `out` does not remember its last decision.

Forty samples give the sigma to within 0.85 to 1.23 times the estimate (90 % confidence). The input pair alone accounts for about 1.2 mV of it: the kit's threshold mismatch for `nfet_01v8_lvt` is 5.5 mV um over the square root of the area, and each side is 40 um2.

## Nominal performance

With nominal devices (`make blocks`, schematic):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|--------|----|---------|--------|---------|--------|
| Input common mode (V) | 1.108 | 0.880 | 0.962 | 1.260 | 1.344 |
| Preamplifier gain | 8.2 | 9.9 | 8.1 | 8.0 | 6.5 |
| Decision time, 1 mV overdrive (ns) | 0.61 | 0.86 | 0.92 | 0.42 | 0.48 |
| Preamplifier tail node (V) | 0.50 | 0.25 | 0.40 | 0.62 | 0.77 |
| Supply current, `en` high (uA) | 66.5 | 65.3 | 66.3 | 67.3 | 68.9 |
| Supply current, `en` low (uA) | 0.001 | 0.003 | 0.03 | 0.00 | 1.09 |

Over the 40 samples at ss_cold the decision time stays between 0.79 and 0.91 ns and the gain between 9.5 and 10.3. `out` was within 10 % of a rail at the end of every evaluation, which the measurement checks. The decision time is far below the 10 ns that the calibration sequence allows at ss_cold.

## Connecting the block

- `en` connects the tail gate to `vbn` through a transmission gate. When `en` rises, the discharged tail gate shares charge with `vbn`, which the gain stage tails' gate area and the bias block's 0.2 pF decoupling hold in the front end. The preamplifier must have settled before the first decision that matters. The FSM waits 12 cycles after reset release, and the `cal` bench shows the result at every corner.
- `out` keeps its last value while `en` is low. After power-up it is unknown until the first evaluation.
- The inputs may change at any time while `clk` is low.

## Not run

The block testbenches used while the comparator was designed are not in the repository, and the figures they gave are not repeated here. The following were not rerun with the committed testbench:

- Kickback at the inputs, and the settling of `vbn` and of the preamplifier current after `en` rises.
- Offset with mismatch at ss_hot, ff_cold and ff_hot.
- Decisions with less than 1 mV of overdrive, and transient noise (ngspice devices are silent in transient).
- Layout and extracted parasitics. The wire loads in the netlist are estimates.
