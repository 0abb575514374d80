import math
from pathlib import Path

import numpy as np
import pytest

from runeye_meas.bits import check_bits, crossings, edge_jitter, ready_time, response_times
from runeye_meas.errors import MeasurementError
from runeye_meas.eye import prbs7
from runeye_meas.los import ramp_lag, ramp_levels
from runeye_meas.squelch import squelch_breaks, squelched
from runeye_meas.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"
UI = 1 / 300e6
VDD = 1.8


def logic_output(bits, t_first, latency, edge=0.1e-9, points_per_bit=20, tail_bits=8, flips=()):
    """Full-swing output that repeats `bits` `latency` seconds after bit k starts at t_first + k*UI."""
    bits = np.array(bits, dtype=int)
    for index in flips:
        bits[index] ^= 1
    t = np.arange(0, t_first + (len(bits) + tail_bits) * UI, UI / points_per_bit)
    position = (t - t_first - latency) / UI
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    level = np.where(position < 0, 0, bits[index]) * VDD
    return t, level


# BIT CHECK
def test_bits_found_after_latency():
    bits = prbs7(300)
    t, data = logic_output(bits, 100e-9, 1.3 * UI)
    result = check_bits(t, data, VDD / 2, bits, UI, 100e-9, 100e-9)
    assert result["errors"] == 0
    assert result["counted"] == 300
    # the centre of the output's eye is half a bit after the latency
    assert result["delay"] == pytest.approx(1.8 * UI, abs=UI / 16)


def test_single_wrong_bit_counted():
    bits = prbs7(300)
    t, data = logic_output(bits, 100e-9, 0.4 * UI, flips=(250,))
    result = check_bits(t, data, VDD / 2, bits, UI, 100e-9, 100e-9)
    assert result["errors"] == 1
    assert not result["correct"][250]


def test_errors_before_count_start_not_counted():
    bits = prbs7(400)
    t, data = logic_output(bits, 100e-9, 0.4 * UI, flips=(3, 10, 50))
    count_from = 100e-9 + 100 * UI
    result = check_bits(t, data, VDD / 2, bits, UI, 100e-9, count_from)
    assert result["errors"] == 0
    assert result["counted"] == 300


def test_inverted_output_is_all_wrong():
    bits = prbs7(300)
    t, data = logic_output(1 - bits, 100e-9, 0.4 * UI)
    result = check_bits(t, data, VDD / 2, bits, UI, 100e-9, 100e-9)
    # the best delay of an inverted PRBS7 still misses about half the bits
    assert result["errors"] > 100


def test_half_rate_output_fails():
    bits = prbs7(300)
    t, data = logic_output(bits, 100e-9, 0.4 * UI)
    result = check_bits(t, data, VDD / 2, bits, UI / 2, 100e-9, 100e-9, min_counted=100)
    assert result["errors"] > 50


def test_stuck_output_fails():
    bits = prbs7(300)
    t = np.linspace(0, 1.2e-6, 5000)
    result = check_bits(t, np.zeros_like(t), VDD / 2, bits, UI, 100e-9, 100e-9)
    assert result["errors"] == np.count_nonzero(bits)


def test_truncated_record_fails():
    bits = prbs7(300)
    t, data = logic_output(bits, 100e-9, 0.4 * UI)
    keep = t < 100e-9 + 200 * UI
    with pytest.raises(MeasurementError, match="truncated"):
        check_bits(t[keep], data[keep], VDD / 2, bits, UI, 100e-9, 100e-9)


def test_too_few_counted_bits_fail():
    bits = prbs7(300)
    t, data = logic_output(bits, 100e-9, 0.4 * UI)
    with pytest.raises(MeasurementError, match="at least 200"):
        check_bits(t, data, VDD / 2, bits, UI, 100e-9, 100e-9 + 150 * UI)


def test_garbled_record_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "sens_garbled.dat", ["data", "los", "ipd"])


# READY TIME
def test_ready_after_last_wrong_bit():
    instants = np.arange(10) * 1.0
    correct = np.array([0, 0, 1, 1, 0, 1, 1, 1, 1, 1], dtype=bool)
    assert ready_time(instants, correct) == 5.0


def test_ready_needs_a_correct_end():
    with pytest.raises(MeasurementError):
        ready_time(np.arange(4) * 1.0, np.array([1, 1, 1, 0], dtype=bool))


