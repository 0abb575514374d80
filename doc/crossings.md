# Range crossings

The five sign-off corners pair slow transistors with high resistors and capacitors at 1.65 V, and fast transistors with low ones at 1.95 V. The specification's range (1.65 to 1.95 V, -40 to 125 C) also allows the other pairings, which can be worse for a block whose figures depend on transistors and passives in opposite directions. We ran each block's shortest bench once at six such crossings:

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|----------|---------|--------|-------------|--------------------------|
| `ss_cold_rc_nom` | ss | 1.65 V | -40 C | nominal |
| `ff_hot_low_supply` | ff | 1.65 V | 125 C | low |
| `ss_cold_rc_low` | ss | 1.65 V | -40 C | low |
| `ss_hot_rc_low` | ss | 1.65 V | 125 C | low |
| `ff_cold_rc_high` | ff | 1.95 V | -40 C | high |
| `ff_hot_rc_high` | ff | 1.95 V | 125 C | high |

The benches are `ac`, `noise`, `loop` and `cal` as in the sign-off configuration, and the comparator and DAC block testbenches (comparator and DAC notes). `cal` is the whole front end calibrating, with the FSM in d_cosim. All runs use nominal devices.

`make crossings` runs them all:

```
signoff sim benches/crossings.toml ac noise loop cal comparator dac -j 3 --out build/crossings/sim
```

and leaves its log in `build/crossings/run.log`. Every figure below comes from that run, made with the fine trim, the enlarged comparator and the core with `pd_return` brought out.

The RGC core is simulated as extracted from its layout (capacitance only), as in the sign-off configuration, and the other blocks as schematics. The comparator testbench does not contain the core.

## Specification rows

| Crossing | Transimpedance (dBOhm) | Bandwidth (MHz) | Input noise (nA) | Phase margin (deg) | Trimmed offset (mV) | Calibration cycles |
|----------|------|------|------|------|------|------|
| Limit | at least 66 | at least 250 | at most 200 | at least 45 | at most 15 | at most 64 |
| `ss_cold_rc_nom` | 72.07 | 544 | 107.9 | 106.2 | 0.026 | 31 |
| `ff_hot_low_supply` | 67.99 | 513 | 151.8 | 116.0 | 0.027 | 31 |
| `ss_cold_rc_low` | 69.44 | 636 | 113.4 | 106.3 | 0.019 | 31 |
| `ss_hot_rc_low` | 67.90 | 556 | 153.6 | 107.9 | 0.018 | 31 |
| `ff_cold_rc_high` | 74.42 | 441 | 102.9 | 108.9 | 0.047 | 31 |
| `ff_hot_rc_high` | 72.91 | 405 | 137.6 | 111.9 | 0.036 | 31 |

Every row is met at every crossing, and no block stops working. The trimmed offset is that of a matched circuit, which calibrates to the zero trim (coarse 32, fine 3) at every crossing, and the landing figure is 0 fine steps everywhere. The search itself is exercised in the section below.

Two crossings come out slightly worse than any sign-off corner:

- The lowest transimpedance, 67.90 dBOhm, is at `ss_hot_rc_low`. Low resistors give a low RD and RL, and slow transistors at 125 C give the gain stage little gm. The margin to the limit is 1.9 dB.
- The highest noise, 153.6 nA, is also at `ss_hot_rc_low`, against 150.5 nA at ff_hot. The margin to the limit is 46 nA.

The lowest bandwidth, 405 MHz at `ff_hot_rc_high`, lies below the 428 MHz of ss_hot. High resistors and capacitors with a 125 C rise of the resistors slow the RD node most, and the margin to the limit is 155 MHz.

## Operating points and blocks

| Crossing | `in_sig_v` | `rb_drop_v` | `out_cm_v` | `next_tail_v` | Comparator offset (mV) | Preamplifier gain | Decision time (ns) | Preamplifier tail (V) | DAC unit (uA) |
|----------|------|------|------|------|------|------|------|------|------|
| `ss_cold_rc_nom` | 0.696 | 0.175 | 0.894 | 0.171 | 0.00 | 11.3 | 1.09 | 0.28 | 0.912 |
| `ff_hot_low_supply` | 0.627 | 0.468 | 1.047 | 0.418 | 0.00 | 8.1 | 0.71 | 0.52 | 0.964 |
| `ss_cold_rc_low` | 0.701 | 0.172 | 0.908 | 0.182 | 0.00 | 9.9 | 0.99 | 0.30 | 0.912 |
| `ss_hot_rc_low` | 0.675 | 0.283 | 0.991 | 0.314 | 0.00 | 8.0 | 1.00 | 0.44 | 0.932 |
| `ff_cold_rc_high` | 0.720 | 0.599 | 1.233 | 0.524 | 0.00 | 13.4 | 0.45 | 0.61 | 1.002 |
| `ff_hot_rc_high` | 0.697 | 0.700 | 1.315 | 0.660 | 0.00 | 10.5 | 0.54 | 0.76 | 0.996 |

The operating points come from `ac`. The decision time is that of the comparator testbench, for 0.25 mV either side of the switching point. The comparator's common mode at each crossing is the `out_cm_v` of `ac` at that crossing, written into `benches/crossings.toml` as `vcm`. With nominal devices the comparator's switching point is within 16 uV of zero everywhere.

