import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from runeye_meas import bandwidth, read_wrdata
from runeye_meas.waveform import print_figure

data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "stage.dat", ["gain"])
print_figure("bw_mhz", bandwidth(data["x"], data["gain"], reference=1e6), 1e-6)
