# Runeye

Runeye is a self-calibrating optical receiver for a 300 Mb/s fibre link, on SKY130's 1.8 V devices. A regulated-cascode (RGC) transimpedance stage takes the photocurrent of a 0.5 pF photodiode, and an identical replica RGC on a 0.5 pF MIM dummy sets the differential reference. A resistively loaded gain stage with deep n-well source followers drives the front end's outputs `outp` and `outn`. At every power-up a current-steering trim DAC (six coarse bits of 1 uA and three fine bits of 0.25 uA), a preamplified StrongARM comparator and a successive-approximation FSM null the output offset once, with the photodiode dark, and then hold the code and power the comparator down.

Behind the front end sits the receiver. Because the dark output is nulled, the mean of `outp - outn` is the mean photocurrent times the transimpedance. An RC low-pass on each output (`threshold`, about 200 ns) gives that mean, which is the decision threshold for data of equal ones and zeros, and the limiting amplifier's first stage subtracts it from the signal with a second input pair. Two more stages and a CMOS output stage give the full-swing `decision`, and the pin `data` is `decision` gated by `done` and by `los`. The same mean drives a loss-of-signal comparator with hysteresis, whose reference is trimmed at power-up against a 1.25 uA test current from the DAC, so that its levels are in photocurrent at every corner. The FSM trims the limiting amplifier's offset and the loss-of-signal reference after the front end's own offset, 43 cycles in all.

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

The receiver's pins that reach the system:

| Pin | Direction | Function |
|---|---|---|
| `data` | out, CMOS | Decided data, `decision` and `done` and not `los`, so low from reset until calibration is done and while the light is lost |
| `los` | out, CMOS | Loss of signal, high from reset until `done`, then high while the mean photocurrent is below the set level (about 1.06 uA at tt) until it rises above the clear level (about 1.53 uA) |
| `pd_return` | supply | Return of the replica's 0.5 pF dummy, tied to the photodiode's own return (drawn blocks, below) |

## Results

Every figure in the first table comes from one run of `signoff run signoff/runeye.toml` with the kit's models at five corners: tt (1.8 V, 27 C), ss at 1.65 V and -40 or 125 C with resistors and capacitors high, ff at 1.95 V and -40 or 125 C with them low. All five blocks of the front end (RGC core, gain stage, DAC, comparator and bias block) are simulated as extracted from their layouts (capacitance only). The analog top is not drawn, so its estimated wire loads between the blocks stay, and the receiver's blocks are schematics with estimated wire loads. signoff words such a run "met on the schematic" because part of it is schematic, and the tables say "front end extracted". The mismatch rows are 20 fixed-seed samples of the `cal` bench at tt and at ss_cold.

| Row | Specification | tt | Worst | Where | Netlist |
|---|---|---|---|---|---|
| Transimpedance at 1 MHz | at least 66 dBOhm | 71.4 | 68.1 | ff_hot | front end extracted |
| -3 dB bandwidth | at least 250 MHz (stretch 300) | 482 | 398 | ss_hot | front end extracted |
| Input noise to 250 MHz, from .noise | at most 200 nA | 122 | 151 | ff_hot | front end extracted |
| RGC loop phase margin | at least 45 deg | 101 | 101 | tt | front end extracted |
| PRBS7 eye, 300 Mb/s, 100 uA pp | at least 60 % | 99.5 | 99.2 | ss_cold | front end extracted |
| Calibration cycles | at most 64 | 43 | 43 | every corner | front end extracted |
| Offset after trim, nominal devices | at most 15 mV | 0.03 | 0.03 | ss_cold | front end extracted |
| Offset after trim, 20 mismatch samples | at most 15 mV (stretch 5) | 2.75 | 2.75 | tt | front end extracted |
| Offset before trim, 20 mismatch samples | reported | 11.1 | 14.4 | ss_cold | front end extracted |
| Calibration lands on the nearest code, nominal devices (project row) | 0 fine steps | 0 | 0 | every corner | front end extracted |
| Supply current after calibration, front end and receiver | at most 8 mA at tt | 2.48 |  |  | front end extracted |
| Model against transistors, -3 dB bandwidth | at most 10 % | 0.76 | 0.89 | ss_cold | model against front end extracted |
| FSM logic bench failures | 0 | 0 |  |  | RTL, Icarus |
| FSM outputs unknown after reset | 0 | 0 |  |  | RTL, Icarus |
| FSM setup slack, routed, slow and fast corners | at least 0 ns | 32.24 |  |  | flow |
| FSM hold slack, routed, slow and fast corners | at least 0 ns | 0.098 |  |  | flow |
| FSM detailed-route violations | 0 | 0 |  |  | flow |

