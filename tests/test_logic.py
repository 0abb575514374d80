import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from benches.logic import BenchError, parse_summary

SCRIPT = REPO / "benches" / "logic.py"
RTL = REPO / "rtl" / "cal_fsm.sv"


def run_bench(rtl, folder, environment=None):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--rtl", str(rtl), "--out", str(folder / "out")],
        capture_output=True, text=True, timeout=600, env=environment,
    )
    figures = {name: int(value)
               for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", result.stdout)}
    return result, figures


def without_reset(folder, register):
    """A copy of the FSM whose reset branch leaves one register out."""
    source = RTL.read_text()
    patched, count = re.subn(rf"(?m)^ {{12}}{register}\s+<= .*\n", "", source)
    assert count == 1, f"no single reset assignment of {register}"
    copy = folder / "cal_fsm.sv"
    copy.write_text(patched)
    return copy


# SUMMARY PARSING
def test_summary_read():
    assert parse_summary("62 calibrations\nfailures = 0\n$finish called\n", "failures") == 0
    assert parse_summary("reset_unknowns = 17\n", "reset_unknowns") == 17


@pytest.mark.parametrize("text", [
    pytest.param("", id="empty"),
    pytest.param("FAIL: time-out\n", id="missing"),
    pytest.param("failures = \n", id="no_value"),
    pytest.param("failures = x\n", id="unknown_value"),
    pytest.param("failures = -1\n", id="negative"),
    pytest.param("failures = 0\nfailures = 3\n", id="twice"),
])
def test_summary_garbled(text):
    with pytest.raises(BenchError):
        parse_summary(text, "failures")


# CLEAN FSM
def test_clean_fsm(tmp_path):
    result, figures = run_bench(RTL, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 0, "reset_unknowns": 0}, result.stdout


# REGISTERS LEFT OUT OF THE RESET
@pytest.mark.parametrize("register", [
    "code", "fine", "la_trim", "los_trim", "trial", "fine_trial", "trim_trial",
    "round_coarse", "round_fine", "test", "cmp_clk", "cmp_en", "done",
])
def test_missing_reset_seen_at_outputs(tmp_path, register):
    result, figures = run_bench(without_reset(tmp_path, register), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["reset_unknowns"] > 0, result.stdout


# Without their reset these leave every output known but the sequence wrong, which the bench sees.
# An unknown in_fine takes the else branch in simulation, so the FSM runs the fine search first,
# and an unknown trim_count never reaches its wait, so the trims never end.
@pytest.mark.parametrize("register", ["state", "settle_count", "in_fine", "trim_count"])
def test_missing_reset_seen_by_bench(tmp_path, register):
    result, figures = run_bench(without_reset(tmp_path, register), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0, result.stdout


# RUNS THAT CANNOT FINISH
def test_compile_error_fails(tmp_path):
    broken = tmp_path / "cal_fsm.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))
    result, figures = run_bench(broken, tmp_path)
    assert result.returncode != 0
    assert figures == {}


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result, figures = run_bench(RTL, tmp_path, environment)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert figures == {}
