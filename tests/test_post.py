import numpy as np
import pytest

from pointsense import post

HEADER_GAIN = " index           vcm             vsense          vout\n"


def write_gain(folder, gains):
    rows = []
    for index, (cm, gain) in enumerate(gains):
        for vsense in (-0.08, 0.08):
            rows.append(f" {len(rows)} {cm} {vsense} {gain * vsense}\n")
    (folder / "gain.txt").write_text(HEADER_GAIN + "".join(rows))


def figures(capsys):
    result = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            result[name] = float(value)
    return result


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


def test_gain_rejects_unpaired_points(tmp_path):
    (tmp_path / "gain.txt").write_text(HEADER_GAIN + " 0 0 -0.08 -0.8\n 1 0.1 0.08 0.8\n")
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
def test_startup_from_ramp_end(tmp_path, capsys):
    time = np.linspace(0, 20e-6, 201)
    vocm = np.where(time < 6e-6, -1.5, 0.01)
    vod = np.zeros_like(time)
    idd = np.full_like(time, 1e-3)
    rows = "".join(f" {t} {a} {b} {c}\n" for t, a, b, c in zip(time, vocm, vod, idd))
    (tmp_path / "startup.txt").write_text(" time vocm vod idd\n" + rows)
    (tmp_path / "startup_params.txt").write_text(" index ramp_end idd_quiescent\n 0 1e-06 0.0009\n")
    post.startup(str(tmp_path))
    assert figures(capsys)["start_us"] == pytest.approx(5.0, abs=0.11)


def test_startup_stuck_low_current_fails(tmp_path):
    time = np.linspace(0, 20e-6, 201)
    rows = "".join(f" {t} 0 0 1e-4\n" for t in time)
    (tmp_path / "startup.txt").write_text(" time vocm vod idd\n" + rows)
    (tmp_path / "startup_params.txt").write_text(" index ramp_end idd_quiescent\n 0 1e-06 0.0009\n")
    with pytest.raises(ValueError):
        post.startup(str(tmp_path))


def test_main_fails_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "gain"]) != 0
    assert post.main(["post", "nothing"]) != 0
