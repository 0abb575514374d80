import numpy as np
import pytest

from runeye_meas import MeasurementError, read_wrdata
from runeye_meas.los_detector import code_references, gating, hysteresis_levels, response_time, step_and_span, trim_responses

PERIOD = 4.4e-6
RISE = (0.2e-6, 2.2e-6)
TOP = 0.2e-6
LOW, HIGH = -6e-3, 18e-3
SUPPLY = 1.8


def triangle(t):
    """The bench's sweep: a triangle from LOW to HIGH and back in each period."""
    phase = np.mod(t, PERIOD)
    rate = (HIGH - LOW) / (RISE[1] - RISE[0])
    up = LOW + rate * (phase - RISE[0])
    down = HIGH - rate * (phase - RISE[1] - TOP)
    return np.where(phase < RISE[0], LOW, np.where(phase < RISE[1], up, np.where(phase < RISE[1] + TOP, HIGH, down)))


def delayed_comparator(t, vdiff, references, delay):
    """Output high while the input, delay earlier, was below the reference of the code."""
    codes = np.minimum((t // PERIOD).astype(int), len(references) - 1)
    earlier = np.interp(t - delay, t, vdiff)
    return np.where(earlier < np.asarray(references)[codes], SUPPLY, 0.0)


def sweep(references, delay=40e-9, step=1e-9):
    t = np.arange(0, len(references) * PERIOD + step / 2, step)
    vdiff = triangle(t)
    return t, vdiff, delayed_comparator(t, vdiff, references, delay)


# REFERENCE PER CODE
def test_references_of_a_delayed_comparator():
    references = -2e-3 + 0.95e-3 * np.arange(16)
    t, vdiff, raw = sweep(references)
    found, lags = code_references(t, vdiff, raw, SUPPLY / 2, 16, PERIOD, *RISE, PERIOD)
    assert found == pytest.approx(references, abs=0.03e-3)
    assert lags == pytest.approx(np.full(16, 40e-9 * 12e3), abs=0.03e-3)


def test_step_and_span():
    figures = step_and_span(-2e-3 + 0.95e-3 * np.arange(16))
    assert figures["step"] == pytest.approx(0.95e-3)
    assert figures["span"] == pytest.approx(15 * 0.95e-3)
    with pytest.raises(MeasurementError, match="does not rise"):
        step_and_span([1e-3, 2e-3, 1.5e-3])


def test_reference_out_of_the_sweep_fails():
    references = np.full(4, 5e-3)
    references[2] = 20e-3
    t, vdiff, raw = sweep(references)
    with pytest.raises(MeasurementError, match="code 2"):
        code_references(t, vdiff, raw, SUPPLY / 2, 4, PERIOD, *RISE, PERIOD)


def test_truncated_sweep_fails():
    t, vdiff, raw = sweep(np.full(4, 5e-3))
    keep = t < 3.5 * PERIOD
    with pytest.raises(MeasurementError, match="truncated"):
        code_references(t[keep], vdiff[keep], raw[keep], SUPPLY / 2, 4, PERIOD, *RISE, PERIOD)


def test_garbled_and_truncated_files_fail(tmp_path):
    garbled = tmp_path / "sweep.dat"
    garbled.write_text("0 -0.006 0 1.8 0 1.8\n1e-9 -0.006 1e-9 nan? 1e-9 1.8\n")
    with pytest.raises(MeasurementError):
        read_wrdata(garbled, ["vdiff", "los_raw", "los"])
    truncated = tmp_path / "short.dat"
    truncated.write_text("0 -0.006 0 1.8 0 1.8\n1e-9 -0.006 1e-9\n")
    with pytest.raises(MeasurementError):
        read_wrdata(truncated, ["vdiff", "los_raw", "los"])


# HYSTERESIS
def hysteretic_ramp(set_level, clear_level, start=1e-6, rate=1e3, span=12e-3, step=2e-9):
    ramp_time = span / rate
    top = start + ramp_time
    t = np.arange(0, 2 * top - start, step)
    vdiff = np.where(t < start, 0.0, np.where(t < top, rate * (t - start), span - rate * (t - top)))
    raw = np.empty_like(t)
    state = SUPPLY
    for index, value in enumerate(vdiff):
        if state > 0 and value > clear_level:
            state = 0.0
        elif state == 0 and value < set_level:
            state = SUPPLY
        raw[index] = state
    return t, vdiff, raw, start, top


def test_hysteresis_levels():
    t, vdiff, raw, start, top = hysteretic_ramp(5e-3, 6.9e-3)
    clear, set_level = hysteresis_levels(t, vdiff, raw, SUPPLY / 2, start, top)
    assert clear == pytest.approx(6.9e-3, abs=0.01e-3)
    assert set_level == pytest.approx(5e-3, abs=0.01e-3)


def test_hysteresis_without_a_clear_fails():
    t, vdiff, raw, start, top = hysteretic_ramp(5e-3, 20e-3)
    with pytest.raises(MeasurementError, match="falls 0 times"):
        hysteresis_levels(t, vdiff, raw, SUPPLY / 2, start, top)


def test_hysteresis_of_a_truncated_ramp_fails():
    t, vdiff, raw, start, top = hysteretic_ramp(5e-3, 6.9e-3)
    keep = t < 0.9 * top
    with pytest.raises(MeasurementError, match="truncated"):
        hysteresis_levels(t[keep], vdiff[keep], raw[keep], SUPPLY / 2, start, top)


# RESPONSE
def test_response_time():
    t = np.arange(0, 400e-9, 0.2e-9)
    raw = np.where((t > 130e-9) & (t < 327e-9), 0.0, SUPPLY)
    assert response_time(t, raw, SUPPLY / 2, 100e-9, 290e-9) == pytest.approx(30e-9, abs=0.3e-9)
    assert response_time(t, raw, SUPPLY / 2, 300e-9, 390e-9) == pytest.approx(27e-9, abs=0.3e-9)
    with pytest.raises(MeasurementError, match="does not change"):
        response_time(t, np.full_like(t, SUPPLY), SUPPLY / 2, 100e-9, 290e-9)
    with pytest.raises(MeasurementError, match="truncated"):
        response_time(t, raw, SUPPLY / 2, 300e-9, 500e-9)


# GATING
def gated(t, raw, done):
    return np.where((raw > SUPPLY / 2) | (done < SUPPLY / 2), SUPPLY, 0.0)


def test_gating_of_a_correct_los():
    t = np.arange(0, 1.3e-6, 0.5e-9)
    raw = np.where((t > 130e-9) & (t < 320e-9) | (t > 1.0e-6), 0.0, SUPPLY)
    done = np.where(t > 1.1e-6, SUPPLY, 0.0)
    lowest, worst = gating(t, gated(t, raw, done), raw, done, SUPPLY)
    assert lowest == pytest.approx(SUPPLY)
    assert worst == pytest.approx(0.0)


def test_gating_fails_when_los_drops_before_done():
    t = np.arange(0, 1.3e-6, 0.5e-9)
    raw = np.where((t > 130e-9) & (t < 320e-9), 0.0, SUPPLY)
    done = np.where(t > 1.1e-6, SUPPLY, 0.0)
    with pytest.raises(MeasurementError, match="while done is low"):
        gating(t, raw, raw, done, SUPPLY)


def test_gating_fails_when_los_ignores_los_raw_after_done():
    t = np.arange(0, 1.3e-6, 0.5e-9)
    raw = np.where(t > 1.0e-6, 0.0, SUPPLY)
    done = np.where(t > 1.1e-6, SUPPLY, 0.0)
    with pytest.raises(MeasurementError, match="from los_raw"):
        gating(t, np.full_like(t, SUPPLY), raw, done, SUPPLY)


def test_gating_without_a_steady_point_after_done_fails():
    # done rises at the very end of the record, so nothing after it can be judged
    t = np.arange(0, 1.3e-6, 0.5e-9)
    raw = np.full_like(t, SUPPLY)
    done = np.where(t > 1.299e-6, SUPPLY, 0.0)
    with pytest.raises(MeasurementError, match="not judged"):
        gating(t, gated(t, raw, done), raw, done, SUPPLY)


# TRIM STEPS
def test_trim_responses():
    t = np.arange(0, 600e-9, 0.2e-9)
    raw = np.where((t > 125e-9) & (t < 424e-9), 0.0, SUPPLY)
    times = trim_responses(t, raw, SUPPLY / 2, [(100e-9, False), (400e-9, True)], 140e-9)
    assert times == pytest.approx([25e-9, 24e-9], abs=0.3e-9)
    with pytest.raises(MeasurementError, match="already"):
        trim_responses(t, raw, SUPPLY / 2, [(100e-9, True)], 140e-9)
    with pytest.raises(MeasurementError, match="does not change"):
        trim_responses(t, raw, SUPPLY / 2, [(200e-9, True)], 140e-9)
    with pytest.raises(MeasurementError, match="truncated"):
        trim_responses(t[t < 450e-9], raw[t < 450e-9], SUPPLY / 2, [(400e-9, True)], 140e-9)
