# Verilog-A model of the signal path

The model (`model/runeye_fe.va`) takes the photocurrent at `in_sig` to the differential output `outp`/`outn`. It is continuous-time, so OpenVAF compiles it (`make model` writes `build/model/runeye_fe.osdi`) and ngspice loads it with `pre_osdi`. It has no comparator and no FSM. The coarse code, the fine code and the two rounding units are read as DC levels on the DAC's pins `d0` to `d5`, `f0` to `f2`, `round_coarse` and `round_fine`. The DAC's `test` pin is left out, because the model is not used for the receiver's trims. With `test` high, as it is during those trims, the front end's output moves by the transimpedance times 1.25 uA, which the model does not show.

## Equations

The photocurrent that reaches the model is the current into its input resistance,

    i_in = (V(in_sig) - vin) / rin

and the differential output is

    y + y'/(w0 q) + y''/w0^2 = tz * i_in + trim
    trim = offset_mid + step * (code - 32) + fine_step * (fine - 3)
           + round_coarse_step * round_coarse + round_fine_step * round_fine
    V(outp) - V(outn) = swing_limit * tanh(y / swing_limit)
    (V(outp) + V(outn)) / 2 = out_cm

with `w0 = 2 pi pole_freq`. The pole pair is built from two internal nodes on 1 S with `ddt`, which holds `y` and `y'`. A real pair (`pole_q` below 0.5) and a complex pair both fit this form. A left-half-plane zero (`zero_freq`) is in the model but stays at 0, because the fit has not needed it. The codes and rounding states are decoded from the pin levels by a tanh step 20 mV wide around `logic_threshold`, which keeps the model smooth. `offset_mid` is the output at the zero trim (coarse 32, fine 3, rounding units off), because fine code 3 adds no current with the always-on fine unit.

The input-referred noise is a white and a flicker current at the input and a white voltage in series with it:

    S_in(f) = noise_white^2 * (1 + flicker_corner / f) + (2 pi f cpd noise_voltage)^2

The last term is what the series voltage gives at the photodiode's current source, since it drives the photodiode capacitance `cpd` (0.5 pF). All three are `white_noise` and `flicker_noise` contributions, so ngspice's `.noise` sees them. ngspice makes no noise in transient, so the long records add their own seeded noise (see below).

| Parameter | Unit | Meaning | Fitted from |
|---|---|---|---|
| `rin` | ohm | input resistance | real part of the input impedance at 1 MHz |
| `vin` | V | input level | operating point of `in_sig` |
| `tz` | ohm | low-frequency transimpedance | pole fit |
| `pole_freq` | Hz | natural frequency of the pole pair | pole fit |
| `pole_q` | | quality factor of the pole pair | pole fit |
| `zero_freq` | Hz | zero, 0 for none | not fitted |
| `out_cm` | V | output common mode | operating point at the zero trim, `cmp_en` low |
| `swing_limit` | V | differential compression | code sweep |
| `offset_mid` | V | differential output at the zero trim | code sweep |
| `step` | V | output change per coarse code | code sweep |
| `fine_step` | V | output change per fine code | code sweep |
| `round_coarse_step` | V | output change while `round_coarse` is high | code sweep |
| `round_fine_step` | V | output change while `round_fine` is high | code sweep |
| `logic_threshold` | V | threshold of the code and rounding pins | half the supply |
| `noise_white` | A/sqrt(Hz) | white input current | noise fit |
| `flicker_corner` | Hz | where flicker equals white | noise fit |
| `noise_voltage` | V/sqrt(Hz) | series input voltage | noise fit |

## Fitting bench

The `model` bench (`benches/model.py`) runs at each corner on the cells that signoff supplies for that corner (the extracted `rgc_core` and the other blocks as schematic, or every block as schematic with `--schematic`). It uses the stimulus of the `ac` and `noise` benches: the photodiode model (0.5 pF and 20 ohm) into `in_sig`. The transistors carry the receiver as their load inside the top. The model is loaded with copies of the receiver's `threshold` and `la_input` at mid trim, on their own supply, since the rest of the receiver does not load the outputs. It then works in three steps.

