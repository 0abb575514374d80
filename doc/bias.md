# bias

All bias lines come from the bench's 20 uA `ibias`. In the `cal` and `eye` benches `ibias` ramps with the supply and every line follows it. The only start-up aid in the block is a pull-down on `vbp`, described below.

| Line | Made by | Users |
|---|---|---|
| `vbn` | nfet_01v8 8/1 diode at 20 uA (10 uA per 4 um), through 10 k with 0.2 pF | gain stage tail and follower sinks, comparator preamp tail |
| `vbs` | one-tenth copy of the RGC input sink (nfet_01v8 4/1 with twenty RSS segments in series) at 22 uA from a PMOS mirror | RGC input sinks, 217 uA each |
| `vbp` | sixteen DAC unit devices (pfet_01v8 1/4) as a diode at 16 uA | DAC units and LOS detector units, 1 uA each |

The 10 k and 0.2 pF on `vbn` keep the reference's noise and the comparator's switching off the tails. `vbs` and `vbp` carry 0.2 pF MIM capacitors for the same reason. The 10 k (XRFN) is one `res_high_po` segment of w = 0.69 um and l = 20.1 um, the value that the first cut's w = 1 um, l = 29.6 um segment had.

The sink copy's resistor is twenty segments of w = 2.85 um and l = 5.32 um in series, each the segment of which the core's RSS is made (two in series, 1.5 k). It is ten times the core's RSS, as XMSREF is one tenth of MS, and it tracks the core's resistor with the same width and length. The final `vbs` of the settling bench agrees with that of the first cut's ten w = 2 um segments within 0.1 % at every corner (the first cut's run is named in the failure note *vbp settled too slowly after the supply ramp*), so the core's sinks keep their current.

By design the block draws about 78 uA: 20 uA in the reference, 20 uA in the PMOS mirror, 22 uA in the sink copy, 16 uA in the DAC reference and under 0.5 uA in the start-up detector. Its noise share at the input was under 1 nA (0.8 nA at tt and 0.3 nA at ff_hot) in the breakdown of the last `make review` run, which had the extracted core and the bias block's schematic from before the DAC reference was doubled. That run has not been repeated on the present block.

## Start-up of vbp

About 140 unit gates of the DAC and the LOS detector hang on `vbp`, referred to vdd. Through the supply ramp they hold `vbp` near vdd, far above its working level of 0.27 to 0.78 V. With the first cut's 8 uA reference `vbp` then took up to 700 ns to come down, which missed the settling row. Two changes fix it (failure note *vbp settled too slowly after the supply ramp*):

- The DAC reference carries 16 uA in sixteen units (XMN2A, XMN2B and XMPUA to XMPUP). Each unit still carries 1 uA, so the DAC's and the detector's currents are unchanged.
- A detector pulls `vbp` down while it is high. XMKR is one DAC unit on `vbp` and works against XMKS, a 0.42/4 nfet on `vbn` that sinks under half a unit. While `vbp` is high XMKR loses, `kick_det` falls, the inverter (XMKIP, XMKIN) raises `kick` and XMKN pulls `vbp` down. Once `vbp` is near its working level XMKR wins, `kick` returns to vss and XMKN is off.

In operation XMKR can carry its full 1 uA against XMKS's fraction of a unit, so `kick` stays at vss and XMKN is off at every corner. The pull-down releases late enough that `vbp` falls about 0.1 V below its final value (to 0.39 V at tt in the extracted run below) before the diode brings it back.

## Layout

`layout/bias.tcl` draws the block in Magic from the kit's device generators, and `make layout-bias` writes `build/layout/bias.gds`. The picture below was rendered from it by `layout/render_png.py`, as `make layout-png` does, and scaled to half size. The GDS is not kept in the repository.

Every transistor is a generated single finger on its own diffusion, and every resistor segment a generated `res_high_po`. The bands, from the bottom:

| Band | Devices, left to right | Arrangement |
|---|---|---|
| RSS | dummy, twenty RSS segments, dummy (2.85/5.32) | series order alternating about the centre |
| MIM and NMOS | XCPREF, XCSREF, XCNREF; XMSREF, then dummy, XMN2A, XMNREF, XMN1, XMN1, XMNREF, XMN2B, dummy, then XMKN, XMKIN, XMKS | matched group mirrored about its centre |
| PMOS mirror (n-well) | dummy, B A B A ... B ... A B, dummy (A is an XMP0 diode unit on `pmir`, B an XMP1 unit on `vbs`), then XMKR and XMKIP | interleaved, common centroid |
| DAC reference (n-well) | two rows of dummy, eight XMPU units, dummy, the upper row upside down | both rows on one gate bar |
| XRFN | one segment standing at the right edge, from the NMOS band to the top | |

