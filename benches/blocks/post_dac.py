import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from runeye_meas import MeasurementError
from runeye_meas.dac import transfer_linearity
from runeye_meas.table import read_table
from runeye_meas.waveform import print_figure

COLUMNS = ["cal", "code", "iout_sig", "iout_rep", "idd", "in_sig", "in_rep",
           "sum0", "sum1", "sum2", "sum3", "sum4", "sum5", "sum_half"]
MID_CODE = 32

run = Path(os.environ["SIGNOFF_DIR"])


# STATIC TRANSFER
table = read_table(run / "transfer.txt", len(COLUMNS))
column = {name: table[:, index] for index, name in enumerate(COLUMNS)}
sides = {}
for cal in (0, 1):
    rows = column["cal"] == cal
    if not np.array_equal(column["code"][rows], np.arange(64)):
        raise MeasurementError(f"transfer.txt: codes 0 to 63 with cal {cal} are not all there, in order")
    sides[cal] = {name: values[rows] for name, values in column.items()}

low, high = sides[0], sides[1]
difference = low["iout_sig"] - low["iout_rep"]
linearity = transfer_linearity(low["code"], difference)

print_figure("unit_ua", (low["iout_sig"][-1] - low["iout_sig"][0]) / 63, 1e6)
print_figure("step_ua", linearity["step"], 1e6)
print_figure("dnl_lsb", linearity["dnl"])
print_figure("inl_lsb", linearity["inl"])
print_figure("smallest_step_ua", linearity["smallest_step"], 1e6)
print_figure("largest_step_ua", linearity["largest_step"], 1e6)
print_figure("monotonic", float(linearity["monotonic"]))
print_figure("diff_mid_ua", difference[MID_CODE], 1e6)
print_figure("diff_mid_cal_ua", (high["iout_sig"] - high["iout_rep"])[MID_CODE], 1e6)
print_figure("half_step_ua", (high["iout_rep"] - low["iout_rep"])[MID_CODE], 1e6)
print_figure("idd_ua", low["idd"][MID_CODE], 1e6)
print_figure("in_sig_v", low["in_sig"][MID_CODE])
sums = np.concatenate([table[:, COLUMNS.index(name)] for name in COLUMNS if name.startswith("sum")])
print_figure("sum_max_v", sums.max())

# NOISE AT MID-CODE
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
