import contextlib
import io
from pathlib import Path
import shutil

import numpy as np
import pytest

from pointsense import mode_change, plots
from test_mode_change import CASES as MODE_CHANGE_CASES
from test_mode_change import EDGE, ENABLE, VCMREF, VDD, VDDD, Case, SupplyCase, bump, clock_edge, crossing

CASES = Path(__file__).resolve().parent / "cases" / "plots"


# FOLDER NAMES
@pytest.mark.parametrize("name, corner, params", [
    ("typical", "typical", {}),
    ("typical_temp_-40_vdd_3.0", "typical", {"temp": "-40", "vdd": "3.0"}),
    ("fast_temp_105_vdd_3.6", "fast", {"temp": "105", "vdd": "3.6"}),
    ("sf_temp_105_vdd_3.0_sample_7", "sf", {"temp": "105", "vdd": "3.0", "sample": "7"}),
    ("typical_sample_300", "typical", {"sample": "300"}),
    ("slow_supply_ramp_1u_temp_-40", "slow", {"supply_ramp": "1u", "temp": "-40"}),
    ("fast_iref_delay_10u_supply_ramp_1u_temp_105", "fast",
     {"iref_delay": "10u", "supply_ramp": "1u", "temp": "105"}),
    ("fs_supply_ramp_1m_temp_105_vcmref_delay_10u", "fs",
     {"supply_ramp": "1m", "temp": "105", "vcmref_delay": "10u"}),
])
def test_parse_folder(name, corner, params):
    assert plots.parse_folder(name) == (corner, params)


@pytest.mark.parametrize("name", [
    "tt_temp_27",                 # not a corner of the channel
    "typicaltemp_27",             # corner not followed by an underscore
    "typical_temp",               # a name without a value
    "typical_-40",                # a value without a name
    "typical_temp_27_temp_105",   # a parameter twice
    "typical__temp_27",           # an empty part
])
def test_parse_folder_rejects(name):
    with pytest.raises(ValueError):
        plots.parse_folder(name)


# OFFSETS
def test_read_offsets_in_sample_order():
    runs, values = plots.read_offsets(CASES / "offsets_good")
    assert [run.params["sample"] for run in runs] == ["1", "2", "3"]
    assert np.array_equal(values, [-0.5, 1.25, 0.25])


def test_read_offsets_counts_the_samples():
    plots.read_offsets(CASES / "offsets_good", samples=3)
    with pytest.raises(ValueError, match="expected 1 to 300"):
        plots.read_offsets(CASES / "offsets_good", samples=300)


def test_read_offsets_sample_without_the_line():
    with pytest.raises(ValueError, match="typical_sample_2"):
        plots.read_offsets(CASES / "offsets_missing_line")


# MISSING RUN
def test_missing_bench_folder():
    with pytest.raises(ValueError, match="no such folder"):
        plots.bench_runs(CASES / "offsets_good", "gain")


def test_missing_run_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "img"
    code = plots.main(["plots", "--run", str(tmp_path / "missing"),
                       "--offsets", str(CASES / "offsets_good"), "--out", str(out)])
    assert code == 1
    message = capsys.readouterr().err.splitlines()
    assert len(message) == 1 and "missing" in message[0]
    assert not out.exists()


# MODE-CHANGE RUNS
def write_case(root, name, case):
    """A mode_change run folder holding a known-answer record, with the figures that the
    mode-change script prints for it as its post.log."""
    folder = root / "spec" / "mode_change" / name
    folder.mkdir(parents=True)
    case.write(folder)
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        mode_change.figures(str(folder))
    (folder / "post.log").write_text(printed.getvalue())
    return case


def drop_figure(root, name, figure):
    log = root / "spec" / "mode_change" / name / "post.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith(figure + " ")))


def dots(axes):
    return [line for line in axes.get_lines() if line.get_marker() == "o"]


def labelled(axes, start):
    return next(line for line in axes.get_lines() if line.get_label().startswith(start))


# MODE CHANGE
# The case's short count is 6 clocks, so the figure's point is moved to it.
SHORT_POINT = ("slow", {"startup_cycles": 6.0, "temp": 105.0, "vdd": 3.0})
SHORT_FOLDER = "slow_startup_cycles_6_temp_105_vdd_3.0"
LOW_DIP = ((0, 0), (0.2, 0.6e-6), (0, 0))  # out of 50 mV for 451 ns after the change to 4.5 V/V


