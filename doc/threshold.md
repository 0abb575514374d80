# Threshold

The threshold gives the limiting amplifier the mean of the front end's output as its decision level. Each side is a `res_high_po` resistor from `inp` (`inn`) to `thp` (`thn`) and a `cap_mim_m3_1` capacitor from `thp` (`thn`) to `vss`. After calibration the dark output of the front end is zero, so the mean of `outp - outn` is the mean photocurrent times the transimpedance, and for data with equal ones and zeros it is the middle of the eye. The same pair `thp`/`thn` is the input of the loss-of-signal detector.

No DC current flows in the resistors, so `thp`/`thn` sit at the front end's common mode and resistor mismatch adds no offset. A transmission gate across each resistor is closed while `fast` is high. `fast` is `cmp_en`, so during calibration the threshold follows the front end's output within a few nanoseconds and the limiting amplifier sees only its own offset and trim.

## Ports

| Port | Direction | Description |
|------|-----------|-------------|
| `inp`, `inn` | in | Front end's `outp`/`outn`, common mode 0.88 V (ss_cold) to 1.34 V (ff_hot) |
| `thp`, `thn` | out | Low-passed copies of `inp`/`inn` |
| `fast` | in | High closes the bypass gates (calibration), full-swing CMOS |
| `vdd`, `vss` | supply | |

## Sizes

| Devices | Size | Reason |
|---------|------|--------|
| R | `res_high_po` w=0.69 l=192, one a side | About 91 kohm. w=0.69 is one of the kit's generator widths |
| C | `cap_mim_m3_1` 28.2 x 28.2 um, one a side | About 1.6 pF, which with R and the gates of `la_input` and `los_detector` gives about 200 ns at tt in the top |
| Bypass nfet | `nfet_01v8_lvt` w=16 l=0.15, 2 fingers | At ss_cold the gate has 0.77 V above a 0.88 V common mode |
| Bypass pfet | `pfet_01v8_lvt` w=16 l=0.35, 2 fingers | Carries most of the current at the high common modes of the ff corners |
| `fast` inverter | pfet w=1.68, nfet w=0.84 | Drives the pfet gates |

The time constant moves with the resistor's corner and temperature and with the MIM capacitance. The nominal value is set a little under 200 ns in the top, so that both ends stay inside 140 to 260 ns. The loss-of-signal detector's input pair adds about 0.42 pF a side, so the capacitor was cut from 2 pF to 1.6 pF once the detector was in place (design failure note "Threshold time constant too long with the detector's load").

With a 20 mV differential input the gates release about 0.3 mV of differential charge when `fast` falls, because the two sides then sit 20 mV apart. During calibration the input is near zero and the release is common to both sides.

The first bypass gates were a standard-threshold pfet and a low-threshold nfet of w=4, which gave tau_fast = 19.9 ns at ss_cold (design failure note "Threshold bypass gates too resistive at ss_cold").

## Testbench

The threshold is exercised in the limiting amplifier's bench (`benches/blocks/limiting.sp`, see the limiting amplifier note). The front end is modelled by a 400 ohm source with 60 fF per side. A 20 mV differential step with `fast` high gives `tau_fast_ns`. `fast` then falls, and `fast_release_mv` is the change of `thp - thn` over the following 40 ns. A step to -20 mV with `fast` low gives `tau_ns`, fitted as an exponential towards -20 mV over 360 ns. Both time constants include the source's 400 ohm.

## Results

The time constant that matters is the one in the top, with both loads. The `los` bench reads it as the lag of `thp - thn` behind `outp - outn` over the last 0.8 us of its rising ramp (`threshold_tau_ns`, `signoff sim signoff/runeye.toml los`, extracted core and schematic receiver). The limiting amplifier's bench has no detector on `thp`/`thn`, so its `tau_ns` is shorter. Both with nominal devices:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Needed |
|--------|----|---------|--------|---------|--------|--------|
| `los.threshold_tau_ns`, in the top | 196 | 236 | 254 | 152 | 162 | 140 to 260 |
| `tau_ns`, limiting bench (no detector) | 158 | 193 | 209 | 119 | 129 | |
| `tau_fast_ns`, limiting bench | 1.43 | 2.71 | 1.98 | 1.01 | 1.11 | at most 10 |
| `fast_release_mv`, 20 mV input, limiting bench | 0.33 | 0.12 | 0.30 | 0.40 | 0.40 | |
| `thp` operating point (V), limiting bench | 1.108 | 0.880 | 0.962 | 1.260 | 1.344 | equal to `inp` |

The limiting bench's figures are from `signoff sim benches/blocks/blocks.toml limiting --corner C`, schematic.

Note that the 1.6 pF hangs on the front end's outputs through the closed gates during calibration, alongside the comparator's input. The front end's own settling with this load is a matter for the `cal` bench.
