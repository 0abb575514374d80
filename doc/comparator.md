# Comparator

The comparator gives the calibration FSM the sign of the differential input. It has three stages.

- A resistively loaded preamplifier with an NMOS input pair and a tail mirrored from `vbn` gives a gain of about 8 at tt. It divides the latch offset down and keeps the latch kickback away from the inputs.
- A StrongARM latch evaluates while `clk` is high and precharges while `clk` is low.
- Two minimum inverters and a NOR SR latch hold `out` while the StrongARM latch resets.

`out` goes high when `inp` is above `inn` at the rising edge of `clk`, and it keeps that value until the next evaluation.

When `en` is low, the preamplifier tail gate is pulled to `vss` and the latch clock is gated off. The StrongARM latch is then held in precharge and `out` keeps its last value. The tail gate is switched because the tail has only about 0.22 V across it at ss_cold with a 0.85 V input common mode, which leaves no room for a series switch.

## Ports

| Port | Direction | Description |
|------|-----------|-------------|
| `inp`, `inn` | in | Differential input from source followers, common mode 0.85 V to 1.15 V |
| `clk` | in | High evaluates, low precharges |
| `en` | in | High enables the preamplifier and the latch clock |
| `out` | out | Decision, held between evaluations |
| `vbn` | in | Bias line at 10 uA per 4 um of nfet_01v8 (l=1) |
| `vdd`, `vss` | supply | |

## Sizes

| Devices | Size | Reason |
|---------|------|--------|
| Input pair | `nfet_01v8_lvt`, 2 x w=20 l=1 per side | Low threshold keeps the tail saturated at 0.85 V common mode on ss_cold. 40 um2 per side keeps the pair offset near 1.2 mV sigma |
| Tail | `nfet_01v8` w=24 l=1 | Six vbn units, about 60 uA |
| Loads | `res_high_po` w=1 l=45 | About 15 kohm, gain between 6 and 11 over the corners |
| StrongARM input pair | w=4 l=0.5 | Matching. The decision takes under 1 ns, so speed is not at stake |
| StrongARM cross-coupled pairs | w=2 l=0.3 | Matching |
| Precharge | w=1 l=0.15 | Reset has 50 ns |

We first tried a standard `nfet_01v8` input pair. At ss_cold with a 0.85 V common mode, its tail node sat at 0.13 V against a saturation voltage of 0.15 V. The low-threshold pair lifts that node to 0.22 V.

The SR latch was first driven straight from the StrongARM outputs with NAND gates. Its input load then depended on the held state, and at ff_hot the comparator repeated its previous decision for a 1.7 mV input. The inverters between the two latches fixed this.

## Simulated performance

The block runs below used the earlier `vbn` line of 10 uA per 2 um with a w=12 tail. The tail is now w=24 on the line of 10 uA per 4 um, the same 60 uA at a lower saturation voltage, and the block runs were not repeated. In the front end the comparator decides every calibration of the `cal` and `eye` benches at every corner and in the 40 mismatch samples.

All figures come from schematic simulations in ngspice with the kit models. They come from block-level testbenches run while the block was designed. Those decks are not kept in the repository, so these figures cannot be rerun from it; the front end's benches under `signoff` exercise the block in place. No layout parasitics are included apart from the estimated wire loads in the netlist. In the testbench, `clk` and `en` come from `sky130_fd_sc_hd__buf_2` cells and `out` drives a `sky130_fd_sc_hd__buf_1`. The inputs are driven through 600 ohm, `clk` is high for 50 ns and low for 50 ns, and the tail is biased from a 10 uA diode.

| Figure | tt | ss_cold | ff_hot |
|--------|----|---------|--------|
| Preamplifier gain, 0.85 V / 1.15 V common mode | 8.0 / 8.4 | 10.2 / 10.6 | 6.2 / 6.4 |
| Decision time, +-1.7 mV input (ns) | 0.50 to 0.56 | 0.67 to 0.80 | 0.42 to 0.46 |
| Decision time, +-50 mV input (ns) | 0.38 to 0.44 | 0.49 to 0.60 | 0.33 to 0.37 |
| Supply current, `en` high, average (uA) | 64 to 67 | 67 to 70 | 64 to 66 |
| Supply current, `en` low (uA) | 0.05 | 0.04 | 1.15 |
| Kickback at the inputs, common mode peak (mV) | 12 | 7 | 20 |
| Kickback at the inputs, differential peak (mV) | 0.5 | 0.6 | 0.7 |

Decision time is measured from `clk` at 50% at the comparator pin to `out` at 50%, and `out` was at a full logic level (within 1 mV of the rail) at the end of every evaluation. Every decision at both common modes (0.85 V and 1.15 V) had the right sign. The supply current with `en` low was taken with `clk` still running. The kickback peaks occur at the `clk` edges and settle within about 2 ns, well before the next rising edge.

## Offset

The offset was measured by ramping the differential input from -8 mV to +8 mV and back at 0.1 mV per 50 ns clock cycle. The offset is the mean of the two switching points. With nominal devices the offset was below the 0.1 mV step at tt and at ff_hot, and so was the hysteresis.

| Corner | Common mode | Mismatch seeds | Sigma | Mean | Largest |
|--------|-------------|----------------|-------|------|---------|
| tt | 1.0 V | 1 to 10 | 1.9 mV | -1.1 mV | -5.1 mV (seed 9) |
| ss_cold | 0.85 V | 1 to 8 | 1.4 mV | -0.7 mV | -2.6 mV |

The hysteresis was below the 0.1 mV step for every seed. Seed 9 at tt lies 2.7 sigma from zero and dominates the tt estimate. Without it the sigma would be 1.3 mV. We did not find out which device causes it.

Ten seeds give only a rough sigma, with a 90% confidence range of about 0.7 to 1.6 times the estimate. The seed option must come before the corner include in the deck, because the include sets its own seed and the first one is used.

## Connecting the block

- `en` connects the tail gate to `vbn` through a transmission gate. When `en` rises, the discharged tail gate shares charge with `vbn`, which fell from 0.78 V to 0.15 V at tt in the testbench and recovered within 6 ns. In the front end `vbn` is shared with the gain stage tails, whose gate area and the bias block's 0.2 pF decoupling hold it: in a scratch copy of the `cal` run at tt, `vbn` dipped by 30 mV when `en` rose and had recovered long before the first decision, 600 ns later.
- At ss_cold the preamplifier current reaches 89% of its final value 40 ns after `en` rises and 98% after 80 ns. `en` should rise at least 100 ns before the first decision that matters.
- `out` keeps its last value while `en` is low. After power-up it is unknown until the first evaluation.
- The inputs may change at any time while `clk` is low. The preamplifier settles within a few nanoseconds.

## Not yet run

- The ss_hot and ff_cold corners.
- Offset with mismatch at ff_hot, and more than ten seeds at any corner.
- Transient noise, and decisions below 0.1 mV.
- A 300 ohm source impedance, and the real source followers in place of the resistors.
- Layout and extracted parasitics.
