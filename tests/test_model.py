import os
import shutil

import numpy as np
import pytest

from pointsense import model, model_bench

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
VOCM = 1.5


def linear_curve(gain, offset=0.0, swing=1.1, points=2001):
    """A straight core curve whose output spans +-swing, as the model bench's fine sweep does."""
    reach = swing / gain
    vid = np.linspace(offset - reach, offset + reach, points)
    return model.Curve(vid=vid, vod=gain * (vid - offset), vocm=np.full(points, VOCM))


def ideal_network(common_mode=0.0, ratio_p=10.0, ratio_n=10.0, rin=10e3, span=0.06):
    vout = np.linspace(0.3, 2.7, 121)
    vsense = np.linspace(common_mode - span, common_mode + span, 25)
    return model.Network(common_mode=common_mode, vout=vout,
                         rf_p=np.full(vout.size, ratio_p * rin), rf_n=np.full(vout.size, ratio_n * rin),
                         vsense=vsense, rin_p=np.full(vsense.size, rin), rin_n=np.full(vsense.size, rin))


# GAIN

def test_endless_loop_gain_gives_the_ratio():
    gain = model.end_point_gain(linear_curve(1e9), ideal_network())
    assert gain == pytest.approx(10.0, rel=1e-7)


def test_loop_gain_of_ten_gives_ten_elevenths_of_the_ratio():
    # T = A beta = A / 11
    gain = model.end_point_gain(linear_curve(110.0), ideal_network())
    assert gain == pytest.approx(10.0 * 10 / 11, rel=1e-7)
    assert model.small_signal_gain(10.0, 10.0) == pytest.approx(10.0 * 10 / 11)


def test_offset_leaves_the_end_point_gain():
    plain = model.end_point_gain(linear_curve(900.0), ideal_network())
    shifted = model.end_point_gain(linear_curve(900.0, offset=3e-3), ideal_network())
    assert shifted == pytest.approx(plain, rel=1e-9)


def test_worst_common_mode_is_the_furthest_from_ten_in_either_order():
    curves = {cm: linear_curve(1e9) for cm in model.COMMON_MODES_V}
    for ratios in ((10.05, 10.0, 9.9), (9.9, 10.0, 10.05)):
        networks = {cm: ideal_network(cm, ratio, ratio) for cm, ratio in zip(model.COMMON_MODES_V, ratios)}
        gains, worst = model.channel_gain(curves, networks)
        assert worst == pytest.approx(9.9, rel=1e-6)
        assert gains[0.0] == pytest.approx(10.0, rel=1e-6)


def test_agreement_is_the_same_in_either_order():
    assert model.gain_agreement_pp(9.90, 9.88) == pytest.approx(0.2)
    assert model.gain_agreement_pp(9.88, 9.90) == pytest.approx(0.2)


def test_unequal_sides_give_the_gain_of_their_mean_feedback_factor():
    gain = model.end_point_gain(linear_curve(1e9), ideal_network(ratio_p=9.0, ratio_n=10.0))
    beta = (1 / 10 + 1 / 11) / 2
    assert gain == pytest.approx((1 - beta) / beta, rel=1e-7)


def test_loop_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="outside"):
        model.end_point_gain(linear_curve(1e4, swing=0.5), ideal_network())


def test_covered_common_modes_must_match():
    with pytest.raises(ValueError, match="common modes"):
        model.channel_gain({0.0: linear_curve(900.0)}, {0.1: ideal_network(0.1)})


# LOW GAIN

def low_network(common_mode=0.0, rf=90e3, rin=20e3):
    return ideal_network(common_mode, rf / rin, rf / rin, rin, span=0.11)


def test_modes_follow_the_fixture_parameter():
    assert model.mode_of(0) is model.HIGH
    assert model.mode_of(1.0) is model.LOW
    assert (model.LOW.nominal, model.LOW.full_scale) == (4.5, 0.1778)
    with pytest.raises(ValueError, match="not 0 or 1"):
        model.mode_of(0.5)


def test_taps_sit_at_the_divider_of_their_units():
    # (10 vcm + 1.5)/11 and (4.5 vcm + 1.5)/5.5 at 100 mV
    assert model.HIGH.summing_node(0.1) == pytest.approx(2.5 / 11)
    assert model.LOW.summing_node(0.1) == pytest.approx(1.95 / 5.5)


