# Trim DAC

The trim DAC is a 6-bit binary current-steering DAC. It sources current from vdd into the two RGC inputs. The code sets how much of a fixed 64 uA goes to the signal side and how much to the replica side. The block contains 65 identical PMOS unit sources (sky130_fd_pr__pfet_01v8 w=1 l=4) that share the gate bias `vbp` and carry 1 uA each:

- 63 units form the bits. Bit k has 2^k units, written as separate instances so that every unit draws its own mismatch. The units of one bit join at a sum node, and a PMOS switch pair steers that node to `iout_sig` when the bit is 1 and to `iout_rep` when it is 0.
- One unit is always on and goes straight to `iout_rep`.
- One half-step unit goes to `iout_rep` while `cal` is high and is dumped to vss while `cal` is low. It is on only during calibration and rounds the SAR search.

With Iu the unit current and c the code on d5..d0, the outputs are:

| cal | iout_sig | iout_rep | iout_sig - iout_rep |
|-----|----------|----------|---------------------|
| 0 | c Iu | (64 - c) Iu | (2c - 64) Iu |
| 1 | c Iu | (65 - c) Iu | (2c - 65) Iu |

At code 32 with cal low each side receives 32 uA. One code step moves the differential current by 2 uA, and `cal` moves it by 1 uA.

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

`vbp` must come from 8 instances of the same unit device (pfet_01v8 w=1 l=4), diode-connected with source and body at vdd, carrying 8 uA. The units then mirror 1 uA each. Their source-drain voltage is lower than that of the diode (0.57 to 0.78 V against 1.39 V at ss_cold with the outputs at 0.75 V), so the unit current is 0.05 to 0.6 % below the reference (table below). The DAC loads `vbp` with 1.45 pF (tt, 65 gates plus the 30 fF wire estimate). The bias block must allow for this in its start-up time. The DAC draws 64.8 uA from vdd at tt with cal low.

## Sizes

- Units, w=1 l=4. At 1 uA the model gives Vdsat = 0.31 V at tt and 0.28 V at ss_cold, and 2I/gm is 0.36 V. The large overdrive keeps the noise current of the units low, and the long channel gives good matching and output resistance. The unit was kept, as it meets the headroom requirement (below).
- Steering switches, pfet_01v8_lvt l=0.35 (the shortest LVT length), w = 0.42, 0.42, 0.42, 0.5, 1 and 2 for bits 0 to 5, and w=0.42 for the half-step pair. Their bodies are at vdd. A standard-Vt switch with its gate at 0 V needs its source near 1.2 V at ss_cold to pass 32 uA, while the units lose 1 % of their current once their drain rises above 1.23 V. With LVT switches the highest sum node is 1.09 V at ss_cold with the outputs at 0.75 V. The switches also shield the units in part from the output voltage. A 0.15 V change of the outputs moves the sum nodes by 0.06 to 0.1 V at tt.
- Drivers, two minimum inverters per bit (nfet w=0.42, pfet w=0.84, l=0.15). The first inverter drives the signal switch gate (low when the bit is 1), the second drives the replica switch gate. Every gate load is under 10 fF. The two gates are skewed by one inverter delay. On a rising bit the signal switch turns on before the replica switch turns off. On a falling bit both are briefly off and the sum node rises a little, which is included in the settling results.
- Estimated wire loads: 10 fF on each output, 30 fF on vbp and 1 to 14 fF on the sum nodes.

## Simulated performance

All figures are schematic simulations in ngspice 45 with the kit models, nominal devices unless stated. They come from block-level testbenches run while the block was designed. Those decks are not kept in the repository, so these figures cannot be rerun from it; the front end's benches under `signoff` exercise the block in place. The benches use an ideal 8 uA sink into the 8-unit diode for `vbp`. The outputs are held at 0.6 V or 0.75 V. For the transients each output is terminated like an RGC input, a 100 ohm resistor to the held voltage with 0.5 pF at the port. The d inputs are ideal sources with 150 ps edges.

### Static transfer

All 64 codes were run with cal low and high. DNL is taken on the differential current against its average step. The saturation margin is the smallest Vsd - Vdsat over all units.

