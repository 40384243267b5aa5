import numpy as np
import pytest

from pointsense import post
from printed import figures

HEADER_GAIN = " index           vcm             vsense          vout            nominal\n"
HEADER_PAIRS = " index           vcm             vsense          vout\n"


def write_gain(folder, gains, nominal=10.0, full_scale=0.08):
    rows = []
    for index, (cm, gain) in enumerate(gains):
        for vsense in (-full_scale, full_scale):
            rows.append(f" {len(rows)} {cm} {vsense} {gain * vsense} {nominal}\n")
    (folder / "gain.txt").write_text(HEADER_GAIN + "".join(rows))


# PLATEAU ENDS
def test_plateau_ends_staircase():
    time = np.arange(0, 10.0, 0.5)
    stimulus = np.where(time < 3, 0.0, np.where(time < 6, 1.0, 2.0))
    stimulus[6] = 0.5  # edge sample between 2.5 and 3.5
    ends = post.plateau_ends(time, stimulus)
    assert list(ends) == [5, 11, len(time) - 1]


def test_plateau_ends_falling_edge():
    time = np.arange(6.0)
    ends = post.plateau_ends(time, np.array([1.0, 1.0, 1.0, 0.0, 0.0, 0.0]))
    assert list(ends) == [2, 5]


def test_plateau_ends_rejects_bad_records():
    with pytest.raises(ValueError):
        post.plateau_ends([0, 1, 2], [0, 1])
    with pytest.raises(ValueError):
        post.plateau_ends([0, 2, 1], [0, 0, 0])
    with pytest.raises(ValueError):
        post.plateau_ends([0, 1, 2, 3], [0, 1, 1, 1])


# GAIN
def test_gain_prints_worst_common_mode(tmp_path, capsys):
    write_gain(tmp_path, [(-0.05, 9.95), (0.0, 10.0), (0.1, 9.7)])
    post.gain(str(tmp_path))
    assert figures(capsys)["gain_vv"] == pytest.approx(9.7)


def test_gain_worst_in_either_order(tmp_path, capsys):
    write_gain(tmp_path, [(-0.05, 9.7), (0.0, 10.0), (0.1, 10.1)])
    post.gain(str(tmp_path))
    assert figures(capsys)["gain_vv"] == pytest.approx(9.7)
    write_gain(tmp_path, [(-0.05, 10.1), (0.0, 10.0), (0.1, 10.35)])
    post.gain(str(tmp_path))
    assert figures(capsys)["gain_vv"] == pytest.approx(10.35)


def test_gain_low_judged_against_its_own_nominal(tmp_path, capsys):
    write_gain(tmp_path, [(-0.05, 4.44), (0.0, 4.5), (0.1, 4.52)], nominal=4.5, full_scale=0.1778)
    post.gain(str(tmp_path))
    assert figures(capsys)["gain_vv"] == pytest.approx(4.44)


def test_gain_rejects_unknown_nominal(tmp_path):
    write_gain(tmp_path, [(-0.05, 9.9), (0.0, 10.0), (0.1, 9.95)], nominal=7.0)
    with pytest.raises(ValueError):
        post.gain(str(tmp_path))


def test_gain_rejects_unpaired_points(tmp_path):
    (tmp_path / "gain.txt").write_text(HEADER_GAIN + " 0 0 -0.08 -0.8 10\n 1 0.1 0.08 0.8 10\n")
    with pytest.raises(ValueError):
        post.gain(str(tmp_path))


def test_gain_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        post.gain(str(tmp_path))


# OFFSET
def test_offset_sign_and_scale(tmp_path, capsys):
    # output = 10 * (input + 2 mV)
    rows = "".join(f" {k} {v} {10 * (v + 0.002)}\n" for k, v in enumerate((-0.01, 0.0, 0.01)))
    (tmp_path / "offset.txt").write_text(" index vsense vout\n" + rows)
    post.offset(str(tmp_path))
    assert figures(capsys)["offset_mv"] == pytest.approx(2.0)


# TRACK
def test_track_error_and_common_mode(tmp_path, capsys):
    time = np.arange(0, 20.0, 0.25) * 1e-6
    level = np.clip(np.floor(time / 2e-6), 0, 9)
    vshunt = -0.08 + level * (0.16 / 9)
    vod = 10 * vshunt
    vod[level == 9] += 0.016  # 2% of 0.8 V at the top level only
    vocm = np.full_like(time, 0.003)
    rows = "".join(f" {t} {a} {b} {c}\n" for t, a, b, c in zip(time, vshunt, vod, vocm))
    (tmp_path / "track.txt").write_text(" time vshunt vod vocm\n" + rows)
    post.track(str(tmp_path))
    result = figures(capsys)
    assert result["error_pct"] == pytest.approx(2.0)
    assert result["vocm_error_mv"] == pytest.approx(3.0)