def test_low_gain_with_endless_loop_gain_gives_its_ratio():
    _, worst = model.channel_gain({0.0: linear_curve(1e9)}, {0.0: low_network()}, model.LOW)
    assert worst == pytest.approx(4.5, rel=1e-7)


def test_low_gain_loop_gain_of_ten_gives_ten_elevenths_of_its_ratio():
    # beta = 2/11, so A = 55 gives T = 10
    gain = model.end_point_gain(linear_curve(55.0), low_network(), model.LOW.full_scale)
    assert gain == pytest.approx(4.5 * 10 / 11, rel=1e-7)


def test_low_gain_worst_is_furthest_from_its_own_nominal_in_either_order():
    curves = {cm: linear_curve(1e9) for cm in model.COMMON_MODES_V}
    for ratios in ((4.56, 4.5, 4.47), (4.47, 4.5, 4.56)):
        networks = {cm: low_network(cm, rf=ratio * 20e3) for cm, ratio in zip(model.COMMON_MODES_V, ratios)}
        gains, worst = model.channel_gain(curves, networks, model.LOW)
        assert worst == pytest.approx(4.56, rel=1e-6)
        assert gains[0.0] == pytest.approx(4.5, rel=1e-6)


def test_low_gain_end_points_outside_a_high_gain_sweep_fail():
    network = ideal_network(ratio_p=4.5, ratio_n=4.5, rin=20e3)
    with pytest.raises(ValueError, match="sense pin"):
        model.channel_gain({0.0: linear_curve(1e9)}, {0.0: network}, model.LOW)


def test_low_gain_error_and_agreement_take_its_own_nominal():
    assert model.gain_error_pct(4.41, model.LOW.nominal) == pytest.approx(-2.0)
    assert model.gain_agreement_pp(4.4775, 4.4685, model.LOW.nominal) == pytest.approx(0.2)
    assert model.gain_agreement_pp(4.4685, 4.4775, model.LOW.nominal) == pytest.approx(0.2)


# OFFSET

@pytest.mark.parametrize("vos, ratio_p, ratio_n", [(1e-3, 10.0, 10.0), (0.0, 10.02, 9.98),
                                                   (-0.5e-3, 9.99, 10.01), (1e-3, 4.5, 4.5),
                                                   (0.0, 4.51, 4.49)])
def test_offset_formula_matches_the_loop(vos, ratio_p, ratio_n):
    curve = linear_curve(900.0, offset=vos)
    network = ideal_network(ratio_p=ratio_p, ratio_n=ratio_n)
    slope = model.end_point_gain(curve, network, half_span=1e-3)
    at_zero = model.loop_output(curve, network, 0.0, 0.0)
    assert model.offset(vos, VOCM, ratio_p, ratio_n) == pytest.approx(at_zero / slope, rel=1e-4, abs=1e-9)


def test_core_offset_is_referred_through_the_noise_gain():
    assert model.offset(1e-3, VOCM, 10.0, 10.0) == pytest.approx(-1.1e-3)
    assert model.offset(1e-3, VOCM, 4.5, 4.5) == pytest.approx(-1e-3 * 5.5 / 4.5)


# NOISE

def test_network_noise_alone_is_four_kt_of_rin_and_rin_over_ratio_per_side():
    frequency = np.array([1e3, 1e6])
    y = {side: np.full(2, 1e-4 + 0j) for side in ("p", "n")}
    density = model.input_noise_density(np.zeros(2), y, y, {"p": 1e4, "n": 1e4},
                                        {"p": 1e5, "n": 1e5}, 27.0)
    expected = np.sqrt(2 * 4 * model.BOLTZMANN * 300.15 * 1.1e4)
    assert density == pytest.approx(np.full(2, expected))
    assert frequency.size == density.size


def test_core_noise_is_raised_by_noise_gain_over_signal_gain():
    y_in = {side: np.array([1e-4 + 0j]) for side in ("p", "n")}
    y_f = {side: np.array([1e-5 + 0j]) for side in ("p", "n")}
    density = model.input_noise_density(np.array([10e-9]), y_in, y_f, {"p": 0.0, "n": 0.0},
                                        {"p": 1e5, "n": 1e5}, 27.0)
    assert density[0] == pytest.approx(11e-9)


# DISTORTION

def test_pure_cubic_gives_its_third_harmonic():
    linear, cubic, amplitude = 1.0, 0.05, 0.8
    phase = 2 * np.pi * np.arange(256) / 256
    x = amplitude * np.sin(phase)
    third = cubic * amplitude ** 3 / 4
    first = linear * amplitude + 3 * cubic * amplitude ** 3 / 4
    assert model.harmonic_distortion(linear * x + cubic * x ** 3) == pytest.approx(third / first)


