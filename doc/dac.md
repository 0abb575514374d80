# Trim DAC

The trim DAC is a 6-bit binary current-steering DAC. It sources current from vdd into the two RGC inputs. The code sets how much of a fixed 64 units of current goes to the signal side and how much to the replica side. The block contains 65 identical PMOS unit sources (sky130_fd_pr__pfet_01v8 w=1 l=4) that share the gate bias `vbp` and carry about 1 uA each:

- 63 units form the bits. Bit k has 2^k units, written as separate instances so that every unit draws its own mismatch. The units of one bit join at a sum node, and a PMOS switch pair steers that node to `iout_sig` when the bit is 1 and to `iout_rep` when it is 0.
- One unit is always on and goes straight to `iout_rep`.
- One half-step unit goes to `iout_rep` while `cal` is high and is dumped to vss while `cal` is low. It is on only during calibration and rounds the SAR search.

With Iu the unit current and c the code on d5..d0, the outputs are:

| cal | iout_sig | iout_rep | iout_sig - iout_rep |
|-----|----------|----------|---------------------|
| 0 | c Iu | (64 - c) Iu | (2c - 64) Iu |
| 1 | c Iu | (65 - c) Iu | (2c - 65) Iu |

At code 32 with cal low each side receives 32 units. One code step moves the differential current by 2 Iu, and `cal` moves it by Iu.

## Ports

| Port | Direction | Description |
|------|-----------|-------------|
| d0..d5 | in | Code, d5 is the MSB. Driven by kit buffers, 0 to vdd |
| cal | in | High during calibration, steers the half-step unit to iout_rep |
| iout_sig | out | Current into the signal RGC input |
| iout_rep | out | Current into the replica RGC input |
| vbp | in | Unit gate bias from the bias block |
| vdd, vss | supply | 1.8 V supply and ground |

The subcircuit line is `.subckt dac d0 d1 d2 d3 d4 d5 cal iout_sig iout_rep vbp vdd vss`.

## Bias

`vbp` comes from 8 instances of the same unit device (pfet_01v8 w=1 l=4) in the bias block, diode-connected with source and body at vdd and fed 8 uA from `vbn`. The units mirror one eighth of that each. With the bias block's own mirrors the unit current comes out 3 % low at tt and 9 % low at ss_cold (table below), which scales the trim step and the range by the same factor.

## Sizes

- Units, w=1 l=4. The large overdrive keeps the noise current of the units low, and the long channel gives good matching and output resistance.
- Steering switches, pfet_01v8_lvt l=0.35 (the shortest LVT length), w = 0.42, 0.42, 0.42, 0.5, 1 and 2 for bits 0 to 5, and w=0.42 for the half-step pair. Their bodies are at vdd. A standard-threshold switch with its gate at 0 V needs its source near 1.2 V at ss_cold to pass 32 uA, which leaves the units almost no headroom (see the design failure notes). With LVT switches the highest sum node stays near 1.06 V at ss_cold.
- Drivers, two minimum inverters per bit (nfet w=0.42, pfet w=0.84, l=0.15). The first inverter drives the signal switch gate (low when the bit is 1), the second drives the replica switch gate. On a rising bit the signal switch turns on before the replica switch turns off, and on a falling bit both are briefly off.
- Estimated wire loads: 10 fF on each output, 30 fF on vbp and 1 to 14 fF on the sum nodes.

## Testbench

`benches/blocks/dac.sp` is run by `signoff sim benches/blocks/blocks.toml dac --corner C [--samples N]`. `make blocks` runs it at the five corners with nominal devices and with 20 fixed-seed mismatch samples at tt and at ss_cold. Every figure below comes from that target, on the schematic.

- `vbp` comes from the `bias` block with its 20 uA reference.
- The outputs drive the real `rgc_core` inputs, with the photodiode model on `in_sig` and the gain stage on the RGC outputs, through zero-volt sources that read the currents. The outputs therefore sit at the corner's RGC input level (`in_sig_v`, 0.66 to 0.73 V).
- The code and `cal` come through `sky130_fd_sc_hd__buf_2` cells.
- The static transfer is 128 operating points, all 64 codes with `cal` low and high. The step is the endpoint slope of the differential current with `cal` low, and DNL and INL are taken against it, in steps. The half step is the change of `iout_rep` when `cal` rises, at code 32.
- The noise of `iout_sig` and of `iout_sig - iout_rep` at code 32 (`cal` low) is integrated from 2.5 kHz to 250 MHz, with the bias block's noise included.

