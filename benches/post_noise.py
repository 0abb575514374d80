import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from runeye_meas import MeasurementError
from runeye_meas.netlist import core_groups

CORE_GROUPS = ["rd", "input_sink", "booster", "m1"]
CORE_DEVICE = re.compile(r"xdut\.xcore\.([^.]+)\.")

# instance paths in the front end outside the core, first match wins
GROUPS = [(name, None) for name in CORE_GROUPS] + [
    ("gain_stage", r"xdut\.xgain\."),
    ("dac", r"xdut\.xdac\."),
    ("bias", r"xdut\.xbias\."),
    ("comparator", r"xdut\.xcmp\."),
    ("receiver", r"xdut\.(xth|xlai|xla1|xla2|xcmos|xlos)\."),
]

# device totals only: a MOS total ends in its model name, a resistor in its body or head
DEVICE = re.compile(r"^inoise_total[._](?P<path>\S+?\.(msky130_fd_pr__\w+|rbody|rhead|\w+))\s*=\s*(?P<value>\S+)$")
PART = re.compile(r"\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$|_thermal$|_flicker$")

run = Path(os.environ["SIGNOFF_DIR"])
path = run / "noise_sources.txt"
if not path.is_file():
    raise MeasurementError(f"{path}: missing")

# The core's devices are grouped by their terminals, because an extracted core renames them.
netlist = run / "cells.spice"
if not netlist.is_file():
    raise MeasurementError(f"{netlist}: missing")
core = core_groups(netlist.read_text())

# A decade sweep that stops short of 250 MHz integrates too little.
log = (run / "run.log").read_text() if (run / "run.log").is_file() else ""
stop = re.search(r"^noise_stop_mhz = (\S+)$", log, re.M)
if not stop:
    raise MeasurementError("run.log: no noise_stop_mhz")
if not float(stop.group(1)) >= 249.99:
    raise MeasurementError(f"the noise sweep stopped at {stop.group(1)} MHz, short of 250 MHz")

total = None
shares = {name: 0.0 for name, _ in GROUPS}
other = 0.0
for line in path.read_text().splitlines():
    line = line.strip()
    if line.startswith("inoise_total ="):
        total = float(line.split("=")[1])
        continue
    match = DEVICE.match(line)
    if not match or PART.search(match.group("path")):
        continue
    value = float(match.group("value"))
    device = CORE_DEVICE.search(match.group("path"))
    if device:
        group = core.get(device.group(1))
        if group is None:
            raise MeasurementError(f"{match.group('path')}: not a device of rgc_core's netlist")
        if group == "dummy":
            other += value**2
        else:
            shares[group] += value**2
        continue
    for name, pattern in GROUPS[len(CORE_GROUPS):]:
        if re.search(pattern, match.group("path")):
            shares[name] += value**2
            break
    else:
        other += value**2

if total is None or not math.isfinite(total) or total <= 0:
    raise MeasurementError(f"{path}: no inoise_total")
accounted = math.sqrt(sum(shares.values()) + other)
if abs(accounted - total) > 0.05 * total:
    raise MeasurementError(f"sources add to {accounted:.3g} A, not the total {total:.3g} A")

print("Input noise by source, nA rms to 250 MHz (rss adds to the total):")
for name, _ in GROUPS:
    print(f"  {name:12s} {math.sqrt(shares[name]) * 1e9:7.1f}")
print(f"  {'other':12s} {math.sqrt(other) * 1e9:7.1f}")
