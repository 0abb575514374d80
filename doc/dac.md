# Trim DAC

The trim DAC is a current-steering DAC with a 6-bit coarse part and a 3-bit fine part. It sources current from vdd into the two RGC inputs, and each code bit steers its units either to the signal side (`iout_sig`) or to the replica side (`iout_rep`). Every unit shares the gate bias `vbp`.

- Coarse part. 63 units of about 1 uA (sky130_fd_pr__pfet_01v8 w=1 l=4) form bits d0 to d5, with 2^k units in bit k, and one more always-on unit goes straight to `iout_rep`.
- Fine part. 7 units of a quarter of the coarse unit form bits f0 to f2 (1, 2 and 4 units), and one more always-on fine unit goes straight to `iout_sig`.
- Rounding units. One coarse unit goes to `iout_rep` while `round_coarse` is high, and one fine unit while `round_fine` is high. Each is dumped to vss while its control is low.
- Test units. Five fine units (1.25 uA) go to `iout_sig` while `test` is high and are dumped to vss while it is low.

Every unit is a separate instance, so that each draws its own mismatch. With Iu the coarse unit current, c the coarse code and f the fine code, the differential current is

    I(iout_sig) - I(iout_rep) = (2c - 64) Iu + (2f - 6) Iu/4 - Iu round_coarse - (Iu/4) round_fine + (5/4) Iu test

The zero trim is coarse 32 with fine 3. One coarse step moves the differential current by 2 Iu and one fine step by Iu/2. About the zero trim the fine code spans -1.5 Iu (fine 0) to +2 Iu (fine 7).

The calibration FSM searches the coarse code with `round_coarse` high, so that the search rounds rather than truncates, and then searches the fine code with `round_fine` high in its place. Both rounding units are off after `done`. `test` is for the loss-of-signal trim and is held low for now.

## Ports

| Port | Direction | Description |
|------|-----------|-------------|
| d0..d5 | in | Coarse code, d5 is the MSB. Driven by kit buffers, 0 to vdd |
| f0..f2 | in | Fine code, f2 is the MSB |
| round_coarse | in | High steers the coarse rounding unit to iout_rep, low dumps it |
| round_fine | in | High steers the fine rounding unit to iout_rep, low dumps it |
| test | in | High steers the five test units to iout_sig, low dumps them |
| iout_sig | out | Current into the signal RGC input |
| iout_rep | out | Current into the replica RGC input |
| vbp | in | Unit gate bias from the bias block |
| vdd, vss | supply | 1.8 V supply and ground |

The subcircuit line is `.subckt dac d0 d1 d2 d3 d4 d5 f0 f1 f2 round_coarse round_fine test iout_sig iout_rep vbp vdd vss`.

## Bias

`vbp` comes from 16 instances of the coarse unit device in the bias block, diode-connected with source and body at vdd and fed 16 uA from `vbn`. With the bias block's own mirrors the coarse unit comes out 3 % low at tt and 9 % low at ss_cold (table below), which scales every step, the rounding and test currents and the range by the same factor. The fine units sit on the same `vbp`, so the fine to coarse ratio does not depend on the bias.

## Sizes

| Devices | Size | Reason |
|---------|------|--------|
| Coarse units | pfet_01v8 w=1 l=4 | About 0.3 V overdrive for a low noise current, long for matching and output resistance |
| Fine units | four pfet_01v8 w=1.12 l=4 in series | A quarter of the coarse unit at every corner. The segments have the coarse unit's length, so the ratio follows temperature, and w=1.12 makes up for the body effect of the lower segments |
| Coarse switches | pfet_01v8_lvt l=0.35, w = 0.42, 0.42, 0.42, 0.5, 1 and 2 for bits 0 to 5 | LVT because a standard pfet would need its source near 1.2 V at ss_cold to pass 32 uA. Widths grow with the bit current |
| Fine, rounding and test switches | pfet_01v8_lvt w=0.42 l=0.35 | At most 1.25 uA each, the minimum LVT size |
| Dump switches | pfet_01v8_lvt w=0.42 l=0.35, drain at vss | The sum node sits one LVT threshold above vss, below its steered level, so the unit stays saturated |
| Drivers | two minimum inverters per bit (nfet w=0.42, pfet w=0.84, l=0.15) | The first drives the signal (or replica, for the rounding units) switch, the second the other switch |

