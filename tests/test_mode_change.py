import contextlib
import io
import os
import shutil
import subprocess

import numpy as np
import pytest

from pointsense import mode_change
from printed import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "mode_change")
VDDD = 1.2
VSHUNT = 0.07
PERIOD = 0.2e-6
EDGE = 2e-9
BAND = 1e-3
COLUMNS = ("vshunt", "vod", "clk", "rst_n", "request", "enable", "ready", "tap_high", "tap_low",
           "comp_low", "power_on")

# The case's RTL counts 6 clocks from power_on and settles for 3, with a two-stage enable
# synchroniser. enable_req rises at 1.6 us, and clock edge 8 is the first after it.
ENABLE = 1.6e-6
POWER_ON_EDGE = 10
LOW_EDGES = (20, 21)  # the new tap closes, then the old one opens
HIGH_EDGES = (30, 31)


def clock_edge(index):
    return 0.02e-6 + index * PERIOD


def logic_change(index):
    """Start of a logic output's 2 ns edge after the given clock edge."""
    return clock_edge(index) + 1.5e-9


def levels(start, changes):
    corners = [(0.0, start)]
    for time, level in changes:
        corners += [(time, corners[-1][1]), (time + EDGE, level)]
    return corners


def crossing(time):
    return time + EDGE / 2


class Case:
    """A mode-change record made of piecewise-linear waveforms, with its known answers."""

    def __init__(self, startup=6, settle_low=3, settle_high=3, request_low=3.6e-6,
                 request_high=5.6e-6, finals=(0.693, 0.311, 0.694), ramps=(0.3e-6, 0.4e-6, 0.2e-6),
                 end=7.5e-6, sign=1.0, power_on_edge=POWER_ON_EDGE, iref_delay=0.0, iref_error=0.0):
        self.ready_edges = (power_on_edge + startup, LOW_EDGES[1] + settle_low,
                            HIGH_EDGES[1] + settle_high)
        self.power_on = crossing(logic_change(power_on_edge))
        self.switches = (crossing(logic_change(LOW_EDGES[1])), crossing(logic_change(HIGH_EDGES[1])))
        self.starts = (self.power_on,) + self.switches
        self.iref_delay = iref_delay
        self.iref_start = self.power_on + iref_delay + iref_error if iref_delay else 0.0
        self.finals = tuple(sign * value for value in finals)
        self.ramps = ramps
        self.end = end
        self.waves = {
            "vshunt": [(0.0, VSHUNT)],
            "rst_n": levels(0.0, [(1.0e-6, VDDD)]),
            "request": levels(0.0, [(request_low, VDDD), (request_high, 0.0)]),
            "enable": levels(0.0, [(ENABLE, VDDD)]),
            "power_on": levels(0.0, [(logic_change(power_on_edge), VDDD)]),
            "ready": levels(0.0, [(logic_change(self.ready_edges[0]), VDDD),
                                  (logic_change(LOW_EDGES[0]), 0.0),
                                  (logic_change(self.ready_edges[1]), VDDD),
                                  (logic_change(HIGH_EDGES[0]), 0.0),
                                  (logic_change(self.ready_edges[2]), VDDD)]),
            "tap_high": levels(0.0, [(0.05e-6, VDDD), (logic_change(LOW_EDGES[1]), 0.0),
                                     (logic_change(HIGH_EDGES[0]), VDDD)]),
            "tap_low": levels(0.0, [(logic_change(LOW_EDGES[0]), VDDD),
                                    (logic_change(HIGH_EDGES[1]), 0.0)]),
            "comp_low": levels(0.0, [(logic_change(LOW_EDGES[1]), VDDD),
                                     (logic_change(HIGH_EDGES[1]), 0.0)]),
        }
        clock = [(0.0, 0.0)]
        index = 0
        while clock_edge(index) + PERIOD < end:
            start = clock_edge(index)
            clock += [(start, 0.0), (start + EDGE, VDDD), (start + PERIOD / 2, VDDD),
                      (start + PERIOD / 2 + EDGE, 0.0)]
            index += 1
        self.waves["clk"] = clock
        vod = [(0.0, -0.066)]
        for start, ramp, final in zip(self.starts, ramps, self.finals):
            vod += [(start, vod[-1][1]), (start + ramp, final)]
        self.waves["vod"] = vod

    def write(self, folder):
        times = sorted({time for wave in self.waves.values() for time, _ in wave} | {self.end})
        times = np.array([time for time in times if time <= self.end])
        columns = [np.interp(times, *zip(*self.waves[name])) for name in COLUMNS]
        rows = "".join(" " + " ".join(f"{value:.12e}" for value in row) + "\n"
                       for row in zip(times, *columns))
        (folder / "mode_change.txt").write_text(" time " + " ".join(COLUMNS) + "\n" + rows)
        if self.iref_delay:
            (folder / "mode_change_params.txt").write_text(
                " index vddd_level iref_delay_s iref_start_s\n"
                f" 0 {VDDD} {self.iref_delay:.12e} {self.iref_start:.12e}\n")
        else:
            shutil.copy(os.path.join(CASES, "mode_change_params.txt"), folder)
        shutil.copy(os.path.join(CASES, "sense_gain_ctrl.sv"), folder)
        return str(folder)

    def settle(self, event):
        previous = -0.066 if event == 0 else self.finals[event - 1]
        return self.ramps[event] * (1 - BAND / abs(self.finals[event] - previous))

    def ready(self, event):
        return crossing(logic_change(self.ready_edges[event]))

    def margin(self, event):
        return self.ready(event) - (self.starts[event] + self.settle(event))

    def error(self, event):
        gain = (10.0, 4.5, 10.0)[event]
        return abs(self.finals[event] - gain * VSHUNT) / 0.8 * 100


