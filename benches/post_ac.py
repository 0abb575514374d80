import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from runeye_meas import bandwidth, gain_at, read_wrdata
from runeye_meas.waveform import print_figure

data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "ac.dat", ["zt"])
print_figure("tz_dbohm", gain_at(data["x"], data["zt"], 1e6))
print_figure("bw_mhz", bandwidth(data["x"], data["zt"], reference=1e6), 1e-6)
