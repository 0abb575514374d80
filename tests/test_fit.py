import math
from pathlib import Path

import numpy as np
import pytest

from runeye_meas import MeasurementError, read_wrdata
from runeye_meas.fit import (
    bit_error_ratio,
    error_pct,
    fit_noise,
    fit_pole_pair,
    fit_trim_sweep,
    noise_density,
    photodiode_divider,
    pole_frequencies,
    pole_pair,
    read_trim_sweep,
    seeded_noise,
    trim_offset,
)

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(5, 10, 201)


def two_real_poles(freq, first, second, gain=3700.0):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


# POLE FIT
def test_complex_pole_pair_comes_back():
    fit = fit_pole_pair(FREQ, pole_pair(FREQ, 600e6, 0.62, 3700.0), 1e6, 800e6)
    assert fit["gain"] == pytest.approx(3700.0, rel=0.005)
    assert fit["pole_freq"] == pytest.approx(600e6, rel=0.02)
    assert fit["pole_q"] == pytest.approx(0.62, rel=0.03)


@pytest.mark.parametrize("first, second", [(300e6, 1.2e9), (1.2e9, 300e6)])
def test_real_poles_come_back_in_either_order(first, second):
    fit = fit_pole_pair(FREQ, two_real_poles(FREQ, first, second), 1e6, 2e9)
    low, high = pole_frequencies(fit["pole_freq"], fit["pole_q"])
    assert low == pytest.approx(300e6, rel=0.03)
    assert high == pytest.approx(1.2e9, rel=0.03)


def test_pole_frequencies_of_real_and_complex_pairs():
    # 300 MHz and 1.2 GHz: w0 is their geometric mean, q = sqrt(w1 w2) / (w1 + w2)
    assert pole_frequencies(600e6, 0.4) == pytest.approx((300e6, 1.2e9), rel=1e-9)
    assert pole_frequencies(600e6, 0.7) == (600e6, 600e6)


