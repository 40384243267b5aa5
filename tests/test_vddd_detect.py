import shutil
from pathlib import Path

import numpy as np
import pytest

from pointsense import vddd_detect
from pointsense.wrdata import read_wrdata
from printed import figures

CASES = Path(__file__).resolve().parent / "cases" / "vddd_detect"
COLUMNS = ("time", "supply", "logic", "vforce", "power_on_out", "tap_high_out", "tap_low_out",
           "comp_low_out", "idetect", "pin")
OUTPUTS = ("power_on_out", "tap_high_out", "tap_low_out", "comp_low_out")
SWEEP_COLUMNS = ("v-sweep", "sweep_force", "sweep_idetect")

# good/: vdd 3.0 V, ramp end 1 us, release at 31 us, word at 41 us, loss of vddd at 46 us,
# vddd back at 1.08 V from 76 us and at 1.32 V from 91 us. later_sections() adds the rest: the
# opposite word at 111 us, the sag from 116 us (reset word at 0.9 V, bottom of 0.75 V from 118
# to 128 us), the pins cleared at 135 us, and five levels of the search from 1.0 V down by
# 25 mV each 2.5 us from 138 us, of which the first three are followed.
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
    "follow_vddd_v": 0.95,
    "sag_unsafe_outputs": 0,
}
SEARCH_START_US, PERIOD_US, TOP_V, STEP_V, LEVELS = 138.0, 2.5, 1.0, 0.025, 5
UNSAFE = (1, 0, 1, 1)
SAFE = (0, 1, 0, 0)
CLEARED = (0, 0, 0, 0)


def later_sections(followed=(0, 1, 2), delay_us=0.4, falls=None, levels=LEVELS):
    """Samples every 0.025 us from 106 us to the end of the search. followed names the levels
    whose rises reach the outputs delay_us after the edge, and falls those whose falls do
    (followed unless given)."""
    falls = followed if falls is None else falls
    time = np.round(np.arange(106.025, SEARCH_START_US + levels * PERIOD_US + 1e-9, 0.025), 6)
    logic = np.interp(time, [106, 108, 116, 118, 128, 130, 137.5, 138], 
                      [1.32, 1.2, 1.2, 0.75, 0.75, 1.2, 1.2, TOP_V])
    word = np.zeros((len(time), 4))
    word[(time > 111.0) & (time <= 117.35)] = UNSAFE
    word[(time > 117.35) & (time <= 135.0)] = SAFE
    pin = np.where((time > 111.0) & (time <= 117.35), logic, 0.0)
    state = 0
    for index in range(levels):
        begin = SEARCH_START_US + index * PERIOD_US
        level = TOP_V - index * STEP_V
        span = (time > begin) & (time <= begin + PERIOD_US)
        logic[span & (time >= begin + 0.05)] = level
        rise, fall = begin + 0.125, begin + 1.375
        high = (time > rise) & (time <= fall)
        pin[high] = level
        if index in followed:
            word[(time > rise + delay_us) & (time <= fall + (delay_us if index in falls else 1e3))] = 1
            state = 0 if index in falls else 1
        elif state:
            word[time > begin] = 1
    rows = {"time": time * 1e-6, "supply": np.full_like(time, 3.0), "logic": logic,
            "vforce": np.zeros_like(time), "idetect": np.full_like(time, 4e-8), "pin": pin}
    rows.update({name: 3.0 * word[:, column] for column, name in enumerate(OUTPUTS)})
    return rows


def copy_case(folder, name="good", **later):
    for path in (CASES / name).iterdir():
        shutil.copy(path, folder / path.name)
    if name == "good":
        data = read_wrdata(folder / "vddd_detect.txt")
        rest = later_sections(**later)
        write_record(folder, {column: np.concatenate((data[column], rest[column]))
                              for column in COLUMNS})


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


@pytest.mark.parametrize("name", ["idetect", "pin"])
def test_missing_column_fails(tmp_path, name):
    data = good_record(tmp_path)
    write_file(tmp_path / "vddd_detect.txt", tuple(column for column in COLUMNS if column != name),
               data)
    with pytest.raises(ValueError, match=name):
        vddd_detect.vddd_detect(str(tmp_path))