- One ngspice run on the transistors gives the operating point, `.ac` from 100 kHz to 10 GHz, `.noise` from 10 kHz to 1 GHz, and a DC code sweep of 21 points with `cmp_en` and `test` low: coarse codes 0, 8, 16, 24, 31, 32, 33, 40, 48, 56 and 63 at fine 3 with both rounding units off, fine codes 0 to 7 at coarse 32, and each rounding unit alone at the zero trim.
- The fit divides the photodiode's own divider (with the fitted `rin`) out of the transimpedance, then fits gain, `pole_freq` and `pole_q` to magnitude and phase from 1 MHz to 1.5 times the transistors' bandwidth. The noise terms come from a non-negative least-squares fit to the input-referred power, weighted by the power itself. The code sweep is fitted with the tanh above, all five trim terms and `swing_limit` at once, because the gain stage compresses by about 25 % at the ends of the code range. The parameters go to `model_parameters.txt` in the run's own folder, and every run fits afresh.
- A second ngspice run puts the compiled model on the same stimulus (`.ac`, `.noise` and the code sweep).

The bench prints `bw_error_pct`, the difference of the two -3 dB bandwidths (referenced at 1 MHz) in percent of the transistors' bandwidth, and the fitted figures. The specification's limit on `bw_error_pct` is 10 %. Both rms noise figures are integrated to 250 MHz from the spectra. The fit code is in `runeye_meas/fit.py` and its cases are in `tests/test_fit.py`.

The pair must be allowed to be complex. The fitted Q is between 0.57 and 0.64 at every corner (table below), above the 0.5 that two real poles can reach.

## Results

The tables in this section come from the sign-off run of the front end before the receiver was added, with a `gain_stage` as the load. With the receiver as the load the same bench gives a bandwidth agreement of 0.43 to 1.43 % over the five corners (`signoff sim signoff/runeye.toml model`, extracted core), and the fitted figures in the tables have not been refreshed.

The figures below come from `signoff run signoff/runeye.toml`, whose `model` bench runs at each corner on the extracted core with the other blocks as schematic. Columns marked transistors are from those netlists, and columns marked model are from the compiled model fitted to them.

