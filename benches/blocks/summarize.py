import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from runeye_meas import MeasurementError
from runeye_meas.samples import summarize
from runeye_meas.table import read_figures

parser = argparse.ArgumentParser(description="Mean, sigma and worst of each figure over the mismatch samples of one bench run")
parser.add_argument("folder", type=Path, help="the bench's folder under signoff's spec/, holding CORNER_sample_N")
parser.add_argument("corner")
parser.add_argument("--least", type=int, default=2, help="fewest samples accepted")
arguments = parser.parse_args()

logs = sorted(arguments.folder.glob(f"{arguments.corner}_sample_*/post.log"),
              key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
if len(logs) < arguments.least:
    raise MeasurementError(f"{arguments.folder}: {len(logs)} samples at {arguments.corner}, fewer than {arguments.least}")

samples = [read_figures(path) for path in logs]
names = list(samples[0])
for path, figures in zip(logs, samples):
    if list(figures) != names:
        raise MeasurementError(f"{path}: prints {sorted(figures)}, not {sorted(names)}")

print(f"{arguments.folder.name} at {arguments.corner}, {len(samples)} samples")
print(f"{'figure':18s} {'mean':>10s} {'sigma':>10s} {'least':>10s} {'greatest':>10s} {'worst':>10s}")
for name in names:
    summary = summarize([figures[name] for figures in samples])
    print(f"{name:18s} {summary['mean']:10.4g} {summary['sigma']:10.4g} {summary['least']:10.4g} "
          f"{summary['greatest']:10.4g} {summary['worst']:10.4g}")
