import shutil
from pathlib import Path

import numpy as np
import pytest

from pointsense import vddd_detect
from pointsense.wrdata import read_wrdata
from printed import figures

CASES = Path(__file__).resolve().parent / "cases" / "vddd_detect"
COLUMNS = ("time", "supply", "logic", "vforce", "power_on_out", "tap_high_out", "tap_low_out",
           "comp_low_out", "idetect")
SWEEP_COLUMNS = ("v-sweep", "sweep_force", "sweep_idetect")

# good/: vdd 3.0 V, ramp end 1 us, release at 31 us, word at 41 us, loss of vddd at 46 us,
# vddd back at 1.08 V from 76 us and at 1.32 V from 91 us
GOOD = {
    "detect_absent_ua": 3e-4,
    "detect_present_ua": 0.05,
    "detect_low_ua": 0.06,
    "detect_high_ua": 0.04,
    "detect_sweep_ua": 0.08,
    "detect_ua": 0.06,
    "safe_us": 0.5,
    "unsafe_us": 1.0,
    "release_us": 1.5,
    "loss_safe_us": 1.5,
    "threshold_v": 0.5,
}


def copy_case(folder, name="good"):
    for path in (CASES / name).iterdir():
        shutil.copy(path, folder / path.name)


def good_record(folder):
    copy_case(folder)
    return read_wrdata(folder / "vddd_detect.txt")


def write_file(path, columns, data):
    rows = [" ".join(f"{data[column][index]:.9e}" for column in columns)
            for index in range(len(data[columns[0]]))]
    path.write_text(" ".join(columns) + "\n" + "\n".join(rows) + "\n")


def write_record(folder, data):
    write_file(folder / "vddd_detect.txt", COLUMNS, data)


def write_sweep(folder, sweep):
    write_file(folder / "vddd_detect_sweep.txt", SWEEP_COLUMNS, sweep)


def between(data, start_us, stop_us):
    return (data["time"] >= start_us * 1e-6 - 1e-12) & (data["time"] <= stop_us * 1e-6 + 1e-12)


def run(folder, capsys):
    vddd_detect.vddd_detect(str(folder))
    return figures(capsys)


# GOOD CASE
def test_good_case_figures(tmp_path, capsys):
    copy_case(tmp_path)
    result = run(tmp_path, capsys)
    for name, value in GOOD.items():
        assert result[name] == pytest.approx(value, rel=1e-6), name


def test_late_safe_state_counts_from_the_ramp_end(tmp_path, capsys):
    # tap_high reaches vdd only at 26 us
    data = good_record(tmp_path)
    data["tap_high_out"][between(data, 1.5, 10)] = 1.0
    write_record(tmp_path, data)
    result = run(tmp_path, capsys)
    assert result["safe_us"] == pytest.approx(25.0, rel=1e-6)
    assert result["unsafe_us"] == pytest.approx(25.5, rel=1e-6)


def test_detector_current_is_the_largest_of_its_windows(tmp_path, capsys):
    data = good_record(tmp_path)
    data["idetect"][between(data, 60, 76)] = 4e-7
    write_record(tmp_path, data)
    result = run(tmp_path, capsys)
    assert result["detect_absent_ua"] == pytest.approx(0.4, rel=1e-6)
    assert result["detect_ua"] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("start_us, stop_us, name", [(80, 91, "detect_low_ua"),
                                                     (95, 106, "detect_high_ua")])
def test_current_at_either_end_of_the_logic_range_counts(tmp_path, capsys, start_us, stop_us,
                                                         name):
    data = good_record(tmp_path)
    data["idetect"][between(data, start_us, stop_us)] = 3e-7
    write_record(tmp_path, data)
    result = run(tmp_path, capsys)
    assert result[name] == pytest.approx(0.3, rel=1e-6)
    assert result["detect_ua"] == pytest.approx(0.3, rel=1e-6)


def test_sweep_current_is_printed_and_not_judged(tmp_path, capsys):
    copy_case(tmp_path)
    sweep = read_wrdata(tmp_path / "vddd_detect_sweep.txt")
    sweep["sweep_idetect"][np.isclose(sweep["v-sweep"], 1.3)] = 3e-7
    write_sweep(tmp_path, sweep)
    result = run(tmp_path, capsys)
    assert result["detect_sweep_ua"] == pytest.approx(0.3, rel=1e-6)
    assert result["detect_ua"] == pytest.approx(0.06, rel=1e-6)


# FAILURES
def test_output_never_forced_fails(tmp_path):
    data = good_record(tmp_path)
    data["power_on_out"][between(data, 0.5, 31)] = 3.0
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="power_on_out"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_glitch_after_the_safe_state_counts(tmp_path, capsys):
    # comp_low flips to vdd for a moment at 10 us
    data = good_record(tmp_path)
    data["comp_low_out"][between(data, 10, 10)] = 3.0
    write_record(tmp_path, data)
    result = run(tmp_path, capsys)
    assert result["safe_us"] == pytest.approx(25.0, rel=1e-6)
    assert result["unsafe_us"] == pytest.approx(16.0, rel=1e-6)