| Corner | Bandwidth, transistors (MHz) | Bandwidth, model (MHz) | `bw_error_pct` | `tz` (dBohm) | `pole_freq` (MHz) | `pole_q` | `swing_limit` (mV) | Noise to 250 MHz, transistors (nA) | Noise to 250 MHz, model (nA) | `out_cm` (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 522.2 | 515.1 | 1.36 | 71.40 | 644.8 | 0.606 | 231 | 121.6 | 124.1 | 1.108 |
| ss_cold | 473.9 | 470.7 | 0.69 | 74.23 | 605.6 | 0.589 | 253 | 104.9 | 106.7 | 0.880 |
| ss_hot | 427.9 | 422.7 | 1.22 | 72.68 | 493.9 | 0.639 | 272 | 141.8 | 143.0 | 0.962 |
| ff_cold | 597.3 | 594.3 | 0.49 | 69.65 | 820.3 | 0.569 | 197 | 111.4 | 114.4 | 1.260 |
| ff_hot | 530.1 | 526.6 | 0.66 | 68.14 | 667.3 | 0.613 | 210 | 149.9 | 153.3 | 1.344 |

The trim terms of the same runs are below. A coarse code moves 2 uA of differential current, a fine code 0.5 uA, and the rounding units take away 1 uA and 0.25 uA, so the ratios to `step` should be 0.25, -0.5 and -0.125.

| Corner | `offset_mid` (mV) | `step` (mV) | `fine_step` (mV) | `round_coarse_step` (mV) | `round_fine_step` (mV) | `fine_step` / `step` | `round_coarse_step` / `step` | `round_fine_step` / `step` | Worst fit residual (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.017 | 7.273 | 1.802 | -3.608 | -0.913 | 0.248 | -0.496 | -0.125 | 0.57 |
| ss_cold | -0.025 | 9.569 | 2.347 | -4.709 | -1.182 | 0.245 | -0.492 | -0.124 | 1.09 |
| ss_hot | -0.022 | 8.100 | 2.040 | -4.026 | -1.028 | 0.252 | -0.497 | -0.127 | 0.52 |
| ff_cold | -0.015 | 6.161 | 1.509 | -3.059 | -0.766 | 0.245 | -0.496 | -0.124 | 0.47 |
| ff_hot | -0.012 | 5.110 | 1.279 | -2.552 | -0.648 | 0.250 | -0.500 | -0.127 | 0.18 |

`offset_mid` is under 30 uV at every corner, since the corners have no mismatch. The worst residual of the tanh fit is at the ends of the coarse range, and the model gives the sweep back within the same figure (`trim_model_error_mv`). The fine step is 0.245 to 0.252 of a coarse step, which is within 2 % of the quarter that the unit sizes give. The trim terms are DC figures, which a capacitance-only extraction leaves as the schematic's, and they agree with the schematic's own runs (`--schematic`) to the last digit shown. The model's bandwidth is 0.5 to 1.4 % below the transistors' at every corner.

## Long records

`make model-prbs` fits the model at ss_cold and ff_hot through the `model` bench (run folders under `build/model/fit_CORNER`) and drives it with 10160 bits of PRBS7 (80 whole patterns) at 300 Mb/s, 0 to 100 uA with 100 ps edges (`benches/model_prbs.py`). The trim is at its zero (coarse 32, fine 3) with both rounding units and `cmp_en` low, as after calibration of a matched circuit. The input noise is a seeded record (seed 7, 100 ps samples) shaped to the fitted `S_in(f)` of that corner and added as a current at the photodiode, so it follows the transistors' `.noise`. The record is run twice, with and without the noise. The eye opening is that of `runeye_meas.eye.eye_opening` on the noisy record, about the eye's own mid level. The noise sigma is the rms of the difference of the two records at the chosen sampling instant, and `Q = swing / (2 sigma)` with `BER = 0.5 erfc(Q / sqrt(2))`. The figures below are from the model and are written to `build/model/prbs_CORNER.txt`. The fits are to the extracted core with the other blocks as schematic, as in the sign-off run.

| Corner | Eye opening (% of settled swing) | Settled swing (mV) | Noise sigma (mV) | Q | log10 BER |
|---|---|---|---|---|---|
| ss_cold | 96.4 | 244.9 | 1.00 | 122 | -3260 |
| ff_hot | 96.7 | 176.1 | 0.70 | 126 | -3473 |

The two records took 178 s at ss_cold and 191 s at ff_hot, with the machine shared by other runs.

With 100 uA peak to peak, half the swing is over a hundred times the noise sigma, so the error ratio is far below anything that a record can count. Its log10 is given because the ratio itself is below the double range.

## Planted core fault

The planted fault `rd_drawn_at_sink_length` (`tests/faults/rd_drawn_at_sink_length.patch`) draws the core's load resistors RD at 5.32 um, the length of RSS, where 9.16 um was meant. signoff's faults check expects the `transimpedance` row to catch it. `make fault-model` applies the patch to a copy of the project, draws that copy's core and runs the `model` bench on it at tt, beside the same bench on the project. Both are extracted cores with the other blocks as schematic.

| Fitted figure at tt | Project | With the fault |
|---|---|---|
| `tz` (dBohm) | 71.40 | 67.45 |
| `pole_freq` (MHz) | 644.8 | 753.4 |
| `pole_q` | 0.606 | 0.745 |
| `rin` (ohm) | 137.6 | 117.5 |
| `noise_white` (pA/sqrt(Hz)) | 7.02 | 8.15 |
| `step` (mV) | 7.27 | 4.57 |
| `fine_step` (mV) | 1.80 | 1.14 |
| Bandwidth, transistors and model (MHz) | 522.2 and 515.1 | 775.9 and 753.4 |
| `bw_error_pct` | 1.36 | 2.91 |

The shorter RD lowers the transimpedance by 4 dB and the output steps of the trim DAC in proportion, moves the dominant pole up and adds its own thermal noise at the input. The model still follows the faulty transistors, so the fault is a figure of the circuit and not a model error.

## Not done

- The model is linear in the pole pair. Its only large-signal effect is the tanh compression, which is fitted from the DC code sweep (plus or minus 64 uA of differential current) and extrapolated to the 100 uA of the PRBS records. The compression of the RGC itself at high photocurrent is not fitted.
- The long records have no supply or bias noise and no mismatch. The offset is the systematic `offset_mid` of the corner.
- The flicker term has a slope of 1/f, while the transistors' density falls a little slower between 100 kHz and 1 MHz. The model's rms noise to 250 MHz differs from the transistors' by under 3 %.
- The model does not cover the calibration transient. Its code and rounding inputs only move the offset, with no settling of their own.
- The DAC's test units are not in the model (see above).
