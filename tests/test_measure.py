import numpy as np
import pytest

from runeye_meas import (
    loop_gain,
    phase_margin,
    MeasurementError,
    bandwidth,
    cycles_between,
    eye_opening,
    gain_at,
    prbs7,
    read_wrdata,
    window_mean,
)

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# BANDWIDTH
def single_pole(freq, pole, gain=3000.0):
    return gain / (1 + 1j * freq / pole)


def test_single_pole_bandwidth():
    freq = np.logspace(6, 10, 401)
    assert bandwidth(freq, single_pole(freq, 400e6)) == pytest.approx(400e6, rel=0.01)


def test_two_equal_poles_bandwidth():
    # two equal real poles fall 3 dB at p * sqrt(sqrt(2) - 1)
    freq = np.logspace(6, 10, 801)
    response = 1 / (1 + 1j * freq / 1e9) ** 2
    assert bandwidth(freq, response) == pytest.approx(1e9 * np.sqrt(np.sqrt(2) - 1), rel=0.01)


def test_bandwidth_from_reference_frequency():
    freq = np.logspace(3, 10, 701)
    # a high-pass corner at 10 kHz sits below the 1 MHz reference
    response = single_pole(freq, 300e6) * (1j * freq / 1e4) / (1 + 1j * freq / 1e4)
    assert bandwidth(freq, response, reference=1e6) == pytest.approx(300e6, rel=0.01)


def test_transimpedance_at_one_megahertz():
    freq = np.logspace(6, 10, 401)
    assert gain_at(freq, single_pole(freq, 400e6), 1e6) == pytest.approx(20 * np.log10(3000), abs=0.01)


def test_truncated_sweep_fails():
    freq = np.logspace(6, 8, 201)
    with pytest.raises(MeasurementError, match="truncated"):
        bandwidth(freq, single_pole(freq, 400e6))


def test_bandwidth_rejects_bad_input():
    freq = np.logspace(6, 10, 401)
    response = single_pole(freq, 400e6)
    response[10] = np.nan
    with pytest.raises(MeasurementError):
        bandwidth(freq, response)
    with pytest.raises(MeasurementError):
        bandwidth(freq[::-1], single_pole(freq[::-1], 400e6))
    with pytest.raises(MeasurementError):
        bandwidth(freq[:-1], single_pole(freq, 400e6))


# EYE
BIT = 1 / 300e6


def first_order_nrz(bits, tau, swing=1.0, base=0.0, delay=0.7e-9, points=96):
    """Exact response of a single-pole channel to NRZ bits starting at t = 0."""
    t = np.arange(0, (len(bits) + 8) * BIT, BIT / points)
    state = 0.0
    value = np.empty_like(t)
    for index, time in enumerate(t):
        k = int(np.floor((time - delay) / BIT))
        target = bits[k] if 0 <= k < len(bits) else (bits[-1] if k >= len(bits) else 0)
        if index:
            dt = t[index] - t[index - 1]
            state = target + (state - target) * np.exp(-dt / tau)
        value[index] = state
    return t, base + swing * value


def test_eye_of_single_pole_channel():
    # The worst one is a lone one after a long run of zeros: 1 - exp(-T/tau) at the end of
    # its bit, and the worst zero is its mirror, so the opening is 1 - 2 exp(-T/tau).
    bits = prbs7(254)
    tau = BIT / 1.5
    t, v = first_order_nrz(bits, tau, swing=0.16, base=0.02)
    result = eye_opening(t, v, bits, BIT, 0.0)
    assert result["opening_pct"] == pytest.approx(100 * (1 - 2 * np.exp(-1.5)), abs=1.0)
    assert result["swing"] == pytest.approx(0.16, rel=0.01)
    assert result["mid"] == pytest.approx(0.02 + 0.08, abs=0.002)


def test_eye_twice_as_fast_channel_opens_wider():
    bits = prbs7(254)
    t, v = first_order_nrz(bits, BIT / 3.0)
    result = eye_opening(t, v, bits, BIT, 0.0)
    assert result["opening_pct"] == pytest.approx(100 * (1 - 2 * np.exp(-3.0)), abs=1.0)


def test_eye_takes_the_smaller_margin_either_side():
    bits = prbs7(254)
    t, v = first_order_nrz(bits, BIT / 3.0)
    clean = eye_opening(t, v, bits, BIT, 0.0)["opening_pct"]
    # a dip on one lone one narrows the upper side only; a bump on one lone zero the lower side only
    lone_one = next(k for k in range(20, 250) if bits[k] == 1 and bits[k - 1] == 0 and bits[k + 1] == 0)
    lone_zero = next(k for k in range(20, 250) if bits[k] == 0 and bits[k - 1] == 1 and bits[k + 1] == 1)
    upper = v.copy()
    upper[(t > (lone_one + 0.2) * BIT) & (t < (lone_one + 1.9) * BIT)] -= 0.2
    lower = v.copy()
    lower[(t > (lone_zero + 0.2) * BIT) & (t < (lone_zero + 1.9) * BIT)] += 0.1
    narrow_upper = eye_opening(t, upper, bits, BIT, 0.0)["opening_pct"]
    narrow_lower = eye_opening(t, lower, bits, BIT, 0.0)["opening_pct"]
    assert narrow_upper == pytest.approx(clean - 40.0, abs=2.0)
    assert narrow_lower == pytest.approx(clean - 20.0, abs=2.0)


