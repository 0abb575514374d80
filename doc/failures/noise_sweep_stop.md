# Noise integrated to 224 MHz, not 250 MHz

The `noise` bench swept `dec 20 1e4 250e6`, and every earlier figure of the `noise` row was integrated over that sweep. The model bench's own spectrum ended at 223.9 MHz, which showed the fault.

Cause: ngspice ends a decade sweep on the last point of its grid below the stop frequency. From 10 kHz at 20 points a decade, that point is 223.9 MHz, so the top 26 MHz of the band, where the input noise density is highest, was left out. At tt the figure rose from 112.4 nA to 121.3 nA once the band was whole (`signoff sim signoff/runeye.toml noise --corner tt`, extracted core).

Fix: the sweep starts at 2.5 kHz, five whole decades below 250 MHz, so its last point is the band edge. The deck prints its last frequency as `noise_stop_mhz`, and the post script fails when that is below 250 MHz. The DAC testbench's noise sweep had the same start and was changed the same way.
