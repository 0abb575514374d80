import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from runeye_meas import MeasurementError, cycles_between, read_wrdata, rising_edges, window_mean
from runeye_meas.waveform import OPERATING_POINTS, print_figure, print_operating_points

IDLE_DELAY = 100e-9   # after done, for the preamp to drop out and the code to settle
IDLE_WINDOW = 300e-9
UNTRIMMED_WINDOW = (0.6e-6, 0.9e-6)   # first power-up, held in reset at mid-code

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
names = ["vdiff", "clk", "rst", "done", "idd"] + OPERATING_POINTS + ["d0", "d1", "d2", "d3", "d4", "d5"]
data = read_wrdata(run / "calibration.dat", names)
t = data["x"]

cycles = cycles_between(t, data["clk"], data["rst"], data["done"], vdd / 2)
done_at = rising_edges(t, data["done"], vdd / 2)[0]
start, stop = done_at + IDLE_DELAY, done_at + IDLE_DELAY + IDLE_WINDOW


def idle(name):
    return window_mean(t, data[name], start, stop)


code = 0
for bit in range(6):
    level = idle(f"d{bit}")
    if 0.2 * vdd < level < 0.8 * vdd:
        raise MeasurementError(f"code bit d{bit} sits at {level:.2f} V in the idle window")
    code |= (level > vdd / 2) << bit


print_figure("cal_cycles", cycles)
print_figure("cal_code", code)
print_figure("offset_mv", abs(idle("vdiff")), 1e3)
print_figure("residual_mv", idle("vdiff"), 1e3)
print_figure("offset_raw_mv", abs(window_mean(t, data["vdiff"], *UNTRIMMED_WINDOW)), 1e3)
print_figure("idd_ma", idle("idd"), 1e3)
print_operating_points(data, start, stop)
