import numpy as np
import pytest

from pointsense import measure


def two_pole(freq, dc_gain, pole1, pole2):
    return dc_gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


def two_pole_crossing(dc_gain, pole1, pole2):
    # (1 + u/p1^2)(1 + u/p2^2) = A0^2 with u = f^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - dc_gain ** 2
    u = (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)
    return np.sqrt(u)


# MIDDLEBROOK

def test_middlebrook_recovers_loop_gain():
    freq = np.logspace(2, 9, 300)
    loop = two_pole(freq, 1000, 1e3, 20e6)

    # source-to-load impedance ratio at the injection point
    ratio = 0.2 * (1 + 1j * freq / 5e6)
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio

    assert np.allclose(measure.loop_gain_middlebrook(tv, ti), loop, rtol=1e-9, atol=0)
    assert np.allclose(measure.loop_gain_middlebrook(ti, tv), loop, rtol=1e-9, atol=0)
    assert not np.allclose(tv, loop, rtol=0.05)


def test_middlebrook_keeps_sign_convention():
    result = measure.loop_gain_middlebrook([99.0], [1e6])
    assert result[0].real == pytest.approx(99.0, rel=1e-3)


@pytest.mark.parametrize("tv, ti", [
    ([1.0, 2.0], [1.0]),
    ([1.0, np.nan], [1.0, 2.0]),
    ([], []),
    ([[1.0, 2.0]], [[1.0, 2.0]]),
    (["1", "2"], [1.0, 2.0]),
    ([-1.0], [-1.0]),
])
def test_middlebrook_rejects_bad_input(tv, ti):
    with pytest.raises(ValueError):
        measure.loop_gain_middlebrook(tv, ti)


# PHASE MARGIN

def test_phase_margin_two_pole():
    dc_gain, pole1, pole2 = 1000.0, 1e3, 1e6
    freq = np.logspace(1, 9, 1601)
    f_cross = two_pole_crossing(dc_gain, pole1, pole2)
    expected = 180 - np.degrees(np.arctan(f_cross / pole1) + np.arctan(f_cross / pole2))

    pm, found = measure.phase_margin(freq, two_pole(freq, dc_gain, pole1, pole2))
    assert expected == pytest.approx(51.9, abs=0.1)
    assert pm == pytest.approx(expected, abs=0.02)
    assert found == pytest.approx(f_cross, rel=1e-3)


def test_phase_margin_unwraps_past_minus_180():
    # three poles at 1 MHz and a gain of 100 leave a negative margin
    freq = np.logspace(3, 9, 1201)
    loop = 100 / (1 + 1j * freq / 1e6) ** 3
    x = np.sqrt(100 ** (2 / 3) - 1)
    expected = 180 - 3 * np.degrees(np.arctan(x))

    pm, found = measure.phase_margin(freq, loop)
    assert expected == pytest.approx(-52.7, abs=0.1)
    assert pm == pytest.approx(expected, abs=0.05)
    assert found == pytest.approx(x * 1e6, rel=1e-3)


def test_phase_margin_takes_first_downward_crossing():
    # |T| = f0/f exactly, then a bump above 1 near 10 f0
    f0 = 1e6
    freq = np.logspace(4, 8, 401) * 1.0037
    magnitude = f0 / freq
    bump = (freq > 5 * f0) & (freq < 20 * f0)
    magnitude[bump] = 2.0
    loop = magnitude * np.exp(-1j * np.radians(100))

    pm, found = measure.phase_margin(freq, loop)
    assert found == pytest.approx(f0, rel=1e-9)
    assert pm == pytest.approx(80.0, abs=1e-9)