The fine unit is a stack because a single w=1 l=16 device, the first cut, fell well under a quarter of the coarse unit at the cold corners (design failure note "Single long fine unit fell short of a quarter"). In the stack the bottom segment, whose drain is the unit's output, carries the unit's name. The switch bodies are at vdd. On a rising bit the signal switch turns on before the replica switch turns off, and on a falling bit both are briefly off.

The schematic holds no wire loads. The extraction of the drawn DAC supplies them (see Layout).

## Testbench

`benches/blocks/dac.sp` is run by `signoff sim benches/blocks/blocks.toml dac --corner C [--samples N]`. `make blocks` runs it at the five corners with nominal devices and with 20 fixed-seed mismatch samples at tt and at ss_cold. Every figure below comes from that target, on the schematic.

- `vbp` comes from the `bias` block with its 20 uA reference.
- The outputs drive the real `rgc_core` inputs, with the photodiode model on `in_sig` and the gain stage on the RGC outputs, through zero-volt sources that read the currents. The outputs therefore sit at the corner's RGC input level (`in_sig_v`, 0.66 to 0.73 V).
- Every control comes through a `sky130_fd_sc_hd__buf_2` cell.
- The coarse transfer is 64 operating points with fine 3 and the rounding and test units off. The step is the endpoint slope of the differential current, DNL and INL are taken against it in steps, and the unit is the change of `iout_sig` over the codes divided by 63.
- The fine transfer is fine codes 0 to 7 at coarse 32, taken the same way. `fine_ratio` is the fine unit over the coarse unit, and the span is the differential current at fine 0 and fine 7 less that at fine 3.
- At the zero trim each of `round_coarse`, `round_fine` and `test` is raised alone. Each current is the change of the output it steers to, and `control_leak_na` is the largest change of the other output.
- One unit of each group (and the bottom segment of each fine unit) has its source-drain and saturation voltages read with every control low and with every control high. `unit_margin_v` is the least difference.
- The noise of `iout_sig` and of `iout_sig - iout_rep` at the zero trim is integrated from 2.5 kHz to 250 MHz, with the bias block's noise included.
- The fine span is checked against the residual of the coarse search (below).

## Coarse transfer

With nominal devices (`make blocks`, schematic):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|--------|----|---------|--------|---------|--------|
| Output level `in_sig` (V) | 0.709 | 0.691 | 0.661 | 0.732 | 0.716 |
| Coarse unit (uA) | 0.967 | 0.912 | 0.932 | 1.002 | 0.996 |
| Coarse step (uA) | 1.934 | 1.824 | 1.864 | 2.003 | 1.992 |
| Largest DNL (steps) | -0.006 | -0.009 | -0.009 | -0.007 | -0.007 |
| Largest INL (steps) | +0.005 | +0.007 | +0.007 | -0.005 | -0.004 |
| Differential at the zero trim (uA) | -0.008 | -0.006 | -0.007 | -0.009 | -0.008 |
| Coarse rounding unit (uA) | 0.968 | 0.914 | 0.934 | 1.003 | 0.997 |

The transfer is monotonic at every corner. The residual few nA at the zero trim come from the always-on units, whose drains sit at the outputs rather than at sum nodes.

## Fine transfer, rounding and test units

With nominal devices (`make blocks`, schematic):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|--------|----|---------|--------|---------|--------|
| Fine unit (uA) | 0.243 | 0.228 | 0.237 | 0.248 | 0.251 |
| Fine unit over coarse unit | 0.2510 | 0.2502 | 0.2544 | 0.2480 | 0.2518 |
| Fine step (uA) | 0.485 | 0.456 | 0.474 | 0.497 | 0.502 |
| Largest fine DNL (fine steps) | -0.0003 | -0.0006 | -0.0005 | -0.0003 | -0.0002 |
| Fine span about the zero trim (uA) | -1.456 to +1.942 | -1.369 to +1.825 | -1.423 to +1.897 | -1.491 to +1.987 | -1.505 to +2.006 |
| Fine rounding unit (uA) | 0.243 | 0.228 | 0.237 | 0.248 | 0.251 |
| Test current (uA) | 1.213 | 1.141 | 1.185 | 1.242 | 1.254 |

The fine transfer is monotonic at every corner, and no control moves the other output (`control_leak_na` is 0 within the 0.1 nA resolution of the printed output currents).

## Headroom and supply current

