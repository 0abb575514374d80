# Runeye datasheet

Runeye is the optical receiver of a 300 Mb/s fibre link, on SKY130's 1.8 V devices. A regulated-cascode (RGC) transimpedance stage takes the photocurrent of a 0.5 pF photodiode, and an identical replica RGC on a 0.5 pF MIM dummy sets the differential reference. A resistively loaded gain stage with source-follower outputs drives the next stage. At every power-up a trim DAC (six coarse bits of 1 uA and three fine bits of 0.25 uA), a StrongARM comparator and a successive-approximation FSM null the output offset once, with the photodiode dark. The FSM then holds the codes and powers the comparator down, so the link is ready shortly after reset release and no offset loop runs in operation. Behind the front end a limiting amplifier decides each bit against the mean of the outputs (an RC low-pass per side), and a loss-of-signal detector compares the same mean against a reference trimmed at power-up against a 1.25 uA test current. The FSM trims both after the front end's offset, 43 cycles in all.

```
 Ipd ─┬─ 0.5p to pd_return           rgc_core                    gain_stage
      └─ 20 Ω ── in_sig ──► RGC  M1 MB RB RSB RD MS ── out_sig ──┐
                                                                 ├──► pair, RL, tail ──► followers ──► outp/outn ──┬──► comparator ──► cmp_out
  pd_return ─ MIM 0.5p ── in_rep ► replica RGC ─────── out_rep ──┘                                                 │    (preamp, StrongARM, SR latch)
                  ▲       ▲                                                                                        │
                  └─ dac ─┘  6 + 3 bits, 1 and 0.25 uA units, rounding while searching, 1.25 uA test current       │
                                                                                                                   │
   outp/outn ──┬──────────────────────────────► la_input ──► la_stage ──► la_stage ──► to_cmos ──┬──► decision ──► cal_fsm
               │                                  ▲ thp/thn, la_trim, round                       └──► data (pin, squelched)
               └──► threshold (R C per side, ──► thp/thn ──► los_detector ──┬──► los_raw ──► cal_fsm
                    R shorted while cmp_en)                    ▲ los_trim   └──► los (pin, high until done)

 cal_fsm (SystemVerilog, d_cosim with Verilator): clk 20 MHz, rst_n ──► code, fine, la_trim, los_trim, round_coarse, round_fine, test, cmp_clk, cmp_en, done
 ibias 20 uA ──► bias ──► vbn, vbs, vbp
```

## Where the figures come from

Every figure below names its run by one of the keys in this table.

| Key | Command | Output |
|---|---|---|
| S | `signoff run signoff/runeye.toml` | `build/signoff/runeye` |
| C | `signoff run signoff/rgc_core.toml` | `build/signoff/rgc_core` |
| G | `signoff run signoff/gain_stage.toml` | `build/signoff/gain_stage` |
| K | `signoff run signoff/comparator.toml` | `build/signoff/comparator` |
| T | `signoff run signoff/dac.toml` | `build/signoff/dac` |
| B | `signoff run signoff/bias.toml` | `build/signoff/bias` |
| D | `signoff sim benches/datasheet.toml transfer density --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/datasheet/sim` | `build/datasheet/sim` |
| A | `python3 doc/device_area.py` | printed |
| P | `make model-prbs` | `build/model/prbs_ss_cold.txt`, `build/model/prbs_ff_hot.txt` |

S and the block runs C, G, K, T and B are those of the clean-clone CI run at ac740bb recorded in the README. D was run on the same commit outside CI, and P and A as their notes say.

The source of a figure is one of the following:

- extracted: the five blocks of the front end (RGC core, gain stage, DAC, comparator and bias block) simulated as extracted from their layouts (capacitance only), with the analog top's estimated wire loads between them, and the receiver's blocks as schematics with estimated wire loads. signoff reports such a row as "met on the schematic", because the receiver is schematic.
- layout: a drawn block alone, extracted (its row, area, DRC and LVS).
- schematic: device sizes read from the schematics in `cells/`.
- model: the Verilog-A model of the signal path, fitted at each corner from that corner's extracted transistor runs (model note).
- RTL: the calibration FSM's SystemVerilog in Icarus.
- flow: the FSM placed and routed by the stock OpenROAD flow on sky130hd and timed by it at its slow and fast Liberty corners.