def write_run(root, name, **case):
    """A mode_change run folder from the mode-change script's known-answer case, with the figures
    that the script prints for it as its post.log."""
    folder = root / "spec" / "mode_change" / name
    folder.mkdir(parents=True)
    made = Case(**case)
    made.write(folder)
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        mode_change.figures(str(folder))
    (folder / "post.log").write_text(printed.getvalue())
    return made


EVENTS = ("start", "low", "high")


# KNOWN ANSWERS
def test_settling_error_and_margin_of_each_event(tmp_path, capsys):
    case = Case()
    mode_change.figures(case.write(tmp_path))
    result = figures(capsys)
    for event, name in enumerate(EVENTS):
        assert result[f"settle_ns_{name}"] == pytest.approx(case.settle(event) * 1e9, rel=1e-3)
        assert result[f"error_pct_{name}"] == pytest.approx(case.error(event), rel=1e-3)
        assert result[f"ready_margin_ns_{name}"] == pytest.approx(case.margin(event) * 1e9,
                                                                  rel=1e-3)
    assert result["error_pct_low"] == pytest.approx(0.5, rel=1e-3)
    assert result["settle_ns_low"] == pytest.approx(400 * (1 - 1 / 382), rel=1e-3)
    assert result["clocks_power_on"] == result["clocks_power_on_expected"] == 3
    assert result["clocks_startup"] == result["clocks_startup_expected"] == 6
    assert result["clocks_low"] == result["clocks_high"] == result["clocks_low_expected"] == 3


def test_wake_is_timed_from_enable_req_to_ready(tmp_path, capsys):
    case = Case()
    mode_change.figures(case.write(tmp_path))
    result = figures(capsys)
    assert result["wake_ready_us"] == pytest.approx((case.ready(0) - crossing(ENABLE)) * 1e6, rel=1e-6)
    assert result["wake_ready_us"] == pytest.approx(1.6215, rel=1e-4)
    assert "iref_after_power_on_us" not in result


def test_startup_cover_is_the_count_over_the_wake(tmp_path, capsys):
    case = Case()
    mode_change.figures(case.write(tmp_path))
    result = figures(capsys)
    assert result["startup_cover"] == pytest.approx((case.ready(0) - case.power_on) / case.settle(0),
                                                    rel=1e-3)