@pytest.mark.parametrize("freq, loop", [
    (np.logspace(3, 6, 10), np.full(10, 5.0 + 0j)),
    (np.logspace(3, 6, 10), np.full(10, 0.5 + 0j)),
    (np.logspace(6, 3, 10), np.logspace(1, -1, 10) + 0j),
    (np.logspace(3, 6, 10), np.logspace(1, -1, 9) + 0j),
    (np.logspace(3, 6, 10), np.append(np.logspace(1, -1, 9), np.nan) + 0j),
    (np.linspace(0, 6, 10), np.logspace(1, -1, 10) + 0j),
])
def test_phase_margin_rejects_bad_input(freq, loop):
    with pytest.raises(ValueError):
        measure.phase_margin(freq, loop)


# BANDWIDTH

def test_bandwidth_of_one_pole():
    freq = np.logspace(3, 8, 501)
    response = -9.88 / (1 + 1j * freq / 4.4e6)
    assert measure.bandwidth_3db(freq, response) == pytest.approx(4.4e6, rel=1e-4)


def test_bandwidth_of_two_real_poles():
    freq = np.logspace(3, 8, 501) * 1.0037
    response = two_pole(freq, 9.88, 5e6, 8e6)
    # |H| = A0 / sqrt(2) where |H| sqrt(2) / A0 crosses 1
    expected = two_pole_crossing(np.sqrt(2), 5e6, 8e6)
    assert expected == pytest.approx(3.916e6, rel=1e-4)
    assert measure.bandwidth_3db(freq, response) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("q", [0.5, 0.707, 1.0, 1.5])
def test_bandwidth_of_a_pole_pair_with_peaking(q):
    f0 = 4e6
    freq = np.logspace(3, 8, 501) * 1.0037
    response = 9.88 / (1 + 1j * freq / (q * f0) - (freq / f0) ** 2)
    # (1 - x)^2 + x / q^2 = 2 with x = (f / f0)^2
    b = 2 - 1 / q ** 2
    expected = f0 * np.sqrt((b + np.sqrt(b * b + 4)) / 2)
    assert measure.bandwidth_3db(freq, response) == pytest.approx(expected, rel=2e-4)


def test_bandwidth_takes_the_first_crossing():
    # |H| = 1 up to 1 MHz and f0 / f above it, so 1/sqrt(2) at sqrt(2) MHz, after a 2 dB
    # peak at 0.5 MHz and before a bump back to 1 at 5 to 20 MHz
    freq = np.logspace(4, 8, 401) * 1.0037
    magnitude = np.minimum(1.0, 1e6 / freq)
    magnitude[(freq > 0.4e6) & (freq < 0.6e6)] = 10 ** 0.1
    magnitude[(freq > 5e6) & (freq < 20e6)] = 1.0
    response = magnitude * np.exp(-1j * freq / 1e7)
    assert measure.bandwidth_3db(freq, response) == pytest.approx(np.sqrt(2) * 1e6, rel=1e-9)


def test_bandwidth_beyond_the_record_fails():
    freq = np.logspace(3, 6, 301)
    with pytest.raises(ValueError):
        measure.bandwidth_3db(freq, 10 / (1 + 1j * freq / 4.4e6))


@pytest.mark.parametrize("freq, response", [
    (np.logspace(3, 8, 11), 10 / (1 + 1j * np.logspace(3, 8, 10) / 1e6)),
    (np.logspace(8, 3, 11), 10 / (1 + 1j * np.logspace(8, 3, 11) / 1e6)),
    (np.linspace(0, 1e8, 11), 10 / (1 + 1j * np.linspace(0, 1e8, 11) / 1e6)),
    (np.logspace(3, 8, 11), np.append(np.full(10, 10.0 + 0j), np.nan)),
    (np.logspace(3, 8, 11), np.append(np.full(10, 10.0 + 0j), 0)),
    (np.logspace(3, 8, 11), np.full(11, "10")),
    ([1e3], [10.0 + 0j]),
])
def test_bandwidth_rejects_bad_input(freq, response):
    with pytest.raises(ValueError):
        measure.bandwidth_3db(freq, response)


# SETTLING

def exponential_step(t, t_step, start, final, tau):
    return np.where(t < t_step, start, final + (start - final) * np.exp(-(t - t_step) / tau))


