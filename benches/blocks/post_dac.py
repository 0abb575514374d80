import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from runeye_meas import MeasurementError
from runeye_meas.dac import fine_coverage, rows_of_codes, saturation_margin, transfer_linearity
from runeye_meas.table import read_table
from runeye_meas.waveform import print_figure

COARSE = ["code", "iout_sig", "iout_rep", "difference", "idd", "in_sig", "in_rep", "sum0", "sum1", "sum2", "sum3", "sum4", "sum5"]
FINE = ["fine", "iout_sig", "iout_rep", "difference", "idd", "fsum0", "fsum1", "fsum2"]
CONTROLS = ["state", "iout_sig", "iout_rep", "idd", "sum_rc", "sum_rf", "sum_test"]
HEADROOM = ["high", "group", "vsd", "vdsat"]
GROUPS = 14   # units read in headroom.txt, one of each group
ZERO_CODE = 32
ZERO_FINE = 3
NONE, ROUND_COARSE, ROUND_FINE, TEST = range(4)

run = Path(os.environ["SIGNOFF_DIR"])


def read_columns(name, columns):
    table = read_table(run / name, len(columns))
    return {column: table[:, index] for index, column in enumerate(columns)}


def sum_nodes(data):
    return [values for name, values in data.items() if "sum" in name]


coarse = read_columns("coarse.txt", COARSE)
rows_of_codes(coarse["code"], 64)
fine = read_columns("fine.txt", FINE)
rows_of_codes(fine["fine"], 8)
controls = read_columns("controls.txt", CONTROLS)
rows_of_codes(controls["state"], 4)
headroom = read_columns("headroom.txt", HEADROOM)
if not np.all(np.isin(headroom["high"], (0, 1))):
    raise MeasurementError("headroom.txt: a row has neither every control low nor every control high")
for high in (0, 1):
    rows = headroom["high"] == high
    if not np.any(rows):
        raise MeasurementError(f"headroom.txt: no rows with every control {'high' if high else 'low'}")
    rows_of_codes(headroom["group"][rows], GROUPS)

# COARSE TRANSFER
coarse_difference = coarse["difference"]
coarse_linearity = transfer_linearity(coarse["code"], coarse_difference)
unit = (coarse["iout_sig"][-1] - coarse["iout_sig"][0]) / 63
print_figure("unit_ua", unit, 1e6)
print_figure("step_ua", coarse_linearity["step"], 1e6)
print_figure("dnl_lsb", coarse_linearity["dnl"])
print_figure("inl_lsb", coarse_linearity["inl"])
print_figure("smallest_step_ua", coarse_linearity["smallest_step"], 1e6)
print_figure("largest_step_ua", coarse_linearity["largest_step"], 1e6)
print_figure("monotonic", float(coarse_linearity["monotonic"]))
print_figure("in_sig_v", coarse["in_sig"][ZERO_CODE])

# FINE TRANSFER AT COARSE 32
fine_difference = fine["difference"]
fine_linearity = transfer_linearity(fine["fine"], fine_difference)
fine_unit = (fine["iout_sig"][-1] - fine["iout_sig"][0]) / 7
span_low = fine_difference[0] - fine_difference[ZERO_FINE]
span_high = fine_difference[-1] - fine_difference[ZERO_FINE]
print_figure("fine_unit_ua", fine_unit, 1e6)
print_figure("fine_ratio", fine_unit / unit)
print_figure("fine_step_ua", fine_linearity["step"], 1e6)
print_figure("fine_dnl_lsb", fine_linearity["dnl"])
print_figure("fine_inl_lsb", fine_linearity["inl"])
print_figure("fine_monotonic", float(fine_linearity["monotonic"]))
print_figure("fine_span_low_ua", span_low, 1e6)
print_figure("fine_span_high_ua", span_high, 1e6)
print_figure("diff_zero_ua", fine_difference[ZERO_FINE], 1e6)

# ROUNDING AND TEST UNITS
# Each control must move only its own output, so the other output's change is printed as a leak.
round_coarse = controls["iout_rep"][ROUND_COARSE] - controls["iout_rep"][NONE]
round_fine = controls["iout_rep"][ROUND_FINE] - controls["iout_rep"][NONE]
test = controls["iout_sig"][TEST] - controls["iout_sig"][NONE]
leak = max(abs(controls["iout_sig"][ROUND_COARSE] - controls["iout_sig"][NONE]),
           abs(controls["iout_sig"][ROUND_FINE] - controls["iout_sig"][NONE]),
           abs(controls["iout_rep"][TEST] - controls["iout_rep"][NONE]))
print_figure("round_coarse_ua", round_coarse, 1e6)
print_figure("round_fine_ua", round_fine, 1e6)
print_figure("test_ua", test, 1e6)
print_figure("control_leak_na", leak, 1e9)
print_figure("idd_ua", -controls["idd"][NONE], 1e6)

# FINE SPAN AGAINST THE COARSE RESIDUAL
coverage = fine_coverage(round_coarse, coarse_linearity["largest_step"], span_low, span_high,
                         round_fine, fine_linearity["step"])
print_figure("residual_low_ua", coverage["residual_low"], 1e6)
print_figure("residual_high_ua", coverage["residual_high"], 1e6)
print_figure("fine_margin_neg_ua", coverage["margin_negative"], 1e6)
print_figure("fine_margin_pos_ua", coverage["margin_positive"], 1e6)
print_figure("fine_reach_neg_ua", coverage["reach_negative"], 1e6)
print_figure("fine_reach_pos_ua", coverage["reach_positive"], 1e6)

# HEADROOM
sums = np.concatenate(sum_nodes(coarse) + sum_nodes(fine) + sum_nodes(controls))
print_figure("sum_max_v", sums.max())
margin, _ = saturation_margin(headroom["vsd"], headroom["vdsat"])
print_figure("unit_margin_v", margin)

# NOISE AT THE ZERO TRIM
noise = {}
path = run / "noise.txt"
if not path.is_file():
    raise MeasurementError(f"{path}: missing")
for line in path.read_text().splitlines():
    fields = line.split()
    if not fields or fields[0].startswith("#"):
        continue
    try:
        noise[fields[0]] = float(fields[1])
    except (IndexError, ValueError):
        raise MeasurementError(f"{path}: not a noise figure: {line!r}") from None
for name in ("iout_sig", "differential"):
    if name not in noise:
        raise MeasurementError(f"{path}: no {name} noise")
print_figure("noise_sig_na", noise["iout_sig"], 1e9)
print_figure("noise_diff_na", noise["differential"], 1e9)
