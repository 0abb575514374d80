# Runeye

Runeye is a self-calibrating optical receiver front end for a 300 Mb/s fibre link, on SKY130's 1.8 V devices. A regulated-cascode (RGC) transimpedance stage takes the photocurrent of a 0.5 pF photodiode, and an identical replica RGC on a 0.5 pF MIM dummy sets the differential reference. A resistively loaded gain stage with deep n-well source followers drives the next stage. At every power-up a 6-bit current-steering trim DAC, a preamplified StrongARM comparator and a successive-approximation FSM null the output offset once, with the photodiode dark, and then hold the code and power the comparator down.

```
 Ipd ─┬─ 0.5p                       rgc_core                    gain_stage
      └─ 20 Ω ── in_sig ──► RGC  M1 MB RB RSB RD MS ── out_sig ──┐
                                                                 ├──► pair, RL, tail ──► followers ──► outp/outn ──► next stage
         MIM 0.5p ── in_rep ► replica RGC ──────────── out_rep ──┘                                 │
                  ▲       ▲                                                                        └──► comparator ──► cmp_out
                  └─ dac ─┘  6 bit, 1 uA units, half-step unit while cmp_en                             (preamp, StrongARM, SR latch)
                      ▲                                                                                     │
                      d[5:0], cmp_en ◄────── cal_fsm (SystemVerilog, d_cosim with Verilator) ◄──────────────┘
 ibias 20 uA ──► bias ──► vbn, vbs, vbp            clk 20 MHz, rst_n ──► cmp_clk, cmp_en, done
```

## Results

Every figure below comes from one run of `signoff run signoff/runeye.toml` on the schematic (no layout is drawn yet), with the kit's models at five corners: tt (1.8 V, 27 C), ss at 1.65 V and -40 or 125 C with resistors and capacitors high, ff at 1.95 V and -40 or 125 C with them low. The mismatch rows are 20 fixed-seed samples of the `cal` bench at tt and at ss_cold.

| Row | Specification | tt | Worst | Where |
|---|---|---|---|---|
| Transimpedance at 1 MHz | at least 66 dBOhm | 71.4 | 68.2 | ff_hot |
| -3 dB bandwidth | at least 250 MHz (stretch 300) | 502 | 410 | ss_hot |
| Input noise to 250 MHz, from .noise | at most 200 nA | 112 | 139 | ff_hot |
| RGC loop phase margin | at least 45 deg | 101 | 101 | tt |
| PRBS7 eye, 300 Mb/s, 100 uA pp | at least 60 % | 99.2 | 99.0 | ss_cold |
| Calibration cycles | at most 64 | 25 | 25 | every corner |
| Offset after trim, nominal devices | at most 15 mV | 0.03 | 0.03 | ss_cold |
| Offset after trim, 20 mismatch samples | at most 15 mV (stretch 5) | 5.5 | 7.2 | ss_cold |
| Offset before trim, 20 mismatch samples | reported | 15.7 | 21.4 | ss_cold |
| Supply current after calibration | at most 8 mA at tt | 1.57 | | |

The eye's settled swing is 208 mV at tt against the 370 mV that the small-signal transimpedance would give: the gain stage limits at the full photocurrent. The eye is measured about its own mid level (see `runeye_meas/eye.py`).

![Eye at tt](doc/img/eye_tt.png)

![Transimpedance at tt](doc/img/ac_tt.png)

Both plots come from `make eye` (the `eye` and `ac` benches at tt, schematic). Rows not met yet and parts not built yet are listed in `signoff/pending`, which CI prints: the Verilog-A model, the logic bench, the FSM's flow, the drawn core, the planted faults, the range-crossing runs and the datasheet.

## Getting started

The machine needs ngspice 45 with Verilator support (`vlnggen`), Verilator, the SKY130 kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off command. Two commands set everything up on a fresh machine:

```
make eye     # the whole front end calibrating and taking PRBS7 at tt, with build/plots/eye_tt.png
make test    # the pytest suite: measurements with known answers and the FSM in d_cosim
```

Both install the Python packages of `requirements.txt` and build the FSM's d_cosim library from source with `ngspice vlnggen`. The full sign-off is `make signoff` (about 2 minutes on 8 cores) and `.ci/run` is what CI runs on a clean clone.

Sign-off is `signoff`, a tool the project needs and does not contain. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything failing is on the pending list, which is the state today.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block: `rgc_core`, `gain_stage`, `dac`, `comparator`, `bias`, and the analog top `runeye` |
| `rtl/` | `cal_fsm.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks `ac`, `noise`, `cal`, `eye`, the loop command bench, and their post scripts |
| `runeye_meas/` | Bandwidth, eye, offset, loop and cycle measurements used by the benches |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Block notes, the design review table and the notes on design failures |
| `tests/` | pytest cases, with inputs written here in `tests/cases/` |