With nominal devices (`make blocks`, schematic):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|--------|----|---------|--------|---------|--------|
| Highest sum node (V) | 0.977 | 1.058 | 0.985 | 0.962 | 0.942 |
| Least unit saturation margin (V) | 0.520 | 0.325 | 0.316 | 0.723 | 0.666 |
| Supply current at the zero trim (uA) | 66.3 | 62.5 | 64.0 | 68.6 | 69.9 |

The highest sum node is that of bit 3 (ss corners), bit 4 (tt) or bit 5 (ff corners). Over the 20 samples at ss_cold the least saturation margin is 0.279 V and the highest sum node 1.103 V. The supply current counts every unit, including the dumped rounding and test units.

## Mismatch

Twenty fixed-seed samples (seeds 1 to 20) at tt and at ss_cold (`make blocks`, schematic, summary of the `dac` samples):

| Figure | tt | ss_cold |
|--------|----|---------|
| Coarse unit, mean and sigma (uA) | 0.966, 0.032 | 0.911, 0.035 |
| Differential at the zero trim, sigma and range (uA) | 0.14, -0.21 to +0.22 | 0.15, -0.22 to +0.24 |
| Largest coarse DNL, range over samples (steps) | -0.23 to +0.26 | -0.25 to +0.30 |
| Largest coarse INL, range over samples (steps) | -0.18 to +0.18 | -0.17 to +0.20 |
| Smallest and largest coarse step (uA) | 1.48 and 2.42 | 1.35 and 2.34 |
| Coarse rounding unit, range (uA) | 0.91 to 1.03 | 0.85 to 0.98 |
| Fine unit over coarse unit, range | 0.2487 to 0.2528 | 0.2474 to 0.2523 |
| Fine unit, range (uA) | 0.230 to 0.264 | 0.214 to 0.251 |
| Largest fine DNL, range over samples (fine steps) | -0.048 to +0.044 | -0.055 to +0.050 |
| Fine rounding unit, range (uA) | 0.230 to 0.266 | 0.214 to 0.254 |
| Test current, range (uA) | 1.15 to 1.31 | 1.07 to 1.25 |
| Least unit saturation margin (V) | 0.490 | 0.279 |

All 40 samples are monotonic in both parts. The spread of the coarse unit between samples comes mostly from the bias block's diode and moves every unit together, so it scales the steps but does not enter DNL or INL, which each sample takes against its own step. The fine unit stays within 1.1 % of a quarter of the coarse unit at ss_cold and within 1.2 % at tt in every sample. The largest coarse INL is the larger of its two signed extremes, which a major-carry error makes nearly equal, so its sign in the table means little.

These samples are a different draw from those of the earlier `make blocks` run (schematic with wire estimates, 8 uA DAC reference). The DAC's own devices did not change, but the bias block's new devices (sixteen diode units in place of eight, and the start-up pull-down) change what every seed draws. That run gave a coarse unit sigma of 0.039 uA at tt and 0.042 uA at ss_cold, and widest coarse steps of 2.66 and 2.59 uA. The lower sigma is expected from twice as many diode units in the bias block. The narrower DNL range is the draw alone.

## Fine span against the coarse residual

The coarse search with its rounding unit on stops with a residual r between the rounding unit's current less the widest coarse step and the rounding unit's current. The fine trim cancels r by adding -r, so its span must reach the widest step less the rounding current upwards and the rounding current downwards. `post_dac.py` prints, for each sample, the residual range and the two margins (`fine_margin_neg_ua` upwards, against the most negative residual, and `fine_margin_pos_ua` downwards), positive where the span reaches.

The fine search rounds too, and leaves its own residual between the fine rounding current less a fine step and the fine rounding current. A fine search that ends at fine 7 or fine 0 still meets that bound a little beyond the span's end, by about one fine unit. `fine_reach_neg_ua` and `fine_reach_pos_ua` add that to the margins.

Over the 20 samples (`make blocks`, schematic, summary of the `dac` samples):

| Figure | tt | ss_cold |
|--------|----|---------|
| Residual range of the coarse search (uA) | -1.406 to +1.029 | -1.381 to +0.980 |
| Fine span, lowest upper end (uA) | +1.840 | +1.715 |
| Fine span, highest lower end (uA) | -1.374 | -1.279 |
| Least margin upwards (uA) | 0.467 | 0.369 |
| Least margin downwards (uA) | 0.448 | 0.412 |
| Least reach upwards, with the fine rounding (uA) | 0.699 | 0.586 |
| Least reach downwards, with the fine rounding (uA) | 0.682 | 0.631 |