def test_wake_settling_runs_from_power_on(tmp_path, capsys):
    case = Case(ramps=(1.15e-6, 0.4e-6, 0.2e-6))
    mode_change.figures(case.write(tmp_path))
    result = figures(capsys)
    assert result["settle_ns_start"] == pytest.approx(case.settle(0) * 1e9, rel=1e-3)
    assert result["ready_margin_ns_start"] == pytest.approx(case.margin(0) * 1e9, rel=1e-3)
    assert result["ready_margin_ns"] == pytest.approx(case.margin(0) * 1e9, rel=1e-3)
    assert result["ready_margin_ns"] < 60


def test_error_is_against_the_gain_in_force_and_keeps_its_sign(tmp_path, capsys):
    case = Case(sign=-1.0)
    mode_change.figures(case.write(tmp_path))
    result = figures(capsys)
    assert result["error_pct_start"] == pytest.approx((0.693 + 0.7) / 0.8 * 100, rel=1e-3)
    assert result["error_pct_low"] == pytest.approx((0.311 + 0.315) / 0.8 * 100, rel=1e-3)


# WORST OF THE THREE EVENTS
def test_worst_error_in_either_order(tmp_path, capsys):
    mode_change.figures(Case(finals=(0.693, 0.311, 0.694)).write(tmp_path))
    assert figures(capsys)["error_pct"] == pytest.approx(0.875, rel=1e-3)
    mode_change.figures(Case(finals=(0.697, 0.305, 0.694)).write(tmp_path))
    assert figures(capsys)["error_pct"] == pytest.approx(1.25, rel=1e-3)


def test_least_margin_in_either_order(tmp_path, capsys):
    case = Case(ramps=(0.3e-6, 0.4e-6, 0.2e-6))
    mode_change.figures(case.write(tmp_path))
    assert figures(capsys)["ready_margin_ns"] == pytest.approx(case.margin(1) * 1e9, rel=1e-3)
    case = Case(ramps=(0.3e-6, 0.2e-6, 0.45e-6))
    mode_change.figures(case.write(tmp_path))
    assert figures(capsys)["ready_margin_ns"] == pytest.approx(case.margin(2) * 1e9, rel=1e-3)


def test_ready_before_settling_gives_a_negative_margin(tmp_path, capsys):
    case = Case(ramps=(0.3e-6, 0.8e-6, 0.2e-6))
    mode_change.figures(case.write(tmp_path))
    result = figures(capsys)
    assert result["ready_margin_ns_low"] == pytest.approx(case.margin(1) * 1e9, rel=1e-3)
    assert result["ready_margin_ns"] < -190


# CLOCK COUNTS
def test_a_start_up_one_clock_long_fails(tmp_path, capsys):
    with pytest.raises(mode_change.CountError):
        mode_change.figures(Case(startup=7).write(tmp_path))
    out = figures(capsys)
    assert out["clocks_startup"] == 7 and out["clocks_startup_expected"] == 6
    assert "error_pct" not in out


def test_power_on_one_clock_late_fails(tmp_path, capsys):
    with pytest.raises(mode_change.CountError):
        mode_change.figures(Case(power_on_edge=POWER_ON_EDGE + 1).write(tmp_path))
    out = figures(capsys)
    assert out["clocks_power_on"] == 4 and out["clocks_power_on_expected"] == 3
    assert out["clocks_startup"] == out["clocks_startup_expected"]


def test_a_settle_count_one_clock_short_fails(tmp_path):
    with pytest.raises(mode_change.CountError):
        mode_change.figures(Case(settle_high=2).write(tmp_path))


def test_main_exits_non_zero_on_a_wrong_count(tmp_path):
    assert mode_change.main(["mode_change", Case(settle_low=4).write(tmp_path)]) == 1


# LATE IREF
def test_late_iref_is_placed_after_power_on(tmp_path, capsys):
    mode_change.figures(Case(iref_delay=1.0e-6).write(tmp_path))
    result = figures(capsys)
    assert result["iref_after_power_on_us"] == pytest.approx(1.0, rel=1e-6)
    assert "ready_margin_ns" in result


def test_late_iref_placed_a_clock_off_fails(tmp_path, capsys):
    for error in (-0.2e-6, 0.2e-6):
        with pytest.raises(ValueError):
            mode_change.figures(Case(iref_delay=1.0e-6, iref_error=error).write(tmp_path))
        assert "error_pct" not in figures(capsys)


