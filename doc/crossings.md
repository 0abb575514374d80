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

and leaves its log in `build/crossings/run.log`. Every figure below comes from that run, except the input noise. That column was run again after the noise sweep was corrected to end on 250 MHz (design failure note "Noise integrated to 224 MHz, not 250 MHz"), by

```
signoff sim benches/crossings.toml noise -j 2 --out build/crossings/noise
```

The RGC core is simulated as extracted from its layout (capacitance only), as in the sign-off configuration, and the other blocks as schematics. The comparator testbench does not contain the core.

## Specification rows

| Crossing | Transimpedance (dBOhm) | Bandwidth (MHz) | Input noise (nA) | Phase margin (deg) | Trimmed offset (mV) | Calibration cycles |
|----------|------|------|------|------|------|------|
| Limit | at least 66 | at least 250 | at most 200 | at least 45 | at most 15 | at most 64 |
| `ss_cold_rc_nom` | 72.07 | 531 | 107.3 | 106.3 | 0.027 | 25 |
| `ff_hot_low_supply` | 67.99 | 490 | 151.0 | 115.7 | 0.027 | 25 |
| `ss_cold_rc_low` | 69.44 | 618 | 112.8 | 106.4 | 0.020 | 25 |
| `ss_hot_rc_low` | 67.90 | 531 | 152.9 | 107.7 | 0.018 | 25 |
| `ff_cold_rc_high` | 74.42 | 432 | 102.1 | 108.8 | 0.047 | 25 |
| `ff_hot_rc_high` | 72.91 | 391 | 136.7 | 111.8 | 0.037 | 25 |

Every row is met at every crossing, and no block stops working. The trimmed offset is that of a matched circuit, which calibrates to code 32 at every crossing. The search itself is exercised in the section below.

Two crossings come out slightly worse than any sign-off corner:

- The lowest transimpedance, 67.90 dBOhm, is at `ss_hot_rc_low`. Low resistors give a low RD and RL, and slow transistors at 125 C give the gain stage little gm. The margin to the limit is 1.9 dB.
- The highest noise, 152.9 nA, is also at `ss_hot_rc_low`, against 149.7 nA at ff_hot. The margin to the limit is 47 nA.

The lowest bandwidth, 391 MHz at `ff_hot_rc_high`, lies below the 413 MHz of ss_hot. High resistors and capacitors with a 125 C rise of the resistors slow the RD node most, and the margin to the limit is 141 MHz.

## Operating points and blocks

| Crossing | `in_sig_v` | `rb_drop_v` | `out_cm_v` | `next_tail_v` | Comparator offset (mV) | Preamplifier gain | Decision time (ns) | Preamplifier tail (V) | DAC unit (uA) |
|----------|------|------|------|------|------|------|------|------|------|
| `ss_cold_rc_nom` | 0.696 | 0.174 | 0.894 | 0.171 | 0.00 | 8.8 | 0.79 | 0.26 | 0.912 |
| `ff_hot_low_supply` | 0.627 | 0.467 | 1.047 | 0.418 | 0.00 | 6.3 | 0.62 | 0.51 | 0.964 |
| `ss_cold_rc_low` | 0.701 | 0.172 | 0.908 | 0.182 | 0.00 | 7.6 | 0.80 | 0.28 | 0.912 |
| `ss_hot_rc_low` | 0.675 | 0.284 | 0.991 | 0.314 | 0.00 | 6.2 | 0.88 | 0.42 | 0.932 |
| `ff_cold_rc_high` | 0.720 | 0.598 | 1.233 | 0.524 | 0.00 | 10.4 | 0.42 | 0.60 | 1.002 |
| `ff_hot_rc_high` | 0.697 | 0.698 | 1.315 | 0.660 | 0.00 | 8.4 | 0.48 | 0.75 | 0.996 |

The operating points come from `ac`. The comparator's common mode at each crossing is the `out_cm_v` of `ac` at that crossing, written into `benches/crossings.toml` as `vcm`. With nominal devices the comparator's switching point is within 16 uV of zero everywhere.