def test_linear_loop_has_no_distortion():
    samples = model.sine_in_loop(linear_curve(900.0), ideal_network(), points=64)
    assert model.harmonic_distortion(samples) < 1e-9


def test_too_few_samples_fail():
    with pytest.raises(ValueError):
        model.harmonic_distortion(np.sin(2 * np.pi * np.arange(8) / 8))


# BLOCK RESULTS

def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_network_runs(folder, rin=10e3, rf=100e3, mode=model.HIGH):
    """Block results of an ideal network in the layout of benches/model_network.sp."""
    for index, cm in enumerate(model.COMMON_MODES_V):
        vsum = mode.summing_node(cm)
        vout = np.linspace(0.3, 2.7, 121)
        current = (vout - vsum) / rf
        write_table(folder / f"network_rf_{index}.txt",
                    ["v-sweep", "vsense", "vsum", "vout", "i_outp", "i_outn"],
                    [vout, np.full(vout.size, cm), np.full(vout.size, vsum), vout, current, current])
        span = mode.full_scale / 2 + 0.02
        vsense = np.linspace(cm - span, cm + span, 25)
        current = (vsense - vsum) / rin
        write_table(folder / f"network_rin_{index}.txt",
                    ["v-sweep", "vsense", "vsum", "vout", "i_sensep", "i_sensen"],
                    [vsense, vsense, np.full(vsense.size, vsum), np.full(vsense.size, 1.5), current, current])

def test_curve_that_folds_back_fails():
    with pytest.raises(ValueError, match="monotonic"):
        model.Curve(vid=np.array([0.0, 1.0, 2.0]), vod=np.array([0.0, 1.0, 0.5]),
                    vocm=np.full(3, VOCM))


def test_network_block_results_are_read(tmp_path):
    write_network_runs(tmp_path)
    networks = model_bench.read_networks(tmp_path)
    assert sorted(networks) == sorted(model.COMMON_MODES_V)
    assert networks[0.0].ratio("p", 1.5, 0.0) == pytest.approx(100e3 / (10e3 + model.LEAD_OHM), rel=1e-6)


def test_low_gain_network_runs_are_read_at_its_own_tap(tmp_path):
    write_network_runs(tmp_path, rin=20e3, rf=90e3, mode=model.LOW)
    networks = model_bench.read_networks(tmp_path, model.LOW)
    ratio = networks[0.1].ratio("n", 1.5, 0.1 + model.LOW.full_scale / 2)
    assert ratio == pytest.approx(90e3 / (20e3 + model.LEAD_OHM), rel=1e-6)


def test_network_runs_at_the_other_tap_fail(tmp_path):
    write_network_runs(tmp_path)
    with pytest.raises(ValueError, match="tap"):
        model_bench.read_networks(tmp_path, model.LOW)
    write_network_runs(tmp_path, rin=20e3, rf=90e3, mode=model.LOW)
    with pytest.raises(ValueError, match="tap"):
        model_bench.read_networks(tmp_path)


def test_missing_block_result_fails(tmp_path):
    write_network_runs(tmp_path)
    os.remove(tmp_path / "network_rin_2.txt")
    with pytest.raises(ValueError, match="network_rin_2"):
        model_bench.read_networks(tmp_path)


def test_garbled_block_result_fails(tmp_path):
    write_network_runs(tmp_path)
    shutil.copy(os.path.join(CASES, "garbled.txt"), tmp_path / "network_rf_1.txt")
    with pytest.raises(ValueError, match="network_rf_1"):
        model_bench.read_networks(tmp_path)


def test_failed_spice_log_is_caught():
    with open(os.path.join(CASES, "failed.log")) as handle:
        lines = handle.read().splitlines()
    assert model_bench.spice_failure(lines, 0)
    assert model_bench.spice_failure(["No. of Data Rows : 3"], 1)
    assert not model_bench.spice_failure(["Warning: singular matrix:  check node xnet.rfn7"], 0)


def test_bench_without_its_run_folder_exits_non_zero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main(["model_bench", "model"]) != 0


# GAIN IN FORCE

def write_header(folder, line=""):
    path = folder / "header.spice"
    path.write_text("* typical\n.temp 27\n.param vdd=3.3\n" + line)
    return str(path)