@pytest.mark.parametrize("start, final", [(0.5, 1.0), (1.5, 1.0), (1.0, 0.25)])
def test_settling_of_an_exponential(start, final):
    t = np.linspace(0, 3e-6, 30001)
    tau, band = 100e-9, 1e-3
    v = exponential_step(t, 1e-6, start, final, tau)
    expected = tau * np.log(abs(start - final) / band)

    assert measure.settling_time(t, v, 1e-6, final, band) == pytest.approx(expected, rel=1e-4)


def test_settling_ignores_samples_before_start():
    t = np.linspace(0, 3e-6, 30001)
    v = exponential_step(t, 1e-6, 0.5, 1.0, 100e-9)
    v[(t > 0.2e-6) & (t < 0.3e-6)] = 5.0
    expected = 100e-9 * np.log(0.5 / 1e-3)
    assert measure.settling_time(t, v, 1e-6, 1.0, 1e-3) == pytest.approx(expected, rel=1e-4)


def test_settling_before_start_does_not_count():
    t = np.linspace(0, 3e-6, 3001)
    v = np.where(t < 0.5e-6, 0.0, 1.0)
    assert measure.settling_time(t, v, 1e-6, 1.0, 1e-3) == 0.0


def test_settling_inside_band_is_zero():
    t = np.linspace(0, 1e-6, 101)
    v = 1.0 + 1e-4 * np.sin(t * 1e7)
    assert measure.settling_time(t, v, 0.0, 1.0, 1e-3) == 0.0


@pytest.mark.parametrize("t_start, band", [(0.5e-6, 1e-3), (-1e-9, 0.2), (2e-6, 0.2), (0.0, 0.0)])
def test_settling_rejects_unsettled_or_bad_window(t_start, band):
    t = np.linspace(0, 1e-6, 101)
    v = exponential_step(t, 0.0, 0.0, 1.0, 1e-6)
    with pytest.raises(ValueError):
        measure.settling_time(t, v, t_start, 1.0, band)


def test_settling_rejects_mismatched_input():
    with pytest.raises(ValueError):
        measure.settling_time([0.0, 1.0, 2.0], [1.0, 1.0], 0.0, 1.0, 0.1)
    with pytest.raises(ValueError):
        measure.settling_time([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0, 0.1)


# SLOPE

def trapezoid(t, rise, fall, top=1.0):
    # from 0 V up at rise V/s, held at top, then down at fall V/s, from 1 us on
    up = np.clip(rise * (t - 1e-6), 0, top)
    t_fall = 1e-6 + top / rise + 1e-6
    return up - np.clip(fall * (t - t_fall), 0, top)


def test_slope_of_a_ramp():
    t = np.linspace(0, 3e-6, 3001)
    v = 0.2 + 16e6 * t
    assert measure.steepest_slope(t, v, 1) == pytest.approx(16e6, rel=1e-9)
    assert measure.steepest_slope(t, -v, -1) == pytest.approx(16e6, rel=1e-9)


@pytest.mark.parametrize("rise, fall", [(20e6, 8e6), (8e6, 20e6)])
def test_slope_of_unequal_edges(rise, fall):
    t = np.linspace(0, 5e-6, 5001)
    v = trapezoid(t, rise, fall)
    assert measure.steepest_slope(t, v, 1) == pytest.approx(rise, rel=1e-9)
    assert measure.steepest_slope(t, v, -1) == pytest.approx(fall, rel=1e-9)
    # falling first: the same edges mirrored
    assert measure.steepest_slope(t, -v, 1) == pytest.approx(fall, rel=1e-9)
    assert measure.steepest_slope(t, -v, -1) == pytest.approx(rise, rel=1e-9)


def test_slope_on_uneven_time_steps():
    # short steps on the edge, as a transient takes them
    t = np.concatenate((np.linspace(0, 1e-6, 11), np.linspace(1.01e-6, 1.2e-6, 200),
                        np.linspace(1.3e-6, 3e-6, 18)))
    v = np.clip(10e6 * (t - 1e-6), 0, 1)
    assert measure.steepest_slope(t, v, 1) == pytest.approx(10e6, rel=1e-9)


def test_slope_ignores_the_other_direction():
    # a fast glitch down on a slow rise
    t = np.linspace(0, 1e-6, 1001)
    v = 1e6 * t
    v[500] -= 0.1
    assert measure.steepest_slope(t, v, 1) == pytest.approx(0.1 / 1e-9 + 1e6, rel=1e-6)
    assert measure.steepest_slope(t, v, -1) == pytest.approx(0.1 / 1e-9 - 1e6, rel=1e-6)


@pytest.mark.parametrize("t, v, direction", [
    ([0.0], [1.0], 1),
    ([], [], 1),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0], 1),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0], 1),
    ([0.0, 1e-9, 2e-9], [0.0, np.nan, 2.0], 1),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0], 0),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0], 2),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0], True),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0], -1),
    ([0.0, 1e-9, 2e-9], [1.0, 1.0, 1.0], 1),
])
def test_slope_rejects_short_or_bad_records(t, v, direction):
    with pytest.raises(ValueError):
        measure.steepest_slope(t, v, direction)