# STARTUP
def write_startup(folder, time, vocm, ramp_end=1e-6, arrival=0.0):
    rows = "".join(f" {t} {v} 0 1e-3\n" for t, v in zip(time, vocm))
    (folder / "startup.txt").write_text(" time vocm vod idd\n" + rows)
    (folder / "startup_params.txt").write_text(" index ramp_end idd_quiescent vcmref_arrival\n"
                                               f" 0 {ramp_end} 0.0009 {arrival}\n")


def test_startup_from_ramp_end(tmp_path, capsys):
    time = np.linspace(0, 20e-6, 201)
    write_startup(tmp_path, time, np.where(time < 6e-6, -1.5, 0.01))
    post.startup(str(tmp_path))
    result = figures(capsys)
    assert result["start_us"] == pytest.approx(5.0, abs=0.11)
    assert result["vocm_peak_mv"] == pytest.approx(10.0)


def overshoot(time, first, second):
    # arrives from 1.5 V below at 2 us, swings to first, then to second, settled at 3 us
    return np.select([time < 2e-6, time < 2.3e-6, time < 2.6e-6, time < 3e-6],
                     [-1.5, 0.02, first, second], 0.004)


def test_startup_common_mode_overshoot_and_its_sign(tmp_path, capsys):
    time = np.linspace(0, 30e-6, 301)
    write_startup(tmp_path, time, overshoot(time, 0.4, 0.03))
    post.startup(str(tmp_path))
    result = figures(capsys)
    assert result["start_us"] == pytest.approx(1.6, abs=0.11)
    assert result["vocm_peak_mv"] == pytest.approx(400.0)
    write_startup(tmp_path, time, overshoot(time, -0.3, 0.03))
    post.startup(str(tmp_path))
    assert figures(capsys)["vocm_peak_mv"] == pytest.approx(-300.0)


def test_startup_common_mode_peak_in_either_order(tmp_path, capsys):
    time = np.linspace(0, 30e-6, 301)
    write_startup(tmp_path, time, overshoot(time, 0.3, -0.4))
    post.startup(str(tmp_path))
    assert figures(capsys)["vocm_peak_mv"] == pytest.approx(-400.0)
    write_startup(tmp_path, time, overshoot(time, -0.3, 0.4))
    post.startup(str(tmp_path))
    assert figures(capsys)["vocm_peak_mv"] == pytest.approx(400.0)


def test_startup_common_mode_peak_waits_for_a_late_vcmref(tmp_path, capsys):
    # outputs and vcmref both at 0 V, the outputs 0.9 V above it on the supply, vcmref in at 12 us
    time = np.linspace(0, 40e-6, 401)
    vocm = np.select([time < 0.5e-6, time < 12e-6, time < 13e-6], [0.0, 0.9, 0.56], 0.03)
    write_startup(tmp_path, time, vocm, ramp_end=12e-6, arrival=12e-6)
    post.startup(str(tmp_path))
    result = figures(capsys)
    assert result["start_us"] == pytest.approx(1.0, abs=0.11)
    assert result["vocm_peak_mv"] == pytest.approx(30.0)
    write_startup(tmp_path, time, vocm, ramp_end=12e-6, arrival=0.0)
    post.startup(str(tmp_path))
    assert figures(capsys)["vocm_peak_mv"] == pytest.approx(900.0)


def test_startup_common_mode_never_arriving_prints_nothing(tmp_path, capsys):
    time = np.linspace(0, 30e-6, 301)
    write_startup(tmp_path, time, np.full_like(time, -1.5))
    with pytest.raises(ValueError):
        post.startup(str(tmp_path))
    assert capsys.readouterr().out == ""


def test_startup_settling_inside_the_hold_fails(tmp_path, capsys):
    # the checks pass from 27 us in a record that ends at 30 us
    time = np.linspace(0, 30e-6, 301)
    write_startup(tmp_path, time, np.where(time < 27e-6, -1.5, 0.01))
    with pytest.raises(ValueError):
        post.startup(str(tmp_path))
    assert capsys.readouterr().out == ""


def test_startup_stuck_low_current_fails(tmp_path):
    time = np.linspace(0, 20e-6, 201)
    rows = "".join(f" {t} 0 0 1e-4\n" for t in time)
    (tmp_path / "startup.txt").write_text(" time vocm vod idd\n" + rows)
    (tmp_path / "startup_params.txt").write_text(" index ramp_end idd_quiescent vcmref_arrival\n"
                                                 " 0 1e-06 0.0009 0\n")
    with pytest.raises(ValueError):
        post.startup(str(tmp_path))


