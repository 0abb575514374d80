import math
from pathlib import Path

import numpy as np
import pytest

from runeye_meas.errors import MeasurementError
from runeye_meas.receiver import (
    compression_point,
    level_rise,
    level_shift,
    output_limit,
    integrated_noise,
    oma_sensitivity,
    q_factor,
    read_density,
    read_transfer,
    worst_corner,
)

CASES = Path(__file__).parent / "cases"

# tanh(x) / x falls 1 dB below 1 at x = 0.61246
TANH_1DB = 0.61246


def tanh_transfer(scale=40e-6, swing=0.15, offset=0.0, step=1e-6, span=300e-6):
    current = np.arange(-span, span + step / 2, step)
    return current, offset + swing * np.tanh(current / scale)


# COMPRESSION
def test_tanh_compression_point():
    current, output = tanh_transfer()
    point = compression_point(current, output)
    assert point["input"] == pytest.approx(TANH_1DB * 40e-6, rel=0.005)
    assert point["slope"] == pytest.approx(0.15 / 40e-6, rel=0.001)
    assert point["output"] == pytest.approx(0.15 * math.tanh(TANH_1DB), rel=0.005)


def test_compression_ignores_output_offset_and_sign():
    current, output = tanh_transfer(offset=0.02)
    inverted = compression_point(current, 0.02 - (output - 0.02))
    assert inverted["input"] == pytest.approx(TANH_1DB * 40e-6, rel=0.005)
    assert inverted["slope"] < 0
    assert inverted["output"] == pytest.approx(-0.15 * math.tanh(TANH_1DB), rel=0.005)


def test_compression_takes_the_side_asked_for():
    # a stiff positive side (scale 20 uA) and a soft negative side (scale 60 uA)
    current = np.arange(-300e-6, 300.5e-6, 1e-6)
    output = np.where(current > 0, 0.1 * np.tanh(current / 20e-6), 0.3 * np.tanh(current / 60e-6))
    assert compression_point(current, output, sign=1)["input"] == pytest.approx(TANH_1DB * 20e-6, rel=0.01)
    assert compression_point(current, output, sign=-1)["input"] == pytest.approx(TANH_1DB * 60e-6, rel=0.01)


def test_compression_at_other_drop():
    current, output = tanh_transfer()
    one = compression_point(current, output, drop_db=1.0)["input"]
    three = compression_point(current, output, drop_db=3.0)["input"]
    assert three > 1.5 * one


def test_linear_transfer_never_compresses():
    current = np.linspace(-300e-6, 300e-6, 601)
    with pytest.raises(MeasurementError, match="never compresses"):
        compression_point(current, 3700 * current)


def test_sweep_must_straddle_zero():
    current, output = tanh_transfer()
    positive = current >= 0
    with pytest.raises(MeasurementError, match="through zero"):
        compression_point(current[positive], output[positive])


def test_flat_transfer_fails():
    current = np.linspace(-300e-6, 300e-6, 601)
    with pytest.raises(MeasurementError, match="no slope"):
        compression_point(current, np.full_like(current, 0.1))


def test_read_transfer_of_truncated_sweep_fails():
    data = read_transfer(CASES / "transfer_truncated.dat")
    assert data["vdiff"][-1] == pytest.approx(0.074)
    with pytest.raises(MeasurementError, match="truncated"):
        compression_point(data["x"], data["vdiff"])


def test_read_transfer_of_garbled_file_fails():
    with pytest.raises(MeasurementError):
        read_transfer(CASES / "transfer_garbled.dat")


# OUTPUT LIMIT AND INPUT NODE
def test_output_limit_of_tanh_on_each_side():
    current = np.linspace(-300e-6, 300e-6, 601)
    output = 0.005 + np.where(current > 0, 0.2, 0.25) * np.tanh(current / 50e-6)
    assert output_limit(current, output, sign=1) == pytest.approx(0.2, rel=1e-3)
    assert output_limit(current, output, sign=-1) == pytest.approx(0.25, rel=1e-3)


def test_level_rise_and_shift_of_a_known_node():
    # flat to 100 uA, then 2 mV per uA: 0.1 V is reached at 150 uA
    current = np.linspace(-50e-6, 300e-6, 351)
    level = 0.7 + np.where(current > 100e-6, 2e3 * (current - 100e-6), 0.0)
    assert level_rise(current, level, 0.1) == pytest.approx(150e-6, rel=1e-6)
    assert level_shift(current, level, 120e-6) == pytest.approx(0.04, rel=1e-6)
    assert level_shift(current, -level, 120e-6) == pytest.approx(0.04, rel=1e-6)


def test_level_rise_truncated_fails():
    current = np.linspace(0, 120e-6, 121)
    level = 0.7 + 1e3 * current
    with pytest.raises(MeasurementError, match="truncated"):
        level_rise(current, level, 0.2)
    with pytest.raises(MeasurementError, match="truncated"):
        level_shift(current, level, 150e-6)


# NOISE AND SENSITIVITY
def test_q_factor_at_known_error_ratios():
    assert q_factor(1e-12) == pytest.approx(7.0345, abs=1e-3)
    assert q_factor(1e-9) == pytest.approx(5.9978, abs=1e-3)
    assert q_factor(0.5 * math.erfc(1 / math.sqrt(2))) == pytest.approx(1.0, abs=1e-6)


def test_sensitivity_of_known_noise():
    # 10 pA per root hertz, white, to 250 MHz is 158.1 nA, which needs 2.224 uA of modulation
    freq = np.logspace(4, 9, 101)
    noise = integrated_noise(freq, np.full_like(freq, 10e-12), 1e4, 250e6)
    assert noise == pytest.approx(10e-12 * math.sqrt(250e6 - 1e4), rel=1e-3)
    assert oma_sensitivity(noise) == pytest.approx(2.2244e-6, rel=1e-3)


def test_noise_rising_with_frequency():
    # density rising linearly with frequency, from 0: rms = k * f^1.5 / sqrt(3)
    freq = np.linspace(0, 1e9, 2001)[1:]
    density = 1e-20 * freq
    expected = 1e-20 * (200e6**3 - freq[0] ** 3) ** 0.5 / math.sqrt(3)
    assert integrated_noise(freq, density, freq[0], 200e6) == pytest.approx(expected, rel=1e-3)


def test_sensitivity_rejects_bad_noise():
    for value in [0.0, -1e-7, float("nan")]:
        with pytest.raises(MeasurementError):
            oma_sensitivity(value)
    with pytest.raises(MeasurementError):
        q_factor(0.7)


def test_noise_band_past_the_sweep_fails():
    data = read_density(CASES / "density_short.dat")
    with pytest.raises(MeasurementError, match="truncated"):
        integrated_noise(data["x"], data["inoise"], 1e4, 250e6)


# WORST CORNER
@pytest.mark.parametrize("order", [["tt", "ff_hot"], ["ff_hot", "tt"]])
def test_worst_corner_in_both_orders(order):
    noise = {"tt": 112.4, "ff_hot": 139.5}
    compression = {"tt": 40.8, "ff_hot": 33.1}
    assert worst_corner({key: noise[key] for key in order}, lower_is_worse=False) == ("ff_hot", 139.5)
    assert worst_corner({key: compression[key] for key in order}, lower_is_worse=True) == ("ff_hot", 33.1)


def test_worst_corner_rejects_empty_and_nan():
    with pytest.raises(MeasurementError):
        worst_corner({}, lower_is_worse=True)
    with pytest.raises(MeasurementError):
        worst_corner({"tt": float("nan"), "ss_cold": 1.0}, lower_is_worse=True)