def test_eye_closed_gives_negative_opening():
    bits = prbs7(254)
    t, v = first_order_nrz(bits, BIT * 2.0)
    assert eye_opening(t, v, bits, BIT, 0.0)["opening_pct"] < 0


def test_eye_of_inverted_response_fails():
    bits = prbs7(254)
    t, v = first_order_nrz(bits, BIT / 3.0)
    with pytest.raises(MeasurementError, match="does not follow"):
        eye_opening(t, -v, bits, BIT, 0.0)


def test_eye_of_truncated_waveform_fails():
    bits = prbs7(254)
    t, v = first_order_nrz(bits, BIT / 3.0)
    cut = t < 200 * BIT
    with pytest.raises(MeasurementError, match="truncated"):
        eye_opening(t[cut], v[cut], bits, BIT, 0.0)


def test_prbs7_repeats_every_127_bits():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert not np.array_equal(bits[:126], bits[1:127])


# OFFSET
def test_offset_of_known_dc_value():
    t = np.linspace(0, 1e-6, 2001)
    v = 3.2e-3 + 1e-3 * np.sin(2 * np.pi * 20e6 * t)
    assert window_mean(t, v, 0.5e-6, 1e-6) == pytest.approx(3.2e-3, abs=2e-6)
    assert window_mean(t, -v, 0.5e-6, 1e-6) == pytest.approx(-3.2e-3, abs=2e-6)


def test_offset_ignores_what_lies_outside_the_window():
    t = np.linspace(0, 1e-6, 2001)
    v = np.where(t < 0.4e-6, 0.5, -4e-3)
    assert window_mean(t, v, 0.5e-6, 1e-6) == pytest.approx(-4e-3, abs=1e-9)


def test_offset_window_past_the_end_fails():
    t = np.linspace(0, 1e-6, 2001)
    with pytest.raises(MeasurementError, match="truncated"):
        window_mean(t, np.zeros_like(t), 0.5e-6, 1.2e-6)


# CYCLES
def test_cycles_from_reset_release_to_done():
    t = np.linspace(0, 2e-6, 40001)
    clock = 1.8 * ((t % 50e-9) < 25e-9)
    reset_n = 1.8 * (t > 110e-9)
    # done rises just after the 25th rising clock edge that follows the release
    done = 1.8 * (t > 110e-9 + 1e-9 + 25 * 50e-9 - 10e-9 + 1e-9)
    assert cycles_between(t, clock, reset_n, done, 0.9) == 25


def test_cycles_without_done_fails():
    t = np.linspace(0, 2e-6, 4001)
    clock = 1.8 * ((t % 50e-9) < 25e-9)
    with pytest.raises(MeasurementError, match="never rises"):
        cycles_between(t, clock, 1.8 * (t > 1e-7), np.zeros_like(t), 0.9)


# FILES
def test_read_wrdata():
    data = read_wrdata(CASES / "wrdata_two_vectors.dat", ["a", "b"])
    assert data["x"][1] == pytest.approx(1e-9)
    assert data["b"][2] == pytest.approx(-3e-3)


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_missing_column.dat", "no_such_file.dat"])
def test_read_wrdata_rejects_bad_files(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name, ["a", "b"])


# LOOP
def tian_ratios(forward, z_out, z_in):
    """The two injection results for a loop of forward gain `forward` between impedances."""
    voltage_ratio = forward - z_out / z_in
    current_ratio = -z_in * (1 - forward) / z_out
    return voltage_ratio, current_ratio


def test_tian_probe_recovers_the_loaded_loop_gain():
    freq = np.logspace(5, 10, 201)
    s = 2j * np.pi * freq
    forward = -2.5 / (1 + s / (2 * np.pi * 800e6))
    z_out = 3000.0 / (1 + s * 3000.0 * 20e-15)
    z_in = 1 / (s * 60e-15) + 50.0
    gv, gi = tian_ratios(forward, z_out, z_in)
    expected = -forward * z_in / (z_in + z_out)
    assert np.allclose(loop_gain(gv, gi), expected, rtol=1e-9)