def test_mode_change_figure_marks_each_settling_and_the_common_mode(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "MODE_CHANGE_POINT", SHORT_POINT)
    write_case(tmp_path, "typical_startup_cycles_6_temp_105_vdd_3.0", Case(override=6))
    write_case(tmp_path, "slow_temp_105_vdd_3.0", Case())
    case = write_case(tmp_path, SHORT_FOLDER, Case(override=6, dips=LOW_DIP))
    figure, runs = plots.mode_change_figure(tmp_path)
    output, common, logic = figure.axes
    assert [run.corner for run in runs] == ["slow"]

    low, high = labelled(output, "4.5 V/V"), labelled(output, "10 V/V")
    assert low.get_xdata()[0] == pytest.approx((case.switches[0] + case.settle(1)) * 1e6, abs=1e-4)
    assert high.get_xdata()[0] == pytest.approx((case.switches[1] + case.settle(2)) * 1e6, abs=1e-4)
    assert low.get_label() == "4.5 V/V, settled in 451 ns, ready 149 ns later"
    assert case.margin(1) * 1e9 == pytest.approx(149, abs=0.5)
    assert high.get_label() == "10 V/V, settled in 200 ns, ready 401 ns later"
    assert [case.settle(2) * 1e9, case.margin(2) * 1e9] == pytest.approx([199.5, 400.5], abs=0.05)

    # the common mode in mV from vcmref, marked where it enters 50 mV for good
    [trace] = [line for line in common.get_lines() if len(line.get_ydata()) > 2]
    assert min(trace.get_ydata()) == pytest.approx(-200, abs=0.5)
    [entry] = dots(common)
    assert entry.get_xdata()[0] == pytest.approx((case.switches[0] + 451e-9) * 1e6, abs=1e-3)
    assert entry.get_ydata()[0] == pytest.approx(-50, abs=0.5)
    plots.pyplot.close(figure)


def test_mode_change_figure_needs_the_slow_run(tmp_path):
    write_case(tmp_path, "typical_startup_cycles_80_temp_105_vdd_3.0", Case(override=6))
    write_case(tmp_path, "slow_temp_105_vdd_3.0", Case())
    with pytest.raises(ValueError, match="0 run folders at slow, 105 C, 3.0 V, startup_cycles 80"):
        plots.mode_change_figure(tmp_path)


def test_mode_change_figure_needs_the_count_that_the_folder_names(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "MODE_CHANGE_POINT", SHORT_POINT)
    write_case(tmp_path, SHORT_FOLDER, Case())
    with pytest.raises(ValueError, match="compiled startup_cycles 0, not 6"):
        plots.mode_change_figure(tmp_path)


@pytest.mark.parametrize("figure", ["settle_vod_ns_low", "settle_vocm_ns_high", "ready_margin_ns_low"])
def test_mode_change_figure_needs_each_printed_figure(tmp_path, monkeypatch, figure):
    monkeypatch.setattr(plots, "MODE_CHANGE_POINT", SHORT_POINT)
    write_case(tmp_path, SHORT_FOLDER, Case(override=6))
    drop_figure(tmp_path, SHORT_FOLDER, figure)
    with pytest.raises(ValueError, match=figure):
        plots.mode_change_figure(tmp_path)


def test_mode_change_figure_fails_on_a_garbled_record(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "MODE_CHANGE_POINT", SHORT_POINT)
    write_case(tmp_path, SHORT_FOLDER, Case(override=6))
    shutil.copy(MODE_CHANGE_CASES + "/garbled.txt",
                tmp_path / "spec" / "mode_change" / SHORT_FOLDER / "mode_change.txt")
    with pytest.raises(ValueError):
        plots.mode_change_figure(tmp_path)


# WAKE
WAKE_FOLDER = "slow_iref_delay_10u_temp_-40.0_vdd_3.0"
WAKE_DIP = ((0.2, 0.6e-6), (0, 0), (0, 0))  # out of 50 mV for 451 ns after power_on