- `in_sig` is lowest (0.627 V) at `ff_hot_low_supply`, the fast and hot crossing at low supply, and stays above the 0.55 V that the input sink and the DAC need.
- The RB drop is lowest (0.172 V) at `ss_cold_rc_low`, against 0.177 V at ss_cold (rgc_core note). The booster loop still has 106 degrees of phase margin.
- The output common mode and the next stage's tail are lowest at `ss_cold_rc_nom` (0.894 V and 0.171 V), both above their values at ss_cold (0.880 V and 0.159 V, gain_stage note), so ss_cold stays the worst case for the next stage.
- The DAC is monotonic in both parts at every crossing, and its highest sum node is 1.06 V (`ss_cold_rc_low`). The fine unit lies between 0.248 and 0.254 of the coarse unit, and the fine span reaches past the coarse residual of nominal devices by at least 0.91 uA upwards.

## Calibration over the trim range

A matched circuit starts at the zero trim (coarse 32, fine 3) and needs no trim, so the runs above never move the search far. The `cal` bench therefore also ran with a known DC input current (`input_ua`, positive into `in_sig` like photocurrent) of -50, -25, +25 and +50 uA at tt, ss_cold and ff_hot. `make range` runs:

```
signoff sim benches/range.toml cal --corner tt,ss_cold,ff_hot --samples 0 --at input_ua=-50,-25,25,50 -j 3 --out build/range/sim
```

and leaves its log in `build/range/run.log`. `benches/range.toml` holds the `cal` bench and those three corners of the sign-off configuration with no rows, because the landing row's expected code is only defined within two coarse steps of the zero trim (below). The run simulated the extracted `rgc_core` (capacitance only) and the schematic of the other blocks.

| Corner | Input (uA) | Coarse code | Fine code | Residual (mV) | Untrimmed offset (mV) | Cycles |
|--------|-----------|------|------|---------------|-----------------------|--------|
| tt | -50 | 58 | 2 | -0.77 | 155.2 | 31 |
| tt | -25 | 45 | 3 | +0.52 | 88.7 | 31 |
| tt | +25 | 19 | 3 | -0.52 | 88.9 | 31 |
| tt | +50 | 6 | 4 | +0.77 | 156.2 | 31 |
| ss_cold | -50 | 59 | 5 | +0.76 | 196.2 | 31 |
| ss_cold | -25 | 46 | 2 | +0.39 | 119.9 | 31 |
| ss_cold | +25 | 18 | 4 | -0.41 | 120.5 | 31 |
| ss_cold | +50 | 5 | 1 | -0.77 | 198.4 | 31 |
| ff_hot | -50 | 57 | 3 | -0.56 | 114.4 | 31 |
| ff_hot | -25 | 45 | 1 | -0.29 | 62.1 | 31 |
| ff_hot | +25 | 19 | 5 | +0.29 | 62.1 | 31 |
| ff_hot | +50 | 7 | 3 | +0.56 | 114.8 | 31 |

The residual is `outp - outn` after calibration, and the untrimmed offset is its magnitude at the zero trim while reset is held.

A current into `in_sig` lowers M1's current on the signal side, as photocurrent does. `out_sig` then rises, `outn` falls, and the untrimmed output goes positive. The FSM clears a bit whenever the comparator reads a positive output, so it lowers the code and moves DAC units from the signal input to the replica input, until both inputs receive the same current. For the coarse code alone that is

```
input + c Iu = (64 - c) Iu,   so   c = 32 - input / (2 Iu)
```

and the fine code then takes up what is left in quarters of a unit. A positive input therefore gives a coarse code below 32, and a negative one a code above. With the unit currents of the DAC testbench (0.967 uA at tt, 0.912 uA at ss_cold, 0.996 uA at ff_hot) the coarse balance for +25 uA lies at 19.07, 18.29 and 19.45. The search stops at 19 and fine 3, 18 and fine 4, and 19 and fine 5, which are 19.0, 18.25 and 19.5 in coarse steps, the nearest codes in quarter steps.

The residuals stay within half a fine step everywhere (at most 0.77 mV, against fine steps of 1.8 mV at tt, 2.3 mV at ss_cold and 1.3 mV at ff_hot), where the coarse trim alone left up to 3.9 mV at ss_cold. The largest residuals come with +-50 uA, where the untrimmed output is compressed (155 mV at tt against the 186 mV that the small-signal transimpedance would give) because the gain stage limits. The search is not affected, since the output is near zero at the codes that decide the last bits.

With +-50 uA the coarse codes reach 5 and 59, 86 % of the way to the ends of the range at ss_cold (about -58 to +57 uA).

The landing figure of the sign-off's `calibration_landing` row takes the expected code from the untrimmed offset divided by the fine step, which holds only while a coarse step is four fine steps to within a fine step. That is true near the zero trim, where the rounding runs of `make review` (0.2 to 1.3 uA) land at 0 fine steps, and not at +-25 uA, where 13 coarse steps and the gain stage's compression move the estimate by three or more fine steps. The `cal` post script therefore prints the landing figure only for nominal devices within two coarse steps (eight fine steps) of the zero trim.
