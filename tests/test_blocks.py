from pathlib import Path

import numpy as np
import pytest

from runeye_meas import MeasurementError
from runeye_meas.comparator import decision_delay, decisions_from_levels, switching_point
from runeye_meas.dac import fine_coverage, rows_of_codes, saturation_margin, transfer_linearity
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


# DAC FINE TRIM
# ss_cold figures of the interface: 0.912 uA rounding unit, widest step 2.59 uA, fine unit 0.228 uA
ROUNDING = 0.912e-6
WIDEST = 2.59e-6
FINE_UNIT = 0.228e-6


def test_fine_transfer_of_an_ideal_dac():
    fine = np.arange(8)
    difference = (2 * fine - 6) * FINE_UNIT
    result = transfer_linearity(fine, difference)
    assert result["step"] == pytest.approx(2 * FINE_UNIT)
    assert difference[0] - difference[3] == pytest.approx(-6 * FINE_UNIT)
    assert difference[7] - difference[3] == pytest.approx(8 * FINE_UNIT)


def test_fine_coverage_known_answer():
    coverage = fine_coverage(ROUNDING, WIDEST, -6 * FINE_UNIT, 8 * FINE_UNIT, FINE_UNIT, 2 * FINE_UNIT)
    assert coverage["residual_low"] == pytest.approx(-1.678e-6)
    assert coverage["residual_high"] == pytest.approx(0.912e-6)
    assert coverage["margin_negative"] == pytest.approx(1.824e-6 - 1.678e-6)
    assert coverage["margin_positive"] == pytest.approx(1.368e-6 - 0.912e-6)
    assert coverage["reach_negative"] == pytest.approx(1.824e-6 - 1.678e-6 + FINE_UNIT)
    assert coverage["reach_positive"] == pytest.approx(1.368e-6 - 0.912e-6 + FINE_UNIT)


def test_fine_coverage_catches_a_halved_span():
    coverage = fine_coverage(ROUNDING, WIDEST, -3 * FINE_UNIT, 4 * FINE_UNIT, FINE_UNIT / 2, FINE_UNIT)
    assert coverage["margin_negative"] == pytest.approx(0.912e-6 - 1.678e-6)
    assert coverage["margin_negative"] < 0
    assert coverage["margin_positive"] < 0


def test_fine_coverage_of_a_swapped_span_fails():
    # a fine DAC whose always-on unit went to the replica side spans -2 to +1.5 units
    swapped = fine_coverage(ROUNDING, WIDEST, -8 * FINE_UNIT, 6 * FINE_UNIT, FINE_UNIT, 2 * FINE_UNIT)
    assert swapped["margin_negative"] < 0 < swapped["margin_positive"]
    with pytest.raises(MeasurementError, match="below the zero trim"):
        fine_coverage(ROUNDING, WIDEST, 8 * FINE_UNIT, -6 * FINE_UNIT, FINE_UNIT, 2 * FINE_UNIT)


def test_fine_coverage_takes_the_widest_step_of_the_transfer():
    codes = np.arange(64)
    for wide, narrow in ((31, 15), (15, 31)):
        steps = np.full(63, 2e-6)
        steps[wide] += 0.59e-6
        steps[narrow] -= 0.3e-6
        output = np.concatenate(([-64e-6], -64e-6 + np.cumsum(steps)))
        widest = transfer_linearity(codes, output)["largest_step"]
        assert widest == pytest.approx(WIDEST)
        coverage = fine_coverage(ROUNDING, widest, -6 * FINE_UNIT, 8 * FINE_UNIT, FINE_UNIT, 2 * FINE_UNIT)
        assert coverage["residual_low"] == pytest.approx(-1.678e-6)


def test_fine_coverage_rejects_bad_input():
    with pytest.raises(MeasurementError):
        fine_coverage(ROUNDING, np.nan, -1e-6, 1e-6, FINE_UNIT, 2 * FINE_UNIT)
    with pytest.raises(MeasurementError):
        fine_coverage(-ROUNDING, WIDEST, -1e-6, 1e-6, FINE_UNIT, 2 * FINE_UNIT)
    with pytest.raises(MeasurementError):
        fine_coverage(ROUNDING, WIDEST, -1e-6, 1e-6, 0.0, 2 * FINE_UNIT)


@pytest.mark.parametrize("vsd, low", [([0.8, 0.59, 0.7], 1), ([0.59, 0.8, 0.7], 0), ([0.8, 0.7, 0.59], 2)])
def test_saturation_margin_finds_the_least(vsd, low):
    margin, index = saturation_margin(vsd, [0.27, 0.27, 0.27])
    assert margin == pytest.approx(0.32)
    assert index == low


def test_saturation_margin_weighs_the_saturation_voltage():
    # the larger drop is the tighter unit when its saturation voltage is higher still
    margin, index = saturation_margin([0.6, 0.7], [0.13, 0.5])
    assert index == 1
    assert margin == pytest.approx(0.2)
    margin, index = saturation_margin([0.7, 0.6], [0.5, 0.13])
    assert index == 0


def test_saturation_margin_out_of_saturation_is_negative():
    margin, _ = saturation_margin([0.2], [0.27])
    assert margin == pytest.approx(-0.07)


def test_saturation_margin_rejects_bad_input():
    with pytest.raises(MeasurementError):
        saturation_margin([], [])
    with pytest.raises(MeasurementError):
        saturation_margin([0.5, np.nan], [0.2, 0.2])
    with pytest.raises(MeasurementError):
        saturation_margin([0.5, 0.6], [0.2])
    with pytest.raises(MeasurementError):
        saturation_margin([0.5], [-0.2])


def test_rows_of_codes():
    rows_of_codes(np.arange(8.0), 8)
    with pytest.raises(MeasurementError, match="not all there"):
        rows_of_codes(np.arange(7.0), 8)
    with pytest.raises(MeasurementError, match="not all there"):
        rows_of_codes([0, 1, 3, 2, 4, 5, 6, 7], 8)
    with pytest.raises(MeasurementError, match="not all there"):
        rows_of_codes([0, 1, 2, 2, 4, 5, 6, 7], 8)


def test_fine_table_with_a_missing_code_fails():
    table = read_table(CASES / "dac_fine_missing_code.txt", 8)
    with pytest.raises(MeasurementError, match="not all there"):
        rows_of_codes(table[:, 0], 8)


def test_fine_table_garbled_fails():
    with pytest.raises(MeasurementError, match="not a row of numbers"):
        read_table(CASES / "dac_fine_garbled.txt", 8)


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