def test_startup_without_vcmref_arrival_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 20e-6, 201)
    write_startup(tmp_path, time, np.where(time < 6e-6, -1.5, 0.01))
    (tmp_path / "startup_params.txt").write_text(" index ramp_end idd_quiescent\n 0 1e-06 0.0009\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "startup"]) == 1


def test_main_fails_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "gain"]) != 0
    assert post.main(["post", "nothing"]) != 0


# STEP
def write_step(folder, rise, fall, lead=0.2e-6, length=1.5e-6):
    # rise and fall give the error left after each edge, as a function of the time since it
    time = np.arange(0, lead + 2 * length, 2e-9)
    up = (time >= lead) & (time < lead + length)
    down = time >= lead + length
    vshunt = np.where(up, 0.05, -0.05)
    vod = np.full_like(time, -0.5)
    vod[up] = 0.5 - rise(time[up] - lead)
    vod[down] = -0.5 + fall(time[down] - lead - length)
    rows = "".join(f" {t} {a} {b}\n" for t, a, b in zip(time, vshunt, vod))
    (folder / "step.txt").write_text(" time vshunt vod\n" + rows)


def exponential(tau):
    return lambda since: np.exp(-since / tau)


def linear(duration):
    return lambda since: np.clip(1 - since / duration, 0, None)


def test_step_settling_worst_edge(tmp_path, capsys):
    # 0.1% of a 1 V step after ln(1000) time constants
    write_step(tmp_path, exponential(20e-9), exponential(40e-9))
    post.step(str(tmp_path))
    result = figures(capsys)
    assert result["settle_rise_ns"] == pytest.approx(20 * np.log(1000), rel=0.02)
    assert result["settle_ns"] == pytest.approx(40 * np.log(1000), rel=0.02)
    write_step(tmp_path, exponential(40e-9), exponential(20e-9))
    post.step(str(tmp_path))
    assert figures(capsys)["settle_ns"] == pytest.approx(40 * np.log(1000), rel=0.02)


def test_step_settling_up_to_the_final_value_window(tmp_path, capsys):
    # a 1 V ramp over 0.95 us enters the 1 mV band 949 ns into it, timed from the last flat
    # input sample 2 ns earlier, and before the window opens 1 us after the edge
    write_step(tmp_path, exponential(20e-9), linear(0.95e-6))
    post.step(str(tmp_path))
    assert figures(capsys)["settle_ns"] == pytest.approx(951.05, abs=0.1)


def test_step_unsettled_in_the_final_value_window_fails(tmp_path, capsys):
    # settled at 0.9 us, then a 1.5 mV blip 1.05 us after the edge
    def fall(since):
        return linear(0.9e-6)(since) + 1.5e-3 * ((since >= 1.05e-6) & (since < 1.06e-6))

    write_step(tmp_path, exponential(20e-9), fall)
    with pytest.raises(ValueError):
        post.step(str(tmp_path))
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("rise, fall", [(0.4e-6, 0.25e-6), (0.25e-6, 0.4e-6)])
def test_step_slope_is_the_slower_edge(tmp_path, capsys, rise, fall):
    # 1 V ramps over 0.4 us and 0.25 us are 2.5 and 4 V/us
    write_step(tmp_path, linear(rise), linear(fall))
    post.step(str(tmp_path))
    result = figures(capsys)
    assert result["slope_rise_v_us"] == pytest.approx(1e-6 / rise, rel=1e-3)
    assert result["slope_fall_v_us"] == pytest.approx(1e-6 / fall, rel=1e-3)
    assert result["slope_v_us"] == pytest.approx(2.5, rel=1e-3)
    # the settling is unchanged: the slower ramp enters the 1 mV band 399.6 ns into it,
    # timed from the last flat input sample 2 ns earlier
    assert result["settle_ns"] == pytest.approx(401.6, abs=0.1)


def test_step_slope_of_exponential_edges(tmp_path, capsys):
    # steepest at the edge, read over the first 2 ns time step
    write_step(tmp_path, exponential(20e-9), exponential(40e-9))
    post.step(str(tmp_path))
    result = figures(capsys)
    assert result["slope_rise_v_us"] == pytest.approx((1 - np.exp(-0.1)) / 2e-3, rel=1e-3)
    assert result["slope_fall_v_us"] == pytest.approx((1 - np.exp(-0.05)) / 2e-3, rel=1e-3)
    assert result["slope_v_us"] == result["slope_fall_v_us"]


def test_step_wrong_size_fails(tmp_path):
    time = np.arange(0, 3.2e-6, 10e-9)
    vshunt = np.where((time >= 0.2e-6) & (time < 1.7e-6), 0.05, -0.05)
    rows = "".join(f" {t} {a} {5 * a}\n" for t, a in zip(time, vshunt))
    (tmp_path / "step.txt").write_text(" time vshunt vod\n" + rows)
    with pytest.raises(ValueError):
        post.step(str(tmp_path))


