import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from runeye_meas import MeasurementError, read_wrdata
from runeye_meas.waveform import print_figure

FREQUENCY = 100e6

data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "dac_cap.dat", ["cap"])
freq = data["x"]
if not freq[0] <= FREQUENCY <= freq[-1]:
    raise MeasurementError(f"sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz misses {FREQUENCY:.3g} Hz")

cap = float(np.interp(FREQUENCY, freq, data["cap"]))
if cap <= 0:
    raise MeasurementError(f"output admittance is not capacitive at {FREQUENCY:.3g} Hz ({cap:.3g} F)")

print_figure("out_cap_ff", cap, 1e15)
