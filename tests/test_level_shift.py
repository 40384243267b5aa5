import shutil
from pathlib import Path

import numpy as np
import pytest

from pointsense import level_shift
from pointsense.wrdata import read_wrdata
from printed import figures

CASES = Path(__file__).resolve().parent / "cases" / "level_shift"
COLUMNS = ("time", "vin", "vout", "vout_b", "idd", "iddd")

# good/: vdd 3.0 V, vddd 1.2 V, input edges at 0.501 and 2.501 us, 0.3 nA high and 1.2 nA low
GOOD_DELAYS_NS = {"out_rise": 2.0, "out_b_fall": 6.0, "out_fall": 8.0, "out_b_rise": 2.5}


def copy_case(folder, name="good"):
    for path in (CASES / name).iterdir():
        shutil.copy(path, folder / path.name)


def good_record(folder):
    copy_case(folder)
    return read_wrdata(folder / "level_shift.txt")


def write_record(folder, data):
    rows = [" ".join(f"{data[column][index]:.9e}" for column in COLUMNS)
            for index in range(len(data["time"]))]
    (folder / "level_shift.txt").write_text(" ".join(COLUMNS) + "\n" + "\n".join(rows) + "\n")


def sample(data, time):
    return int(np.flatnonzero(np.isclose(data["time"], time, rtol=0, atol=1e-12))[0])


# GOOD CASE
def test_good_case_delays_and_currents(tmp_path, capsys):
    copy_case(tmp_path)
    level_shift.level_shift(str(tmp_path))
    result = figures(capsys)
    for name, value in GOOD_DELAYS_NS.items():
        assert result[f"delay_{name}_ns"] == pytest.approx(value, abs=1e-6)
    assert result["delay_ns"] == pytest.approx(8.0, abs=1e-6)
    assert result["static_high_na"] == pytest.approx(0.3, rel=1e-6)
    assert result["static_low_na"] == pytest.approx(1.2, rel=1e-6)
    assert result["static_na"] == pytest.approx(1.2, rel=1e-6)
    assert result["static_logic_na"] == pytest.approx(1e-4, rel=1e-6)


def test_worst_delay_and_current_in_the_other_order(tmp_path, capsys):
    # out_b falls 10 ns after the rise, and the high state draws the larger current
    data = good_record(tmp_path)
    data["vout_b"][sample(data, 0.510e-6)] = 3.0
    data["vout_b"][sample(data, 1.0e-6)] = 0.0
    high = (data["time"] > 0.6e-6) & (data["time"] < 2.501e-6)
    data["idd"][high] = 2.5e-9
    write_record(tmp_path, data)
    level_shift.level_shift(str(tmp_path))
    result = figures(capsys)
    assert result["delay_out_b_fall_ns"] > 100
    assert result["delay_ns"] == pytest.approx(result["delay_out_b_fall_ns"])
    assert result["static_na"] == pytest.approx(2.5, rel=1e-6)
    assert result["static_low_na"] == pytest.approx(1.2, rel=1e-6)


# FAILURES
def test_swapped_outputs_fail(tmp_path):
    data = good_record(tmp_path)
    data["vout"], data["vout_b"] = data["vout_b"].copy(), data["vout"].copy()
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="out"):
        level_shift.level_shift(str(tmp_path))


def test_output_that_never_switches_fails(tmp_path):
    data = good_record(tmp_path)
    data["vout_b"][:] = 3.0
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="out_b"):
        level_shift.level_shift(str(tmp_path))


def test_glitch_fails(tmp_path):
    data = good_record(tmp_path)
    data["vout"][sample(data, 1.6e-6)] = 0.0
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="3 times"):
        level_shift.level_shift(str(tmp_path))


def test_output_short_of_its_rail_fails(tmp_path):
    data = good_record(tmp_path)
    data["vout"][data["vout"] > 2.9] = 2.0
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="rail to rail"):
        level_shift.level_shift(str(tmp_path))


def test_input_with_one_edge_fails(tmp_path):
    data = good_record(tmp_path)
    data["vin"][data["time"] > 2.501e-6] = 1.2
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="vddd/2"):
        level_shift.level_shift(str(tmp_path))


def test_state_too_short_to_average_fails(tmp_path):
    data = good_record(tmp_path)
    keep = data["time"] <= 4.0e-6
    write_record(tmp_path, {column: data[column][keep] for column in COLUMNS})
    with pytest.raises(ValueError, match="holds still"):
        level_shift.level_shift(str(tmp_path))


def test_edges_closer_than_the_wait_fail(tmp_path):
    # the edges 0.8 us apart
    data = good_record(tmp_path)
    data["time"] *= 0.4
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="wait"):
        level_shift.level_shift(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    copy_case(tmp_path, "garbled")
    with pytest.raises(ValueError):
        level_shift.level_shift(str(tmp_path))


def test_missing_files_fail(tmp_path):
    with pytest.raises(ValueError):
        level_shift.level_shift(str(tmp_path))
    copy_case(tmp_path)
    (tmp_path / "level_shift_params.txt").unlink()
    with pytest.raises(ValueError):
        level_shift.level_shift(str(tmp_path))


def test_missing_column_fails(tmp_path):
    data = good_record(tmp_path)
    rows = [" ".join(f"{data[column][index]:.9e}" for column in COLUMNS[:-1])
            for index in range(len(data["time"]))]
    (tmp_path / "level_shift.txt").write_text(" ".join(COLUMNS[:-1]) + "\n" + "\n".join(rows))
    with pytest.raises(ValueError, match="iddd"):
        level_shift.level_shift(str(tmp_path))


def test_main_status(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert level_shift.main(["level_shift"]) == 2
    assert level_shift.main(["level_shift", str(tmp_path)]) == 1
    copy_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert level_shift.main(["level_shift"]) == 0
    assert figures(capsys)["delay_ns"] == pytest.approx(8.0, abs=1e-6)