# NOISE

def test_white_noise_rms():
    freq = np.logspace(1, 8, 701)
    density = np.full_like(freq, 20e-9)
    expected = 20e-9 * np.sqrt(1e6 - 1e3)
    assert measure.integrate_noise(freq, density, 1e3, 1e6) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_rms_between_grid_points():
    freq = np.logspace(1, 8, 701)
    density = 1e-6 / np.sqrt(freq)
    f_lo, f_hi = 1234.0, 876e3
    expected = 1e-6 * np.sqrt(np.log(f_hi / f_lo))
    assert measure.integrate_noise(freq, density, f_lo, f_hi) == pytest.approx(expected, rel=1e-3)


def test_noise_band_edges_exclude_outside_points():
    freq = np.logspace(1, 8, 701)
    density = np.where(freq < 1e3 * (1 - 1e-9), 1e-6, 10e-9)
    density = np.where(freq > 1e6 * (1 + 1e-9), 1e-6, density)
    expected = 10e-9 * np.sqrt(1e6 - 1e3)
    assert measure.integrate_noise(freq, density, 1e3, 1e6) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("f_lo, f_hi", [(5.0, 1e6), (1e3, 2e8), (1e6, 1e3), (1e3, 1e3)])
def test_noise_rejects_uncovered_band(f_lo, f_hi):
    freq = np.logspace(1, 8, 71)
    with pytest.raises(ValueError):
        measure.integrate_noise(freq, np.full_like(freq, 1e-8), f_lo, f_hi)


@pytest.mark.parametrize("freq, density", [
    (np.logspace(1, 8, 71), np.full(70, 1e-8)),
    (np.logspace(8, 1, 71), np.full(71, 1e-8)),
    (np.logspace(1, 8, 71), np.append(np.full(70, 1e-8), np.nan)),
    (np.logspace(1, 8, 71), np.append(np.full(70, 1e-8), -1e-8)),
])
def test_noise_rejects_bad_input(freq, density):
    with pytest.raises(ValueError):
        measure.integrate_noise(freq, density, 1e3, 1e6)


# START-UP

def rc_startup(step=10e-9):
    # output common mode settles towards 1.5 V with 2 us after a 1 us ramp
    t = np.arange(0, 50e-6, step)
    vocm = np.where(t < 1e-6, 0.0, 1.5 * (1 - np.exp(-(t - 1e-6) / 2e-6)))
    return t, np.abs(vocm - 1.5) < 0.05


def test_startup_of_rc_like_channel():
    t, ok = rc_startup()
    expected = 2e-6 * np.log(1.5 / 0.05)
    assert measure.startup_time(t, ok, 1e-6) == pytest.approx(expected, abs=10e-9)


