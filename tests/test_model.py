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


def ideal_network(common_mode=0.0, ratio_p=10.0, ratio_n=10.0, rin=10e3):
    vout = np.linspace(0.3, 2.7, 121)
    vsense = np.linspace(common_mode - 0.06, common_mode + 0.06, 25)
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


# OFFSET

@pytest.mark.parametrize("vos, ratio_p, ratio_n", [(1e-3, 10.0, 10.0), (0.0, 10.02, 9.98),
                                                   (-0.5e-3, 9.99, 10.01)])
def test_offset_formula_matches_the_loop(vos, ratio_p, ratio_n):
    curve = linear_curve(900.0, offset=vos)
    network = ideal_network(ratio_p=ratio_p, ratio_n=ratio_n)
    slope = model.end_point_gain(curve, network, half_span=1e-3)
    at_zero = model.loop_output(curve, network, 0.0, 0.0)
    assert model.offset(vos, VOCM, ratio_p, ratio_n) == pytest.approx(at_zero / slope, rel=1e-4, abs=1e-9)


def test_core_offset_is_referred_through_the_noise_gain():
    assert model.offset(1e-3, VOCM, 10.0, 10.0) == pytest.approx(-1.1e-3)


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


def write_network_runs(folder, rin=10e3, rf=100e3):
    """Block results of an ideal network in the layout of benches/model_network.sp."""
    for index, cm in enumerate(model.COMMON_MODES_V):
        vsum = (10 * cm + 1.5) / 11
        vout = np.linspace(0.3, 2.7, 121)
        current = (vout - vsum) / rf
        write_table(folder / f"network_rf_{index}.txt",
                    ["v-sweep", "vsense", "vsum", "vout", "i_outp", "i_outn"],
                    [vout, np.full(vout.size, cm), np.full(vout.size, vsum), vout, current, current])
        vsense = np.linspace(cm - 0.06, cm + 0.06, 25)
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