The receiver's rows come from the same run. `sens` wakes the receiver, lets the FSM calibrate it and then sends 5 uA pp PRBS7 at 300 Mb/s from `done` (2.34 us) for 470 bits, followed by dark. `los` calibrates and then ramps the mean photocurrent from 0 to 3 uA and back at 1.5 uA/us. Every receiver block is a schematic with estimated wire loads, and the front end is extracted.

| Row | Specification | tt | Worst | Where | Netlist |
|---|---|---|---|---|---|
| Bit errors at 5 uA pp, bits counted from 3.2 us | 0 | 0 of 212 | 0 | every corner | front end extracted |
| Bit errors at 100 uA pp, from 100 ns after `los` clears | 0 | 0 of 209 | 0 | every corner | front end extracted |
| Data edge jitter at 5 uA pp, peak to peak | at most 0.3 UI | 0.045 | 0.062 | ff_hot | front end extracted |
| Start of a 200 ns ramp of `vdd` and `ibias`, `rst_n` released at its end, to the first of an unbroken run of correct bits | at most 3.2 us | 2.58 | 2.63 | ss_hot | front end extracted |
| `los` set level, mean photocurrent | at least 0.5 uA | 1.06 | 1.02 | ss_cold | front end extracted |
| `los` clear level, mean photocurrent | at most 2.0 uA | 1.53 | 1.58 | ss_hot | front end extracted |
| `los` hysteresis | at least 1 dB | 3.13 | 3.00 | ff_hot | front end extracted |
| `los` response to 5 uA pp light on and off | at most 0.85 us | 0.24 | 0.29 | ss_hot | front end extracted |
| `los` high and `data` low in the dark after calibration | set | set | set | every corner and all 40 samples | front end extracted |
| `la_trim` after calibration, 20 mismatch samples | 1 to 14 | 0 to 15 | 0 to 15 | ss_cold; not met, 4 of 40 samples at an end | front end extracted |
| `los_trim` after calibration, 20 mismatch samples | 1 to 14 | 3 to 9 | 4 to 10 | ss_cold | front end extracted |
| `los` high and `data` low from reset release to `done` (project row) | 0 breaks | 0 | 0 | every corner | front end extracted |

The sensitivity that the transistors show at tt is the `sens` run itself: 5 uA pp, the specification's smallest signal, is decided without error over the 212 counted bits with 0.045 UI of edge jitter. The limiting amplifier's own offset is larger than the plan allowed for, and its 4-bit trim runs out of range in 4 of the 40 mismatch samples, two at each end (the same two draws at tt and ss_cold). That row is listed in `signoff/pending` with its figure (limiting amplifier note). The receiver's decisions with mismatch are not simulated with light.

The model row compares the Verilog-A model, fitted at each corner from that corner's transistor runs, with the same transistors (model note). The logic and flow rows are run once, since no corner bears on them, and the flow times the FSM at its own slow and fast Liberty corners with a 5 % derate (cal_fsm note). The datasheet (`doc/datasheet.md`) gives every figure at every corner, the sensitivity for a bit-error ratio of 1e-12, the compression point, the area and the main curves.

The stretch offset row (5 mV) is met at both corners, at 2.75 mV (tt) and 1.85 mV (ss_cold) worst of 20 samples, with the fine search after the coarse one. The worst sample (tt sample 5) ends 1.6 fine steps of 1.71 mV from zero. At most about 1.0 mV of that is the fine rounding (below), and we take the rest, about 1.8 mV, to be the calibration comparator's own offset in that draw (2.4 sigma), since no other term of that size is left. The DAC note sets out what the residual is made of: the fine search's rounding, at most about one fine unit times the transimpedance (1.0 mV at tt, 1.3 mV at ss_cold), and the comparator's offset, whose sigma is 0.72 mV at tt and 0.67 mV at ss_cold (comparator note). The row `calibration_landing` is the project's own. With nominal devices the untrimmed offset, divided by the fine step that the fine search itself shows, names the code that the search must end on, and a wrong early decision, which leaves a whole coarse step that the 15 mV rows do not see, fails it. The eye's settled swing is 207 mV at tt against the 370 mV that the small-signal transimpedance would give: the gain stage limits at the full photocurrent. The eye is measured about its own mid level (see `runeye_meas/eye.py`).

