"""Calibration FSM through the stock OpenROAD flow on sky130hd, slow and fast corners."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "cal_fsm" / "config.mk"
DESIGN = "sky130hd/cal_fsm/base"
CORNERS = ("slow", "fast")
NUM_CORES = 2
TIMEOUT_S = 1800


class FlowError(Exception):
    pass


def read_json(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not readable JSON: {error}")


def metric(metrics, key, path):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{key} missing or not a number in {path}")
    return value


def count_drc_markers(path):
    """Violations listed in the detailed router's DRC report."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return len(re.findall(r"^\s*violation type:", path.read_text(), re.MULTILINE | re.IGNORECASE))


def read_figures(work_home):
    logs = work_home / "logs" / DESIGN
    reports = work_home / "reports" / DESIGN

    # Both Liberty corners must have been timed, or the slack is one corner's.
    report_log = logs / "6_report.log"
    if not report_log.is_file():
        raise FlowError(f"{report_log} is missing")
    text = report_log.read_text()
    for corner in CORNERS:
        if not re.search(rf"read_liberty -corner {corner} \S+", text):
            raise FlowError(f"the final report did not read the {corner} corner's Liberty")

    finish = logs / "6_report.json"
    finish_metrics = read_json(finish)
    setup = metric(finish_metrics, "finish__timing__setup__ws", finish)
    hold = metric(finish_metrics, "finish__timing__hold__ws", finish)

    route = logs / "5_2_route.json"
    route_metrics = read_json(route)
    errors = metric(route_metrics, "detailedroute__route__drc_errors", route)
    markers = count_drc_markers(reports / "5_route_drc.rpt")

    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": max(int(errors), markers),
        "cell_area_um2": metric(finish_metrics, "finish__design__instance__area", finish),
        "die_area_um2": metric(finish_metrics, "finish__design__die__area", finish),
    }


def run_flow(work_home, log_path):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile under FLOW_HOME '{flow_home}'")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found on PATH")

    # Start from an empty work folder, so that make never reuses a stale step.
    shutil.rmtree(work_home, ignore_errors=True)
    work_home.mkdir(parents=True)

    # abc can hang with a private TMPDIR, so the flow gets /tmp.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}", f"NUM_CORES={NUM_CORES}",
        "finish",
    ]
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                    env=environment, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {TIMEOUT_S} s, see {log_path}")
    if result.returncode != 0:
        tail = "".join(log_path.read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"the flow stopped with status {result.returncode}:\n{tail}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")))
    args = parser.parse_args()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    work_home = out / "orfs"

    try:
        start = time.monotonic()
        run_flow(work_home, out / "flow.log")
        print(f"flow finished in {time.monotonic() - start:.0f} s")
        figures = read_figures(work_home)
    except (FlowError, OSError) as error:
        print(f"flow bench did not run: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {figures['die_area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