- A p-tap ring on vss surrounds the block, with tap bars below and above the RSS row and above the NMOS row. The n-well holds three n-tap bars on vdd, joined by a metal 1 strap at the well's right edge, because signoff refuses a source that reaches its net through the well alone.
- The RSS chain starts at `sink_ref` just left of the centre and alternates sides (RS0 left, RS1 right, RS2 left and so on). Each link crosses the centre on its own metal 2 track, the top ends over the upper half of the row and the bottom ends over the lower half. RS19's vss end drops to the bar below. `sink_ref` rises to XMSREF on a metal 3 spine at x = 2.3 um.
- In the NMOS band the drains reach metal 2 tracks below the row and the gates tracks above it. Sources drop to the bar. The dummies have all their terminals on vss, and those of the PMOS rows on vdd, so LVS drops them.
- `vbs`, `pmir`, `vbp`, `kick_det`, `kick` and `vbn` run on metal 3 spines right of the n-well, from the NMOS tracks up to the PMOS tracks, the DAC gate bar and the top of XRFN.
- The MIM top plates reach their lines on metal 4. XCPREF's runs up to the DAC gate bar, XCSREF's to the mirror's `vbs` track, and XCNREF's across the NMOS band to the `vbn` spine. The vss bottom plates drop to the bar below, and XCPREF's vdd plate rises to the lowest n-tap bar. Where a capm edge faces the next plate the gap is 1.2 um, because capm keeps 1.34 um from other metal 3 (capm.11).
- `ibias` runs on a metal 2 track from the XMNREF drains to the foot of XRFN.
- Every port is labelled on metal in the top cell: `ibias` on its track, `vbn`, `vbs` and `vbp` on their spines, vdd on the lowest n-tap bar and vss on the ring. The inner nets `pmir`, `kick_det`, `kick` and `sink_ref` are labelled on their spines.

The RSS row sets the width. The space between the spines and XRFN above the NMOS band is left empty.

![bias layout](img/bias_layout.png)

### Sign-off figures

The `bias` bench (`benches/bias_settle.sp`) ramps vdd from 0 to its corner value and `ibias` from 0 to 20 uA, both linearly over 200 ns. The loads are everything that the analog top hangs on `vbn`, `vbs` and `vbp`, as schematics with the top's connections: the core with the photodiode model and `pd_return` at vdd, the gain stage, the DAC at mid-code, the comparator enabled with its clock low, the threshold in fast mode, `la_input`, two `la_stage`, `to_cmos` and the LOS detector, with the top's wire estimates on the three lines (45, 15 and 20 fF). The run lasts 1.2 us. The post script (`benches/post_bias_settle.py`) takes each line's last value as final, refuses a line that still moves by a tenth of the band over the last quarter of the run, and gives the last time that any line is outside 1 % of its final value, less 200 ns.

| Corner | Schematic (ns) | Extracted (ns) | Change |
|---|---|---|---|
| tt | 279.3 | 278.0 | -0.5 % |
| ss_cold | 343.1 | 347.0 | +1.1 % |
| ss_hot | 356.2 | 359.0 | +0.8 % |
| ff_cold | 213.2 | 206.5 | -3.1 % |
| ff_hot | 241.0 | 237.2 | -1.6 % |

The extracted column comes from `signoff run signoff/bias.toml`, and the schematic one from `signoff sim signoff/bias.toml bias --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`. The row asks for at most 400 ns at every corner. A faster ramp settles later, and a 10 ns ramp misses 400 ns at ss_hot (in a run of the whole analog top with the control pins at their reset levels, which is not one of the committed benches). `vbp` is the last line to settle at every corner, and `vbs` settles 3 to 65 ns before it. The extraction adds tens of fF to lines that carry pF of gate, so it moves the figure little either way. The operating points shift by about 1 mV between schematic and extraction (the drawn devices are single fingers with their own junction areas where the schematic has nf = 2), and the pull-down takes `vbp` deeper in the extraction (to 0.39 V against 0.44 V at tt), so the figure moves a few percent in both directions.

`signoff sim signoff/bias.toml bias --corner ss_hot --at t_stop=4u` runs the extracted block for 4 us. It gives the same 359.1 ns, and final values within 0.0002 % of the 1.2 us run.

The same sign-off run ends in SIGNOFF PASS. It gives an area of 2927.7 um2 (`bias.area_um2`, 75.65 by 38.70 um with the implants) and 381.2 fF of extracted wiring capacitance (`bias.wiring_fF`), with no DRC violation in the KLayout deck or Magic's full rules and an LVS match of 71 devices and 6 ports. It takes about 46 s of CPU time. Density rules do not apply to the block, which is not a finished tile. signoff runs no antenna check on a drawn block, so `make antenna` runs Magic's check with the kit's antenna rules in its place (listed in `signoff/pending`), and it finds no violation here.

### Wiring capacitance

Summed from the capacitors of the netlist of the same run (`build/signoff/bias/netlists/bias.spice`):

| Net | Total (fF) | Largest part |
|---|---|---|
| `vbn` | 25.3 | 19.4 fF to vss |
| `vbs` | 36.3 | 14.1 fF to vdd, 12.7 fF to vss |
| `vbp` | 48.3 | 34.5 fF to vdd |
| `pmir` | 42.0 | 27.4 fF to vdd |
| `ibias` | 8.5 | 4.9 fF to vss |

As in the core, the extraction counts part of each MIM's own structure as wiring between its plates. That is part of the share to vss of `vbn` and `vbs`, and part of the share to vdd of `vbp`, because XCPREF's bottom plate is vdd. Most of the rest of `vbp`'s and `pmir`'s share to vdd lies over the n-well. The schematic held 20 fF on each of the three lines until the block was drawn.
