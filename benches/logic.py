"""Calibration FSM in Icarus: the self-checking bench and the reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "cal_fsm.sv"

# testbench, figure it prints
RUNS = (
    ("cal_fsm_tb", "failures"),
    ("cal_fsm_reset_tb", "reset_unknowns"),
)
TIMEOUT_S = 300
SHOWN_LINES = 10


class BenchError(Exception):
    pass


def parse_summary(text, name):
    """The one count printed as 'name = N'; anything else is an error."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise BenchError(f"no '{name} = N' line in the simulation log")
    if len(found) > 1:
        raise BenchError(f"{len(found)} '{name}' lines in the simulation log")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"unreadable {name} value '{found[0]}'")
    return int(found[0])


def simulate(testbench, rtl, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found on PATH")

    image = folder / f"{testbench}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", testbench,
         str(BENCH_DIR / f"{testbench}.sv"), str(rtl)],
        capture_output=True, text=True, timeout=TIMEOUT_S,
    )
    (folder / f"{testbench}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{testbench} does not compile:\n{compiled.stdout}{compiled.stderr}")

    try:
        run = subprocess.run(
            ["vvp", "-n", str(image)], cwd=folder,
            capture_output=True, text=True, timeout=TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise BenchError(f"{testbench} ran past {TIMEOUT_S} s")
    log = run.stdout + run.stderr
    (folder / f"{testbench}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode} on {testbench}:\n{log[-2000:]}")
    return log


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    args = parser.parse_args()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for testbench, name in RUNS:
            log = simulate(testbench, args.rtl.resolve(), out)
            figures[name] = parse_summary(log, name)
            misses = [line for line in log.splitlines()
                      if line.startswith(("FAIL", "unknown output"))]
            for line in misses[:SHOWN_LINES]:
                print(f"{testbench}: {line}")
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench did not run: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