![Eye at tt](doc/img/eye_tt.png)

![Transimpedance at tt](doc/img/ac_tt.png)

Both plots come from `make eye` (the `eye` and `ac` benches at tt, front end extracted).

### Drawn blocks

All five blocks of the front end are drawn, each by a short Magic Tcl script from the kit's device generators (`layout/`), and each is signed off alone by its own configuration of kind analog: no DRC error in the kit's KLayout deck or Magic's full rules, an LVS match, and one row on the extracted block at every corner. `signoff/runeye.toml` gives every drawn block its layout key, so every bench of the front end simulates all five extracted (capacitance only). The analog top is not drawn, so its estimated wire loads between the blocks stay. The figures below come from `make signoff`, which runs `signoff run` on each block's configuration before the front end's (extracted blocks, the neighbours in each block's own bench as schematics). The areas are signoff's `NAME.area_um2`, with the implants.

| Block | Row on the block alone | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Area (um2) |
|---|---|---|---|---|---|---|---|---|
| `rgc_core` | bandwidth of `out_sig - out_rep` (MHz) | at least 250 | 559.9 | 492.7 | 460.9 | 635.9 | 591.4 | 2684.5 (31.7 x 84.6 um) |
| `gain_stage` | bandwidth driven as the RGC drives it, loaded by the receiver (MHz) | at least 450 | 611.7 | 549.3 | 510.7 | 732.6 | 662.0 | 1763.6 (28.2 x 62.7 um) |
| `comparator` | switching point with nominal devices (mV) | -0.5 to 0.5 | +0.004 | -0.004 | -0.004 | +0.004 | +0.004 | 2601.8 (29.3 x 89.0 um) |
| `dac` | capacitance added to `in_sig` at mid-code (fF) | at most 50 | 36.6 | 21.6 | 37.2 | 37.7 | 46.6 | 2739.8 (65.3 x 42.0 um) |
| `bias` | settling of `vbn`, `vbs` and `vbp` to 1 % after a 200 ns ramp of `vdd` and `ibias` (ns) | at most 400 | 278.0 | 347.0 | 359.0 | 206.5 | 237.2 | 2927.7 (75.7 x 38.7 um) |

<img src="doc/img/rgc_core_layout.png" alt="rgc_core layout" height="220"> <img src="doc/img/gain_stage_layout.png" alt="gain_stage layout" height="220"> <img src="doc/img/comparator_layout.png" alt="comparator layout" height="220"> <img src="doc/img/dac_layout.png" alt="dac layout" height="150"> <img src="doc/img/bias_layout.png" alt="bias layout" height="150">

The pictures are the core, the gain stage, the comparator, the DAC and the bias block. Each block note describes the floorplan, its matching and what the extraction changed against the schematic. In short, the transistor rows are common-centroid or interleaved with dummies at their ends, and the resistor rows of the core, the gain stage and the comparator are mirrored, so that both sides see the same supply wiring. The DAC's units, fine, rounding and test units among them, lie in one common-centroid array with its switches and drivers beside it. The extraction takes about 8 % off the gain stage's bandwidth, adds 12 to 24 fF to the DAC's output capacitance, and moves the comparator's offset and the bias block's settling by no more than the bench resolves or a few percent.