The span covers the residual in every sample at both corners. The tight side is upwards at ss_cold, in sample 11, whose widest coarse step is 2.28 uA (coarse DNL +0.30). There the span's end lies 0.369 uA past the residual and the fine search's rounding adds another 0.22 uA. At tt the two sides are within 0.02 uA of each other.

The margin is wider than in the earlier `make blocks` run because of the new draw, not because the DAC changed. That run had a sample at ss_cold whose widest step was 2.59 uA (coarse DNL +0.48), where the span's end lay only 0.059 uA past the residual and the fine search's rounding added another 0.23 uA. A step that wide can still occur, and it would leave about as little margin.

## Noise

At the zero trim the noise current of `iout_sig` is 42.5 nA rms at tt and 40.1 nA at ss_cold (2.5 kHz to 250 MHz). That of `iout_sig - iout_rep` is lower, 38.7 nA at tt and 34.7 nA at ss_cold, because the noise of `vbp` moves both outputs together and cancels in the difference. The `iout_sig` figure fell by about 2 nA when the bias block's DAC reference was doubled, which lowers the noise on `vbp`, and the differential figure moved by no more than 0.1 nA. Over the corners the differential figure lies between 34.7 nA (ss_cold) and 43.5 nA (ff_hot), and over the 20 samples at each corner it stays within 1 nA of the nominal figure. The figures are those of the whole DAC, with the fine, rounding and test units in place.

## Residual after trim and the stretch row

The specification's stretch row asks for at most 5 mV of output offset after trim, worst of 20 mismatch samples at tt and at ss_cold. With the fine trim the residual before noise has two parts.

- The fine rounding bound. The fine search stops with a residual between the fine rounding unit's current less a fine step and the fine rounding unit's current, so within about one fine unit either way, and the residual at the output is that times the transimpedance. With the DC transimpedance of the `transfer` bench (run D of the datasheet, all five front-end blocks extracted, 3.715 kohm at tt and 5.142 kohm at ss_cold), one coarse unit is 3.6 mV at tt and 4.7 mV at ss_cold with nominal devices, and 4.4 to 5.1 mV over the samples at ss_cold. One fine unit is a quarter of that, 0.90 mV at tt and 1.17 mV at ss_cold with nominal devices. Over the 20 samples the fine rounding unit reaches 0.266 uA at tt and 0.254 uA at ss_cold, which puts the bound at 0.99 mV and 1.31 mV. The fine DNL of at most 0.055 fine steps moves it by less than that spread.
- The comparator's offset, which adds in full because the comparator reads the front end's outputs. Its worst of 40 samples is +1.62 mV at tt and +1.45 mV at ss_cold (comparator note).

| Part | tt | ss_cold |
|------|----|---------|
| Fine rounding bound, worst of 20 samples | 0.99 mV | 1.31 mV |
| Comparator offset, worst of 40 samples | 1.62 mV | 1.45 mV |
| Sum | 2.61 mV | 2.76 mV |
| Stretch row | 5 mV | 5 mV |

The two parts come from separate block testbenches, so the sum is a bound built from each part's worst sample, not a figure of the whole circuit. Noise is not in it, because ngspice devices are silent in transient. The whole-circuit figure comes from `signoff run signoff/runeye.toml` (all five front-end blocks extracted, receiver schematic, in the clean-clone CI run recorded in the README), with the FSM searching both codes: the worst of 20 samples is 2.75 mV at tt and 1.85 mV at ss_cold, so the stretch row is met at both corners. The worst sample at tt (sample 5) starts from an untrimmed 11.06 mV and ends on coarse 33 and fine 4, 1.6 fine steps of 1.71 mV from zero. That is more than the 2.61 mV sum in the table, which is no contradiction: the sum takes the comparator's worst of its own 40 testbench draws, and the comparator in this sample is another draw. Taking off the rounding bound leaves about 1.8 mV for the comparator, 2.4 times its sigma of 0.72 mV. The earlier run with the core alone extracted had drawn other samples and gave 1.90 mV at tt.

## Layout

`layout/dac.tcl` draws the DAC in Magic from the kit's device generators, and `make layout-dac` writes `build/layout/dac.gds`. The picture below was rendered from it by `layout/render_png.py`, as `make layout-png` does, and scaled down. The GDS is not kept in the repository.