The benches drive `in_sig` through the photodiode model (current source, 0.5 pF returned to `pd_return`, 20 ohm) and load `data` and `los` with 20 fF each. The receiver is the front end's load, so the supply current counts both. The five corners are tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.65 V, -40 and 125 C, resistors and capacitors high), and ff_cold and ff_hot (ff, 1.95 V, -40 and 125 C, resistors and capacitors low). The receiver's blocks are schematics with estimated wire loads, and the analog top, which is not drawn, keeps its estimated wire loads between the blocks.

`make datasheet` runs D and redraws every plot in this note from S and D. It needs the output of `make signoff`.

## Pins

The analog top `runeye` has these pins.

| Pin | Direction | Level | Function |
|---|---|---|---|
| `in_sig` | in | 0.66 to 0.73 V DC over the corners (`in_sig_v`, S, extracted) | Photodiode input, photocurrent flows into the pin |
| `outp`, `outn` | out | common mode 0.88 to 1.34 V (`out_cm_v`, S, extracted), differential output limits at 175 to 253 mV (`out_limit_mv` and `out_limit_reverse_mv`, D, extracted) | Differential output to the next gain stage |
| `ibias` | in | 20 uA into the pin | Bias reference for every block |
| `d0` to `d5` | in | CMOS, 0 or vdd | Coarse trim code from the FSM, `d5` most significant, 32 is zero |
| `f0` to `f2` | in | CMOS | Fine trim code from the FSM, `f2` most significant, 3 is zero |
| `round_coarse`, `round_fine` | in | CMOS, high during their search | Rounding units of the coarse (1 uA) and fine (0.25 uA) search, into the replica input |
| `test` | in | CMOS, high during the receiver's trims | Five 0.25 uA test units into `in_sig` for the loss-of-signal trim, and the rounding half step of the limiting amplifier's trim |
| `la_trim0` to `la_trim3` | in | CMOS | Limiting amplifier trim from the FSM, 8 is about zero, higher moves `decision` towards 1 |
| `los_trim0` to `los_trim3` | in | CMOS | Loss-of-signal reference trim from the FSM, higher raises the reference |
| `done` | in | CMOS | Calibration done. Low forces `los` high and `data` low, and turns the detector's hysteresis off |
| `decision` | out | CMOS | The limiting amplifier's full-swing decision, read by the FSM |
| `los_raw` | out | CMOS | The loss-of-signal comparator, read by the FSM |
| `data` | out | CMOS, 20 fF | Decided data: `decision` and `done` and not `los` |
| `los` | out | CMOS, 20 fF | Loss of signal: high until `done`, then set below about 1.06 uA and clear above about 1.53 uA of mean photocurrent at tt (`los.set_ua`, `los.clear_ua`, S) |
| `cmp_clk` | in | CMOS | Comparator clock, the StrongARM fires on the rising edge |
| `cmp_en` | in | CMOS, high during calibration | Comparator enable. Low opens the comparator's input switches and cuts its current |
| `cmp_out` | out | CMOS | Comparator decision, high when `outp` is above `outn` |
| `pd_return` | supply | the photodiode's return | Bottom plate of the replica's 0.5 pF dummy. Tie it to the photodiode's own return (its cathode bias, vdd or the photodiode's filtered supply), so that ripple between the two reaches both inputs alike |
| `vdd` | supply | 1.65 to 1.95 V | Analog supply |
| `vss` | ground | 0 V | Ground |

The calibration FSM `cal_fsm` connects to `d0` to `d5`, `f0` to `f2`, `la_trim0` to `la_trim3`, `los_trim0` to `los_trim3`, `round_coarse`, `round_fine`, `test`, `cmp_clk`, `cmp_en`, `done`, `cmp_out`, `decision` and `los_raw`, which are therefore internal to the receiver. `data`, `los` and `pd_return` reach the system. Its own ports that reach the system are listed below (cal_fsm note, section Ports).

| Port | Direction | Level | Function |
|---|---|---|---|
| `clk` | in | CMOS, 20 MHz | Calibration clock |
| `rst_n` | in | CMOS, active low, asynchronous | Starts a calibration on release |
| `done` | out | CMOS | Calibration finished, output ready |

## Operating conditions

