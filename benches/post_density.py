import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from runeye_meas import MeasurementError
from runeye_meas.receiver import integrated_noise, oma_sensitivity, read_density
from runeye_meas.waveform import print_figure

run = Path(os.environ["SIGNOFF_DIR"])
data = read_density(run / "density.dat")
freq, density = data["x"], data["inoise"]

# ngspice's own integral over the noise bench's band
log = (run / "run.log").read_text() if (run / "run.log").is_file() else ""
band = re.search(r"^in_band_na = (\S+)$", log, re.M)
if not band:
    raise MeasurementError("run.log: no in_band_na")
band_na = float(band.group(1))

# The spectrum must integrate to ngspice's figure, to within the trapezoid rule's error.
noise = integrated_noise(freq, density, 2.5e3, 250e6)
if abs(noise * 1e9 - band_na) > 0.02 * band_na:
    raise MeasurementError(f"the density integrates to {noise * 1e9:.4g} nA, ngspice gives {band_na:.4g} nA")

print_figure("in_rms_na", noise, 1e9)
print_figure("oma_sensitivity_ua", oma_sensitivity(band_na * 1e-9), 1e6)
for label, at in [("1mhz", 1e6), ("100mhz", 100e6), ("250mhz", 250e6)]:
    print_figure(f"in_density_{label}_pa", float(np.interp(np.log10(at), np.log10(freq), density)), 1e12)
