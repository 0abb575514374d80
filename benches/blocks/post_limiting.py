import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from runeye_meas import MeasurementError, bandwidth, gain_at, window_mean
from runeye_meas.limiting import (
    edge_delays,
    gating_errors,
    level_at,
    read_trim_ramps,
    slope_near,
    switching_input,
    time_constant,
    transition_gain,
    trim_steps,
)
from runeye_meas.table import read_table
from runeye_meas.waveform import print_figure

MIDBAND = 30e6          # Hz, well above the threshold's corner and below the chain's poles
SWING = 5e-3            # V at the la_input input, either side of the switching point
BIT = 10e-9 / 3         # s, 300 Mb/s
SQUARE_START = 5e-9     # s, the first full swing of the square wave is at 6.4 ns
STEP_FAST = 10e-9       # s, the step with the threshold shorted
FAST_FALL = 60e-9       # s
STEP_SLOW = 100e-9      # s, the step to -20 mV with the threshold open
STEP_FINAL = -20e-3     # V
OP_NODES = [
    "inp", "thp", "la1p", "la1n", "la2p", "la2n", "la3p", "la3n", "decision",
    "xlai.tail_sig", "xlai.tail_thr", "xls1.tail", "xls2.tail", "xtoc.tail", "xtoc.ota",
]

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])

# OPERATING POINT AT CODE 8
op = {}
for line in (run / "op.txt").read_text().splitlines():
    fields = line.split()
    if not fields or fields[0].startswith("#"):
        continue
    if len(fields) != 2:
        raise MeasurementError(f"op.txt: not a name and a value: {line!r}")
    op[fields[0]] = float(fields[1])
for node in OP_NODES:
    if node not in op:
        raise MeasurementError(f"op.txt: no value for {node}")
    print_figure("op_" + node.replace(".", "_") + "_v", op[node])
if "idd_op" not in op:
    raise MeasurementError("op.txt: no supply current")
print_figure("idd_op_ua", op["idd_op"], 1e6)

# SMALL-SIGNAL GAIN AND BANDWIDTH
# The source is 1 V differential, so the last stage's output is the response from the source.
ac = read_table(run / "ac.dat", 9)
freq = ac[:, 0]
vin, out1, out2, out3 = (ac[:, column] + 1j * ac[:, column + 1] for column in (1, 3, 5, 7))
gains = {}
for name, ratio in (("la_input_gain", out1 / vin), ("la_stage1_gain", out2 / out1), ("la_stage2_gain", out3 / out2)):
    gains[name] = 10 ** (gain_at(freq, ratio, MIDBAND) / 20)
    print_figure(name, gains[name])
linear_db = gain_at(freq, out3, MIDBAND)
print_figure("linear_gain_db", linear_db)
print_figure("bw_mhz", bandwidth(freq, out3, reference=MIDBAND), 1e-6)

# TRIM, ROUNDING AND DECISION GAIN
ramps = read_trim_ramps(run / "trim.dat")
points = {code: switching_input(ramps[(code, 0)][0], ramps[(code, 0)][1], vdd) for code in range(16)}
steps = trim_steps(points)
step = (points[0] - points[15]) / 15
print_figure("trim_step_mv", step, 1e3)
print_figure("trim_step_min_mv", steps.min(), 1e3)
print_figure("trim_step_max_mv", steps.max(), 1e3)
print_figure("trim_high_mv", points[0], 1e3)
print_figure("trim_low_mv", points[15], 1e3)
print_figure("offset_code8_mv", points[8], 1e3)

rounded = [code for code in (4, 8, 12) if (code, 1) in ramps]
if len(rounded) != 3:
    raise MeasurementError("trim.dat: needs round-high ramps at codes 4, 8 and 12")
shifts = [switching_input(*ramps[(code, 1)][:2], vdd) - points[code] for code in rounded]
print_figure("round_step_mv", np.mean(shifts), 1e3)
print_figure("round_ratio", np.mean(shifts) / step)

inputs, decision, stage = ramps[(8, 0)]
print_figure("decision_low_v", level_at(inputs, decision, points[8] - SWING))
print_figure("decision_high_v", level_at(inputs, decision, points[8] + SWING))
print_figure("stage_swing_mv", level_at(inputs, stage, points[8] + SWING), 1e3)
# The decision's gain is a lower bound, as the ramp's points are 0.1 mV apart. The to_cmos
# gain is that less the gain to the last la_stage around the same input.
chain_db = 20 * np.log10(transition_gain(inputs, decision, 0.1 * vdd, 0.9 * vdd))
print_figure("chain_gain_db", chain_db)
print_figure("to_cmos_gain_db", chain_db - 20 * np.log10(slope_near(inputs, stage, points[8], 0.5e-3)))

# 300 MB/S
# The deck runs the square wave at the code that its own search found for the chain under test.
chosen = read_table(run / "square_code.txt", 1)
code = chosen[0, 0]
if code != round(code) or not 0 <= code <= 15:
    raise MeasurementError(f"square_code.txt: {code:g} is no trim code")
print_figure("square_code", code)
names = ["vin", "decision", "data", "done", "los", "idd"]
table = read_table(run / "square.dat", 1 + len(names))
square = {"x": table[:, 0]}
square.update({name: table[:, index + 1] for index, name in enumerate(names)})
rise, fall, missed = edge_delays(square["x"], square["vin"], square["decision"], 0.5 * vdd, SQUARE_START, BIT)
delays = np.concatenate((rise, fall))
print_figure("delay_ns", delays.mean(), 1e9)
print_figure("duty_distortion_ps", rise.mean() - fall.mean(), 1e12)
print_figure("delay_spread_ps", delays.max() - delays.min(), 1e12)
print_figure("missed_edges", missed)
print_figure("idd_ua", window_mean(square["x"], square["idd"], SQUARE_START, square["x"][-1]), 1e6)

counts, wrong = gating_errors(
    square["x"], square["decision"], square["done"], square["los"], square["data"], vdd, 1e-9
)
print_figure("data_errors", wrong)

# THRESHOLD TIME CONSTANTS
table = read_table(run / "tau.dat", 4)
t, vin, vth = table[:, 0], table[:, 1], table[:, 2]
held = np.interp(FAST_FALL - 1e-9, t, vth)
tau_fast = time_constant(t, vth, STEP_FAST + 1e-9, STEP_FAST + 15e-9, held)
print_figure("tau_fast_ns", tau_fast, 1e9)
print_figure("fast_release_mv", np.interp(STEP_SLOW - 1e-9, t, vth) - held, 1e3)
print_figure("tau_ns", time_constant(t, vth, STEP_SLOW + 2e-9, t[-1], STEP_FINAL), 1e9)
