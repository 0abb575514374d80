import numpy as np
import pytest

from runeye_meas import MeasurementError
from runeye_meas.limiting import (
    edge_delays,
    gating_errors,
    read_trim_ramps,
    slope_near,
    switching_input,
    time_constant,
    transition_gain,
    trim_steps,
)

SUPPLY = 1.8


def decision_ramp(inputs, switch, gain):
    return np.clip(SUPPLY / 2 + gain * (inputs - switch), 0, SUPPLY)


def write_ramps(path, switches, rounded=(), rows=201):
    lines = []
    inputs = np.linspace(-20e-3, 20e-3, rows)
    time = np.linspace(0, 800e-9, rows)
    for (code, level), switch in switches.items():
        decision = decision_ramp(inputs, switch, 1e4)
        for t, x, d in zip(time, inputs, decision):
            lines.append(f"{t:.6e} {x:.6e} {code} {level} {d:.6e} {100 * x:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


# TRIM RAMPS
def test_trim_ramps_known_steps(tmp_path):
    switches = {(code, 0): (8 - code) * 1e-3 for code in range(16)}
    switches[(8, 1)] = 0.5e-3
    ramps = read_trim_ramps(write_ramps(tmp_path / "trim.dat", switches))
    points = {code: switching_input(*ramps[(code, 0)][:2], SUPPLY) for code in range(16)}
    assert points[8] == pytest.approx(0, abs=1e-6)
    assert np.allclose(trim_steps(points), 1e-3, atol=1e-6)
    shifted = switching_input(*ramps[(8, 1)][:2], SUPPLY)
    assert shifted - points[8] == pytest.approx(0.5e-3, abs=1e-6)


def test_trim_ramps_missing_code_fail(tmp_path):
    switches = {(code, 0): 0.0 for code in range(15)}
    with pytest.raises(MeasurementError):
        read_trim_ramps(write_ramps(tmp_path / "trim.dat", switches))


def test_trim_ramps_truncated_file_fail(tmp_path):
    path = write_ramps(tmp_path / "trim.dat", {(code, 0): 0.0 for code in range(16)})
    text = path.read_text()
    path.write_text(text[: len(text) // 2 - 7])
    with pytest.raises(MeasurementError):
        read_trim_ramps(path)


def test_trim_ramps_garbled_row_fail(tmp_path):
    path = write_ramps(tmp_path / "trim.dat", {(code, 0): 0.0 for code in range(16)})
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_trim_ramps(path)


def test_switching_point_outside_ramp_fails():
    inputs = np.linspace(-20e-3, 20e-3, 201)
    with pytest.raises(MeasurementError):
        switching_input(inputs, decision_ramp(inputs, 25e-3, 1e4), SUPPLY)


# GAIN
def test_transition_gain_and_slope():
    inputs = np.linspace(-1e-3, 1e-3, 2001)
    output = decision_ramp(inputs, 0.0, 2000.0)
    assert transition_gain(inputs, output, 0.1 * SUPPLY, 0.9 * SUPPLY) == pytest.approx(2000, rel=1e-3)
    assert slope_near(inputs, 40 * inputs, 0.0, 0.5e-3) == pytest.approx(40)


# EDGES
def square_wave(delay_rise, delay_fall, period=10e-9 / 3, bits=8):
    """Alternating +/-5 mV bits from -5 mV, and an output whose edges follow each input edge."""
    t = np.linspace(0, bits * period, 20001)
    level = np.where(np.floor(t / period) % 2 == 1, 5e-3, -5e-3)
    out = np.zeros_like(t)
    for edge in range(1, bits):
        rising = edge % 2 == 1
        at = edge * period + (delay_rise if rising else delay_fall)
        out[t >= at] = SUPPLY if rising else 0.0
    return t, level, out


def test_edge_delays_known_answer():
    t, vin, out = square_wave(0.7e-9, 0.9e-9)
    rise, fall, missed = edge_delays(t, vin, out, SUPPLY / 2, 1e-9, 10e-9 / 3)
    assert missed == 0
    assert np.allclose(rise, 0.7e-9, atol=5e-12)
    assert np.allclose(fall, 0.9e-9, atol=5e-12)


def test_edge_delays_dead_output_fails():
    t, vin, _ = square_wave(0.7e-9, 0.7e-9)
    with pytest.raises(MeasurementError):
        edge_delays(t, vin, np.zeros_like(t), SUPPLY / 2, 1e-9, 10e-9 / 3)


# THRESHOLD
def test_time_constant_known_answer():
    t = np.linspace(0, 400e-9, 801)
    v = -20e-3 + 40e-3 * np.exp(-t / 200e-9)
    assert time_constant(t, v, 10e-9, 400e-9, -20e-3) == pytest.approx(200e-9, rel=1e-3)


def test_time_constant_truncated_record_fails():
    t = np.linspace(0, 100e-9, 201)
    v = np.exp(-t / 200e-9)
    with pytest.raises(MeasurementError):
        time_constant(t, v, 10e-9, 400e-9, 0.0)


# SQUELCH
def gating_case(data_rule):
    t = np.linspace(0, 40e-9, 4001)
    decision = np.where(np.floor(t / 3e-9) % 2 == 1, SUPPLY, 0.0)
    done = np.where((t > 5e-9) & (t < 30e-9), SUPPLY, 0.0)
    los = np.where((t > 18e-9) & (t < 25e-9), SUPPLY, 0.0)
    data = data_rule(decision > 0.9, done > 0.9, los > 0.9) * SUPPLY
    return t, decision, done, los, data


def test_gating_known_answer():
    case = gating_case(lambda decision, done, los: decision & done & ~los)
    counts, wrong = gating_errors(*case, SUPPLY, 0.5e-9)
    assert wrong == 0
    assert min(counts) > 0


def test_gating_counts_a_missing_squelch():
    case = gating_case(lambda decision, done, los: decision & done)
    _, wrong = gating_errors(*case, SUPPLY, 0.5e-9)
    assert wrong > 0


def test_gating_without_los_state_fails():
    t, decision, done, los, data = gating_case(lambda decision, done, los: decision & done & ~los)
    with pytest.raises(MeasurementError):
        gating_errors(t, decision, done, np.zeros_like(los), data, SUPPLY, 0.5e-9)