# LOOP
def write_loop(folder, mode, tv, ti, freq):
    for kind, values, name in (("v", tv, "tv"), ("i", ti, "ti")):
        rows = "".join(f" {f} {z.real} {z.imag}\n" for f, z in zip(freq, values))
        (folder / f"loop_{mode}_{kind}.txt").write_text(f" frequency {name} {name}\n" + rows)


def test_loop_single_pole_margins(tmp_path, capsys):
    # an ideal voltage-driven loop: ti is very large, so T equals tv
    freq = np.logspace(3, 9, 121)
    loop_dm = 100 / (1 + 1j * freq / 1e5) / (1 + 1j * freq / 1e8)
    loop_cm = 50 / (1 + 1j * freq / 1e5)
    write_loop(tmp_path, "dm", loop_dm, np.full_like(loop_dm, 1e12), freq)
    write_loop(tmp_path, "cm", loop_cm, np.full_like(loop_cm, 1e12), freq)
    post.loop(str(tmp_path))
    result = figures(capsys)
    fine = np.logspace(6.5, 7.5, 200001)
    exact = 100 / (1 + 1j * fine / 1e5) / (1 + 1j * fine / 1e8)
    index = np.argmin(np.abs(np.abs(exact) - 1))
    assert result["dm_crossover_mhz"] == pytest.approx(fine[index] / 1e6, rel=0.01)
    assert result["dm_pm_deg"] == pytest.approx(180 + np.degrees(np.angle(exact[index])), abs=0.2)
    assert result["cm_pm_deg"] == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(2499))), abs=0.2)


def test_loop_mismatched_frequencies_fail(tmp_path):
    freq = np.logspace(3, 9, 61)
    values = 100 / (1 + 1j * freq / 1e5)
    write_loop(tmp_path, "dm", values, values, freq)
    write_loop(tmp_path, "cm", values, values, freq)
    (tmp_path / "loop_dm_i.txt").write_text(" frequency ti ti\n" + "".join(
        f" {2 * f} {z.real} {z.imag}\n" for f, z in zip(freq, values)))
    with pytest.raises(ValueError):
        post.loop(str(tmp_path))


# NOISE
def write_noise(folder, freq=None):
    if freq is None:
        freq = np.logspace(np.log10(500), np.log10(2e6), 81)
    rows = "".join(f" {f} 20e-9\n" for f in freq)
    (folder / "noise.txt").write_text(" frequency inoise_spectrum\n" + rows)


def write_transfer(folder, corner, stop=1e8):
    # one pole, inverting as the bench's vsense source makes it
    freq = np.logspace(3, np.log10(stop), 501)
    vod = -9.88 / (1 + 1j * freq / corner)
    rows = "".join(f" {f} {z.real} {z.imag}\n" for f, z in zip(freq, vod))
    (folder / "transfer.txt").write_text(" frequency vod vod\n" + rows)


def test_noise_white_density(tmp_path, capsys):
    write_noise(tmp_path)
    write_transfer(tmp_path, 4.4e6)
    post.noise(str(tmp_path))
    result = figures(capsys)
    assert result["noise_uvrms"] == pytest.approx(20e-3 * np.sqrt(1e6 - 1e3), rel=1e-3)
    assert result["bandwidth_mhz"] == pytest.approx(4.4, rel=1e-3)


def test_noise_short_band_fails(tmp_path):
    write_noise(tmp_path, np.logspace(4, 6.5, 41))
    write_transfer(tmp_path, 4.4e6)
    with pytest.raises(ValueError):
        post.noise(str(tmp_path))


def test_noise_bandwidth_beyond_the_record_fails(tmp_path, capsys):
    write_noise(tmp_path)
    write_transfer(tmp_path, 4.4e6, stop=3e6)
    with pytest.raises(ValueError):
        post.noise(str(tmp_path))
    assert capsys.readouterr().out == ""