## Static transfer

With nominal devices (`make blocks`, schematic):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|--------|----|---------|--------|---------|--------|
| Output level `in_sig` (V) | 0.709 | 0.691 | 0.661 | 0.732 | 0.715 |
| Unit current (uA) | 0.967 | 0.912 | 0.932 | 1.002 | 0.996 |
| Differential step (uA) | 1.934 | 1.824 | 1.864 | 2.003 | 1.992 |
| Largest DNL (steps) | -0.006 | -0.009 | -0.009 | -0.007 | -0.007 |
| Largest INL (steps) | -0.005 | +0.007 | +0.007 | -0.005 | -0.004 |
| Differential at code 32, cal low / high (uA) | -0.008 / -0.976 | -0.007 / -0.920 | -0.007 / -0.941 | -0.009 / -1.012 | -0.008 / -1.005 |
| Half step (uA) | 0.968 | 0.914 | 0.934 | 1.003 | 0.997 |
| Highest sum node (V) | 0.977 | 1.058 | 0.984 | 0.962 | 0.942 |
| Supply current at code 32 (uA) | 62.9 | 59.3 | 60.6 | 65.1 | 65.7 |

The transfer is monotonic at every corner. The residual -8 nA at code 32 comes from the always-on unit, whose drain sits at the output rather than at a sum node.

## Mismatch

Twenty fixed-seed samples (seeds 1 to 20) at tt and at ss_cold (`make blocks`, schematic):

| Figure | tt | ss_cold |
|--------|----|---------|
| Unit current, mean and sigma (uA) | 0.970, 0.039 | 0.915, 0.042 |
| Unit current, range (uA) | 0.903 to 1.056 | 0.843 to 1.008 |
| Differential at code 32, sigma (uA) | 0.19 | 0.20 |
| Differential at code 32, range (uA) | -0.28 to +0.39 | -0.30 to +0.42 |
| Largest DNL, range over samples (steps) | -0.29 to +0.42 | -0.32 to +0.48 |
| Largest INL, range over samples (steps) | -0.18 to +0.24 | -0.19 to +0.27 |
| Smallest and largest single step (uA) | 1.34 and 2.65 | 1.21 and 2.59 |
| Half step, range (uA) | 0.90 to 1.03 | 0.84 to 0.98 |

All 40 samples are monotonic. The spread of the unit current between samples moves every unit together, so it scales the step but does not enter DNL or INL, which each sample takes against its own step.

## Noise

At code 32 the noise current of `iout_sig` is 46 nA rms at tt and 44 nA at ss_cold (2.5 kHz to 250 MHz). That of `iout_sig - iout_rep` is lower, 37 nA at tt and 33 nA at ss_cold, because the noise of `vbp` moves both outputs together and cancels in the difference. Over the corners the differential figure lies between 33 and 42 nA (ff_hot), and over the 20 mismatch samples it stays within 1 nA of the nominal figure.

These noise figures were run again after the sweep was corrected (design failure note "Noise integrated to 224 MHz, not 250 MHz"), with the DAC part of `make blocks` alone: `signoff sim benches/blocks/blocks.toml dac` at the five corners, and with `--corner tt,ss_cold --samples 20` (schematic). The static figures above did not change.

## Offset after trim and the stretch row

The specification's stretch row asks for at most 5 mV of output offset after trim, worst of 20 mismatch samples at tt and ss_cold. The sign-off run (`signoff run signoff/runeye.toml`, extracted core with the other blocks schematic) gives 4.9 mV at tt and 6.2 mV at ss_cold, so the row is missed at ss_cold. The first cut, all schematic, gave 5.5 and 7.2 mV. No design change is made here. This section sets out what the residual is made of at ss_cold and what would bring it to 5 mV.

The search rounds: one code step moves the differential input current by 2 Iu, and the half-step unit makes the search stop within Iu of the balance. Before the comparator's offset is added, the residual can therefore reach Iu times the transimpedance. With the design's 1 uA unit and 74.2 dBOhm at ss_cold (5.1 kohm, `ac` bench of the sign-off run) that is 5.1 mV. With the 0.912 uA that the bias block gives at ss_cold it is 4.7 mV, and 4.3 to 5.2 mV over the 20 samples. Where a step is wider than the average (DNL of up to +0.48 at ss_cold), the bound grows in proportion, to about 6.6 mV around the widest step of 2.59 uA.