def test_ready_time_from_the_bit_check():
    bits = prbs7(300)
    t, data = logic_output(bits, 100e-9, 0.4 * UI, flips=(20,))
    result = check_bits(t, data, VDD / 2, bits, UI, 100e-9, 100e-9)
    expected = 100e-9 + 21 * UI + result["delay"]
    assert ready_time(result["instants"], result["correct"]) == pytest.approx(expected, rel=1e-9)


# JITTER
def test_jitter_of_displaced_edges():
    bits = prbs7(300)
    t, data = logic_output(bits, 100e-9, 0.4 * UI, points_per_bit=200)
    edges = crossings(t, data, VDD / 2)
    # move every other edge 0.05 UI late by delaying those output transitions
    shifted = data.copy()
    for index, edge in enumerate(edges):
        if index % 2:
            late = (t >= edge) & (t < edge + 0.05 * UI)
            shifted[late] = data[np.searchsorted(t, edge) - 1]
    result = check_bits(t, shifted, VDD / 2, bits, UI, 100e-9, 100e-9)
    jitter = edge_jitter(t, shifted, VDD / 2, UI, result["delay"], 100e-9, 110e-9, 900e-9)
    assert jitter == pytest.approx(0.05, abs=0.012)


def test_jitter_needs_edges():
    t = np.linspace(0, 1e-6, 1000)
    with pytest.raises(MeasurementError):
        edge_jitter(t, np.zeros_like(t), VDD / 2, UI, 0.5 * UI, 0, 0, 1e-6)


# LOS RESPONSE
def los_record(clear_at, set_at):
    t = np.linspace(0, 5e-6, 50001)
    los = np.where((t > clear_at) & (t < set_at), 0.0, VDD)
    return t, los


def test_response_times():
    t, los = los_record(2.6e-6, 4.1e-6)
    clear, set_time = response_times(t, los, VDD / 2, 2.35e-6, 3.9e-6)
    assert clear == pytest.approx(0.25e-6, abs=2e-9)
    assert set_time == pytest.approx(0.2e-6, abs=2e-9)


def test_response_swapped_edges_fail():
    # los clears only after the light stops: the light was never seen
    t, los = los_record(4.0e-6, 4.5e-6)
    with pytest.raises(MeasurementError, match="does not clear"):
        response_times(t, los, VDD / 2, 2.35e-6, 3.9e-6)


def test_response_never_sets_fails():
    t, los = los_record(2.6e-6, 9e-6)
    with pytest.raises(MeasurementError, match="does not set"):
        response_times(t, los, VDD / 2, 2.35e-6, 3.9e-6)


# LOS LEVELS FROM A RAMP
ZT = 3.6e3
TAU = 200e-9


def ramp_record(set_ua=1.25, clear_ua=1.75, start=2.4e-6, rise=1.2e-6, peak_ua=3.0, offset=0.0):
    """Ramp up and down, a front end of ZT, a threshold lagging by TAU, and an ideal comparator."""
    t = np.arange(0, start + 2 * rise + 0.3e-6, 1e-9)
    current = np.interp(t, [0, start, start + rise, start + 2 * rise], [0, 0, peak_ua * 1e-6, 0])
    vdiff = offset + ZT * current
    threshold = np.empty_like(vdiff)
    threshold[0] = vdiff[0]
    for index in range(1, len(t)):
        threshold[index] = threshold[index - 1] + (vdiff[index] - threshold[index - 1]) * (t[index] - t[index - 1]) / TAU
    los = np.empty_like(t)
    state = 1
    for index, level in enumerate(threshold - offset):
        if state and level > clear_ua * 1e-6 * ZT:
            state = 0
        elif not state and level < set_ua * 1e-6 * ZT:
            state = 1
        los[index] = state * VDD
    return t, current, vdiff, threshold, los, (start, start + rise, start + 2 * rise)


def test_ramp_levels_lag_free():
    t, current, vdiff, threshold, los, ramp = ramp_record()
    levels = ramp_levels(t, current, vdiff, threshold, los, VDD / 2, *ramp)
    # the threshold lags by TAU x 2.5 uA/us = 0.5 uA, which the mapping removes
    assert levels["clear"] == pytest.approx(1.75e-6, rel=0.01)
    assert levels["set"] == pytest.approx(1.25e-6, rel=0.01)
    assert levels["hysteresis_db"] == pytest.approx(20 * math.log10(1.75 / 1.25), abs=0.1)


