import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.gen_stimulus import BIT, BITS, START
from runeye_meas import MeasurementError, eye_opening, prbs7, read_wrdata, rising_edges
from runeye_meas.bits import check_bits, falling_edges
from runeye_meas.waveform import OPERATING_POINTS, print_figure, print_operating_points

COUNT_DELAY = 100e-9   # after los clears

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
data = read_wrdata(run / "eye.dat", ["vdiff", "done"] + OPERATING_POINTS + ["data", "los"])

done = rising_edges(data["x"], data["done"], vdd / 2)
if len(done) == 0 or done[0] > START:
    raise MeasurementError("calibration was not done before the pattern started")

eye = eye_opening(data["x"], data["vdiff"], prbs7(BITS), BIT, START)
print_figure("eye_pct", eye["opening_pct"])
print_figure("eye_swing_mv", eye["swing"], 1e3)
print_figure("eye_mid_mv", eye["mid"], 1e3)
print_operating_points(data, done[0] + 5e-9, START)

# DATA AT OVERLOAD
clears = falling_edges(data["x"], data["los"], vdd / 2)
clears = clears[clears > START]
if len(clears) == 0:
    raise MeasurementError("los does not clear while the pattern is on")
bits = check_bits(data["x"], data["data"], vdd / 2, prbs7(BITS), BIT, START, clears[0] + COUNT_DELAY)
print_figure("data_errors", bits["errors"])
print_figure("data_counted", bits["counted"])
print_figure("los_clear_ns", clears[0] - START, 1e9)
