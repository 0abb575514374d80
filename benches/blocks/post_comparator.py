import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from runeye_meas import MeasurementError, read_wrdata, window_mean
from runeye_meas.comparator import decision_delay, decisions_from_levels, switching_point
from runeye_meas.table import read_table
from runeye_meas.waveform import print_figure

PREAMBLES = (-50, 50)   # mV, the input of the decision before each trial
TRIAL_EDGE = 70e-9      # the clock edge that takes the trial input is at 75 ns
SETTLED = (70e-9, 74e-9)   # trial input settled, clock low
PERIOD = (50e-9, 100e-9)   # one clock period around the trial decision

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])

# OFFSET
trials = read_table(run / "trials.txt", 4)   # preamble and trial in mV, out and vdd in V
if not np.all(np.isin(trials[:, 0], PREAMBLES)):
    raise MeasurementError("trials.txt: a row has an unknown preamble")

points = {}
for preamble in PREAMBLES:
    rows = trials[trials[:, 0] == preamble]
    decisions = decisions_from_levels(rows[:, 2], vdd)
    points[preamble], _ = switching_point(rows[:, 1], decisions)

print_figure("offset_mv", 0.5 * (points[-50] + points[50]))
print_figure("hysteresis_mv", points[50] - points[-50])

# DECISION TIME, GAIN, CURRENT
names = ["clk", "out", "vdiff", "pre_diff", "idd", "tail", "pre_level"]
rise = read_wrdata(run / "rise.dat", names)
fall = read_wrdata(run / "fall.dat", names)
disabled = read_wrdata(run / "disabled.dat", names)

delays = [decision_delay(data["x"], data["clk"], data["out"], vdd / 2, TRIAL_EDGE) for data in (rise, fall)]
print_figure("decision_ns", max(delays), 1e9)


def settled(data, name):
    return window_mean(data["x"], data[name], *SETTLED)


step = settled(rise, "vdiff") - settled(fall, "vdiff")
if not 0.4e-3 < step < 0.6e-3:
    raise MeasurementError(f"the two trial inputs differ by {step * 1e3:.3g} mV, not 0.5 mV")
print_figure("preamp_gain", (settled(rise, "pre_diff") - settled(fall, "pre_diff")) / step)
print_figure("tail_v", settled(rise, "tail"))
print_figure("pre_level_v", settled(rise, "pre_level"))
print_figure("idd_en_ua", window_mean(rise["x"], rise["idd"], *PERIOD), 1e6)
print_figure("idd_off_ua", window_mean(disabled["x"], disabled["idd"], *PERIOD), 1e6)

# INPUT CAPACITANCE PER SIDE
capacitance = read_table(run / "cin.txt", 2)
if sorted(capacitance[:, 0].tolist()) != [0, 1]:
    raise MeasurementError("cin.txt: needs one row with en high and one with en low")
for enabled, name in ((1, "cin_en_ff"), (0, "cin_off_ff")):
    print_figure(name, capacitance[capacitance[:, 0] == enabled][0, 1], 1e15)