@pytest.mark.parametrize("environment, line, mode", [(None, "", model.HIGH),
                                                     ("0", ".param gain_low=0\n", model.HIGH),
                                                     ("1.0", ".param gain_low=1.0\n", model.LOW)])
def test_gain_in_force_comes_from_the_environment(tmp_path, monkeypatch, environment, line, mode):
    monkeypatch.setenv("SIGNOFF_HEADER", write_header(tmp_path, line))
    if environment is None:
        monkeypatch.delenv("SIGNOFF_GAIN_LOW", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_GAIN_LOW", environment)
    assert model_bench.gain_in_force() is mode


def test_gain_in_force_unknown_or_unlike_the_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", write_header(tmp_path, ".param gain_low=1.0\n"))
    monkeypatch.setenv("SIGNOFF_GAIN_LOW", "0")
    with pytest.raises(ValueError, match="header"):
        model_bench.gain_in_force()
    monkeypatch.delenv("SIGNOFF_GAIN_LOW")
    with pytest.raises(ValueError, match="header"):
        model_bench.gain_in_force()
    monkeypatch.setenv("SIGNOFF_GAIN_LOW", "2")
    with pytest.raises(ValueError, match="not 0 or 1"):
        model_bench.gain_in_force()


def test_offset_and_thd_benches_refuse_the_low_gain(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", write_header(tmp_path, ".param gain_low=1\n"))
    monkeypatch.setenv("SIGNOFF_GAIN_LOW", "1")
    with pytest.raises(ValueError, match="high gain alone"):
        model_bench.high_gain_only("offset")


def test_deck_parameters_follow_its_body(tmp_path):
    model_bench.write_deck(tmp_path, "model_core.sp", "core", {"ratio": 4.5, "gain_low": 1})
    lines = (tmp_path / "core.sp").read_text().splitlines()
    assert lines[0].startswith("model_core:") and lines[1] == ".include model_run.spice"
    assert lines[-3:] == [".param ratio=4.5", ".param gain_low=1", ".end"]
    assert lines.count(".end") == 1
    assert 1 < lines.index(".include benches/fixture.spice") < len(lines) - 3


def test_deck_without_end_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", CASES)
    with pytest.raises(ValueError, match="does not end with .end"):
        model_bench.write_deck(tmp_path, "no_end.sp", "no_end")


def run_network_deck(folder, gain_low):
    """benches/model_network.sp on a network of ideal resistors."""
    (folder / ".spiceinit").write_text(f"setcs sourcepath = ( $sourcepath '{model_bench.ROOT}' )\n")
    (folder / "model_run.spice").write_text(
        f".include {os.path.join(CASES, 'ideal_gain_network.spice')}\n")
    model_bench.run_deck(folder, "model_network.sp", "network", {"gain_low": gain_low})


@pytest.mark.parametrize("mode, rin, rf", [(model.HIGH, (10e3, 10.1e3), (100e3, 101e3)),
                                           (model.LOW, (20e3, 20.1e3), (90e3, 91e3))])
def test_network_deck_measures_the_tap_in_force(tmp_path, mode, rin, rf):
    run_network_deck(tmp_path, mode.gain_low)
    networks = model_bench.read_networks(tmp_path, mode)
    for cm, network in networks.items():
        for side, r_in, r_f in zip(("p", "n"), rin, rf):
            for vsense in (cm - mode.full_scale / 2, cm + mode.full_scale / 2):
                assert network.rin(side, vsense) == pytest.approx(r_in + model.LEAD_OHM, rel=1e-6)
            assert network.rf(side, np.array([0.7, 2.3])) == pytest.approx(r_f, rel=1e-6)


def write_gain_file(folder, nominal, full_scale, gains):
    rows = [" index vcm vsense vout nominal\n"]
    for cm, gain in gains:
        for vsense in (-full_scale, full_scale):
            rows.append(f" {len(rows) - 1} {cm} {vsense} {gain * vsense} {nominal}\n")
    (folder / "gain.txt").write_text("".join(rows))


def test_transistor_gain_is_taken_in_the_gain_in_force(tmp_path, monkeypatch):
    written = {}

    def fake_run(folder, deck, name, params=None, includes=()):
        written["params"] = params
        write_gain_file(tmp_path, 4.5, 0.1778, [(-0.05, 4.47), (0.0, 4.54), (0.1, 4.49)])

    monkeypatch.setattr(model_bench, "run_deck", fake_run)
    gains, worst = model_bench.channel_gain(str(tmp_path), model.LOW)
    assert written["params"] == {"gain_low": 1}
    assert worst == pytest.approx(4.54)
    assert gains[0.1] == pytest.approx(4.49)


def test_transistor_run_in_another_gain_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "run_deck", lambda *arguments, **keywords: write_gain_file(
        tmp_path, 10.0, 0.08, [(-0.05, 9.9), (0.0, 9.92), (0.1, 9.91)]))
    with pytest.raises(ValueError, match="10 V/V nominal"):
        model_bench.channel_gain(str(tmp_path), model.LOW)


# SWEEP TABLE OF THE CORE DECK

def table_values(commands):
    return {line.split()[1]: float(line.split("=")[1]) for line in commands}


def test_table_places_each_segment_at_its_own_counts():
    segments = model_bench.serpentine((-0.05, 0.0, 0.1), -1e-3, 1e-3, 1e-5)
    commands, last = model_bench.table_commands(segments)
    assert segments[1].pitch < 0
    values = table_values(commands)
    assert last == 3 * 201 - 1
    assert values["vedge1"] == 200.5 and values["vedge2"] == 401.5
    assert values["vservo"] == 0.0
    for index, segment in enumerate(segments):
        first = 201 * index
        drive = values[f"vbase{index}"] + values[f"vpitch{index}"] * np.array([first, first + 200])
        assert values[f"vlevel{index}"] == segment.level
        assert drive == pytest.approx([-1e-3, 1e-3][::1 if index != 1 else -1], abs=1e-15)


def test_single_segment_leaves_the_others_unreachable():
    commands, last = model_bench.table_commands([model_bench.Segment(0.0, -0.21, 0.01, 43)], 1.0)
    values = table_values(commands)
    assert last == 42
    assert values["vedge1"] > 1e6 and values["vedge2"] > 1e6
    assert values["vservo"] == 1.0


def test_table_rejects_empty_and_oversized_sweeps():
    with pytest.raises(ValueError):
        model_bench.table_commands([])
    with pytest.raises(ValueError):
        model_bench.table_commands([model_bench.Segment(0.0, 0.0, 1.0, 2)] * 4)
    with pytest.raises(ValueError):
        model_bench.table_commands([model_bench.Segment(0.0, 0.0, 1.0, 0)])


def test_rising_segments_all_start_low():
    segments = model_bench.rising((1.0, 2.0), -0.2, 0.2, 0.1)
    assert [(s.level, s.start, s.pitch, s.points) for s in segments] == [(1.0, -0.2, 0.1, 5),
                                                                         (2.0, -0.2, 0.1, 5)]


def test_serpentine_turns_every_other_level():
    segments = model_bench.serpentine((1.0, 2.0, 3.0), -0.2, 0.2, 0.1)
    assert [(s.start, s.pitch, s.points) for s in segments] == [(-0.2, 0.1, 5), (0.2, -0.1, 5),
                                                                 (-0.2, 0.1, 5)]
    with pytest.raises(ValueError, match="whole number"):
        model_bench.serpentine((0.0,), -0.2, 0.25, 0.1)


def write_sweep(path, segments, vid_of, vod_of):
    """A sweep file as the core deck writes it, each point from the segment's drive."""
    rows, count = [], 0
    for segment in segments:
        for k in range(segment.points):
            drive = segment.start + segment.pitch * k
            vid = vid_of(segment.level, drive)
            rows.append((count, vid, vod_of(segment.level, vid), VOCM, 0.137, segment.level))
            count += 1
    write_table(path, ["v-sweep", "vid", "vod", "vocm", "vicm", "vin"], list(zip(*rows)))


def test_segments_come_back_with_vid_rising(tmp_path):
    segments = model_bench.serpentine((-0.05, 0.0, 0.1), -1e-3, 1e-3, 1e-4)
    write_sweep(tmp_path / "sweep.txt", segments, lambda cm, drive: drive,
                lambda cm, vid: 1000 * vid + cm)
    parts = model_bench.read_segments(tmp_path / "sweep.txt", segments)
    for part, level in zip(parts, (-0.05, 0.0, 0.1)):
        assert np.all(np.diff(part["vid"]) > 0)
        assert part["vod"] == pytest.approx(1000 * part["vid"] + level)
        assert part["vid"][0] == pytest.approx(-1e-3)


def test_sweep_file_of_another_length_or_level_fails(tmp_path):
    segments = model_bench.serpentine((0.0, 0.1), -1e-3, 1e-3, 1e-4)
    write_sweep(tmp_path / "sweep.txt", segments[:1], lambda cm, drive: drive, lambda cm, vid: vid)
    with pytest.raises(ValueError, match="holds 21 points"):
        model_bench.read_segments(tmp_path / "sweep.txt", segments)
    swapped = [model_bench.Segment(0.1, s.start, s.pitch, s.points) for s in segments]
    write_sweep(tmp_path / "sweep.txt", swapped, lambda cm, drive: drive, lambda cm, vid: vid)
    with pytest.raises(ValueError, match="not at 0.0 V common mode"):
        model_bench.read_segments(tmp_path / "sweep.txt", segments)


def test_missing_or_garbled_sweep_file_fails(tmp_path):
    segments = model_bench.serpentine((0.0,), -1e-3, 1e-3, 1e-4)
    with pytest.raises(ValueError, match="sweep.txt"):
        model_bench.read_segments(tmp_path / "sweep.txt", segments)
    shutil.copy(os.path.join(CASES, "garbled.txt"), tmp_path / "sweep.txt")
    with pytest.raises(ValueError, match="sweep.txt"):
        model_bench.read_segments(tmp_path / "sweep.txt", segments)


def servo_part(gain, offset, reach=1.2, points=13):
    """Window search samples of a straight core, as the servo takes them."""
    vod = np.linspace(-reach, reach, points)
    return {"vid": offset + vod / gain, "vod": vod, "vocm": np.full(points, VOCM)}


def test_window_ends_on_the_lattice_just_past_the_output_reach():
    # +-1 V at 1000 V/V and 0.2 mV offset is -0.8 and 1.2 mV at the input
    low, high = model_bench.fine_window([servo_part(1000.0, 0.2e-3)], 1.0)
    assert (low, high) == (-1e-3, 1.5e-3)


def test_window_end_on_a_lattice_point_moves_one_step_out():
    # the crossings fall on -1.0 and +1.0 mV, where the output only touches the reach
    low, high = model_bench.fine_window([servo_part(1000.0, 0.0)], 1.0)
    assert (low, high) == (-1.5e-3, 1.5e-3)


def test_window_covers_every_common_mode_in_either_order():
    narrow, wide = servo_part(1000.0, 0.2e-3), servo_part(400.0, -0.3e-3)
    for parts in ([narrow, wide], [wide, narrow]):
        assert model_bench.fine_window(parts, 1.0) == (-3e-3, 2.5e-3)


def test_window_beyond_the_lattice_or_short_of_the_reach_fails():
    with pytest.raises(ValueError, match="outside"):
        model_bench.fine_window([servo_part(100.0, 0.0)], 1.0)
    with pytest.raises(ValueError, match="does not pass"):
        model_bench.fine_window([servo_part(1000.0, 0.0, reach=0.9)], 1.0)
    folded = servo_part(1000.0, 0.0)
    folded["vod"][-1] = folded["vod"][-2]
    with pytest.raises(ValueError, match="does not pass"):
        model_bench.fine_window([folded], 1.0)


# NGSPICE SESSION

def session_folder(tmp_path):
    (tmp_path / "divider.sp").write_text("divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.end\n")
    return tmp_path


def test_session_runs_steps_in_one_process(tmp_path):
    folder = session_folder(tmp_path)
    with model_bench.Session(folder, "divider") as session:
        first = session.step("op", ["op", "print v(b)"])
        second = session.step("op again", ["alter v1 dc = 4", "op", "print v(b)"])
    assert any("v(b) = 1.000000e+00" in line for line in first)
    assert any("v(b) = 2.000000e+00" in line for line in second)
    assert "alter v1 dc = 4" in (folder / "divider.log").read_text()


@pytest.mark.parametrize("command", ["print v(nowhere)", "let x = nofunction(1)"])
def test_session_step_with_an_error_fails(tmp_path, command):
    folder = session_folder(tmp_path)
    with pytest.raises(ValueError, match="bad step failed"):
        with model_bench.Session(folder, "divider") as session:
            session.step("bad step", ["op", command])


def test_session_that_ends_or_hangs_fails(tmp_path):
    folder = session_folder(tmp_path)
    with pytest.raises(ValueError, match="stopped|ended|exit status"):
        model_bench.Session(folder, "divider", command=("sh", "-c", "exit 3"))
    with pytest.raises(ValueError, match="took more than"):
        model_bench.Session(folder, "divider", command=("sh", "-c", "exec sleep 30"), minutes=0.01)
