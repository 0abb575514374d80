import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from runeye_meas import MeasurementError, read_wrdata, window_mean
from runeye_meas.los_detector import code_references, gating, hysteresis_levels, response_time, step_and_span, trim_responses
from runeye_meas.table import read_table
from runeye_meas.waveform import print_figure

CODES = 16
PERIOD = 4.4e-6          # one trim code of the sweep
RISE = (0.2e-6, 2.2e-6)  # rising half of each code's triangle, from the start of its period
FALL_END = 4.4e-6
STEPS_5MV = (100e-9, 300e-9)
STEPS_1MV = (600e-9, 800e-9)
STEP_WINDOW = 190e-9     # the output must have moved before the next change of the input
HIGH_WINDOW = (60e-9, 95e-9)    # los_raw high, done low
LOW_WINDOW = (250e-9, 295e-9)   # los_raw low, done low
CODE_FOR_RATIO = 8
RAMP_START = 1e-6       # done has been high for 0.5 us
TRIM_STEPS = {"8to4": (400e-9, False), "8to6": (800e-9, False), "4to8": (1500e-9, True), "4to6": (1900e-9, True)}
TRIM_WINDOW = 140e-9    # the next code follows 150 ns after a step

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
half = vdd / 2

# REFERENCE PER CODE
sweep = read_wrdata(run / "sweep.dat", ["vdiff", "los_raw", "los"])
references, lags = code_references(sweep["x"], sweep["vdiff"], sweep["los_raw"], half, CODES, PERIOD, *RISE, FALL_END)
for code, reference in enumerate(references):
    print_figure(f"ref{code}_mv", reference, 1e3)
trim = step_and_span(references)
print_figure("step_mv", trim["step"], 1e3)
print_figure("step_min_mv", trim["step_min"], 1e3)
print_figure("step_max_mv", trim["step_max"], 1e3)
print_figure("span_mv", trim["span"], 1e3)
print_figure("sweep_lag_mv", np.abs(lags).max(), 1e3)

# HYSTERESIS
ramp = read_wrdata(run / "ramp.dat", ["vdiff", "los_raw", "los", "done", "idd"])
top = float(read_table(run / "ramp_top.txt", 1)[0, 0])
clear, set_level = hysteresis_levels(ramp["x"], ramp["vdiff"], ramp["los_raw"], half, RAMP_START, top)
if set_level <= 0:
    raise MeasurementError(f"set level {set_level * 1e3:.3g} mV: the ratio needs a positive reference")
print_figure("clear_mv", clear, 1e3)
print_figure("set_mv", set_level, 1e3)
print_figure("set_less_ref8_mv", set_level - references[CODE_FOR_RATIO], 1e3)
print_figure("hysteresis_ratio", clear / set_level)
print_figure("hysteresis_db", 20 * np.log10(clear / set_level))

# RESPONSE AND SUPPLY CURRENT
names = ["vdiff", "los_raw", "los", "done", "idd", "s1_p", "s1_n", "s2_p", "s2_n", "tail_in", "tail_ref",
         "tail2", "tail3", "mid", "refp", "refn", "d3", "src3"]
step = read_wrdata(run / "step.dat", names)
t = step["x"]
print_figure("response_ns", max(response_time(t, step["los_raw"], half, edge, edge + STEP_WINDOW) for edge in STEPS_5MV), 1e9)
print_figure("response_1mv_ns", max(response_time(t, step["los_raw"], half, edge, edge + STEP_WINDOW) for edge in STEPS_1MV), 1e9)
idd_high = window_mean(t, step["idd"], *HIGH_WINDOW)
idd_low = window_mean(t, step["idd"], *LOW_WINDOW)
print_figure("idd_ua", max(idd_high, idd_low), 1e6)
print_figure("idd_raw_high_ua", idd_high, 1e6)
print_figure("idd_raw_low_ua", idd_low, 1e6)

# GATING OF LOS
lowest, worst = gating(t, step["los"], step["los_raw"], step["done"], vdd)
if lowest is None:
    raise MeasurementError("step.dat: done is never low")
print_figure("los_done_low_min_v", lowest)
print_figure("los_step_error_v", worst)
_, worst = gating(ramp["x"], ramp["los"], ramp["los_raw"], ramp["done"], vdd)
print_figure("los_ramp_error_v", worst)

# OPERATING POINT, los_raw low
for name in ("tail_in", "tail_ref", "tail2", "tail3", "mid", "d3", "src3"):
    print_figure(f"{name}_v", window_mean(t, step[name], *LOW_WINDOW))
print_figure("s1_cm_v", window_mean(t, 0.5 * (step["s1_p"] + step["s1_n"]), *LOW_WINDOW))
print_figure("s2_cm_v", window_mean(t, 0.5 * (step["s2_p"] + step["s2_n"]), *LOW_WINDOW))
print_figure("vref8_mv", window_mean(t, step["refp"] - step["refn"], *LOW_WINDOW), 1e3)

# INPUT CAPACITANCE PER SIDE
print_figure("cin_ff", float(read_table(run / "cin.txt", 1)[0, 0]), 1e15)

# RESPONSE TO TRIM STEPS
trim_run = read_wrdata(run / "trim.dat", ["vdiff", "los_raw", "los_trim3", "refp", "refn", "s1_p", "s1_n", "s2_p", "s2_n", "mid", "vbp"])
level_a, level_b = read_table(run / "trim_levels.txt", 2)[0]
times = trim_responses(trim_run["x"], trim_run["los_raw"], half, TRIM_STEPS.values(), TRIM_WINDOW)
for name, time in zip(TRIM_STEPS, times):
    print_figure(f"trim_{name}_ns", time, 1e9)
print_figure("trim_response_ns", times.max(), 1e9)
overdrives = [level_a - references[4], level_a - references[6], references[8] - level_b, references[6] - level_b]
print_figure("trim_overdrive_min_mv", min(overdrives), 1e3)
