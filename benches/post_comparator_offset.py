import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from runeye_meas import MeasurementError
from runeye_meas.comparator import decisions_from_levels, switching_point
from runeye_meas.table import read_table
from runeye_meas.waveform import print_figure

PREAMBLES = (-50, 50)   # mV
RESOLUTION = 0.01       # mV, widest bracket accepted

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])

trials = read_table(run / "trials.txt", 4)   # preamble and trial in mV, out and vdd in V
if not np.all(np.isin(trials[:, 0], PREAMBLES)):
    raise MeasurementError("trials.txt: a row has an unknown preamble")

points = {}
for preamble in PREAMBLES:
    rows = trials[trials[:, 0] == preamble]
    decisions = decisions_from_levels(rows[:, 2], vdd)
    points[preamble], bracket = switching_point(rows[:, 1], decisions)
    if bracket > RESOLUTION:
        raise MeasurementError(f"after the {preamble} mV preamble the bracket is {bracket * 1e3:.3g} uV wide")

print_figure("offset_mv", 0.5 * (points[-50] + points[50]))
print_figure("hysteresis_mv", points[50] - points[-50])