def test_startup_counts_a_late_glitch():
    t, ok = rc_startup()
    ok[(t >= 20e-6) & (t < 21e-6)] = False
    assert measure.startup_time(t, ok, 1e-6) == pytest.approx(20e-6, abs=10e-9)


def test_startup_needs_its_hold_before_the_data_end():
    t, ok = rc_startup()
    ok[(t >= 40e-6) & (t < 45e-6)] = False
    assert measure.startup_time(t, ok, 1e-6, hold=4.9e-6) == pytest.approx(44e-6, abs=10e-9)
    with pytest.raises(ValueError):
        measure.startup_time(t, ok, 1e-6, hold=5e-6)
    with pytest.raises(ValueError):
        measure.startup_time(t, ok, 1e-6, hold=-1e-6)


def test_startup_before_ramp_end_clips_to_zero():
    t = np.linspace(0, 10e-6, 1001)
    ok = t > 0.5e-6
    assert measure.startup_time(t, ok, 1e-6) == 0.0
    assert measure.startup_time(t, np.ones_like(ok), 1e-6) == 0.0


def test_startup_rejects_bad_input():
    t, ok = rc_startup()
    stuck = ok.copy()
    stuck[-1] = False
    with pytest.raises(ValueError):
        measure.startup_time(t, stuck, 1e-6)
    with pytest.raises(ValueError):
        measure.startup_time(t, ok, 60e-6)
    with pytest.raises(ValueError):
        measure.startup_time(t, ok.astype(int), 1e-6)
    with pytest.raises(ValueError):
        measure.startup_time(t[:-1], ok, 1e-6)


# GAIN

def test_endpoint_gain():
    assert measure.endpoint_gain(-0.08, 0.7, 0.08, 2.31) == pytest.approx(10.0625, rel=1e-12)
    assert measure.endpoint_gain(0.08, 2.31, -0.08, 0.7) == pytest.approx(10.0625, rel=1e-12)
    assert measure.endpoint_gain(-0.08, 2.3, 0.08, 0.7) == pytest.approx(-10.0, rel=1e-12)


@pytest.mark.parametrize("points", [
    (0.08, 0.7, 0.08, 2.3),
    (np.nan, 0.7, 0.08, 2.3),
    ("-0.08", 0.7, 0.08, 2.3),
    (-0.08, 0.7, 0.08, None),
])
def test_endpoint_gain_rejects_bad_input(points):
    with pytest.raises(ValueError):
        measure.endpoint_gain(*points)


@pytest.mark.parametrize("values, worst", [
    ([9.9, 10.15, 10.05], 10.15),
    ([10.05, 10.15, 9.9], 10.15),
    ([10.15, 9.8], 9.8),
    ([9.8, 10.15], 9.8),
    ([10.1], 10.1),
])
def test_furthest_from(values, worst):
    assert measure.furthest_from(values, 10.0) == worst


@pytest.mark.parametrize("values", [[], [10.0, np.nan], [[10.0, 9.9]]])
def test_furthest_from_rejects_bad_input(values):
    with pytest.raises(ValueError):
        measure.furthest_from(values, 10.0)


# HEADROOM

def gain_curve(cm, fall_low, fall_high, slope_low=10.0, slope_high=5.0):
    gain = np.full_like(cm, 10.0)
    gain = np.where(cm < fall_low, 10.0 - slope_low * (fall_low - cm), gain)
    return np.where(cm > fall_high, 10.0 - slope_high * (cm - fall_high), gain)


def test_headroom_low_side_sets_margin():
    cm = np.round(np.arange(-0.20, 0.2501, 0.01), 6)
    # 0.5% of 10 V/V is lost 5 mV beyond each knee
    gain = gain_curve(cm, -0.12, 0.17)
    result = measure.headroom_margin(cm, gain, 10.0, -0.05, 0.10)
    assert result.margin == pytest.approx(0.075, abs=1e-9)
    assert result.lower_bound is False


