from pathlib import Path

import numpy as np
import pytest

from runeye_meas import MeasurementError
from runeye_meas.comparator import decision_delay, decisions_from_levels, switching_point
from runeye_meas.dac import transfer_linearity
from runeye_meas.samples import summarize
from runeye_meas.table import read_figures, read_table

CASES = Path(__file__).parent / "cases"


# SWITCHING POINT
def bisection(threshold, lower=-32.0, upper=32.0, steps=12):
    """Trials and decisions of the deck's search on an ideal comparator."""
    trials, decisions = [], []
    for _ in range(steps):
        trial = (lower + upper) / 2
        decision = trial > threshold
        trials.append(trial)
        decisions.append(decision)
        if decision:
            upper = trial
        else:
            lower = trial
    return np.array(trials), np.array(decisions)


@pytest.mark.parametrize("threshold", [1.3, -1.3, 7.77, -20.1])
def test_switching_point_of_a_bisection(threshold):
    point, width = switching_point(*bisection(threshold))
    assert width == pytest.approx(64 / 2**12)
    assert abs(point - threshold) <= width / 2


def test_switching_point_of_unordered_trials():
    inputs = np.array([3.0, -2.0, 0.5, -0.5, 1.0, 0.0])
    point, width = switching_point(inputs, inputs > 0.2)
    assert point == pytest.approx(0.25)
    assert width == pytest.approx(0.5)


def test_switching_point_outside_the_range_fails():
    with pytest.raises(MeasurementError, match="bracket"):
        switching_point(*bisection(40.0))
    with pytest.raises(MeasurementError, match="bracket"):
        switching_point(*bisection(-40.0))


def test_switching_point_of_inconsistent_decisions_fails():
    inputs = np.array([-1.0, 1.0, 2.0])
    with pytest.raises(MeasurementError, match="monotonic"):
        switching_point(inputs, np.array([True, False, True]))


def test_switching_point_rejects_bad_input():
    with pytest.raises(MeasurementError):
        switching_point([0.0, 1.0], [False])
    with pytest.raises(MeasurementError):
        switching_point([0.0, np.nan], [False, True])
    with pytest.raises(MeasurementError):
        switching_point([0.0, 1.0], [0.0, 1.8])


# DECISIONS
def test_decisions_from_rail_levels():
    decisions = decisions_from_levels([1.79997, 6.9e-6, -1.5e-5, 1.65], 1.8)
    assert decisions.tolist() == [True, False, False, True]


def test_decision_at_mid_level_fails():
    with pytest.raises(MeasurementError, match="no logic level"):
        decisions_from_levels([1.8, 0.9, 0.0], 1.8)


def test_decisions_reject_bad_input():
    with pytest.raises(MeasurementError):
        decisions_from_levels([], 1.8)
    with pytest.raises(MeasurementError):
        decisions_from_levels([1.8, np.nan], 1.8)


# DECISION TIME
def ramp(t, start, duration, rising=True, high=1.8):
    share = np.clip((t - start) / duration, 0, 1)
    return high * (share if rising else 1 - share)


def test_decision_delay_rising_and_falling():
    t = np.linspace(0, 100e-9, 20001)
    clock = ramp(t, 25e-9, 0.2e-9) - ramp(t, 50e-9, 0.2e-9) + ramp(t, 75e-9, 0.2e-9)
    # the clock crosses half the supply 0.1 ns into its edge at 75 ns
    rising = ramp(t, 75.5e-9, 0.2e-9)
    falling = ramp(t, 75.8e-9, 0.2e-9, rising=False)
    assert decision_delay(t, clock, rising, 0.9, 70e-9) == pytest.approx(0.5e-9, abs=5e-12)
    assert decision_delay(t, clock, falling, 0.9, 70e-9) == pytest.approx(0.8e-9, abs=5e-12)


def test_decision_delay_ignores_the_earlier_edge():
    t = np.linspace(0, 100e-9, 20001)
    clock = ramp(t, 25e-9, 0.2e-9) - ramp(t, 50e-9, 0.2e-9) + ramp(t, 75e-9, 0.2e-9)
    out = ramp(t, 25.4e-9, 0.2e-9) - ramp(t, 78e-9, 0.2e-9)
    assert decision_delay(t, clock, out, 0.9, 70e-9) == pytest.approx(3.0e-9, abs=5e-12)


def test_decision_delay_without_a_decision_fails():
    t = np.linspace(0, 100e-9, 2001)
    clock = ramp(t, 75e-9, 0.2e-9)
    with pytest.raises(MeasurementError, match="does not change"):
        decision_delay(t, clock, np.zeros_like(t), 0.9, 70e-9)
    with pytest.raises(MeasurementError, match="no rising clock edge"):
        decision_delay(t, np.zeros_like(t), ramp(t, 80e-9, 0.2e-9), 0.9, 70e-9)