The unit array takes the left of the block. A channel of sum node spines runs down its right side, and the switches with their drivers stand in a column beyond it. A p-tap ring on vss surrounds everything.

![dac layout](img/dac_layout.png)

### Unit array

The array is four slots wide. A slot holds a pair, one generated device of two w = 1 um, l = 4 um units that share their drain strip and have their sources on vdd. A fine unit is one generated device of four w = 1.12 um fingers over two slots, with its three inner strips left open, so that the fingers form the series stack of the schematic. The rows of the upper half, from the top:

| Row | Slots, left to right |
|---|---|
| 1, 2 | bit 5, four pairs each |
| 3 | bit 4, bit 3, bit 4, bit 2 |
| 4 | bit 3, bit 4, split pair (bit 1 and bit 0), bit 4 |
| 5 | two dummy pairs, fine signal unit |
| 6 | test unit, fine bit 2 |
| 7 | fine bit 2, test unit |
| 8 | fine bit 1, fine bit 0 |

- The lower half (rows 9 to 16) is the upper half turned by 180 degrees about the array centre, so every bit has its centroid there. Where the upper half holds a single unit, its image holds another: bit 0 pairs with the coarse rounding unit (the split pair of row 13), the fine signal unit with the fine rounding unit, and fine bit 0 with the fifth test unit. Bit 1 has one unit in each split pair. The replica unit has no twin and takes the right-hand dummy pair of row 12.
- Bit 5 fills the two outer rows so that its sum node needs one track in each half, because `sum5` is one of the nodes whose wiring counts towards the output capacitance. A linear gradient cancels as for every bit. A bowl-shaped one moves bit 5 against the inner bits and would show as DNL at the major carry. The mismatch figures above come from the schematic and do not hold it.
- A dummy row of four pairs lies above row 1 and below row 16, and every row ends in a one-finger dummy on each side. Every dummy has its gate on vdd as well as its strips, so LVS drops it and it puts no load on `vbp`.
- Rows alternate upright and upside down. Each upright row and the row under it face a 0.95 um channel that holds an n-tap, whose metal 1 is the vdd rail of both rows, and each upside-down row shares a `vbp` line with the row under it. Every row therefore has a tap on one side and a `vbp` line on the other. N-tap bars close the well on the left, right, top and bottom.
- `vbp` runs on these metal 1 lines, tied together by four metal 2 straps over the gates at x = -15.9, -6.7, 6.7 and 15.9 um.
- Each drain strip rises on a metal 2 stub to its net's track over the channel. Where the facing row's stub already uses the column, the strip reaches sideways on metal 1 over its own gate first. The stubs are as wide as their vias (0.28 um), inside the strip's contacted diffusion.
- The tracks of a channel spread over its two rows. `sum5`, `fsum0`, `fsum1` and the two outputs run on metal 4 at the edges of their band (over the upper row where a net has the channel to itself), and the other sum nodes on metal 3, packed 0.775 um apart away from them. A fine unit whose node reaches `iout_sig` at mid-code has its drain on the right, next to the spines, and the stack facing it across the channel has its drain at the far end.

### Spines, switches and outputs

- Twelve metal 2 spines at 0.7 um pitch join the tracks of each sum node, in the order `sum5`, `fsum0`, `fsum1`, `sum_test`, `fsum2`, `sum4`, `sum0`, `sum2`, `sum3`, `sum1`, `sum_rc`, `sum_rf` from the array outwards.
- The switch column has one channel a bit, from the top: `test`, `d5`, `d0`, `d4`, `f0`, `f1`, `f2`, `d2`, `d3`, `d1`, `round_coarse`, `round_fine`. A channel holds the switch pair as one low-threshold device whose middle strip is the sum node, and the two inverters as one pfet pair and one nfet pair. The first inverter's output runs above the devices and the second's below. The input comes in on metal 2 from the right edge.
- Each sum node leaves its switch on metal 4 and turns onto its spine. The switches are placed at the height of one of their net's tracks where the pitch of the column allows, so that most stubs meet a track end without a turn.
- `iout_sig` and `iout_rep` run on metal 2 spines over the left and right strips of the switch column. The test switch dumps to vss on the right at the top of the column, and the two rounding switches on the left at the bottom, so no vss line crosses an output spine.
- Each output spine has one metal 4 track from its always-on unit, the fine signal unit in row 5 and the replica unit in row 12. Both units sit at the right end of their rows. The two tracks have one length, and so have the two spines, whose `iout_sig` one runs on past the test switch. The replica output serves the two rounding switches where the signal output serves the test switch.
- The driver pfets share the n-well, the nfets stand outside it, and metal 3 straps carry vdd and vss to them from the tap bars.
- Every port is labelled on metal in the top cell, numbered in the schematic's port order, and so are the twelve sum nodes on their spines.

