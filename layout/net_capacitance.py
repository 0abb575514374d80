import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from runeye_meas.netlist import capacitors, net_capacitance
from runeye_meas.waveform import print_figure

TWINS = ["in", "out", "gate", "boost", "sink"]
SUPPLIES = ["vdd", "pd_return"]


def coupling(netlist, cell="rgc_core"):
    """Wiring capacitance between each pair of nets, in farads, keyed by both orders."""
    between = defaultdict(float)
    for first, second, value in capacitors(netlist, cell):
        between[first, second] += value
        between[second, first] += value
    return between


if __name__ == "__main__":
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/rgc_core.spice")
    text = path.read_text()
    total = net_capacitance(text)
    between = coupling(text)
    for base in TWINS:
        for side in ("sig", "rep"):
            print_figure(f"{base}_{side}_ff", total[f"{base}_{side}"], 1e15)

    # what a supply or the photodiode return couples into each side
    for supply in SUPPLIES:
        for base in TWINS:
            for side in ("sig", "rep"):
                print_figure(f"{base}_{side}_to_{supply}_af", between[f"{base}_{side}", supply], 1e18)