def test_wake_figure_marks_the_settling_the_common_mode_and_ready(tmp_path):
    write_case(tmp_path, "slow_startup_cycles_80_temp_-40.0_vdd_3.0", Case(override=6))
    case = write_case(tmp_path, WAKE_FOLDER, Case(iref_delay=0.4e-6, dips=WAKE_DIP))
    figure, runs = plots.wake_figure(tmp_path)
    assert [run.corner for run in runs] == ["slow"]
    output, common, logic = figure.axes
    enable = crossing(ENABLE)
    settled = labelled(output, "settled")
    assert settled.get_xdata()[0] == pytest.approx((case.power_on + case.settle(0) - enable) * 1e6,
                                                   abs=1e-4)
    assert settled.get_label() == f"settled {case.settle(0) * 1e6:.2f} us after power_on"
    band = labelled(common, "in the band")
    assert band.get_label() == "in the band 0.45 us after power_on"
    assert band.get_xdata()[0] == pytest.approx((case.power_on + 451e-9 - enable) * 1e6, abs=1e-3)
    assert band.get_ydata()[0] == pytest.approx(VCMREF - 0.05, abs=5e-4)
    ready = labelled(logic, "ready")
    assert ready.get_label() == (f"ready, {(case.ready(0) - enable) * 1e6:.2f} us, "
                                 f"{case.margin(0) * 1e6:.2f} us after settling")
    assert case.margin(0) == pytest.approx(1.2e-6 - 451e-9, abs=2e-9)
    plots.pyplot.close(figure)


def test_wake_figure_needs_the_late_iref_run(tmp_path):
    write_case(tmp_path, "slow_temp_-40.0_vdd_3.0", Case())
    with pytest.raises(ValueError, match="0 run folders at slow, iref 10u late"):
        plots.wake_figure(tmp_path)


def test_wake_figure_needs_iref_late_in_the_run(tmp_path):
    write_case(tmp_path, WAKE_FOLDER, Case())
    with pytest.raises(ValueError, match="iref is not late"):
        plots.wake_figure(tmp_path)


def test_wake_figure_needs_the_common_mode_settling(tmp_path):
    write_case(tmp_path, WAKE_FOLDER, Case(iref_delay=0.4e-6))
    drop_figure(tmp_path, WAKE_FOLDER, "settle_vocm_ns_start")
    with pytest.raises(ValueError, match="settle_vocm_ns_start"):
        plots.wake_figure(tmp_path)


# SUPPLY RECORD
SUPPLY_FOLDER = "slow_supply_case_1_temp_-40_vdd_3.0"
SUPPLY_DIPS = ((0.2, 0.6e-6), (0, 0), (0.3, 0.9e-6))  # 451 and 751 ns out of 50 mV after power_on


def test_supply_figure_marks_each_event(tmp_path):
    write_case(tmp_path, "slow_iref_delay_10u_temp_-40_vdd_3.0", Case(iref_delay=0.4e-6))
    case = write_case(tmp_path, SUPPLY_FOLDER, SupplyCase(dips=SUPPLY_DIPS))
    figure, runs = plots.supply_figure(tmp_path)
    assert [run.corner for run in runs] == ["slow"]
    output, supply, logic = figure.axes
    marks = dots(output)
    differential = [line for line in marks if not line.get_label().startswith("_")]
    assert [line.get_label() for line in differential] == [text for _, text, _ in plots.SUPPLY_EVENTS]
    assert [line.get_xdata()[0] for line in differential] == pytest.approx(
        [(case.starts[event] + case.settle(event)) * 1e6 for event in range(3)], abs=1e-4)
    common = [line for line in marks if line.get_label().startswith("_")]
    assert [line.get_xdata()[0] for line in common] == pytest.approx(
        [(case.starts[0] + 451e-9) * 1e6, (case.starts[2] + 751e-9) * 1e6], abs=1e-3)
    assert [line.get_ydata()[0] for line in common] == pytest.approx([VCMREF - 0.05] * 2, abs=5e-4)
    assert max(supply.get_lines()[0].get_ydata()) == pytest.approx(VDD)
    assert [max(line.get_ydata()) for line in logic.get_lines()] == pytest.approx([1.0, 2.5, 4.0])
    plots.pyplot.close(figure)


def test_supply_figure_needs_the_supply_run(tmp_path):
    write_case(tmp_path, "slow_iref_delay_10u_temp_-40_vdd_3.0", Case(iref_delay=0.4e-6))
    with pytest.raises(ValueError, match="0 run folders at slow, supply record, -40 C, 3.0 V"):
        plots.supply_figure(tmp_path)


def test_supply_figure_needs_a_supply_record(tmp_path):
    write_case(tmp_path, SUPPLY_FOLDER, Case())
    with pytest.raises(ValueError, match="supply_case_flag is 0, not 1"):
        plots.supply_figure(tmp_path)


def test_supply_figure_needs_each_events_settling(tmp_path):
    write_case(tmp_path, SUPPLY_FOLDER, SupplyCase())
    drop_figure(tmp_path, SUPPLY_FOLDER, "settle_vocm_ns_dip")
    with pytest.raises(ValueError, match="settle_vocm_ns_dip"):
        plots.supply_figure(tmp_path)
