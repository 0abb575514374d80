import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from runeye_meas import MeasurementError
from runeye_meas.netlist import net_capacitance, subcircuit
from runeye_meas.waveform import print_figure

TWINS = ["in", "out", "gate", "boost", "sink"]
SUPPLIES = ["vdd", "pd_return"]


def coupling(netlist, cell="rgc_core"):
    """Wiring capacitance between each pair of nets, in farads, keyed by both orders."""
    _, lines = subcircuit(netlist, cell)
    between = defaultdict(float)
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("c"):
            continue
        try:
            value = float(re.sub(r"f$", "e-15", fields[3], flags=re.I))
        except (IndexError, ValueError):
            raise MeasurementError(f"capacitor line without a value: {line}") from None
        first, second = (net.lower() for net in fields[1:3])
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
