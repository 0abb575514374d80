import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from runeye_meas import MeasurementError, read_wrdata, rising_edges
from runeye_meas.los import ramp_lag, ramp_levels
from runeye_meas.waveform import print_figure

RAMP = (2.4e-6, 4.4e-6, 6.4e-6)   # start, peak and end, as in the deck

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
data = read_wrdata(run / "ramp.dat", ["done", "los", "vdiff", "thdiff", "ipd"])
t = data["x"]

done = rising_edges(t, data["done"], vdd / 2)
if len(done) == 0 or done[0] > RAMP[0]:
    raise MeasurementError("calibration was not done before the ramp started")

levels = ramp_levels(t, data["ipd"], data["vdiff"], data["thdiff"], data["los"], vdd / 2, *RAMP)
print_figure("set_ua", levels["set"], 1e6)
print_figure("clear_ua", levels["clear"], 1e6)
print_figure("hysteresis_db", levels["hysteresis_db"])

# THRESHOLD TIME CONSTANT, as loaded in the top: the lag over the last 0.8 us of the rise
print_figure("threshold_tau_ns", ramp_lag(t, data["vdiff"], data["thdiff"], RAMP[1] - 0.8e-6, RAMP[1], RAMP[0]), 1e9)