def test_params_without_iref_fail(tmp_path):
    folder = Case().write(tmp_path)
    (tmp_path / "mode_change_params.txt").write_text(" index vddd_level\n 0 1.2\n")
    with pytest.raises(ValueError):
        mode_change.figures(folder)


# RECORDS THAT MUST FAIL
def test_power_on_falling_again_fails(tmp_path):
    case = Case()
    case.waves["power_on"] = levels(0.0, [(logic_change(POWER_ON_EDGE), VDDD), (6.5e-6, 0.0)])
    with pytest.raises(ValueError):
        mode_change.figures(case.write(tmp_path))


def test_ready_before_power_on_fails(tmp_path):
    case = Case()
    case.waves["power_on"] = levels(0.0, [(logic_change(POWER_ON_EDGE + 8), VDDD)])
    with pytest.raises(ValueError):
        mode_change.figures(case.write(tmp_path))


def test_power_on_never_rising_fails(tmp_path):
    case = Case()
    case.waves["power_on"] = [(0.0, 0.0)]
    with pytest.raises(ValueError):
        mode_change.figures(case.write(tmp_path))


def test_request_before_ready_fails(tmp_path):
    with pytest.raises(ValueError):
        mode_change.figures(Case(request_low=2.0e-6).write(tmp_path))


def test_missing_last_ready_fails(tmp_path, capsys):
    with pytest.raises(ValueError):
        mode_change.figures(Case(end=6.1e-6).write(tmp_path))
    assert "error_pct" not in figures(capsys)


def test_output_still_moving_in_the_final_window_fails(tmp_path):
    with pytest.raises(ValueError):
        mode_change.figures(Case(ramps=(0.3e-6, 0.4e-6, 1.5e-6)).write(tmp_path))


def test_switch_moving_outside_a_change_fails(tmp_path):
    case = Case()
    case.waves["comp_low"] = levels(0.0, [(2.0e-6, VDDD), (2.1e-6, 0.0),
                                          (logic_change(LOW_EDGES[1]), VDDD),
                                          (logic_change(HIGH_EDGES[1]), 0.0)])
    with pytest.raises(ValueError):
        mode_change.figures(case.write(tmp_path))


def test_garbled_or_short_files_fail(tmp_path):
    folder = Case().write(tmp_path)
    for name in ("garbled.txt", "no_ready.txt"):
        shutil.copy(os.path.join(CASES, name), os.path.join(folder, "mode_change.txt"))
        with pytest.raises(ValueError):
            mode_change.figures(folder)


def test_missing_files_fail(tmp_path):
    folder = Case().write(tmp_path)
    os.remove(os.path.join(folder, "sense_gain_ctrl.sv"))
    with pytest.raises(ValueError):
        mode_change.figures(folder)
    assert mode_change.main(["mode_change", str(tmp_path / "absent")]) == 1


# RTL COUNTS
def test_counts_read_from_the_rtl():
    assert mode_change.rtl_counts(os.path.join(CASES, "sense_gain_ctrl.sv")) == (6, 3, 2)
    startup, settle, depth = mode_change.rtl_counts(os.path.join(ROOT, "rtl", "sense_gain_ctrl.sv"))
    assert startup > settle > 0 and depth == 2


def test_rtl_without_a_count_fails():
    with pytest.raises(ValueError):
        mode_change.rtl_counts(os.path.join(CASES, "no_startup.sv"))


def test_settle_cut_patch_applies_and_sets_two_cycles(tmp_path):
    shutil.copytree(os.path.join(ROOT, "rtl"), tmp_path / "rtl")
    with open(os.path.join(ROOT, "tests", "faults", "settle_cycles_cut.patch")) as handle:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=tmp_path, stdin=handle, check=True)
    assert mode_change.rtl_counts(str(tmp_path / "rtl" / "sense_gain_ctrl.sv"))[1] == 2


def test_main_reads_the_folder_from_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", Case().write(tmp_path))
    assert mode_change.main(["mode_change"]) == 0
    assert "ready_margin_ns" in figures(capsys)