### Sign-off figures

The `dac` bench (`benches/dac_cap.sp`, with `benches/post_dac_cap.py`) sets mid-code through `benches/include/midcode.sp` and takes `vbp` from the bias block fed 20 uA. Both outputs are held by voltage sources at the level of `in_sig` at that corner. The deck finds it from the operating point of a second DAC driving a copy of the core on its own bias block, and moves both sources there before an AC sweep from 90 to 110 MHz with 1 V on the `iout_sig` source only. The deck writes C = -Im(I)/(2 pi f) over the sweep, where I is the current of the `iout_sig` source, and the post script reads it at 100 MHz and voids the run if it is not positive.

| Corner | `in_sig` level (V) | Schematic (fF) | Extracted (fF) | Added by the drawing (fF) |
|---|---|---|---|---|
| tt | 0.709 | 17.74 | 36.64 | 18.90 |
| ss_cold | 0.691 | 9.96 | 21.57 | 11.61 |
| ss_hot | 0.661 | 19.65 | 37.18 | 17.53 |
| ff_cold | 0.732 | 17.13 | 37.73 | 20.60 |
| ff_hot | 0.716 | 23.09 | 46.61 | 23.52 |

The extracted column comes from `signoff run signoff/dac.toml`, and the schematic one from `signoff sim signoff/dac.toml dac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`. The row asks for at most 50 fF at every corner. The 20 to 35 fF given in the architecture note (Runeye front end: architecture, section "The rest of the front end drawn") held the schematic's old wire estimates, and the schematic now has none. The figure moves with the corner mostly through `sum5`: the bit 5 switch sits nearest to saturation at ss_cold and hides most of the node there, and passes the most of it at ff_hot.

The same sign-off run ends in SIGNOFF PASS. It gives an area of 2739.8 um2 (`dac.area_um2`, 65.25 by 41.99 um with the implants) and 630.4 fF of extracted wiring capacitance (`dac.wiring_fF`), with no DRC violation in the KLayout deck or Magic's full rules and an LVS match of 193 devices and 17 ports. The planted fault `dac_unit_on_wrong_bit` (one unit of the top left bit 5 pair on `sum4`) is caught by LVS, which finds bit 4 at W = 17 um and bit 5 at W = 31 um. The run takes about 25 s of CPU time. Density rules do not apply to the block, which is not a finished tile. signoff runs no antenna check on a drawn block, so `make antenna` runs Magic's check with the kit's antenna rules in its place (listed in `signoff/pending`), and it finds no violation here.

### Wiring capacitance

Summed from the capacitors of the netlist of the same run (`build/signoff/dac/netlists/dac.spice`):

| Net | Wiring (fF) | To vdd (fF) | To `vbp` (fF) |
|---|---|---|---|
| `iout_sig` | 9.02 | 2.46 | 0.33 |
| `iout_rep` | 11.03 | 2.41 | 0.26 |
| `sum5` | 22.55 | 8.21 | 6.82 |
| `fsum0` | 3.88 | 0.88 | 0.31 |
| `fsum1` | 7.58 | 1.73 | 1.30 |
| `vbp` | 203.74 | 158.77 | |

The two outputs couple 0.78 fF into each other. `iout_rep` carries 2.0 fF more than `iout_sig`, which is 0.4 % of the 0.5 pF that each RGC input sees. `sum5` has the most wiring of the three sum nodes: two tracks of about 38 um across the bit 5 rows, a spine of about 30 um and the stubs of its 16 pairs. `vbp` holds the metal 1 lines, the straps and the poly of 121 unit gates, most of it over the n-well.

## Not run

The following were not run with the committed testbench:

- Settling and glitch charge after a code change, and the output capacitance of every port but `iout_sig` at mid-code.
- Transients with mismatch, and mismatch at ss_hot, ff_cold and ff_hot.
- Supply and substrate coupling. The start-up of `vbp` with every unit gate on it is the bias block's settling row (bias note).
- The block testbench on the extracted DAC. It runs on the schematic, and the drawing enters only through the output capacitance row (see Layout).