| Corner | Outputs (V) | Iu / Iref | iout_sig at 63 (uA) | iout_rep at 0 (uA) | Diff at 32, cal 0 / 1 (uA) | Diff step (uA) | Max DNL (LSB) | Half step (uA) | Sat. margin (V) |
|--------|------|-------|-------|-------|-----------------|-------|-------|-------|-------|
| tt | 0.6 | 0.9972 | 62.82 | 63.82 | -0.009 / -1.008 | 1.994 | 0.007 | 0.999 | 0.55 |
| tt | 0.75 | 0.9968 | 62.79 | 63.79 | -0.008 / -1.006 | 1.994 | 0.006 | 0.998 | 0.49 |
| ss_cold | 0.6 | 0.9942 | 62.63 | 63.63 | -0.008 / -1.004 | 1.988 | 0.009 | 0.996 | 0.31 |
| ss_cold | 0.75 | 0.9938 | 62.61 | 63.61 | -0.007 / -1.003 | 1.988 | 0.010 | 0.996 | 0.29 |
| ss_hot | 0.75 | 0.9957 | 62.73 | 63.73 | -0.009 / -1.006 | 1.991 | 0.011 | 0.998 | 0.25 |
| ff_cold | 0.75 | 0.9975 | 62.84 | 63.84 | -0.008 / -1.007 | 1.995 | 0.007 | 0.999 | 0.72 |
| ff_hot | 0.6 | 0.9995 | 62.97 | 63.97 | -0.009 / -1.010 | 1.999 | 0.008 | 1.001 | 0.74 |
| ff_hot | 0.75 | 0.9990 | 62.93 | 63.93 | -0.008 / -1.008 | 1.998 | 0.007 | 1.000 | 0.65 |

Every unit stays saturated at every corner run, and the transfer is monotonic. The residual -8 nA at code 32 comes from the always-on unit, whose drain sits at the output voltage rather than at a sum node.

### Mismatch

We ran 20 mismatch seeds at tt and at ss_cold (static transfer, outputs at 0.6 V).

| Corner | Diff at 32, sd (uA) | Diff at 32, worst (uA) | Max DNL, worst (LSB) | Max INL, worst (LSB) | Smallest / largest step (uA) | Half step range (uA) |
|--------|------|------|------|------|-------------|-------------|
| tt | 0.107 | 0.200 | 0.23 | 0.14 | 1.59 / 2.46 | 0.94 to 1.04 |
| ss_cold | 0.115 | 0.216 | 0.25 | 0.16 | 1.56 / 2.50 | 0.93 to 1.04 |

All 40 samples are monotonic.

### Settling after 31 to 32 and back

The time is measured from the start of the input edge until the output current stays within 0.25 uA of its final value. The glitch charge is the integral of the deviation from the final value, including the step itself.

| Corner | Outputs (V) | iout_sig 31 to 32 / 32 to 31 (ns) | iout_rep 31 to 32 / 32 to 31 (ns) | Peak deviation (uA) | Glitch charge (fC) | vbp excursion (mV) |
|--------|------|-------------|-------------|-------|------|------|
| tt | 0.6 | 0.64 / 0.57 | 1.02 / 1.05 | -21 | 1.7 | +0.20 |
| ss_cold | 0.6 | 0.40 / 0.44 | 1.10 / 1.14 | -24 | 1.7 | +0.32 |
| ss_cold | 0.75 | 0.41 / 0.43 | 1.11 / 1.15 | -24 | 1.7 | +0.37 |
| ff_hot | 0.6 | 0.69 / 0.63 | 0.91 / 0.98 | -20 | 1.3 | +0.21 |

The peaks are switch gate feedthrough and last a few tens of picoseconds. From 5 ns after the edge the error is below 1 nA on both outputs. With ideal voltage sources on the outputs instead of the RGC termination the settling times are within 0.2 ns of these, and the peak currents in the sources reach 73 uA (ff_hot). The same step with cal high gave the same settling at tt.

### Output capacitance

Capacitance added to each output, from the port admittance at 100 MHz, including the 10 fF wire estimate. The side whose switches conduct also sees part of the sum node capacitance, so the value depends on the code.

| Corner | iout_sig, code 0 / 63 (fF) | iout_rep, code 0 / 63 (fF) |
|--------|------|------|
| tt | 12 / 36 | 37 / 14 |
| ss_cold | 12 / 23 | 24 / 13 |
| ff_hot | 12 / 56 | 57 / 15 |

### Noise

At code 32 (tt) the noise current of iout_sig integrated from 1 kHz to 250 MHz is 26 nA rms, and that of iout_sig - iout_rep is 35 nA rms. The density of iout_sig is 3.7 pA/sqrt(Hz) at 1 MHz and 1.7 pA/sqrt(Hz) at 100 MHz. At ss_cold the two integrated figures are 24 and 32 nA rms. The bench reference sink is noiseless, so the noise of the bias block current is not included, but that of the 8-unit diode is.

## Not run

- Layout and extracted parasitics. The wire loads are estimates.
- The real bias block, the real RGC inputs and kit buffers on the d inputs. Skew between the bits from the buffers was not modelled.
- Transients at ss_hot and ff_cold, mismatch at the other corners, and mismatch in the transient benches.
- Supply and substrate coupling, and start-up of `vbp`.