def test_headroom_high_side_sets_margin():
    cm = np.round(np.arange(-0.20, 0.2501, 0.01), 6)
    gain = gain_curve(cm, -0.15, 0.155)
    margin, lower_bound = measure.headroom_margin(cm, gain, 10.0, -0.05, 0.10)
    assert margin == pytest.approx(0.065, abs=1e-9)
    assert lower_bound is False


def test_headroom_without_failure_is_a_lower_bound():
    cm = np.round(np.arange(-0.20, 0.1601, 0.01), 6)
    gain = gain_curve(cm, -0.12, 1.0)
    margin, lower_bound = measure.headroom_margin(cm, gain, 10.0, -0.05, 0.10)
    assert margin == pytest.approx(0.06, abs=1e-9)
    assert lower_bound is True

    cm = np.round(np.arange(-0.20, 0.2001, 0.01), 6)
    gain = gain_curve(cm, -0.12, 1.0)
    margin, lower_bound = measure.headroom_margin(cm, gain, 10.0, -0.05, 0.10)
    assert margin == pytest.approx(0.075, abs=1e-9)
    assert lower_bound is False


def test_headroom_open_low_side_is_a_lower_bound():
    cm = np.round(np.arange(-0.09, 0.3001, 0.01), 6)
    gain = gain_curve(cm, -1.0, 0.17)
    margin, lower_bound = measure.headroom_margin(cm, gain, 10.0, -0.05, 0.10)
    assert margin == pytest.approx(0.04, abs=1e-9)
    assert lower_bound is True


def test_headroom_failure_inside_range_is_negative():
    cm = np.round(np.arange(-0.20, 0.2501, 0.01), 6)
    gain = gain_curve(cm, -0.12, 0.05)
    margin, lower_bound = measure.headroom_margin(cm, gain, 10.0, -0.05, 0.10)
    assert margin == pytest.approx(-0.04, abs=1e-9)
    assert lower_bound is False


def test_headroom_rejects_gain_failing_everywhere():
    cm = np.round(np.arange(-0.20, 0.2501, 0.01), 6)
    with pytest.raises(ValueError):
        measure.headroom_margin(cm, np.full_like(cm, 9.0), 10.0, -0.05, 0.10)


@pytest.mark.parametrize("cm, gain", [
    ([-0.1, 0.0, -0.05, 0.2], [10.0, 10.0, 10.0, 10.0]),
    ([-0.1, 0.0, 0.05, 0.2], [10.0, 10.0, 10.0]),
    ([-0.04, 0.0, 0.05, 0.2], [10.0, 10.0, 10.0, 10.0]),
    ([-0.1, 0.0, 0.05, 0.09], [10.0, 10.0, 10.0, 10.0]),
    ([-0.1, 0.0, 0.05, 0.2], [10.0, np.nan, 10.0, 10.0]),
])
def test_headroom_rejects_bad_input(cm, gain):
    with pytest.raises(ValueError):
        measure.headroom_margin(cm, gain, 10.0, -0.05, 0.10)


# OUTPUT SWING

def compressing(amplitude, gain0=9.9, knee=0.15, curve=20.0):
    # end-point gain flat to the knee, then falling as curve * (A - knee)^2
    gain = gain0 - curve * np.clip(amplitude - knee, 0, None) ** 2
    return gain, 2 * amplitude * gain


def test_swing_where_the_gain_falls_out():
    amplitude = np.round(np.arange(0.08, 0.3001, 0.005), 6)
    gain, swing = compressing(amplitude)
    # 9.9 - 20 (A - 0.15)^2 = 9.8 at A = 0.15 + sqrt(0.005), 0.2207 V
    edge = 0.15 + np.sqrt(0.005)
    result = measure.swing_within_gain(amplitude, gain, swing, 9.8, 10.2)
    assert result == pytest.approx(2 * edge * 9.8, rel=2e-4)