def test_decision_delay_rejects_bad_input():
    t = np.linspace(0, 100e-9, 2001)
    clock = ramp(t, 75e-9, 0.2e-9)
    out = ramp(t, 76e-9, 0.2e-9)
    out[5] = np.nan
    with pytest.raises(MeasurementError):
        decision_delay(t, clock, out, 0.9, 70e-9)
    with pytest.raises(MeasurementError):
        decision_delay(t, clock, out[:-1], 0.9, 70e-9)


# DAC LINEARITY
def test_ideal_dac_transfer():
    codes = np.arange(64)
    result = transfer_linearity(codes, (2 * codes - 64) * 1e-6)
    assert result["step"] == pytest.approx(2e-6)
    assert result["dnl"] == pytest.approx(0, abs=1e-9)
    assert result["inl"] == pytest.approx(0, abs=1e-9)
    assert result["monotonic"]


def test_dac_step_of_falling_transfer_is_negative():
    codes = np.arange(64)
    result = transfer_linearity(codes, (64 - 2 * codes) * 1e-6)
    assert result["step"] == pytest.approx(-2e-6)
    assert result["monotonic"]


def test_dac_known_step_errors():
    # a major-carry error at 31 to 32 of +0.5 step, returned at the last step so the endpoints stay
    codes = np.arange(64)
    steps = np.full(63, 2e-6)
    steps[31] += 1e-6
    steps[62] -= 1e-6
    output = np.concatenate(([-64e-6], -64e-6 + np.cumsum(steps)))
    result = transfer_linearity(codes, output)
    assert result["step"] == pytest.approx(2e-6)
    assert result["dnl"] == pytest.approx(0.5)
    assert result["inl"] == pytest.approx(0.5)
    assert result["largest_step"] == pytest.approx(3e-6)
    assert result["smallest_step"] == pytest.approx(1e-6)


@pytest.mark.parametrize("order", [(0.3, -0.4), (-0.4, 0.3)])
def test_dac_worst_dnl_in_either_order(order):
    codes = np.arange(8)
    steps = np.ones(7)
    steps[2] += order[0]
    steps[5] += order[1]
    steps[6] -= order[0] + order[1]
    output = np.concatenate(([0.0], np.cumsum(steps)))
    assert transfer_linearity(codes, output)["dnl"] == pytest.approx(-0.4)


def test_dac_non_monotonic_transfer():
    output = np.array([0.0, 1.0, 0.9, 3.0, 4.0])
    result = transfer_linearity(np.arange(5), output)
    assert not result["monotonic"]
    assert result["smallest_step"] == pytest.approx(-0.1)


def test_dac_rejects_bad_input():
    codes = np.arange(8)
    with pytest.raises(MeasurementError):
        transfer_linearity(codes, np.zeros(8))
    with pytest.raises(MeasurementError):
        transfer_linearity(codes[::-1], np.arange(8.0))
    with pytest.raises(MeasurementError):
        transfer_linearity(np.array([0, 1, 3, 4]), np.arange(4.0))
    with pytest.raises(MeasurementError):
        transfer_linearity(codes, np.array([0, 1, 2, np.nan, 4, 5, 6, 7.0]))


# SAMPLES
def test_summary_of_known_samples():
    summary = summarize([1.0, 2.0, 3.0, 4.0])
    assert summary["mean"] == pytest.approx(2.5)
    assert summary["sigma"] == pytest.approx(np.sqrt(5 / 3))
    assert summary["count"] == 4


@pytest.mark.parametrize("values, worst", [([1.0, -3.0, 2.0], -3.0), ([-1.0, 3.0, -2.0], 3.0), ([2.0, -3.0], -3.0), ([-3.0, 2.0], -3.0)])
def test_summary_worst_keeps_its_sign(values, worst):
    assert summarize(values)["worst"] == worst


def test_summary_rejects_bad_input():
    with pytest.raises(MeasurementError):
        summarize([1.0])
    with pytest.raises(MeasurementError):
        summarize([1.0, np.nan])


# FILES
def test_read_table():
    table = read_table(CASES / "trials_three_rows.txt", 4)
    assert table.shape == (3, 4)
    assert table[1, 2] == pytest.approx(6.9e-6)
    assert table[2, 0] == 50


@pytest.mark.parametrize("name", ["trials_short_row.txt", "trials_garbled.txt", "trials_not_finite.txt", "no_such_file.txt"])
def test_read_table_rejects_bad_files(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / name, 4)


def test_read_figures():
    figures = read_figures(CASES / "figures_three.log")
    assert figures == {"offset_mv": pytest.approx(-1.36719), "hysteresis_mv": 0.0, "decision_ns": pytest.approx(0.61441)}


@pytest.mark.parametrize("name", ["figures_garbled.log", "figures_no_value.log", "no_such_file.log"])
def test_read_figures_rejects_bad_files(name):
    with pytest.raises(MeasurementError):
        read_figures(CASES / name)
