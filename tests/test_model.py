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
