import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["rgc_core", "gain_stage", "dac", "comparator", "bias", "threshold", "la_input", "la_stage", "to_cmos", "los_detector"]
KINDS = {"fet": "transistors", "res": "resistors", "cap": "capacitors"}
MODEL = re.compile(r"^sky130_fd_pr__(?P<kind>nfet|pfet|res|cap)_\w+$")
SIZE = re.compile(r"^(?P<name>w|l)=(?P<value>[0-9.eE+-]+)$")


def device_area(path):
    """Sum of W x L by kind, in um2, for every kit device of one subcircuit file."""
    areas = {kind: 0.0 for kind in KINDS.values()}
    counts = {kind: 0 for kind in KINDS.values()}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split(";")[0].strip()
        if not text or text.startswith("*") or text.startswith("."):
            continue
        if text.startswith("+"):
            raise SystemExit(f"{path}:{number}: continuation lines are not read")
        fields = text.split()
        letter = fields[0][0].upper()

        # C elements are the estimated wire loads, which occupy no device area
        if letter == "C":
            continue
        if letter != "X":
            raise SystemExit(f"{path}:{number}: element {fields[0]} is not a kit device or a wire load")
        models = [field for field in fields if MODEL.match(field)]
        if len(models) != 1:
            raise SystemExit(f"{path}:{number}: no single kit device model in {text[:60]!r}")
        kind = MODEL.match(models[0]).group("kind")
        kind = KINDS["fet" if kind in ("nfet", "pfet") else kind]

        sizes = {}
        for field in fields:
            match = SIZE.match(field.lower())
            if match:
                sizes[match.group("name")] = float(match.group("value"))
        if set(sizes) != {"w", "l"} or any(value <= 0 for value in sizes.values()):
            raise SystemExit(f"{path}:{number}: needs positive w and l: {text[:60]!r}")
        if any(field.lower().startswith("m=") for field in fields):
            raise SystemExit(f"{path}:{number}: m= is not counted")
        areas[kind] += sizes["w"] * sizes["l"]
        counts[kind] += 1
    if not any(counts.values()):
        raise SystemExit(f"{path}: no kit devices")
    return areas, counts


def main():
    print("| Block | Transistors | Resistors | MIM capacitors | Device area (um2) |")
    print("|---|---|---|---|---|")
    for cell in CELLS:
        areas, counts = device_area(ROOT / "cells" / f"{cell}.spice")
        columns = [f"{counts[kind]}, {areas[kind]:.1f}" for kind in KINDS.values()]
        print(f"| `{cell}` | " + " | ".join(columns) + f" | {sum(areas.values()):.1f} |")


if __name__ == "__main__":
    main()