- `in_sig` is lowest (0.627 V) at `ff_hot_low_supply`, the fast and hot crossing at low supply, and stays above the 0.55 V that the input sink and the DAC need.
- The RB drop is lowest (0.172 V) at `ss_cold_rc_low`, against 0.176 V at ss_cold (rgc_core note). The booster loop still has 106 degrees of phase margin.
- The output common mode and the next stage's tail are lowest at `ss_cold_rc_nom` (0.894 V and 0.171 V), both above their values at ss_cold (0.880 V and 0.159 V, gain_stage note), so ss_cold stays the worst case for the next stage.
- The DAC is monotonic at every crossing, and its highest sum node is 1.06 V (`ss_cold_rc_low`).

## Calibration over the trim range

A matched circuit starts at mid-code and needs no trim, so the runs above never move the search. The `cal` bench therefore also ran with a known DC input current (`input_ua`, positive into `in_sig` like photocurrent) of -50, -25, +25 and +50 uA at tt, ss_cold and ff_hot. `make range` runs:

```
signoff sim signoff/runeye.toml cal --corner tt,ss_cold,ff_hot --samples 0 --at input_ua=-50,-25,25,50 -j 3 --out build/range/sim
```

and leaves its log in `build/range/run.log`. That run simulated the extracted `rgc_core` (capacitance only), which the sign-off configuration now names, and the schematic of the other blocks.

| Corner | Input (uA) | Code | Residual (mV) | Untrimmed offset (mV) | Cycles |
|--------|-----------|------|---------------|-----------------------|--------|
| tt | -50 | 58 | +1.03 | 155.2 | 25 |
| tt | -25 | 45 | +0.52 | 88.7 | 25 |
| tt | +25 | 19 | -0.53 | 88.9 | 25 |
| tt | +50 | 6 | -1.04 | 156.2 | 25 |
| ss_cold | -50 | 59 | -3.91 | 196.1 | 25 |
| ss_cold | -25 | 46 | +2.73 | 119.9 | 25 |
| ss_cold | +25 | 18 | -2.76 | 120.5 | 25 |
| ss_cold | +50 | 5 | +3.94 | 198.4 | 25 |
| ff_hot | -50 | 57 | -0.55 | 114.4 | 25 |
| ff_hot | -25 | 45 | +2.27 | 62.1 | 25 |
| ff_hot | +25 | 19 | -2.27 | 62.1 | 25 |
| ff_hot | +50 | 7 | +0.56 | 114.8 | 25 |

The residual is `outp - outn` after calibration, and the untrimmed offset is its magnitude at mid-code before calibration.

A current into `in_sig` lowers M1's current on the signal side, as photocurrent does. `out_sig` then rises, `outn` falls, and the untrimmed output goes positive. The FSM clears a bit whenever the comparator reads a positive output, so it lowers the code and moves DAC units from the signal input to the replica input, until both inputs receive the same current:

```
input + c Iu = (64 - c) Iu,   so   c = 32 - input / (2 Iu)
```

A positive input therefore gives a code below 32, and a negative one a code above. With the unit currents of the DAC testbench (0.967 uA at tt, 0.912 uA at ss_cold, 0.996 uA at ff_hot) the balance lies at 19.07, 18.29 and 19.45 for +25 uA, and the search stops at the nearest code in all twelve runs. The code moves by 13 at tt and ff_hot and by 14 at ss_cold for 25 uA, rather than by 12.5, because the unit current with the bias block is 0.4 to 9 % below 1 uA.

The residual is the distance to the balance times the step and the transimpedance. At ss_cold with +25 uA the code stops 0.29 steps below the balance, and 0.29 x 1.824 uA x 5.1 kohm gives the 2.7 mV seen. A code below the balance leaves the replica with more current, which makes the residual negative. The residuals stay within half a step everywhere (at most 3.9 mV at ss_cold, against 4.7 mV for half a step).

With +-50 uA the codes reach 5 and 59, 86 % of the way to the ends of the range at ss_cold (about -58 to +57 uA). The untrimmed output is compressed there, 155 mV at tt against the 186 mV that the small-signal transimpedance would give, because the gain stage limits. The search is not affected, since the output is near zero at the codes that decide the last bits.