| Condition | Value |
|---|---|
| Supply `vdd` | 1.65 to 1.95 V |
| Temperature | -40 to 125 C |
| Bias current into `ibias` | 20 uA |
| Calibration clock | 20 MHz |
| Photodiode | 0.5 pF with 20 ohm in series |
| Photodiode dark during calibration | from reset release until `done` |

## Specification

Each row of the specification, with its limit and its value at each corner. The mismatch rows give the worst of 20 fixed-seed samples at tt and ss_cold, and are not run at the other corners (n/a). The logic and flow rows are run once, with no corner (listed under tt).

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| `transimpedance` | Differential transimpedance at 1 MHz (dBOhm) | at least 66 | 71.38 | 74.20 | 72.69 | 69.61 | 68.13 | extracted | S |
| `bandwidth` | -3 dB bandwidth (MHz) | at least 250 | 482 | 437 | 398 | 552 | 493 | extracted | S |
| `bandwidth_stretch` | -3 dB bandwidth, stretch (MHz) | at least 300 | 482 | 437 | 398 | 552 | 493 | extracted | S |
| `noise` | Input noise current from .noise, to 250 MHz (nA rms) | at most 200 | 122.4 | 105.5 | 143.0 | 112.1 | 151.1 | extracted | S |
| `rgc_phase_margin` | RGC booster loop phase margin, lower side (deg) | at least 45 | 101.5 | 106.1 | 108.0 | 107.2 | 109.6 | extracted | S |
| `eye_opening_typical` | PRBS7 eye, 300 Mb/s, 100 uA pp (%) | at least 60 | 99.47 | n/a | n/a | n/a | n/a | extracted | S |
| `eye_opening` | PRBS7 eye, 300 Mb/s, 100 uA pp (%) | at least 60 | 99.47 | 99.18 | 99.41 | 99.54 | 99.69 | extracted | S |
| `calibration_cycles` | Clock cycles from reset release to `done` | at most 64 | 43 | 43 | 43 | 43 | 43 | extracted | S |
| `offset_trimmed` | Offset after trim, nominal devices (mV) | at most 15 | 0.029 | 0.034 | 0.030 | 0.026 | 0.021 | extracted | S |
| `offset_trimmed_mismatch` | Offset after trim, worst of 20 samples (mV) | at most 15 | 2.75 | 1.85 | n/a | n/a | n/a | extracted | S |
| `offset_trimmed_stretch` | Offset after trim, worst of 20 samples, stretch (mV) | at most 5 | 2.75 | 1.85 | n/a | n/a | n/a | extracted | S |
| `offset_untrimmed` | Offset before trim, largest of 20 samples (mV) | reported | 11.06 | 14.37 | n/a | n/a | n/a | extracted | S |
| `supply_current` | Supply current after calibration (mA) | at most 8 | 2.484 | n/a | n/a | n/a | n/a | extracted | S |
| `model_bandwidth_agreement` | Model against transistors, -3 dB bandwidth (%) | at most 10 | 0.76 | 0.89 | 0.86 | 0.50 | 0.72 | model against extracted | S |
| `logic_bench` | Self-checking FSM bench failures | at most 0 | 0 | n/a | n/a | n/a | n/a | RTL | S |
| `logic_reset` | Outputs unknown after reset, Icarus | at most 0 | 0 | n/a | n/a | n/a | n/a | RTL | S |
| `flow_setup_slack` | Worst setup slack of the routed FSM, slow and fast (ns) | at least 0 | 32.24 | n/a | n/a | n/a | n/a | flow | S |
| `flow_hold_slack` | Worst hold slack of the routed FSM, slow and fast (ns) | at least 0 | 0.098 | n/a | n/a | n/a | n/a | flow | S |
| `flow_route_violations` | Detailed-route DRC violations of the FSM | at most 0 | 0 | n/a | n/a | n/a | n/a | flow | S |
| `calibration_landing` | Fine steps between the code reached and the one nearest the untrimmed offset, nominal devices (a row of the project's own) | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted | S |
| `decision_small_typical` | Bit errors at 5 uA pp PRBS7, counted from 3.2 us (bits) | at most 0 | 0 | n/a | n/a | n/a | n/a | extracted | S |
| `decision_small` | Bit errors at 5 uA pp PRBS7, counted from 3.2 us (bits) | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted | S |
| `decision_overload` | Bit errors at 100 uA pp PRBS7, from 100 ns after `los` clears (bits) | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted | S |
| `decision_jitter` | Data edge jitter at 5 uA pp, peak to peak (UI) | at most 0.3 | 0.045 | 0.061 | 0.054 | 0.043 | 0.062 | extracted | S |
| `receiver_ready` | Start of a 200 ns ramp of `vdd` and `ibias`, `rst_n` released at its end, to the first of an unbroken run of correct bits (us) | at most 3.2 | 2.58 | 2.61 | 2.63 | 2.52 | 2.53 | extracted | S |
| `los_set_level` | Mean photocurrent at which `los` sets (uA) | at least 0.5 | 1.06 | 1.02 | 1.09 | 1.05 | 1.06 | extracted | S |
| `los_clear_level` | Mean photocurrent at which `los` clears (uA) | at most 2.0 | 1.53 | 1.47 | 1.58 | 1.49 | 1.50 | extracted | S |
| `los_hysteresis` | Clear over set level (dB) | at least 1 | 3.13 | 3.18 | 3.19 | 3.06 | 3.00 | extracted | S |
| `los_response` | Slower of `los` clearing and setting at 5 uA pp (us) | at most 0.85 | 0.24 | 0.26 | 0.29 | 0.18 | 0.19 | extracted | S |
| `los_dark` | `los` high and `data` low in the dark after calibration | set | set | set | set | set | set | extracted | S |
| `los_dark_mismatch` | The same, worst of 20 samples | set | set | set | n/a | n/a | n/a | extracted | S |
| `la_trim_range` | Limiting amplifier trim code, 20 samples | 1 to 14 | 0 to 15 | 0 to 15 | n/a | n/a | n/a | extracted | S |
| `los_trim_range` | Loss-of-signal trim code, 20 samples | 1 to 14 | 3 to 9 | 4 to 10 | n/a | n/a | n/a | extracted | S |
| `squelch_until_done` | Stretches from reset release to `done` with `los` not high or `data` not low (a row of the project's own) | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted | S |
| `core_bandwidth` | -3 dB bandwidth of the drawn RGC core alone (MHz) | at least 250 | 559.9 | 492.7 | 460.9 | 635.9 | 591.4 | layout | C |
| `stage_bandwidth` | -3 dB bandwidth of the drawn gain stage alone, driven as the RGC drives it (MHz) | at least 450 | 611.7 | 549.3 | 510.7 | 732.6 | 662.0 | layout | G |
| `comparator_offset` | Switching point of the drawn comparator, nominal devices (mV) | -0.5 to 0.5 | +0.004 | -0.004 | -0.004 | +0.004 | +0.004 | layout | K |
| `dac_output_capacitance` | Capacitance that the drawn DAC adds to `in_sig` at mid-code (fF) | at most 50 | 36.6 | 21.6 | 37.2 | 37.7 | 46.6 | layout | T |
| `bias_settling` | Settling of `vbn`, `vbs` and `vbp` to 1 % after a 200 ns ramp of `vdd` and `ibias` (ns) | at most 400 | 278.0 | 347.0 | 359.0 | 206.5 | 237.2 | layout | B |

Every row with a value is met, the stretch rows too, except `la_trim_range`: the limiting amplifier's trim ends at an end of its range in 4 of the 40 samples (0 in two, 15 in two), which `signoff/pending` lists (limiting amplifier note). The DAC note sets out what the trimmed residual is made of: the fine search's rounding and the comparator's offset. The loop bench opens the extracted core at each M1 gate and takes the core's neighbours, which only load the loop, from their schematics.

The model's fitted figures at each corner (transimpedance, pole pair, noise terms, coarse and fine steps and both rounding units) are in the model note, from the same `model` bench.

## Long PRBS records

The model carries records too long for transistor runs. `make model-prbs` fits it at ss_cold and ff_hot through the `model` bench and drives it with 10,160 bits of PRBS7 at 300 Mb/s and 100 uA pp, with a seeded input noise record shaped to the noise that the transistors' `.noise` gives at that corner (ngspice devices make no noise in transient). The eye is measured about its own mid level, and the bit-error ratio is that of Gaussian noise of the measured sigma at the eye's levels.

| Corner | Eye opening (%) | Settled swing (mV) | Noise sigma at the output (mV) | Q | Implied bit-error ratio | Source | Run |
|---|---|---|---|---|---|---|---|
| ss_cold | 96.4 | 244.9 | 1.00 | 122 | about 1e-3260 | model | P |
| ff_hot | 96.7 | 176.1 | 0.70 | 126 | about 1e-3473 | model | P |

At 100 uA pp the signal is far above the noise, so no error can be counted or expected. The model's eye opening is about 2.6 points below that of the transistors' shorter `eye` runs (run S). The long records carry noise, which the transistor runs lack, and the model's large-signal behaviour is a fitted tanh. Which of the two makes the difference was not separated.

## Supply current

The `cal` bench measures the current from `vdd` in a 300 ns window after `done`, with the comparator powered down and the receiver running. The specification limits it at tt, and the other corners are reported from the same run (`idd_ma`, S, extracted).

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Supply current (mA) | 2.484 | 2.275 | 2.358 | 2.716 | 2.775 |

## Sensitivity

We estimate the input sensitivity from the input-referred noise. With Gaussian noise of rms value `in` at the decision point, a bit error ratio of 1e-12 needs Q = 7.03, and the optical modulation amplitude, expressed as photocurrent, must be at least 2 Q `in`. The noise is the small-signal `.noise` of the front end at the zero trim, referred to the photodiode current, so the figure leaves out intersymbol interference, the offset residual and the noise of any later stage. It is an estimate, and not a simulated bit error ratio. Dividing by the photodiode's responsivity turns it into optical power.

| Corner | Input noise to 250 MHz (nA rms) | Sensitivity at BER 1e-12 (uA pp) |
|---|---|---|
| tt | 122.4 | 1.72 |
| ss_cold | 105.5 | 1.48 |
| ss_hot | 143.0 | 2.01 |
| ff_cold | 112.1 | 1.58 |
| ff_hot | 151.1 | 2.13 |

The noise is the `noise` row of run S, and the sensitivity is `oma_sensitivity_ua` of the `density` bench in run D, which integrates the same band to the same figure. Both are extracted. The worst corner is ff_hot, at 2.13 uA pp, against 1.72 uA pp at tt. The density plot below is from run D, and its integral from 2.5 kHz to 250 MHz agrees with ngspice's within 0.7 % at every corner.

![Input-referred noise current density over the five corners](img/datasheet_noise.png)

## Compression

The `transfer` bench of run D sweeps a DC photocurrent from -300 to +300 uA with the DAC at the zero trim and calibration off, and reads `outp - outn`. The 1 dB compression point is the input where the output change falls 1 dB below the straight line with the slope at zero input. Positive input is photocurrent. Negative input is reported because the trim DAC can drive that direction, and it is within 5 % of the positive figure at every corner.

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| DC transimpedance (kohm) | 3.715 | 5.142 | 4.323 | 3.029 | 2.558 |
| Input at 1 dB compression (uA) | 40.8 | 33.2 | 41.4 | 42.4 | 52.2 |
| Output change there (mV) | 135.1 | 152.1 | 159.5 | 114.5 | 119.0 |
| Input at 1 dB compression, negative (uA) | 39.9 | 32.2 | 39.7 | 41.7 | 51.3 |

All figures are from run D (extracted). The lowest compression input is 33.2 uA at ss_cold, where the transimpedance is highest. The output limits at 175 mV (ff_cold) to 253 mV (ss_hot) either way (`out_limit_mv`, `out_limit_reverse_mv`), so the 100 uA pp of the eye bench drives the front end well into limiting. The eye row is met regardless, with the settled swing at 173 to 245 mV (`eye_swing_mv`, S). Above 1 dB compression the front end works as a limiting stage, and a linear reading of its output (for a received signal strength, for example) must stay below about 33 uA of photocurrent.

The input node itself holds up to far larger currents. `in_sig` moves by at most 41 mV from its dark level up to 150 uA (`in_sig_shift_150ua_mv`, D), and rises by more than 0.1 V only above 177 uA (ss_cold) to 192 uA (ff_hot) (`in_sig_rise_100mv_ua`, D). There the photocurrent reaches M1's dark current and M1 turns off. The part of the plot beyond that is outside the photodiode's operating range.

![DC transfer at the five corners, with the 1 dB points](img/datasheet_transfer.png)

## Area

The five blocks of the front end are drawn. Their areas are signoff's `NAME.area_um2` for each block alone, with the implants, from the runs C, G, K, T and B. The device area beside them is the sum of W x L of every transistor, `res_high_po` resistor body and MIM capacitor in the schematic (A, schematic), which leaves out wiring, spacing, wells, guard rings and resistor heads.

| Block | Drawn area (um2) | Size (um) | Device area (um2) | Drawn over device area | Source |
|---|---|---|---|---|---|
| `rgc_core` | 2684.5 | 31.7 x 84.6 | 563.1 | 4.8 | C, layout |
| `gain_stage` | 1763.6 | 28.2 x 62.7 | 411.7 | 4.3 | G, layout |
| `dac` | 2739.8 | 65.3 x 42.0 | 520.5 | 5.3 | T, layout |
| `comparator` | 2601.8 | 29.3 x 89.0 | 614.2 | 4.2 | K, layout |
| `bias` | 2927.7 | 75.7 x 38.7 | 821.2 | 3.6 | B, layout |
| Front end, five blocks | 12717.4 | | 2930.7 | 4.3 | layout |

The blocks are placed apart, so the sum leaves out the analog top's wiring between them. The receiver's blocks are not drawn yet, and for them only the device area is given, a lower bound (A, schematic).

| Block | Transistors (count, um2) | Resistors (count, um2) | MIM capacitors (count, um2) | Device area (um2) | Source |
|---|---|---|---|---|---|
| `threshold` | 6, 16.4 | 2, 265.0 | 2, 1590.5 | 1871.8 | A |
| `la_input` | 61, 237.6 | 2, 21.1 | 1, 25.0 | 283.8 | A |
| `la_stage`, two of them | 6, 100.8 | 4, 115.6 | 0 | 216.4 | A |
| `to_cmos` | 23, 24.8 | 0 | 0 | 24.8 | A |
| `los_detector` | 99, 909.8 | 30, 1064.0 | 0 | 1973.8 | A |
| Receiver, at least | | | | 4370.6 | A |

The front end as drawn and the receiver's device area come to at least 17088.0 um2 without the FSM.

The calibration FSM is standard cells. The flow places it with 2997.9 um2 of cell area in a 100 x 100 um die (`finish__design__instance__area` and `finish__design__die__area` in the flow's own report of run S, which the `flow` bench prints as `cell_area_um2` and `die_area_um2`). The die is sized for the stock power grid and is not a floorplan of the chip.

## Plots

The plots below were drawn by `make datasheet` from the clean-clone CI run of the sign-off (run S) and from run D, with the receiver in the top.

The transimpedance over the five corners (S, extracted). The dotted lines mark the 66 dBOhm and 250 MHz limits.

![Transimpedance over the five corners](img/datasheet_transimpedance.png)

The eye at tt and at ss_cold, the corner with the lowest eye opening (S, extracted). The PRBS7 pattern starts at 2.35 us, after `done` (about 2.33 us), and each trace spans one unit interval (3.33 ns) either side of the sampling instant. The dashed line is the eye's mid level.

![Eye at tt](img/datasheet_eye_tt.png) ![Eye at the worst corner](img/datasheet_eye_worst.png)

The calibration at a wake at tt (S, extracted), with nominal devices and with mismatch sample 5, which has the largest untrimmed offset at tt (12.0 mV). Supply and bias ramp up over the first 200 ns, reset is released at the end of the ramp, and the search fires the comparator from the 13th clock edge on, six times for the coarse code and three times for the fine code, after which the FSM trims the limiting amplifier and the loss-of-signal reference in 12 more cycles. The code is read from the DAC's inputs and drawn in coarse steps, with the fine code as quarters. The nominal circuit returns to the zero trim (coarse 32, fine 3), and sample 5 settles at coarse 34, fine 2 with a residual of 1.03 mV. Reset is asserted again at 2.75 us, and the offset while it is held is the untrimmed one.

![Calibration transient at tt](img/datasheet_calibration.png)

The offset before and after trim over the 20 mismatch samples at tt and ss_cold (S, extracted). The dotted line is the 15 mV limit and the dashed line the 5 mV stretch goal.

![Offset over the mismatch samples](img/datasheet_offset.png)