@pytest.mark.parametrize("name", ["sag_at", "follow_levels"])
def test_missing_parameter_fails(tmp_path, name):
    copy_case(tmp_path)
    params = read_wrdata(tmp_path / "vddd_detect_params.txt")
    keep = tuple(column for column in params if column != name)
    write_file(tmp_path / "vddd_detect_params.txt", keep, params)
    with pytest.raises(ValueError, match=name):
        vddd_detect.vddd_detect(str(tmp_path))


def test_main_status(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vddd_detect.main(["vddd_detect"]) == 2
    assert vddd_detect.main(["vddd_detect", str(tmp_path)]) == 1
    copy_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vddd_detect.main(["vddd_detect"]) == 0
    assert figures(capsys)["safe_us"] == pytest.approx(0.5, rel=1e-6)


# FOLLOW SEARCH
def test_follow_level_is_the_last_followed_level(tmp_path, capsys):
    copy_case(tmp_path, followed=(0,))
    assert run(tmp_path, capsys)["follow_vddd_v"] == pytest.approx(1.0)
    copy_case(tmp_path, followed=(0, 1, 2, 3))
    assert run(tmp_path, capsys)["follow_vddd_v"] == pytest.approx(0.925)


def test_follow_search_floor_is_printed_with_a_note(tmp_path, capsys):
    copy_case(tmp_path, followed=range(LEVELS))
    vddd_detect.vddd_detect(str(tmp_path))
    out = capsys.readouterr().out
    assert "follow_vddd_v = 0.9\n" in out
    assert "search's floor" in out


def test_follow_level_ignores_a_level_followed_below_a_failure(tmp_path, capsys):
    # 0.925 V is missed and 0.9 V followed again, from either side of the failure
    copy_case(tmp_path, followed=(0, 1, 2, 4))
    assert run(tmp_path, capsys)["follow_vddd_v"] == pytest.approx(0.95)
    copy_case(tmp_path, followed=(0, 2, 3, 4))
    assert run(tmp_path, capsys)["follow_vddd_v"] == pytest.approx(1.0)


def test_follow_level_needs_both_edges(tmp_path, capsys):
    # 0.975 V passes the rise and misses the fall
    copy_case(tmp_path, followed=(0, 1, 2), falls=(0, 2))
    assert run(tmp_path, capsys)["follow_vddd_v"] == pytest.approx(1.0)


@pytest.mark.parametrize("delay_us, expected", [(0.95, 0.95), (1.05, None)])
def test_follow_within_one_microsecond(tmp_path, capsys, delay_us, expected):
    copy_case(tmp_path, delay_us=delay_us)
    if expected is None:
        with pytest.raises(ValueError, match="do not follow"):
            vddd_detect.vddd_detect(str(tmp_path))
        assert "follow_vddd_v" not in capsys.readouterr().out
    else:
        assert run(tmp_path, capsys)["follow_vddd_v"] == pytest.approx(expected)


@pytest.mark.parametrize("name", OUTPUTS)
def test_follow_level_counts_every_shifter(tmp_path, capsys, name):
    # one output misses the rise at 0.975 V
    data = good_record(tmp_path)
    data[name][(data["time"] > 140.9e-6) & (data["time"] <= 141.95e-6)] = 0.0
    write_record(tmp_path, data)
    assert run(tmp_path, capsys)["follow_vddd_v"] == pytest.approx(1.0)


def test_no_level_followed_fails(tmp_path, capsys):
    copy_case(tmp_path, followed=())
    with pytest.raises(ValueError, match="do not follow their pins at the search's top"):
        vddd_detect.vddd_detect(str(tmp_path))
    assert "follow_vddd_v" not in capsys.readouterr().out


def test_output_already_high_at_the_rise_is_not_followed(tmp_path, capsys):
    # tap_low sits high before the rise at 0.95 V, so that rise shows nothing
    data = good_record(tmp_path)
    data["tap_low_out"][(data["time"] > 143.0e-6) & (data["time"] <= 143.2e-6)] = 3.0
    write_record(tmp_path, data)
    assert run(tmp_path, capsys)["follow_vddd_v"] == pytest.approx(0.975)


def test_force_asserted_during_the_search_fails(tmp_path):
    data = good_record(tmp_path)
    data["vforce"][(data["time"] > 143.0e-6) & (data["time"] <= 143.5e-6)] = 3.0
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="force line is asserted at 0.95 V"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_staircase_off_its_level_fails(tmp_path):
    data = good_record(tmp_path)
    data["logic"][(data["time"] > 140.6e-6) & (data["time"] <= 143.0e-6)] = 0.95
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="not 0.975 V"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_extra_pin_edge_in_the_search_fails(tmp_path):
    data = good_record(tmp_path)
    data["pin"][(data["time"] > 147.0e-6) & (data["time"] <= 147.2e-6)] = 0.925
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="4 times on level 3"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_search_cut_short_fails(tmp_path):
    data = good_record(tmp_path)
    keep = data["time"] <= 149e-6
    write_record(tmp_path, {column: data[column][keep] for column in COLUMNS})
    with pytest.raises(ValueError, match="before the follow search's last level ends"):
        vddd_detect.vddd_detect(str(tmp_path))


# SAG
@pytest.mark.parametrize("names", [("power_on_out",), ("tap_high_out", "comp_low_out"),
                                   ("comp_low_out", "tap_high_out", "tap_low_out")])
def test_outputs_left_unsafe_after_the_sag_are_counted(tmp_path, capsys, names):
    data = good_record(tmp_path)
    late = (data["time"] > 117.35e-6) & (data["time"] <= 135e-6)
    for name in names:
        data[name][late] = 3.0 - data[name][late]
    write_record(tmp_path, data)
    assert run(tmp_path, capsys)["sag_unsafe_outputs"] == len(names)


@pytest.mark.parametrize("at_us", [118.0, 129.0, 134.9])
def test_glitch_at_the_bottom_or_after_the_sag_counts(tmp_path, capsys, at_us):
    data = good_record(tmp_path)
    data["tap_low_out"][np.isclose(data["time"], at_us * 1e-6, rtol=0, atol=1e-12)] = 3.0
    write_record(tmp_path, data)
    assert run(tmp_path, capsys)["sag_unsafe_outputs"] == 1


def test_outputs_switching_before_the_bottom_do_not_count(tmp_path, capsys):
    data = good_record(tmp_path)
    data["power_on_out"][(data["time"] > 117.35e-6) & (data["time"] <= 117.95e-6)] = 1.5
    write_record(tmp_path, data)
    assert run(tmp_path, capsys)["sag_unsafe_outputs"] == 0


def test_sag_without_the_opposite_word_first_fails(tmp_path):
    # the shifters never took the word before the sag, so the sag shows nothing
    data = good_record(tmp_path)
    data["tap_high_out"][(data["time"] > 111e-6) & (data["time"] <= 117.35e-6)] = 3.0
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="tap_high_out"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_reset_word_at_the_wrong_vddd_fails(tmp_path):
    copy_case(tmp_path)
    path = tmp_path / "vddd_detect_params.txt"
    path.write_text(path.read_text().replace("117.3333333333e-06", "117.8e-06"))
    with pytest.raises(ValueError, match="when the reset word arrives"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_sag_short_of_its_level_fails(tmp_path):
    data = good_record(tmp_path)
    data["logic"][(data["time"] >= 118e-6) & (data["time"] <= 128e-6)] = 0.8
    write_record(tmp_path, data)
    with pytest.raises(ValueError, match="does not hold 0.75 V"):
        vddd_detect.vddd_detect(str(tmp_path))


def test_sag_events_out_of_order_fail(tmp_path):
    copy_case(tmp_path)
    path = tmp_path / "vddd_detect_params.txt"
    path.write_text(path.read_text().replace("128.0e-06 135.0e-06", "135.0e-06 128.0e-06"))
    with pytest.raises(ValueError, match="follow each other"):
        vddd_detect.vddd_detect(str(tmp_path))