The comparator reads the front end's outputs, so its offset adds in full. Its sigma is 1.52 mV at ss_cold (comparator note), and the worst of 20 normal samples lies about 2.2 sigma out, about 3.3 mV. Rounding and comparator together give about 8 mV at worst, consistent with the 6.2 mV of the sign-off run and the 7.2 mV of the first cut, whose samples happened to come closer to that bound. Noise is not in that figure, because ngspice devices are silent in transient. As an estimate from `.noise`, the 121 nA rms input noise at tt (sign-off run) times the transimpedance is about 0.45 mV rms at the comparator input.

Reaching 5 mV at ss_cold needs the rounding bound plus the comparator's worst below 5 mV. With the present comparator (3.3 mV) the rounding must stay under about 1.7 mV, which is a unit near 0.3 uA, or 0.25 uA to allow for DNL. The options, with their costs at ss_cold:

| Change | Rounding bound | Comparator, worst of 20 | Total | Trim range (differential) | Cycles | Gate area of the unit sources | DAC noise at code 32 |
|--------|------|------|------|------|------|------|------|
| Present: 6 bits, 1 uA units | 4.7 mV | 3.3 mV | 8.0 mV | -58 to +57 uA | 25 | 65 x 4 um2 = 260 um2 | 31 nA |
| 7 bits, 0.5 uA units (w=1 l=8), same range | 2.3 mV | 3.3 mV | 5.6 mV | same | 27 | 129 x 8 um2 = 1030 um2 | about the same |
| 6 bits, 0.25 uA units (w=1 l=16), a quarter of the range | 1.2 mV | 3.3 mV | 4.5 mV | about +-15 uA | 25 | 65 x 16 um2 = 1040 um2 | about half |
| 6-bit DAC as now plus a 3-bit fine DAC of 0.25 uA units | 1.2 mV | 3.3 mV | 4.5 mV | same | 31 | 260 + 8 x 16 um2 = 390 um2 | slightly higher |
| Present DAC, comparator offset halved | 4.7 mV | 1.7 mV | 6.4 mV | same | 25 | unchanged | unchanged |
| 7 bits, 0.5 uA units, comparator offset halved | 2.3 mV | 1.7 mV | 4.0 mV | same | 27 | 1030 um2 | about the same |

Notes on the table:

- The finer units keep today's overdrive by a longer channel, which also keeps DNL in steps near today's. The noise of the units at a given overdrive follows their total current, so 7 bits of 0.5 uA leave it unchanged and a quarter of the range halves it.
- A quarter of the range still covers the untrimmed offset of the sign-off run (25.7 mV at ss_cold, about 5 uA at the input) almost three times, but it would no longer trim a photodiode leakage or a systematic input current of more than about 15 uA. The calibration over the trim range in the crossings note uses +-25 and +-50 uA.
- The fine DAC needs a full scale of at least one coarse step with mismatch (2.6 uA at ss_cold). Seven units of 0.25 uA give 3.5 uA differential, and an eighth becomes the half-step unit in place of today's 1 uA one.
- The input pair accounts for about 1.2 mV of the comparator's 1.52 mV. Halving the offset needs at least four times the pair's area (160 um2 a side, four times the load on the followers) with larger loads, or an offset-storage phase, which adds cycles and charge injection.
- Every option that adds bits changes the FSM, its d_cosim wrapper, the `dac` and `runeye` ports and the FSM's tests. All stay well within the 64 cycles of the specification.

A lower-offset comparator alone does not reach 5 mV, because the rounding of the present step already takes 4.7 mV. The two cheapest paths are the fine DAC (about 50 % more unit area and 6 more cycles) and a quarter of the range (four times the unit area, half the noise, and a range of +-15 uA).

## Not run

The block testbenches used while the DAC was designed are not in the repository, and the figures they gave are not repeated here. The following were not rerun with the committed testbench:

- Settling and glitch charge after a code change, and the output capacitance of each port.
- The saturation margin of each unit, and the sum node voltages' dependence on the output level.
- Transients with mismatch, and mismatch at ss_hot, ff_cold and ff_hot.
- Supply and substrate coupling, and the start-up of `vbp`.
- Layout and extracted parasitics. The wire loads are estimates.