def test_swing_interpolates_between_the_last_good_and_first_bad_pair():
    amplitude = [0.08, 0.09, 0.10, 0.11]
    gain = [9.9, 9.9, 9.85, 9.75]
    swing = [1.58, 1.78, 1.97, 2.145]
    assert measure.swing_within_gain(amplitude, gain, swing, 9.8, 10.2) == pytest.approx(2.0575)


@pytest.mark.parametrize("gain, expected", [
    ([10.0, 10.1, 10.3, 10.0], 1.9),  # out through the upper limit first
    ([10.0, 9.9, 9.7, 10.3], 1.9),  # out through the lower limit first
])
def test_swing_either_limit(gain, expected):
    amplitude = [0.08, 0.09, 0.10, 0.11]
    swing = [1.6, 1.8, 2.0, 2.2]
    assert measure.swing_within_gain(amplitude, gain, swing, 9.8, 10.2) == pytest.approx(expected)


def test_swing_ignores_a_return_into_the_limits():
    amplitude = [0.08, 0.09, 0.10, 0.11, 0.12]
    gain = [9.9, 9.7, 9.9, 9.9, 9.5]
    swing = [1.6, 1.8, 2.0, 2.2, 2.4]
    assert measure.swing_within_gain(amplitude, gain, swing, 9.8, 10.2) == pytest.approx(1.7)


def test_swing_on_the_limit_passes():
    amplitude = [0.08, 0.09, 0.10]
    assert measure.swing_within_gain(amplitude, [9.8, 9.8, 9.7], [1.6, 1.8, 2.0],
                                     9.8, 10.2) == pytest.approx(1.8)


def test_swing_without_failure_in_the_sweep_fails():
    amplitude = np.round(np.arange(0.08, 0.2001, 0.005), 6)
    gain, swing = compressing(amplitude)
    with pytest.raises(ValueError, match="further"):
        measure.swing_within_gain(amplitude, gain, swing, 9.8, 10.2)


@pytest.mark.parametrize("first", [9.75, 10.25])
def test_swing_out_at_the_first_point_fails(first):
    with pytest.raises(ValueError, match="smallest"):
        measure.swing_within_gain([0.08, 0.09, 0.1], [first, 9.9, 9.7], [1.6, 1.8, 2.0],
                                  9.8, 10.2)


@pytest.mark.parametrize("amplitude, gain, swing, limits", [
    ([0.08], [9.9], [1.6], (9.8, 10.2)),
    ([0.08, 0.09, 0.1], [9.9, 9.7], [1.6, 1.8, 2.0], (9.8, 10.2)),
    ([0.08, 0.1, 0.09], [9.9, 9.9, 9.7], [1.6, 1.8, 2.0], (9.8, 10.2)),
    ([0.08, 0.09, 0.1], [9.9, np.nan, 9.7], [1.6, 1.8, 2.0], (9.8, 10.2)),
    ([0.08, 0.09, 0.1], [9.9, 9.9, 9.7], [1.6, 1.8, np.inf], (9.8, 10.2)),
    ([0.08, 0.09, 0.1], [9.9, 9.9, 9.7], ["1.6", "1.8", "2.0"], (9.8, 10.2)),
    ([0.08, 0.09, 0.1], [9.9, 9.9, 9.7], [1.6, 1.8, 2.0], (10.2, 9.8)),
    ([0.08, 0.09, 0.1], [9.9, 9.9, 9.7], [1.6, 1.8, 2.0], (9.8, None)),
])
def test_swing_rejects_bad_input(amplitude, gain, swing, limits):
    with pytest.raises(ValueError):
        measure.swing_within_gain(amplitude, gain, swing, *limits)


# LEVEL CROSSINGS
def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    times, directions = measure.level_crossings(time, np.array([0.0, 2.0, 2.0, 0.0]), 0.5)
    assert list(times) == [pytest.approx(0.25), pytest.approx(2.75)]
    assert list(directions) == [1, -1]


def test_crossings_reject_unequal_records():
    with pytest.raises(ValueError):
        measure.level_crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