def test_noise_without_transfer_fails(tmp_path, capsys, monkeypatch):
    write_noise(tmp_path)
    with pytest.raises(ValueError):
        post.noise(str(tmp_path))
    assert capsys.readouterr().out == ""
    (tmp_path / "transfer.txt").write_text(" frequency vod vod\n 1000 -9.88 0\n 2000 -9.88\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "noise"]) == 1


# HEADROOM
def write_headroom(folder, gain_at):
    rows = []
    for step in range(71):
        cm = round(-0.3 + 0.01 * step, 4)
        for vsense in (-0.08, 0.08):
            rows.append(f" {len(rows)} {cm} {vsense} {gain_at(cm) * vsense}\n")
    (folder / "headroom.txt").write_text(" index vcm vsense vout\n" + "".join(rows))


def test_headroom_low_side_limits(tmp_path, capsys):
    # gain falls 1% per 10 mV below -150 mV, so 0.5% is crossed at -155 mV
    write_headroom(tmp_path, lambda cm: 10 * (1 - max(0.0, -0.15 - cm)))
    post.headroom(str(tmp_path))
    assert figures(capsys)["margin_mv"] == pytest.approx(105, abs=1)


def test_headroom_high_side_limits(tmp_path, capsys):
    write_headroom(tmp_path, lambda cm: 10 * (1 - max(0.0, cm - 0.2)))
    post.headroom(str(tmp_path))
    assert figures(capsys)["margin_mv"] == pytest.approx(105, abs=1)


def test_headroom_without_zero_point_fails(tmp_path):
    rows = "".join(f" {k} {cm} {v} {10 * v}\n" for k, (cm, v) in enumerate(
        [(-0.3, -0.08), (-0.3, 0.08), (0.4, -0.08), (0.4, 0.08)]))
    (tmp_path / "headroom.txt").write_text(" index vcm vsense vout\n" + rows)
    with pytest.raises(ValueError):
        post.headroom(str(tmp_path))


# SWING
AMPLITUDES = np.round(np.arange(0.08, 0.3001, 0.005), 6)


def falling_gain(knee, slope=2.0):
    # 9.9 V/V up to the knee, then falling by slope V/V per volt of amplitude: 9.8 at
    # knee + 0.05 V for the default slope
    return lambda amplitude: 9.9 - slope * max(0.0, amplitude - knee)


def write_swing(folder, gain_at, levels=(-0.05, 0.0, 0.1), amplitudes=AMPLITUDES,
                high_first=False):
    # gain_at maps each common mode to a function of the amplitude
    rows = []
    for cm in levels:
        for amplitude in amplitudes:
            gain = gain_at[cm](amplitude)
            pair = [(-amplitude, -gain * amplitude), (amplitude, gain * amplitude)]
            for vsense, vout in (pair[::-1] if high_first else pair):
                rows.append(f" {len(rows)} {cm} {vsense} {vout}\n")
    (folder / "swing.txt").write_text(HEADER_PAIRS + "".join(rows))


def swing_at(edge):
    # the output swing 2 A g(A) where the gain crosses 9.8 V/V
    return 2 * edge * 9.8


@pytest.mark.parametrize("high_first", [False, True])
def test_swing_prints_the_smallest_common_mode(tmp_path, capsys, high_first):
    gains = {-0.05: falling_gain(0.20), 0.0: falling_gain(0.19), 0.1: falling_gain(0.17)}
    write_swing(tmp_path, gains, high_first=high_first)
    post.swing(str(tmp_path))
    result = figures(capsys)
    assert result["swing_at_cm_-50mv_vpp"] == pytest.approx(swing_at(0.25), abs=1e-3)
    assert result["swing_at_cm_+0mv_vpp"] == pytest.approx(swing_at(0.24), abs=1e-3)
    assert result["swing_at_cm_+100mv_vpp"] == pytest.approx(swing_at(0.22), abs=1e-3)
    assert result["swing_vpp"] == pytest.approx(swing_at(0.22), abs=1e-3)


def test_swing_smallest_in_either_order(tmp_path, capsys):
    gains = {-0.05: falling_gain(0.1723), 0.0: falling_gain(0.19), 0.1: falling_gain(0.2)}
    write_swing(tmp_path, gains)
    post.swing(str(tmp_path))
    result = figures(capsys)
    assert result["swing_vpp"] == result["swing_at_cm_-50mv_vpp"]
    assert result["swing_vpp"] == pytest.approx(swing_at(0.2223), abs=1e-3)


def test_swing_interpolates_between_pairs(tmp_path, capsys):
    # the gain steps from 9.9 to 9.75 between the pairs at 200 and 205 mV, so 9.8 is two
    # thirds of the way, and the swing from 3.96 to 3.9975 V there
    def step(amplitude):
        return 9.9 if amplitude < 0.2025 else 9.75

    write_swing(tmp_path, {-0.05: step, 0.0: step, 0.1: step})
    post.swing(str(tmp_path))
    assert figures(capsys)["swing_vpp"] == pytest.approx(3.985, abs=1e-6)


def test_swing_through_the_upper_limit(tmp_path, capsys):
    rising = falling_gain(0.15, slope=-3.0)  # 10.2 V/V at 0.25 V
    write_swing(tmp_path, {-0.05: rising, 0.0: rising, 0.1: rising})
    post.swing(str(tmp_path))
    assert figures(capsys)["swing_vpp"] == pytest.approx(2 * 0.25 * 10.2, abs=1e-3)


def test_swing_inside_the_limit_over_the_whole_sweep_fails(tmp_path, capsys):
    gains = {-0.05: falling_gain(0.2), 0.0: falling_gain(0.28), 0.1: falling_gain(0.2)}
    write_swing(tmp_path, gains)
    with pytest.raises(ValueError, match="reach further"):
        post.swing(str(tmp_path))
    assert capsys.readouterr().out == ""


def test_swing_out_at_full_scale_fails(tmp_path, capsys):
    gains = {-0.05: falling_gain(0.2), 0.0: falling_gain(0.2), 0.1: lambda amplitude: 9.75}
    write_swing(tmp_path, gains)
    with pytest.raises(ValueError, match="smallest"):
        post.swing(str(tmp_path))
    assert capsys.readouterr().out == ""


def test_swing_not_starting_at_full_scale_fails(tmp_path):
    gains = {level: falling_gain(0.2) for level in (-0.05, 0.0, 0.1)}
    write_swing(tmp_path, gains, amplitudes=AMPLITUDES[2:])
    with pytest.raises(ValueError):
        post.swing(str(tmp_path))


def test_swing_missing_common_mode_fails(tmp_path):
    gains = {level: falling_gain(0.2) for level in (-0.05, 0.0)}
    write_swing(tmp_path, gains, levels=(-0.05, 0.0))
    with pytest.raises(ValueError):
        post.swing(str(tmp_path))


def test_swing_garbled_or_missing_file_fails(tmp_path, monkeypatch):
    with pytest.raises(ValueError):
        post.swing(str(tmp_path))
    # an unpaired end point
    (tmp_path / "swing.txt").write_text(HEADER_PAIRS + " 0 0 -0.08 -0.8\n 1 0.1 0.08 0.8\n")
    with pytest.raises(ValueError):
        post.swing(str(tmp_path))
    # a pair that is not +-A
    (tmp_path / "swing.txt").write_text(HEADER_PAIRS + " 0 0 -0.08 -0.8\n 1 0 0.09 0.9\n")
    with pytest.raises(ValueError):
        post.swing(str(tmp_path))
    # amplitudes out of order
    gains = {level: falling_gain(0.2) for level in (-0.05, 0.0, 0.1)}
    write_swing(tmp_path, gains, amplitudes=np.append(AMPLITUDES, 0.2))
    with pytest.raises(ValueError):
        post.swing(str(tmp_path))
    (tmp_path / "swing.txt").write_text(HEADER_PAIRS + " 0 0 -0.08 -0.8\n 1 0 0.08 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "swing"]) == 1


# QUIESCENT
def write_quiescent(folder, currents, vocm=0.004, levels=(0.0, -0.05, 0.1)):
    time = np.arange(0, 60e-6, 50e-9)
    plateau = np.minimum((time // 20e-6).astype(int), 2)
    vcm = np.array(levels)[plateau]
    idd = np.array(currents)[plateau]
    rows = "".join(f" {t} {a} {vocm} {b}\n" for t, a, b in zip(time, vcm, idd))
    (folder / "quiescent.txt").write_text(" time vcm vocm idd\n" + rows)


def test_quiescent_change_against_zero(tmp_path, capsys):
    write_quiescent(tmp_path, [1.0e-3, 1.05e-3, 0.98e-3])
    post.quiescent(str(tmp_path))
    result = figures(capsys)
    assert result["change_pct"] == pytest.approx(5.0, rel=1e-3)
    assert result["idd_at_cm_-50mv_ua"] == pytest.approx(1050)


def test_quiescent_larger_change_in_either_order(tmp_path, capsys):
    write_quiescent(tmp_path, [1.0e-3, 0.97e-3, 1.08e-3])
    post.quiescent(str(tmp_path))
    assert figures(capsys)["change_pct"] == pytest.approx(8.0, rel=1e-3)
    write_quiescent(tmp_path, [1.0e-3, 1.08e-3, 0.97e-3])
    post.quiescent(str(tmp_path))
    assert figures(capsys)["change_pct"] == pytest.approx(8.0, rel=1e-3)


def test_quiescent_averages_the_plateau_end(tmp_path, capsys):
    # a slow tail after each edge must not reach the last 5 us
    time = np.arange(0, 60e-6, 50e-9)
    plateau = np.minimum((time // 20e-6).astype(int), 2)
    vcm = np.array([0.0, -0.05, 0.1])[plateau]
    idd = np.array([1e-3, 0.9e-3, 1e-3])[plateau] + 0.5e-3 * np.exp(-(time % 20e-6) / 1e-6)
    rows = "".join(f" {t} {a} 0 {b}\n" for t, a, b in zip(time, vcm, idd))
    (tmp_path / "quiescent.txt").write_text(" time vcm vocm idd\n" + rows)
    post.quiescent(str(tmp_path))
    assert figures(capsys)["change_pct"] == pytest.approx(10.0, rel=1e-3)


def test_quiescent_stuck_channel_fails(tmp_path):
    write_quiescent(tmp_path, [1.0e-3, 1.0e-3, 1.0e-3], vocm=-1.5)
    with pytest.raises(ValueError):
        post.quiescent(str(tmp_path))


def test_quiescent_bad_records_fail(tmp_path):
    with pytest.raises(ValueError):
        post.quiescent(str(tmp_path))
    write_quiescent(tmp_path, [1e-3, 1e-3, 1e-3], levels=(0.01, -0.05, 0.1))
    with pytest.raises(ValueError):
        post.quiescent(str(tmp_path))
    (tmp_path / "quiescent.txt").write_text(" time vcm vocm idd\n 0 0 0 1e-3\n 1e-6 0 0 x\n")
    with pytest.raises(ValueError):
        post.quiescent(str(tmp_path))


# POWER-DOWN
def write_power_down(folder, time, idd, iref, power_off_at=2e-6):
    rows = "".join(f" {t} 1e-6 2e-4 {i} {r}\n" for t, i, r in zip(time, idd, iref))
    (folder / "power_down.txt").write_text(" time vod vcm idd iref\n" + rows)
    (folder / "power_down_params.txt").write_text(f" index power_off_at\n 0 {power_off_at}\n")


def test_power_down_current_from_the_last_microsecond(tmp_path, capsys):
    time = np.linspace(0, 32e-6, 321)
    idd = np.where(time < 30.95e-6, 1e-3, 0.3e-6)
    write_power_down(tmp_path, time, idd, np.full_like(time, 0.1e-6))
    post.power_down(str(tmp_path))
    result = figures(capsys)
    assert result["idd_off_ua"] == pytest.approx(0.3)
    assert result["supply_off_ua"] == pytest.approx(0.4)
    assert result["vcm_off_mv"] == pytest.approx(0.2)


def test_power_down_record_too_short_fails(tmp_path):
    time = np.linspace(0, 8e-6, 81)
    write_power_down(tmp_path, time, np.zeros_like(time), np.zeros_like(time))
    with pytest.raises(ValueError, match="too soon"):
        post.power_down(str(tmp_path))


def write_no_logic(folder, time, power_on_hv, idd=1e-9, ramp_end=1e-6):
    supply = np.minimum(time / ramp_end, 1.0) * 3.6
    rows = "".join(f" {t} {s} {idd} 0 {p} {s} 0 0\n" for t, s, p in zip(time, supply, power_on_hv))
    (folder / "no_logic.txt").write_text(" time supply idd iref power_on_hv tap_high_hv tap_low_hv "
                                         "comp_low_hv\n" + rows)
    (folder / "no_logic_params.txt").write_text(f" index ramp_end\n 0 {ramp_end}\n")


def test_no_logic_safe_state_after_the_ramp(tmp_path, capsys):
    time = np.linspace(0, 26e-6, 261)
    write_no_logic(tmp_path, time, np.where(time < 4e-6, 3.6, 0.0))
    post.no_logic(str(tmp_path))
    result = figures(capsys)
    assert result["safe_state_us"] == pytest.approx(3.0, abs=0.11)
    assert result["supply_off_ua"] == pytest.approx(0.001)


def test_no_logic_never_safe_fails(tmp_path):
    time = np.linspace(0, 26e-6, 261)
    write_no_logic(tmp_path, time, np.full_like(time, 3.6))
    with pytest.raises(ValueError, match="never settles"):
        post.no_logic(str(tmp_path))


def write_wake(folder, time, idd, vod, vshunt=0.072, nominal=10.0, power_on_at=46e-6, vocm=None):
    vocm = np.zeros_like(time) if vocm is None else vocm
    rows = "".join(f" {t} {c} {v} {i} {vshunt}\n" for t, i, v, c in zip(time, idd, vod, vocm))
    (folder / "wake.txt").write_text(" time vocm vod idd vshunt\n" + rows)
    (folder / "wake_params.txt").write_text(" index power_on_at idd_quiescent nominal_gain\n"
                                            f" 0 {power_on_at} 0.00094 {nominal}\n")


def wake_record(time, settled_at, powered_down, settled, nominal=10.0):
    """Powered up until 1 us, powered down until 46 us, and at the settled output from
    settled_at on, with the output 0.5 V off on the way there."""
    idd = np.where((time < 1e-6) | (time > 46.5e-6), 0.9e-3, 1e-9)
    vod = np.select([time < 1e-6, time < 46e-6, time < settled_at],
                    [settled, powered_down, settled + 0.5], settled)
    return idd, vod


WAKE_TIME = np.linspace(0, 71e-6, 711)


@pytest.mark.parametrize("nominal, vshunt", [(10.0, 0.072), (4.5, 0.16)])
def test_wake_from_power_on_against_gain_times_shunt(tmp_path, capsys, nominal, vshunt):
    idd, vod = wake_record(WAKE_TIME, 48e-6, -vshunt, nominal * vshunt + 0.015)
    write_wake(tmp_path, WAKE_TIME, idd, vod, vshunt, nominal)
    post.wake(str(tmp_path))
    assert figures(capsys)["wake_us"] == pytest.approx(2.0, abs=0.11)


def test_wake_band_is_20_mv_either_side_of_the_gain_times_shunt(tmp_path, capsys):
    # 25 mV off until 49 us, then 15 mV off: the wake ends at 49 us, on either side
    for sign in (1, -1):
        vod = np.where(WAKE_TIME < 49e-6, 0.72 + sign * 0.025, 0.72 + sign * 0.015)
        vod[WAKE_TIME < 46e-6] = -0.072
        idd, _ = wake_record(WAKE_TIME, 0, 0, 0)
        write_wake(tmp_path, WAKE_TIME, idd, vod)
        post.wake(str(tmp_path))
        assert figures(capsys)["wake_us"] == pytest.approx(3.0, abs=0.11)


def test_wake_against_the_wrong_gain_never_settles(tmp_path, capsys):
    # a 10 V/V output judged in the low gain
    idd, vod = wake_record(WAKE_TIME, 48e-6, -0.16, 1.6)
    write_wake(tmp_path, WAKE_TIME, idd, vod, 0.16, 4.5)
    with pytest.raises(ValueError, match="never settles"):
        post.wake(str(tmp_path))
    assert capsys.readouterr().out == ""


def test_wake_output_of_the_wrong_sign_never_settles(tmp_path):
    idd, vod = wake_record(WAKE_TIME, 48e-6, 0.072, -0.72)
    write_wake(tmp_path, WAKE_TIME, idd, vod)
    with pytest.raises(ValueError, match="never settles"):
        post.wake(str(tmp_path))


def test_wake_needs_the_channel_powered_down_first(tmp_path):
    write_wake(tmp_path, WAKE_TIME, np.full_like(WAKE_TIME, 0.9e-3),
               np.where(WAKE_TIME < 46e-6, -0.072, 0.72))
    with pytest.raises(ValueError, match="not powered down"):
        post.wake(str(tmp_path))


def test_wake_already_in_the_band_before_power_on_fails(tmp_path, capsys):
    # no shunt current: the powered-down output already reads the gain times the shunt
    idd, vod = wake_record(WAKE_TIME, 48e-6, 0.0, 0.0)
    write_wake(tmp_path, WAKE_TIME, idd, vod, vshunt=0.0)
    with pytest.raises(ValueError, match="within 20 mV"):
        post.wake(str(tmp_path))
    assert capsys.readouterr().out == ""


def test_wake_from_outputs_still_discharging_fails(tmp_path):
    # the common mode still falls 0.5 mV a microsecond before power_on
    idd, vod = wake_record(WAKE_TIME, 48e-6, -0.072, 0.72)
    vocm = np.where(WAKE_TIME < 46e-6, -1.4 - 5e2 * WAKE_TIME, 0.0)
    write_wake(tmp_path, WAKE_TIME, idd, vod, vocm=vocm)
    with pytest.raises(ValueError, match="vocm moves by 0.45 mV"):
        post.wake(str(tmp_path))


def test_wake_with_a_short_lead_fails(tmp_path):
    time = np.linspace(45.5e-6, 71e-6, 256)
    idd, vod = wake_record(time, 48e-6, -0.072, 0.72)
    write_wake(tmp_path, time, idd, vod)
    with pytest.raises(ValueError, match="less than 1 us"):
        post.wake(str(tmp_path))


@pytest.mark.parametrize("nominal", [1.0, "nan"])
def test_wake_with_an_unknown_gain_fails(tmp_path, monkeypatch, nominal):
    idd, vod = wake_record(WAKE_TIME, 48e-6, -0.072, 0.72)
    write_wake(tmp_path, WAKE_TIME, idd, vod, nominal=nominal)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "wake"]) == 1


@pytest.mark.parametrize("damage", ["column", "garbled"])
def test_wake_with_a_missing_or_garbled_record_fails(tmp_path, monkeypatch, damage):
    idd, vod = wake_record(WAKE_TIME, 48e-6, -0.072, 0.72)
    write_wake(tmp_path, WAKE_TIME, idd, vod)
    path = tmp_path / "wake.txt"
    if damage == "column":
        path.write_text(path.read_text().replace(" vshunt\n", "\n", 1))
    else:
        path.write_text(path.read_text().replace(" 0.072\n", " 0,072\n", 3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "wake"]) == 1