def test_shifter_that_ignores_the_release_fails(tmp_path):
    # tap_high stays forced high after vddd rises
    data = good_record(tmp_path)
    data["tap_high_out"][between(data, 32.5, 46)] = 3.0
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="tap_high_out crosses vdd/2 0 times"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_glitch_after_the_release_fails(tmp_path):
    data = good_record(tmp_path)
    data["power_on_out"][between(data, 36, 36)] = 3.0
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="power_on_out crosses vdd/2 2 times"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_shifter_that_ignores_its_pin_fails(tmp_path):
    data = good_record(tmp_path)
    data["tap_low_out"][between(data, 41.1, 47)] = 0.0
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="tap_low_out"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_latch_not_turned_over_fails(tmp_path):
    # comp_low keeps the driven word after vddd collapses
    data = good_record(tmp_path)
    data["comp_low_out"][between(data, 47.5, 76)] = 3.0
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="comp_low_out crosses vdd/2 0 times"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_latch_turned_over_late_fails(tmp_path):
    # tap_high reaches vdd only at the last sample
    data = good_record(tmp_path)
    data["tap_high_out"][between(data, 47.5, 71)] = 1.6
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="tap_high_out short of the word"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_shifter_that_ignores_the_return_of_vddd_fails(tmp_path):
    # tap_high stays forced high after vddd comes back
    data = good_record(tmp_path)
    data["tap_high_out"][between(data, 77.5, 106)] = 3.0
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="tap_high_out crosses vdd/2 0 times"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_logic_level_outside_its_range_fails(tmp_path):
    copy_case(tmp_path)
    path = tmp_path / "vddd_detect_params.txt"
    path.write_text(path.read_text().replace(" 1.2 1.0e-06", " 1.4 1.0e-06"))
    with pytest.raises(ValueError, match="outside the logic's range"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_force_that_never_falls_fails(tmp_path):
    copy_case(tmp_path)
    sweep = read_wrdata(tmp_path / "vddd_detect_sweep.txt")
    sweep["sweep_force"][:] = 3.0
    write_sweep(tmp_path, sweep)
    with pytest.raises(ValueError, match="0 times in the vddd sweep"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_force_that_falls_twice_fails(tmp_path):
    copy_case(tmp_path)
    sweep = read_wrdata(tmp_path / "vddd_detect_sweep.txt")
    sweep["sweep_force"][np.isclose(sweep["v-sweep"], 1.1)] = 3.0
    write_sweep(tmp_path, sweep)
    with pytest.raises(ValueError, match="3 times in the vddd sweep"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_sweep_short_of_the_logic_range_fails(tmp_path):
    copy_case(tmp_path)
    sweep = read_wrdata(tmp_path / "vddd_detect_sweep.txt")
    keep = sweep["v-sweep"] <= 1.2
    write_sweep(tmp_path, {column: sweep[column][keep] for column in SWEEP_COLUMNS})
    with pytest.raises(ValueError, match="does not span"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_events_out_of_order_fail(tmp_path):
    copy_case(tmp_path)
    path = tmp_path / "vddd_detect_params.txt"
    path.write_text(path.read_text().replace("41.0e-06 46.0e-06", "46.0e-06 41.0e-06"))
    with pytest.raises(ValueError, match="follow each other"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_record_cut_short_fails(tmp_path):
    data = good_record(tmp_path)
    keep = data["time"] <= 44e-6
    write_record(tmp_path, {column: data[column][keep] for column in COLUMNS})
    with pytest.raises(ValueError):
        vddd_detect.vddd_detect(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    copy_case(tmp_path, "garbled")
    with pytest.raises(ValueError):
        vddd_detect.vddd_detect(str(tmp_path))


@pytest.mark.parametrize("name", ["vddd_detect.txt", "vddd_detect_params.txt",
                                  "vddd_detect_sweep.txt"])
def test_missing_file_fails(tmp_path, name):
    copy_case(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ValueError):
        vddd_detect.vddd_detect(str(tmp_path))


def test_missing_column_fails(tmp_path):
    data = good_record(tmp_path)
    write_file(tmp_path / "vddd_detect.txt", COLUMNS[:-1], data)
    with pytest.raises(ValueError, match="idetect"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_main_status(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vddd_detect.main(["vddd_detect"]) == 2
    assert vddd_detect.main(["vddd_detect", str(tmp_path)]) == 1
    copy_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vddd_detect.main(["vddd_detect"]) == 0
    assert figures(capsys)["safe_us"] == pytest.approx(0.5, rel=1e-6)