def test_ramp_levels_keep_the_dark_offset_out():
    t, current, vdiff, threshold, los, ramp = ramp_record(offset=2e-3)
    levels = ramp_levels(t, current, vdiff, threshold, los, VDD / 2, *ramp)
    # a dark residual of 2 mV moves both levels by 2 mV / ZT, which stays in them
    assert levels["clear"] == pytest.approx(1.75e-6, rel=0.01)


def test_ramp_swapped_levels_fail():
    # clear below set: los chatters, clearing and setting more than once
    t, current, vdiff, threshold, los, ramp = ramp_record()
    with pytest.raises(MeasurementError):
        ramp_levels(t, current, vdiff, threshold, VDD - los, VDD / 2, *ramp)


def test_ramp_never_clearing_fails():
    t, current, vdiff, threshold, los, ramp = ramp_record(set_ua=3.5, clear_ua=3.6)
    with pytest.raises(MeasurementError, match="clears 0 times"):
        ramp_levels(t, current, vdiff, threshold, los, VDD / 2, *ramp)


def test_ramp_truncated_fails():
    t, current, vdiff, threshold, los, ramp = ramp_record()
    keep = t < ramp[1] + 0.2e-6
    with pytest.raises(MeasurementError, match="truncated"):
        ramp_levels(t[keep], current[keep], vdiff[keep], threshold[keep], los[keep], VDD / 2, *ramp)


# SQUELCH
def squelch_record(gaps=(), pulses=()):
    t = np.linspace(0, 3e-6, 3001)
    los = np.full_like(t, VDD)
    data = np.zeros_like(t)
    for start, stop in gaps:
        los[(t >= start) & (t < stop)] = 0
    for start, stop in pulses:
        data[(t >= start) & (t < stop)] = VDD
    return t, los, data


def test_squelch_holds():
    t, los, data = squelch_record()
    assert squelch_breaks(t, los, data, VDD, 0.2e-6, 2.3e-6) == 0
    assert squelched(t, los, data, VDD, 0.2e-6, 2.3e-6) == 1


def test_squelch_breaks_counted():
    # a los gap that overlaps a data pulse is one break, a separate pulse another
    t, los, data = squelch_record(gaps=[(1.0e-6, 1.4e-6)], pulses=[(1.2e-6, 1.3e-6), (2.0e-6, 2.01e-6)])
    assert squelch_breaks(t, los, data, VDD, 0.2e-6, 2.3e-6) == 2
    assert squelched(t, los, data, VDD, 0.2e-6, 2.3e-6) == 0


def test_squelch_break_at_window_start():
    t, los, data = squelch_record(gaps=[(0.0, 0.5e-6)])
    assert squelch_breaks(t, los, data, VDD, 0.2e-6, 2.3e-6) == 1


def test_squelch_outside_record_fails():
    t, los, data = squelch_record()
    with pytest.raises(MeasurementError, match="does not cover"):
        squelch_breaks(t, los, data, VDD, 0.2e-6, 3.5e-6)


def test_ramp_lag_is_the_time_constant():
    t, current, vdiff, threshold, los, ramp = ramp_record()
    # 1.2 us of rise leaves 5 time constants for the start to die away
    assert ramp_lag(t, vdiff, threshold, ramp[0] + 0.8e-6, ramp[1], ramp[0]) == pytest.approx(TAU, rel=0.02)


def test_ramp_lag_twice_the_time_constant():
    t, current, vdiff, threshold, los, ramp = ramp_record(rise=2.4e-6)
    slow = np.empty_like(vdiff)
    slow[0] = vdiff[0]
    for index in range(1, len(t)):
        slow[index] = slow[index - 1] + (vdiff[index] - slow[index - 1]) * (t[index] - t[index - 1]) / (2 * TAU)
    assert ramp_lag(t, vdiff, slow, ramp[0] + 1.6e-6, ramp[1], ramp[0]) == pytest.approx(2 * TAU, rel=0.03)


def test_ramp_lag_truncated_fails():
    t, current, vdiff, threshold, los, ramp = ramp_record()
    keep = t < ramp[0] + 0.5e-6
    with pytest.raises(MeasurementError, match="truncated"):
        ramp_lag(t[keep], vdiff[keep], threshold[keep], ramp[0] + 0.8e-6, ramp[1], ramp[0])


def test_ramp_lag_needs_a_rising_output():
    t, current, vdiff, threshold, los, ramp = ramp_record()
    with pytest.raises(MeasurementError, match="rise steadily"):
        ramp_lag(t, -vdiff, threshold, ramp[0] + 0.8e-6, ramp[1], ramp[0])
