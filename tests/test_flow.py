import json
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from benches.flow import DESIGN, FlowError, read_figures

REPORT_LOG = (
    "read_liberty -corner slow /lib/sky130_fd_sc_hd__ss_100C_1v60.lib\n"
    "read_liberty -corner fast /lib/sky130_fd_sc_hd__ff_n40C_1v95.lib\n"
)
FINISH = {"finish__timing__setup__ws": 32.5, "finish__timing__hold__ws": 0.09,
          "finish__design__instance__area": 1337.5, "finish__design__die__area": 6400}
ROUTE = {"detailedroute__route__drc_errors": 0}
DRC_MARKER = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"


def work_home(folder, report_log=REPORT_LOG, finish=FINISH, route=ROUTE, drc=""):
    logs = folder / "logs" / DESIGN
    reports = folder / "reports" / DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if report_log is not None:
        (logs / "6_report.log").write_text(report_log)
    if finish is not None:
        (logs / "6_report.json").write_text(json.dumps(finish))
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    return folder


def test_figures_read(tmp_path):
    figures = read_figures(work_home(tmp_path))
    assert figures == {"setup_slack_ns": 32.5, "hold_slack_ns": 0.09, "route_violations": 0,
                       "cell_area_um2": 1337.5, "die_area_um2": 6400}


def test_drc_markers_counted(tmp_path):
    figures = read_figures(work_home(tmp_path, drc=DRC_MARKER * 3))
    assert figures["route_violations"] == 3


@pytest.mark.parametrize("missing", [
    pytest.param({"report_log": None}, id="report_log"),
    pytest.param({"report_log": REPORT_LOG.splitlines()[0]}, id="fast_corner"),
    pytest.param({"finish": None}, id="finish_metrics"),
    pytest.param({"finish": {"finish__timing__setup__ws": 1.0}}, id="hold_metric"),
    pytest.param({"finish": {**FINISH, "finish__timing__hold__ws": "N/A"}}, id="hold_not_a_number"),
    pytest.param({"finish": {key: value for key, value in FINISH.items() if "area" not in key}}, id="area_metrics"),
    pytest.param({"route": None}, id="route_metrics"),
    pytest.param({"route": {}}, id="drc_metric"),
    pytest.param({"drc": None}, id="drc_report"),
])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(FlowError):
        read_figures(work_home(tmp_path, **missing))


def test_garbled_json_fails(tmp_path):
    folder = work_home(tmp_path)
    (folder / "logs" / DESIGN / "6_report.json").write_text("{\"finish__timing")
    with pytest.raises(FlowError):
        read_figures(folder)