def test_phase_margin_of_two_pole_loop():
    # two real poles a decade apart and a DC gain of 10: solve for the crossing directly
    freq = np.logspace(5, 11, 6001)
    p1, p2, gain = 100e6, 1e9, 10.0
    ratio = gain / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))
    crossing = freq[np.argmin(np.abs(np.abs(ratio) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / p1) + np.arctan(crossing / p2))
    margin, found, dc_gain = phase_margin(freq, ratio)
    assert margin == pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(crossing, rel=0.01)
    assert dc_gain == pytest.approx(10.0, rel=1e-3)


def test_phase_margin_rejects_loops_it_cannot_judge():
    freq = np.logspace(5, 9, 101)
    with pytest.raises(MeasurementError, match="below unity"):
        phase_margin(freq, 0.5 / (1 + 1j * freq / 1e8))
    with pytest.raises(MeasurementError, match="truncated"):
        phase_margin(freq, 10 / (1 + 1j * freq / 1e10))
    with pytest.raises(MeasurementError, match="negative feedback"):
        phase_margin(freq, -10 / (1 + 1j * freq / 1e7))


# GENERATED STIMULUS
def test_committed_prbs_stimulus_is_current(tmp_path, monkeypatch):
    import benches.gen_stimulus as generator

    committed = (generator.ROOT / "benches" / "include" / "prbs7_300m.sp").read_text()
    monkeypatch.setattr(generator, "ROOT", tmp_path)
    (tmp_path / "benches" / "include").mkdir(parents=True)
    generator.main()
    assert (tmp_path / "benches" / "include" / "prbs7_300m.sp").read_text() == committed


# NRZ STIMULUS
def test_nrz_points_ramps_each_change():
    from runeye_meas.eye import nrz_points

    points = nrz_points([1, 1, 0, 1], start=10e-9, bit_period=4e-9, edge=1e-9, low=0.0, high=5.0)
    expected = [
        (0.0, 0.0), (10e-9, 0.0),
        (10e-9, 0.0), (11e-9, 5.0),
        (18e-9, 5.0), (19e-9, 0.0),
        (22e-9, 0.0), (23e-9, 5.0),
    ]
    assert np.allclose(points, expected, rtol=0, atol=1e-15)


@pytest.mark.parametrize("edge", [0.0, 4e-9])
def test_nrz_points_rejects_edge(edge):
    from runeye_meas.eye import nrz_points

    with pytest.raises(MeasurementError):
        nrz_points([1, 0], start=0.0, bit_period=4e-9, edge=edge, low=0.0, high=1.0)


# CALIBRATION LANDING
def test_fine_step_is_the_slope_of_the_trials():
    from runeye_meas.landing import fine_step

    assert fine_step([4, 2, 3], [2.5e-3, -1.1e-3, 0.7e-3]) == pytest.approx(1.8e-3)
    assert fine_step([4, 6, 5], [1.0e-3, 4.0e-3, 2.5e-3]) == pytest.approx(1.5e-3)


def test_fine_step_rejects_trials_it_cannot_judge():
    from runeye_meas.landing import fine_step

    with pytest.raises(MeasurementError, match="falls"):
        fine_step([4, 2, 3], [-2.5e-3, 1.1e-3, -0.7e-3])
    with pytest.raises(MeasurementError, match="fewer than two"):
        fine_step([4, 4, 4], [1e-3, 1e-3, 1e-3])
    with pytest.raises(MeasurementError, match="shape"):
        fine_step([4, 2], [1e-3, 2e-3, 3e-3])
    with pytest.raises(MeasurementError, match="finite"):
        fine_step([4, 2, 3], [1e-3, float("nan"), 2e-3])


def test_landing_counts_fine_steps_from_the_expected_code():
    from runeye_meas.landing import landing_steps

    # a matched circuit lands on the zero trim
    assert landing_steps(32, 3, 0.03e-3, 1.7e-3) == 0
    # +5.1 mV untrimmed needs three fine steps down: coarse 31 is four down, fine 4 one up
    assert landing_steps(31, 4, 5.1e-3, 1.7e-3) == 0
    assert landing_steps(31, 3, 5.1e-3, 1.7e-3) == 1
    # a wrong coarse decision leaves four fine steps, whichever way it went
    assert landing_steps(33, 3, 0.03e-3, 1.7e-3) == 4
    assert landing_steps(31, 3, 0.03e-3, 1.7e-3) == 4
    # the sign of the untrimmed offset matters
    assert landing_steps(31, 4, -5.1e-3, 1.7e-3) == 6


def test_landing_rejects_bad_input():
    from runeye_meas.landing import landing_steps

    with pytest.raises(MeasurementError):
        landing_steps(64, 3, 0.0, 1.7e-3)
    with pytest.raises(MeasurementError):
        landing_steps(32, 8, 0.0, 1.7e-3)
    with pytest.raises(MeasurementError):
        landing_steps(32, 3, 0.0, 0.0)


def test_values_before_an_instant():
    from runeye_meas.landing import values_before

    t = np.linspace(0, 10e-9, 101)
    v = t * 1e9
    assert values_before(t, v, [5e-9, 8e-9], 1e-9) == pytest.approx([4.0, 7.0])
    with pytest.raises(MeasurementError, match="truncated"):
        values_before(t, v, [10.5e-9], 0.1e-9)
