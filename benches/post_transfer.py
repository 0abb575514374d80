import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from runeye_meas.receiver import compression_point, level_rise, level_shift, output_limit, read_transfer
from runeye_meas.waveform import print_figure

data = read_transfer(Path(os.environ["SIGNOFF_DIR"]) / "transfer.dat")

# positive is photocurrent into in_sig, negative the other direction as seen by the trim DAC
photocurrent = compression_point(data["x"], data["vdiff"], sign=1)
reverse = compression_point(data["x"], data["vdiff"], sign=-1)

print_figure("tz_dc_kohm", photocurrent["slope"], 1e-3)
print_figure("in_1db_ua", photocurrent["input"], 1e6)
print_figure("out_1db_mv", photocurrent["output"], 1e3)
print_figure("in_1db_reverse_ua", reverse["input"], 1e6)
print_figure("out_1db_reverse_mv", reverse["output"], 1e3)
print_figure("out_limit_mv", output_limit(data["x"], data["vdiff"], sign=1), 1e3)
print_figure("out_limit_reverse_mv", output_limit(data["x"], data["vdiff"], sign=-1), 1e3)

# the input node, up to where M1 runs out of current
print_figure("in_sig_shift_150ua_mv", level_shift(data["x"], data["in_sig"], 150e-6), 1e3)
print_figure("in_sig_rise_100mv_ua", level_rise(data["x"], data["in_sig"], 0.1), 1e6)
