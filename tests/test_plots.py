from pathlib import Path

import numpy as np
import pytest

from pointsense import plots
from test_mode_change import EDGE, ENABLE, write_run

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


# MODE CHANGE
def mode_change_marker(figure, gain):
    output = figure.axes[0]
    line = next(line for line in output.get_lines() if line.get_label().startswith(f"{gain} V/V"))
    return line.get_xdata()[0], line.get_label()


def test_mode_change_figure_at_slow_marks_each_settling(tmp_path):
    write_run(tmp_path, "typical_temp_105_vdd_3.6")
    case = write_run(tmp_path, "slow_temp_105_vdd_3.6")
    figure, runs = plots.mode_change_figure(tmp_path)
    assert [run.corner for run in runs] == ["slow"]
    low, label = mode_change_marker(figure, "4.5")
    high, _ = mode_change_marker(figure, "10")
    assert low == pytest.approx((case.switches[0] + case.settle(1)) * 1e6, abs=1e-4)
    assert high == pytest.approx((case.switches[1] + case.settle(2)) * 1e6, abs=1e-4)
    assert f"{case.settle(1) * 1e9:.0f} ns" in label
    assert f"{case.margin(1) * 1e9:.0f} ns later" in label
    plots.pyplot.close(figure)


def test_mode_change_figure_needs_the_slow_run(tmp_path):
    write_run(tmp_path, "typical_temp_105_vdd_3.6")
    with pytest.raises(ValueError, match="0 run folders at slow"):
        plots.mode_change_figure(tmp_path)


def test_mode_change_figure_needs_the_settling_figure(tmp_path):
    write_run(tmp_path, "slow_temp_105_vdd_3.6")
    log = tmp_path / "spec" / "mode_change" / "slow_temp_105_vdd_3.6" / "post.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith("settle_ns_low")))
    with pytest.raises(ValueError, match="settle_ns_low"):
        plots.mode_change_figure(tmp_path)


# WAKE
WAKE_FOLDER = "slow_iref_delay_10u_temp_-40.0_vdd_3.0"


def test_wake_figure_marks_the_settling_and_ready(tmp_path):
    write_run(tmp_path, "slow_temp_105_vdd_3.6")
    case = write_run(tmp_path, WAKE_FOLDER, iref_delay=0.4e-6)
    figure, runs = plots.wake_figure(tmp_path)
    assert [run.corner for run in runs] == ["slow"]
    output, logic = figure.axes
    marker = next(line for line in output.get_lines() if line.get_label().startswith("settled"))
    enable = ENABLE + EDGE / 2
    assert marker.get_xdata()[0] == pytest.approx((case.power_on + case.settle(0) - enable) * 1e6,
                                                  abs=1e-4)
    ready = next(line for line in logic.get_lines() if line.get_label().startswith("ready"))
    assert f"{(case.ready(0) - enable) * 1e6:.2f} us" in ready.get_label()
    plots.pyplot.close(figure)


def test_wake_figure_needs_the_late_iref_run(tmp_path):
    write_run(tmp_path, "slow_temp_-40.0_vdd_3.0")
    with pytest.raises(ValueError, match="0 run folders at slow, iref 10u late"):
        plots.wake_figure(tmp_path)
