import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from runeye_meas.netlist import net_capacitance
from runeye_meas.waveform import print_figure

TWINS = ["in", "out", "gate", "boost", "sink"]


if __name__ == "__main__":
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/rgc_core.spice")
    total = net_capacitance(path.read_text())
    for base in TWINS:
        for side in ("sig", "rep"):
            print_figure(f"{base}_{side}_ff", total[f"{base}_{side}"], 1e15)