def test_photodiode_divider_corner():
    corner = 1 / (2 * math.pi * 0.5e-12 * (20 + 140))
    assert abs(photodiode_divider(corner, 140, 0.5e-12, 20)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_truncated_response_fails():
    data = read_wrdata(CASES / "ac_two_pole_truncated.dat", ["re", "im"])
    with pytest.raises(MeasurementError):
        fit_pole_pair(data["x"], data["re"] + 1j * data["im"], 1e6, 1e9)


def test_garbled_response_fails():
    response = pole_pair(FREQ, 600e6, 0.62, 3700.0)
    response[50] = np.nan
    with pytest.raises(MeasurementError):
        fit_pole_pair(FREQ, response, 1e6, 800e6)


def test_response_that_is_no_pole_pair_fails():
    s = 2j * np.pi * FREQ
    notch = (1 + (s / (2 * np.pi * 200e6)) ** 2) / (1 + s / (2 * np.pi * 200e6 * 5) + (s / (2 * np.pi * 200e6)) ** 2)
    with pytest.raises(MeasurementError):
        fit_pole_pair(FREQ, 3700 * notch, 1e6, 1e9)


# NOISE FIT
def test_noise_terms_come_back():
    freq = np.logspace(4, 9, 101)
    density = noise_density(freq, 7e-12, 300e3, 8e-9, 0.5e-12)
    fit = fit_noise(freq, density, 0.5e-12)
    assert fit["white"] == pytest.approx(7e-12, rel=0.01)
    assert fit["flicker_corner"] == pytest.approx(300e3, rel=0.02)
    assert fit["voltage"] == pytest.approx(8e-9, rel=0.02)


def test_noise_of_zero_density_fails():
    freq = np.logspace(4, 9, 101)
    density = noise_density(freq, 7e-12, 300e3, 8e-9, 0.5e-12)
    density[10] = 0
    with pytest.raises(MeasurementError):
        fit_noise(freq, density, 0.5e-12)


# CODE SWEEP
# Coarse codes with the rounding units off, fine codes at coarse 32, then each rounding unit alone.
COARSE = [0, 8, 16, 24, 31, 32, 33, 40, 48, 56, 63]
CODES = np.array(COARSE + [32] * 8 + [32, 32])
FINE = np.array([3] * 11 + list(range(8)) + [3, 3])
ROUND_COARSE = np.array([0] * 19 + [1, 0])
ROUND_FINE = np.array([0] * 19 + [0, 1])
STATES = (CODES, FINE, ROUND_COARSE, ROUND_FINE)


def sweep(offset_mid=1e-3, step=7e-3, fine_step=1.75e-3, round_coarse_step=-3.5e-3,
          round_fine_step=-0.9e-3, swing_limit=0.25):
    return trim_offset(*STATES, offset_mid, step, fine_step, round_coarse_step, round_fine_step, swing_limit)


@pytest.mark.parametrize("step", [7e-3, -5e-3])
def test_code_sweep_gives_back_every_term(step):
    offsets = sweep(step=step, fine_step=step / 4, round_coarse_step=-step / 2, round_fine_step=-step / 8)
    fit = fit_trim_sweep(*STATES, offsets)
    assert fit["step"] == pytest.approx(step, rel=0.01)
    assert fit["fine_step"] == pytest.approx(step / 4, rel=0.01)
    assert fit["round_coarse_step"] == pytest.approx(-step / 2, rel=0.01)
    assert fit["round_fine_step"] == pytest.approx(-step / 8, rel=0.01)
    assert fit["offset_mid"] == pytest.approx(1e-3, abs=20e-6)
    assert fit["swing_limit"] == pytest.approx(0.25, rel=0.02)
    assert fit["worst_residual"] < 1e-6


def test_code_sweep_without_compression():
    offsets = 2e-3 + 6e-3 * (CODES - 32) + 1.5e-3 * (FINE - 3) - 3e-3 * ROUND_COARSE - 0.75e-3 * ROUND_FINE
    fit = fit_trim_sweep(*STATES, offsets)
    assert fit["step"] == pytest.approx(6e-3, rel=0.01)
    assert fit["fine_step"] == pytest.approx(1.5e-3, rel=0.01)
    assert fit["round_coarse_step"] == pytest.approx(-3e-3, rel=0.01)
    assert fit["round_fine_step"] == pytest.approx(-0.75e-3, rel=0.01)
    assert fit["worst_residual"] < 1e-3


def test_transistor_sweep_reads_and_fits():
    rows = read_trim_sweep((CASES / "trim_sweep_tt.log").read_text())
    assert rows.shape == (21, 5)
    assert np.array_equal(rows[:, :4], np.column_stack(STATES))
    fit = fit_trim_sweep(*rows.T)
    assert fit["step"] > 0 and fit["fine_step"] > 0
    assert fit["round_coarse_step"] < 0 and fit["round_fine_step"] < 0
    assert fit["worst_residual"] < 1e-3


@pytest.mark.parametrize("text", [
    pytest.param("", id="empty"),
    pytest.param("sweep 32 3 0 0\n", id="no_value"),
    pytest.param("sweep 32 3 0 0 -1e-3 7\n", id="extra_column"),
    pytest.param("sweep 32.5 3 0 0 -1e-3\n", id="code_not_whole"),
])
def test_unreadable_sweep_lines_fail(text):
    with pytest.raises(MeasurementError):
        read_trim_sweep(text)


@pytest.mark.parametrize("name", ["trim_sweep_truncated.log", "trim_sweep_garbled.log"])
def test_damaged_sweep_file_fails(name):
    with pytest.raises(MeasurementError):
        read_trim_sweep((CASES / name).read_text())


def test_sweep_cut_before_the_rounding_units_fails():
    text = (CASES / "trim_sweep_truncated.log").read_text()
    rows = read_trim_sweep("\n".join(text.splitlines()[:-1]))
    with pytest.raises(MeasurementError):
        fit_trim_sweep(*rows.T)


@pytest.mark.parametrize("keep", [
    pytest.param(slice(0, 19), id="no_rounding_units"),
    pytest.param(np.r_[0:11, 19:21], id="no_fine_codes"),
    pytest.param(slice(11, 21), id="one_coarse_code"),
    pytest.param(slice(0, 20), id="no_fine_rounding"),
])
def test_truncated_code_sweep_fails(keep):
    offsets = sweep()
    with pytest.raises(MeasurementError):
        fit_trim_sweep(*(column[keep] for column in STATES), offsets[keep])


@pytest.mark.parametrize("column, index, value", [
    pytest.param(4, 4, np.inf, id="offset_not_finite"),
    pytest.param(4, 12, np.nan, id="offset_nan"),
    pytest.param(1, 12, 9, id="fine_code_past_7"),
    pytest.param(0, 3, 64, id="code_past_63"),
    pytest.param(2, 19, 2, id="rounding_state_2"),
])
def test_garbled_code_sweep_fails(column, index, value):
    columns = [np.array(values, dtype=float) for values in (*STATES, sweep())]
    columns[column][index] = value
    with pytest.raises(MeasurementError):
        fit_trim_sweep(*columns)


def test_code_sweep_of_unequal_lengths_fails():
    offsets = sweep()
    with pytest.raises(MeasurementError):
        fit_trim_sweep(*STATES, offsets[:-1])


# AGREEMENT AND ERROR RATIO
@pytest.mark.parametrize("value", [90.0, 110.0])
def test_error_either_side_of_the_reference(value):
    assert error_pct(value, 100.0) == pytest.approx(10.0)


def test_error_against_zero_reference_fails():
    with pytest.raises(MeasurementError):
        error_pct(1.0, 0.0)


def test_q_of_seven_gives_known_error_ratio():
    errors = bit_error_ratio(0.7, -0.7, 0.1)
    assert errors["q"] == pytest.approx(7.0)
    assert errors["ber"] == pytest.approx(1.28e-12, rel=0.01)
    assert errors["ber_log10"] == pytest.approx(math.log10(1.28e-12), abs=0.01)


def test_error_ratio_far_below_double_range():
    assert bit_error_ratio(4.0, -4.0, 0.1)["ber_log10"] == pytest.approx(-349.4, abs=0.5)


@pytest.mark.parametrize("high, low, sigma", [(-0.7, 0.7, 0.1), (0.7, -0.7, 0.0)])
def test_error_ratio_of_swapped_levels_or_no_noise_fails(high, low, sigma):
    with pytest.raises(MeasurementError):
        bit_error_ratio(high, low, sigma)


# SEEDED NOISE
def test_seeded_noise_rms_follows_its_density():
    step = 100e-12
    record = seeded_noise(lambda freq: noise_density(freq, 7e-12, 0, 0, 0.5e-12), 2**18, step, 3)
    assert np.std(record) == pytest.approx(7e-12 * math.sqrt(1 / (2 * step)), rel=0.02)


def test_seeded_noise_repeats_with_its_seed():
    def density(freq):
        return noise_density(freq, 7e-12, 300e3, 8e-9, 0.5e-12)

    first = seeded_noise(density, 4096, 100e-12, 5)
    assert np.array_equal(first, seeded_noise(density, 4096, 100e-12, 5))
    assert not np.array_equal(first, seeded_noise(density, 4096, 100e-12, 6))