The core's dummy MIM has its bottom plate on the pin `pd_return`, which must be tied to the photodiode's own return (its cathode bias, vdd or the photodiode's filtered supply), so that ripple between the two reaches both inputs alike. Every bench returns the photodiode model's 0.5 pF there, and `make psrr` gives the rejection from `vdd` and from `pd_return` (rgc_core note).

signoff's DRC on a drawn block leaves antennas aside, so `make antenna`, which CI runs, checks every drawn block with Magic's antenna rules for the kit and finds no violation. It also runs on a planted long gate poly, where it must find some. The block is not a finished tile, so density rules do not apply to it. `make crossings` runs the short benches at the range crossings that the five corners leave out, and `make range` runs the calibration with known input currents near the ends of the trim range (crossings note). Both are outside CI and were last run before the four blocks were drawn.

### Planted faults

| Fault | Where | Caught by |
|---|---|---|
| `gain_load_short`: the gain stage's load segments drawn 2.6 um long where 5.76 um was meant, in the schematic and the layout alike | `cells/gain_stage.spice`, `layout/gain_stage.tcl` | `transimpedance` (runeye) |
| `m1_finger_on_signal_drain`: one replica M1 finger of the interleaved row strapped to `out_sig` | `layout/rgc_core.tcl` | `lvs` (rgc_core) |
| `dac_unit_on_wrong_bit`: one unit of bit 5 drawn onto the sum node of bit 4 | `layout/dac.tcl` | `lvs` (dac) |
| `rd_drawn_at_sink_length`: the core's RD segments drawn 5.32 um long, the length of RSS, where 9.16 um was meant | `layout/rgc_core.tcl` | `transimpedance` (runeye) |
| `fsm_settle_off_by_one`: the FSM's settle counter compared with 12 where 11 was meant | `rtl/cal_fsm.sv` | `logic_bench` (runeye) |
| `fsm_fine_end_on_bit1`: the end of the search tested on fine bit 1 where bit 0 was meant, so the last fine bit is never decided | `rtl/cal_fsm.sv` | `logic_bench` (runeye) |
| `fsm_trim_polarity`: the `la_trim` trial bit kept on a high `decision` and cleared on a low one, the reverse of the search's rule | `rtl/cal_fsm.sv` | `logic_bench` (runeye) |
| `los_hysteresis_on_done`: the hysteresis select's `los_raw` input wired to `done`, so the detector has no hysteresis after calibration | `cells/los_detector.spice` | `los_hysteresis` (runeye, 0.31 dB at tt) |

Each is a patch under `tests/faults/` that signoff's `faults` check applies to a copy of the project. `rd_drawn_at_sink_length` also moves the model's fitted figures: `make fault-model` fits the model on a copy with the fault, and the model note gives the transimpedance falling from 71.4 to 67.5 dBOhm and the pole pair moving from 645 to 753 MHz at tt.

A sixth planted slip, `los_pin_without_done` (the pin `los` following `los_raw` from reset on), is applied by hand and caught by the project's row `squelch_until_done` (4 breaks at tt, los_detector note). It is kept out of `signoff run` because every rerun of it is a whole calibration at five corners.

Rows not met yet and parts not built yet are listed in `signoff/pending`, which CI prints. It holds no row of the front end. It holds one row of the receiver, `la_trim_range` (above), the part of the plan that is not built yet (the drawing of the receiver's blocks), the checks that notes say were not run, and the antenna check that signoff does not make on drawn blocks, with its stand-in.

## Getting started

The machine needs ngspice 45 with Verilator support (`vlnggen`), Verilator, Icarus Verilog, OpenVAF, Magic, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off command. Two commands set everything up on a fresh machine:

```
make eye     # the whole front end calibrating and taking PRBS7 at tt, with build/plots/eye_tt.png
make test    # the pytest suite: measurements with known answers and the FSM in d_cosim
```

Both install the Python packages of `requirements.txt` and build the FSM's d_cosim library from source with `ngspice vlnggen`. `make eye` also draws the five blocks of the front end (`make layout`, Magic from the kit's device generators, into `build/layout/`). `make model` compiles the Verilog-A model with OpenVAF into `build/model/runeye_fe.osdi`. The full sign-off is `make signoff`, and `.ci/run` is what CI runs on a clean clone: it builds everything, runs the tests, the antenna check and `signoff run` on every configuration in `signoff/` (the front end's and one for each drawn block), prints `signoff/pending`, its own wall time and its CPU minutes (user plus system of every finished child), which must stay under 180 so that a machine with 2 cores still finishes in CI's time. On a clean clone of main at ac740bb on this machine's 8 cores it took 1540 s (26 minutes) and 117.7 CPU minutes, above the aim of 60 and within the limit of 180 (the datasheet's `transfer` and `density` runs shared the machine for part of it, which lengthens the wall time more than the CPU minutes). With the receiver and only the core drawn the same CI had taken 1071 s and 87.6 CPU minutes. Simulating the four newly drawn blocks extracted made each run of the front end about half as long again: the extraction keeps the drawn fingers and the dummies as separate devices (527 transistors in the five blocks against 353 in their schematics) and adds about 1,100 wiring capacitors. Against that, `sens` now caps its steps at 1 ns between edges, as `cal` does, which made it about a third shorter and moved its jitter by at most 0.007 UI (design failure note on the step grid). A second clean-clone run at bae21c3, which changed only documents and a comment, took 1524 s and 120.3 CPU minutes on its own and gave the same figures, and a third at 5beb3cc (documents, pending rows and a comment) took 1734 s and 142.9 CPU minutes with the same figures again. On another machine of the same kind, on which the `los_detector` block bench takes 51 s of CPU where its note gives about 25 (`signoff sim benches/blocks/blocks.toml los_detector --corner tt -j 1`), a clean clone at 46015c9 (documents only) took 5122 s and 423.4 CPU minutes with the same figures. ngspice is built with OpenMP and takes two threads a run unless told otherwise, while signoff runs one deck a core, so every deck now sets `num_threads=1` in its control section. At 3a83d96 the same machine then took 4069 s and 360.3 CPU minutes, and at c20e651 3696 s and 330.5, again with the same figures. That is above the limit of 180 and stays in `signoff/pending` (`ci_cpu_minutes`, design failure note on ngspice's two threads). The four block configurations and the antenna check add about 3 CPU minutes. The other transients are already short: `cal` starts at the wake and reads the untrimmed offset in the 300 ns after reset is asserted again, `sens` ends 0.9 us after the light stops so that a `los` response up to that can still be measured, and `los` ramps no faster than 1.5 uA/us so that the comparator's own delay stays out of the hysteresis.

Outside CI, `make blocks` runs the comparator and DAC testbenches with their mismatch samples and the limiting amplifier and loss-of-signal testbenches with nominal devices, `make crossings` and `make range` the crossing and trim-range runs, `make psrr` the supply rejection from `vdd` and `pd_return`, and `make review` the design review's rounding, headroom and noise runs. `make model-prbs` carries 10,160 bits of PRBS7 with noise through the model at ss_cold and ff_hot, `make fault-model` fits the model on a copy with the planted RD fault, `make logic` and `make flow` run the FSM's bench and flow by hand, and `make datasheet` redraws the datasheet's plots from the last `make signoff`.

Sign-off is `signoff`, a tool the project needs and does not contain. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything failing is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block: `rgc_core`, `gain_stage`, `dac`, `comparator`, `bias`, the receiver's `threshold`, `la_input`, `la_stage`, `to_cmos` and `los_detector`, and the analog top `runeye` |
| `rtl/` | `cal_fsm.sv` and its d_cosim wrapper |
| `model/` | The Verilog-A model of the signal path |
| `flow/` | The FSM's OpenROAD-flow-scripts configuration and constraints |
| `benches/` | ngspice decks `ac`, `noise`, `cal`, `eye`, `sens`, `los`, the drawn blocks' `core`, `stage`, `comparator_offset`, `dac_cap` and `bias_settle`, the command benches `loop`, `model`, `logic` and `flow`, and their post scripts; `logic/` holds the FSM's SystemVerilog testbenches, `blocks/` the comparator, DAC, limiting amplifier and loss-of-signal testbenches, `crossings.toml` and `range.toml` the crossing and trim-range runs, and `datasheet.toml` the datasheet's transfer, noise-density and supply-rejection runs |
| `layout/` | The Magic Tcl scripts that draw `rgc_core`, `gain_stage`, `comparator`, `dac` and `bias`, the antenna check, and scripts for their pictures and the core's net capacitances |
| `runeye_meas/` | Measurements used by the benches: bandwidth, eye, offset, loop, cycles, the model's fits, compression and sensitivity, bit errors against the bits sent with latency, jitter and ready time, loss-of-signal levels from a ramp and its response, the squelch check, the block testbenches' figures, and netlist edits that find the core's devices by their terminals |
| `signoff/` | The configurations of the front end (`runeye.toml`, kind models) and of each drawn block (`rgc_core.toml`, `gain_stage.toml`, `comparator.toml`, `dac.toml` and `bias.toml`, kind analog), the locked limits and the pending list |
| `doc/` | The datasheet and its plot and area scripts, block notes, the model note, the design review table and the notes on design failures |
| `tests/` | pytest cases, with inputs written here in `tests/cases/`, and the planted faults in `tests/faults/` |
