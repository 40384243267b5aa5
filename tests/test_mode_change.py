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
VDD = 3.3
VCMREF = 1.49
VSHUNT = 0.07
PERIOD = 0.2e-6
EDGE = 2e-9
BAND = 1e-3
COLUMNS = ("vshunt", "vod", "vocm", "vcmref", "vdd", "clk", "rst_n", "request", "enable",
           "supply_good", "ready", "tap_high", "tap_low", "comp_low", "power_on")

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


def image(startup, settle):
    """The lines of a compiled image that hold the two counts, as Icarus writes them."""
    return ("#! /usr/bin/vvp\n:ivl_version \"13.0 (stable)\" \"(v13_0)\";\n"
            f'P_0x1 .param/l "SETTLE_CYCLES" 0 3 4, +C4<{settle:032b}>;\n'
            f'P_0x2 .param/l "STARTUP_CYCLES" 0 3 10, +C4<{startup:032b}>;\n')


def bump(wave, time, size, width=20e-9):
    """A triangle of the given height added to a piecewise-linear wave at the given time."""
    times = sorted({point for point, _ in wave} | {time - width, time, time + width})
    values = np.interp(times, *zip(*wave))
    values[times.index(time)] += size
    return list(zip(times, values))


def dip(start, depth, ramp):
    """Common-mode offset that falls by depth at start and ramps back to zero over ramp."""
    return [(start, 0.0), (start + 1e-9, -depth), (start + 1e-9 + ramp, 0.0)]


class Record:
    """A mode-change record made of piecewise-linear waveforms, with its known answers."""

    end = 7.5e-6
    override = 0
    supply_case = 0
    iref_delay = 0.0
    iref_start = 0.0

    def clock(self):
        clock = [(0.0, 0.0)]
        index = 0
        while clock_edge(index) + PERIOD < self.end:
            start = clock_edge(index)
            clock += [(start, 0.0), (start + EDGE, VDDD), (start + PERIOD / 2, VDDD),
                      (start + PERIOD / 2 + EDGE, 0.0)]
            index += 1
        return clock

    def output(self, starts, finals, ramps, first=-0.066):
        vod = [(0.0, first)]
        for start, ramp, final in zip(starts, ramps, finals):
            vod += [(start, vod[-1][1]), (start + ramp, final)]
        return vod

    def common_mode(self, dips):
        offset = [(0.0, 0.0)]
        for start, (depth, ramp) in zip(self.starts, dips):
            if depth:
                offset += dip(start, depth, ramp)
        return offset

    def write(self, folder, vvp=True):
        waves = dict(self.waves)
        waves["vocm"] = [(time, VCMREF + value) for time, value in self.waves["cm_offset"]]
        waves["vcmref"] = [(0.0, VCMREF)]
        times = sorted({round(time, 15) for wave in waves.values() for time, _ in wave} | {self.end})
        times = np.array([time for time in times if time <= self.end])
        columns = [np.interp(times, *zip(*waves[name])) for name in COLUMNS]
        rows = "".join(" " + " ".join(f"{value:.12e}" for value in row) + "\n"
                       for row in zip(times, *columns))
        (folder / "mode_change.txt").write_text(" time " + " ".join(COLUMNS) + "\n" + rows)
        (folder / "mode_change_params.txt").write_text(
            " index vddd_level iref_delay_s iref_start_s startup_override supply_case_flag\n"
            f" 0 {VDDD} {self.iref_delay:.12e} {self.iref_start:.12e} {self.override} "
            f"{self.supply_case}\n")
        shutil.copy(os.path.join(CASES, "sense_gain_ctrl.sv"), folder)
        if vvp:
            (folder / "sense_gain_ctrl.vvp").write_text(image(self.compiled, 3))
        return str(folder)

    def settle(self, event):
        previous = self.firsts[event]
        return self.ramps[event] * (1 - BAND / abs(self.finals[event] - previous))

    def settle_common(self, event):
        depth, ramp = self.dips[event]
        return ramp * (1 - 0.05 / depth) + 1e-9 if depth > 0.05 else 0.0

    def ready(self, event):
        return crossing(logic_change(self.ready_edges[event]))

    def margin(self, event):
        settle = max(self.settle(event), self.settle_common(event))
        return self.ready(event) - (self.starts[event] + settle)

    def error(self, event):
        gain = self.gains[event]
        return abs(self.finals[event] - gain * VSHUNT) / 0.8 * 100


class Case(Record):
    """The gain-change record: a wake from power-down and two gain changes."""

    def __init__(self, startup=6, settle_low=3, settle_high=3, request_low=3.6e-6,
                 request_high=5.6e-6, finals=(0.693, 0.311, 0.694), ramps=(0.3e-6, 0.4e-6, 0.2e-6),
                 end=7.5e-6, sign=1.0, power_on_edge=POWER_ON_EDGE, iref_delay=0.0, iref_error=0.0,
                 override=0, dips=((0, 0), (0, 0), (0, 0))):
        self.override = override
        self.compiled = override or 6
        self.gains = (10.0, 4.5, 10.0)
        self.ready_edges = (power_on_edge + startup, LOW_EDGES[1] + settle_low,
                            HIGH_EDGES[1] + settle_high)
        self.power_on = crossing(logic_change(power_on_edge))
        self.switches = (crossing(logic_change(LOW_EDGES[1])), crossing(logic_change(HIGH_EDGES[1])))
        self.starts = (self.power_on,) + self.switches
        self.iref_delay = iref_delay
        self.iref_start = self.power_on + iref_delay + iref_error if iref_delay else 0.0
        self.finals = tuple(sign * value for value in finals)
        self.firsts = (-0.066,) + self.finals[:2]
        self.ramps = ramps
        self.dips = dips
        self.end = end
        self.waves = {
            "vshunt": [(0.0, VSHUNT)],
            "vdd": [(0.0, 0.0), (1.0e-6, VDD)],
            "rst_n": levels(0.0, [(1.0e-6, VDDD)]),
            "request": levels(0.0, [(request_low, VDDD), (request_high, 0.0)]),
            "enable": levels(0.0, [(ENABLE, VDDD)]),
            "supply_good": levels(0.0, [(0.9e-6, VDDD)]),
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
        self.waves["clk"] = self.clock()
        self.waves["vod"] = self.output(self.starts, self.finals, ramps)
        self.waves["cm_offset"] = self.common_mode(dips)


# The supply record: enable_req at 1.6 us, supply_good rising at 3.1 us, falling at 7.1 us as
# vdd dips from 7.0 us, and rising again at 8.3 us. power_on rises at edges 18 and 44.
SUPPLY_EDGES = {"power_on": 18, "change": (27, 28), "lost": 38, "power_on_again": 44}


class SupplyCase(Record):
    """The supply record: vdd late, a wake, the change to the low gain, a dip and a second wake."""

    supply_case = 1

    def __init__(self, startup=6, settle=3, finals=(0.693, 0.311, 0.312),
                 ramps=(0.3e-6, 0.4e-6, 0.5e-6), dips=((0, 0), (0, 0), (0, 0)), lost_edge=None,
                 end=11.5e-6):
        edges = dict(SUPPLY_EDGES, lost=lost_edge or SUPPLY_EDGES["lost"])
        self.compiled = startup
        self.gains = (10.0, 4.5, 4.5)
        self.ready_edges = (edges["power_on"] + startup, edges["change"][1] + settle,
                            edges["power_on_again"] + startup)
        power_ups = (crossing(logic_change(edges["power_on"])),
                     crossing(logic_change(edges["power_on_again"])))
        self.starts = (power_ups[0], crossing(logic_change(edges["change"][1])), power_ups[1])
        self.finals = finals
        self.firsts = (-0.066, finals[0], 0.0)
        self.ramps = ramps
        self.dips = dips
        self.end = end
        power_off = logic_change(edges["lost"])
        self.waves = {
            "vshunt": [(0.0, VSHUNT)],
            "vdd": [(0.0, 0.0), (2.9e-6, 0.0), (3.2e-6, VDD), (7.0e-6, VDD), (7.4e-6, 2.0),
                    (8.0e-6, 2.0), (8.4e-6, VDD)],
            "rst_n": levels(0.0, [(1.0e-6, VDDD)]),
            "request": levels(0.0, [(5.3e-6, VDDD)]),
            "enable": levels(0.0, [(ENABLE, VDDD)]),
            "supply_good": levels(0.0, [(3.1e-6, VDDD), (7.1e-6, 0.0), (8.3e-6, VDDD)]),
            "power_on": levels(0.0, [(logic_change(edges["power_on"]), VDDD), (power_off, 0.0),
                                     (logic_change(edges["power_on_again"]), VDDD)]),
            "ready": levels(0.0, [(logic_change(self.ready_edges[0]), VDDD),
                                  (logic_change(edges["change"][0]), 0.0),
                                  (logic_change(self.ready_edges[1]), VDDD),
                                  (logic_change(edges["lost"]), 0.0),
                                  (logic_change(self.ready_edges[2]), VDDD)]),
            "tap_high": levels(0.0, [(0.05e-6, VDDD), (logic_change(edges["change"][1]), 0.0)]),
            "tap_low": levels(0.0, [(logic_change(edges["change"][0]), VDDD)]),
            "comp_low": levels(0.0, [(logic_change(edges["change"][1]), VDDD)]),
        }
        self.waves["clk"] = self.clock()
        # the output decays towards zero while powered down, then wakes in the low gain
        vod = self.output(self.starts[:2], finals[:2], ramps[:2])
        vod += [(power_off, finals[1]), (power_off + 0.3e-6, 0.0), (power_ups[1], 0.0),
                (power_ups[1] + ramps[2], finals[2])]
        self.waves["vod"] = vod
        self.waves["cm_offset"] = self.common_mode(dips)

    def wake(self, event):
        request = (3.1e-6, None, 8.3e-6)[event]
        return self.ready(event) - crossing(request)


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
SUPPLY_EVENTS = ("vdd_late", "low", "dip")


# KNOWN ANSWERS
def test_settling_error_and_margin_of_each_event(tmp_path, capsys):
    case = Case()
    mode_change.figures(case.write(tmp_path))
    result = figures(capsys)
    for event, name in enumerate(EVENTS):
        assert result[f"settle_ns_{name}"] == pytest.approx(case.settle(event) * 1e9, rel=1e-3)
        assert result[f"settle_vocm_ns_{name}"] == 0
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


# COMMON MODE
def test_common_mode_settling_counts_when_it_is_later(tmp_path, capsys):
    # 0.2 V down at the change to the low gain, back over 0.6 us: out of 50 mV for 0.45 us
    case = Case(dips=((0, 0), (0.2, 0.6e-6), (0, 0)))
    mode_change.figures(case.write(tmp_path))
    result = figures(capsys)
    assert result["settle_vocm_ns_low"] == pytest.approx(451, rel=1e-3)
    assert result["settle_vod_ns_low"] == pytest.approx(case.settle(1) * 1e9, rel=1e-3)
    assert result["settle_ns_low"] == pytest.approx(451, rel=1e-3)
    assert result["ready_margin_ns_low"] == pytest.approx(case.margin(1) * 1e9, rel=1e-3)
    assert result["ready_margin_ns"] == pytest.approx(600 - 451, abs=0.5)


def test_differential_settling_counts_when_it_is_later(tmp_path, capsys):
    case = Case(dips=((0, 0), (0.1, 0.3e-6), (0, 0)))
    mode_change.figures(case.write(tmp_path))
    result = figures(capsys)
    assert result["settle_vocm_ns_low"] == pytest.approx(151, rel=1e-3)
    assert result["settle_ns_low"] == pytest.approx(case.settle(1) * 1e9, rel=1e-3)


def test_common_mode_is_read_against_vcmref(tmp_path, capsys):
    case = Case()
    case.waves["cm_offset"] = [(0.0, 0.012)]
    mode_change.figures(case.write(tmp_path))
    result = figures(capsys)
    assert result["common_mode_mv"] == pytest.approx(12.0, rel=1e-6)
    assert result["settle_vocm_ns_low"] == 0


def test_common_mode_never_within_its_band_fails(tmp_path, capsys):
    case = Case()
    case.waves["cm_offset"] = [(0.0, 0.0), (6.0e-6, 0.0), (6.01e-6, -0.06)]
    with pytest.raises(ValueError, match="common mode"):
        mode_change.figures(case.write(tmp_path))
    assert "ready_margin_ns" not in figures(capsys)


# EVERY EDGE WHILE READY IS HIGH
def test_error_and_common_mode_are_the_worst_edge_while_ready_is_high(tmp_path, capsys):
    case = Case()
    at = crossing(clock_edge(27))  # the low gain's plateau, three edges after its ready
    case.waves["vod"] = bump(case.waves["vod"], at, -0.004)
    case.waves["cm_offset"] = bump(case.waves["cm_offset"], crossing(clock_edge(36)), -0.03)
    mode_change.figures(case.write(tmp_path))
    result = figures(capsys)
    assert result["error_pct_low"] == pytest.approx(abs(0.311 - 0.004 - 0.315) / 0.8 * 100, rel=1e-3)
    assert result["error_pct_low"] == pytest.approx(1.0, rel=1e-3)
    assert result["error_pct_start"] == pytest.approx(case.error(0), rel=1e-3)
    assert result["common_mode_mv_high"] == pytest.approx(30, rel=1e-3)
    assert result["common_mode_mv_low"] == 0
    assert result["common_mode_mv"] == pytest.approx(30, rel=1e-3)


def test_an_excursion_while_ready_is_low_is_not_sampled(tmp_path, capsys):
    case = Case()
    case.waves["vod"] = bump(case.waves["vod"], crossing(clock_edge(22)), 0.05)  # ready is low until edge 24
    mode_change.figures(case.write(tmp_path))
    assert figures(capsys)["error_pct_low"] == pytest.approx(0.5, rel=1e-3)


def test_worst_edge_in_either_order(tmp_path, capsys):
    for low, high, worst in ((0.006, 0.002, "low"), (0.002, 0.006, "high")):
        case = Case()
        case.waves["cm_offset"] = bump(bump([(0.0, 0.0)], crossing(clock_edge(26)), low),
                                       crossing(clock_edge(36)), high)
        mode_change.figures(case.write(tmp_path))
        result = figures(capsys)
        assert result["common_mode_mv"] == pytest.approx(6.0, rel=1e-3)
        assert result[f"common_mode_mv_{worst}"] == pytest.approx(6.0, rel=1e-3)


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


# SHORT START-UP COUNT
def test_a_short_count_judges_the_gain_changes_alone(tmp_path, capsys):
    # the wake settles after ready and the start plateau is worst, but the count is the bench's
    case = Case(override=6, ramps=(1.15e-6, 0.4e-6, 0.2e-6), finals=(0.699, 0.311, 0.694))
    mode_change.figures(case.write(tmp_path))
    result = figures(capsys)
    assert result["clocks_startup"] == result["clocks_startup_expected"] == 6
    assert result["settle_ns_start"] == pytest.approx(case.settle(0) * 1e9, rel=1e-3)
    assert result["ready_margin_ns_start"] < 60
    assert result["ready_margin_ns"] == pytest.approx(case.margin(1) * 1e9, rel=1e-3)
    assert result["error_pct"] == pytest.approx(case.error(2), rel=1e-3)
    assert "wake_ready_us" not in result and "startup_cover" not in result


def test_a_short_count_must_be_the_compiled_one(tmp_path, capsys):
    case = Case(override=6)
    folder = case.write(tmp_path, vvp=False)
    (tmp_path / "sense_gain_ctrl.vvp").write_text(image(7, 3))
    with pytest.raises(ValueError, match="asked for"):
        mode_change.figures(folder)
    assert "clocks_startup" not in figures(capsys)


def test_the_rtl_count_must_be_the_compiled_one(tmp_path):
    folder = Case().write(tmp_path, vvp=False)
    (tmp_path / "sense_gain_ctrl.vvp").write_text(image(6, 4))
    with pytest.raises(ValueError, match="asked for"):
        mode_change.figures(folder)


def test_a_short_count_with_a_late_iref_fails(tmp_path):
    with pytest.raises(ValueError, match="own start-up count"):
        mode_change.figures(Case(override=6, iref_delay=1.0e-6).write(tmp_path))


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


def test_params_without_the_case_fail(tmp_path):
    folder = Case().write(tmp_path)
    (tmp_path / "mode_change_params.txt").write_text(
        " index vddd_level iref_delay_s iref_start_s startup_override\n 0 1.2 0 0 0\n")
    with pytest.raises(ValueError, match="supply_case_flag"):
        mode_change.figures(folder)


def test_a_case_that_is_neither_fails(tmp_path):
    folder = Case().write(tmp_path)
    (tmp_path / "mode_change_params.txt").write_text(
        " index vddd_level iref_delay_s iref_start_s startup_override supply_case_flag\n"
        " 0 1.2 0 0 0 2\n")
    with pytest.raises(ValueError, match="supply_case"):
        mode_change.figures(folder)


# SUPPLY RECORD
def test_supply_record_figures(tmp_path, capsys):
    case = SupplyCase()
    mode_change.figures(case.write(tmp_path))
    result = figures(capsys)
    for event, name in enumerate(SUPPLY_EVENTS):
        assert result[f"settle_ns_{name}"] == pytest.approx(case.settle(event) * 1e9, rel=1e-3)
        assert result[f"error_pct_{name}"] == pytest.approx(case.error(event), rel=1e-3)
        assert result[f"ready_margin_ns_{name}"] == pytest.approx(case.margin(event) * 1e9,
                                                                  rel=1e-3)
    assert result["error_pct_dip"] == pytest.approx(abs(0.312 - 0.315) / 0.8 * 100, rel=1e-3)
    assert result["ready_margin_ns"] == pytest.approx(min(case.margin(event) for event in range(3))
                                                      * 1e9, rel=1e-3)
    assert result["wake_ready_us"] == pytest.approx(case.wake(0) * 1e6, rel=1e-6)
    assert result["startup_cover"] == pytest.approx(
        min((case.ready(event) - case.starts[event]) / case.settle(event) for event in (0, 2)),
        rel=1e-3)


def test_supply_record_counts_from_each_power_on_rise(tmp_path, capsys):
    mode_change.figures(SupplyCase().write(tmp_path))
    result = figures(capsys)
    for name, count in (("power_on", 3), ("startup", 6), ("low", 3), ("ready_off", 3),
                        ("power_off", 3), ("power_on_again", 3), ("startup_again", 6)):
        assert result[f"clocks_{name}"] == result[f"clocks_{name}_expected"] == count
    assert "clocks_high" not in result


def test_supply_record_ready_late_after_the_dip_fails(tmp_path, capsys):
    with pytest.raises(mode_change.CountError):
        mode_change.figures(SupplyCase(lost_edge=SUPPLY_EDGES["lost"] + 1).write(tmp_path))
    result = figures(capsys)
    assert result["clocks_ready_off"] == 4 and result["clocks_ready_off_expected"] == 3
    assert "ready_margin_ns" not in result


def test_supply_record_second_wake_in_either_order(tmp_path, capsys):
    case = SupplyCase(ramps=(0.3e-6, 0.4e-6, 1.3e-6))
    mode_change.figures(case.write(tmp_path))
    result = figures(capsys)
    assert result["ready_margin_ns"] == pytest.approx(case.margin(2) * 1e9, rel=1e-3)
    assert result["startup_cover"] == pytest.approx(
        (case.ready(2) - case.starts[2]) / case.settle(2), rel=1e-3)
    case = SupplyCase(ramps=(1.15e-6, 0.4e-6, 0.5e-6))
    mode_change.figures(case.write(tmp_path))
    assert figures(capsys)["ready_margin_ns"] == pytest.approx(case.margin(0) * 1e9, rel=1e-3)


def test_supply_record_samples_edges_after_vdd_falls(tmp_path, capsys):
    # vdd falls from 7.0 us and ready stays high until edge 38 (7.62 us)
    case = SupplyCase()
    case.waves["vod"] = bump(case.waves["vod"], crossing(clock_edge(37)), -0.008)
    mode_change.figures(case.write(tmp_path))
    result = figures(capsys)
    assert result["error_pct_low"] == pytest.approx((0.315 - 0.303) / 0.8 * 100, rel=1e-3)
    assert result["settle_ns_low"] == pytest.approx(case.settle(1) * 1e9, rel=1e-3)


def test_supply_record_with_ready_while_vdd_is_absent_fails(tmp_path):
    case = SupplyCase()
    case.waves["ready"] = levels(0.0, [(logic_change(12), VDDD), (logic_change(14), 0.0)]) \
        + case.waves["ready"][1:]
    with pytest.raises(ValueError):
        mode_change.figures(case.write(tmp_path))


def test_supply_record_with_power_on_before_supply_good_fails(tmp_path):
    case = SupplyCase()
    case.waves["power_on"] = levels(0.0, [(logic_change(11), VDDD), (logic_change(39), 0.0),
                                          (logic_change(44), VDDD)])
    with pytest.raises(ValueError):
        mode_change.figures(case.write(tmp_path))


def test_supply_record_with_ready_before_the_second_power_on_fails(tmp_path):
    case = SupplyCase()
    edges = SUPPLY_EDGES
    case.waves["power_on"] = levels(0.0, [(logic_change(edges["power_on"]), VDDD),
                                          (logic_change(edges["lost"] + 1), 0.0),
                                          (logic_change(case.ready_edges[2] + 1), VDDD)])
    with pytest.raises(ValueError, match="out of order"):
        mode_change.figures(case.write(tmp_path))

def test_supply_record_needs_the_rtl_count(tmp_path):
    case = SupplyCase()
    case.override = 6
    with pytest.raises(ValueError, match="own start-up count"):
        mode_change.figures(case.write(tmp_path))


def test_supply_record_read_as_a_gain_change_record_fails(tmp_path):
    case = SupplyCase()
    case.supply_case = 0
    with pytest.raises(ValueError):
        mode_change.figures(case.write(tmp_path))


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


def test_supply_good_falling_in_a_gain_change_record_fails(tmp_path):
    case = Case()
    case.waves["supply_good"] = levels(0.0, [(0.9e-6, VDDD), (6.5e-6, 0.0)])
    with pytest.raises(ValueError, match="supply_good"):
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
    for name in ("garbled.txt", "no_ready.txt", "no_common_mode.txt"):
        shutil.copy(os.path.join(CASES, name), os.path.join(folder, "mode_change.txt"))
        with pytest.raises(ValueError):
            mode_change.figures(folder)


def test_missing_files_fail(tmp_path):
    folder = Case().write(tmp_path)
    os.remove(os.path.join(folder, "sense_gain_ctrl.sv"))
    with pytest.raises(ValueError):
        mode_change.figures(folder)
    assert mode_change.main(["mode_change", str(tmp_path / "absent")]) == 1


def test_missing_or_garbled_image_fails(tmp_path):
    folder = Case().write(tmp_path, vvp=False)
    with pytest.raises(ValueError, match="cannot read"):
        mode_change.figures(folder)
    (tmp_path / "sense_gain_ctrl.vvp").write_text(image(6, 3).replace("STARTUP", "START"))
    with pytest.raises(ValueError, match="STARTUP_CYCLES"):
        mode_change.figures(folder)
    (tmp_path / "sense_gain_ctrl.vvp").write_text(image(6, 3).replace("<0000", "<x000"))
    with pytest.raises(ValueError, match="unknown bits"):
        mode_change.figures(folder)


# RTL COUNTS
def test_counts_read_from_the_rtl():
    assert mode_change.rtl_counts(os.path.join(CASES, "sense_gain_ctrl.sv")) == (6, 3, 2)
    startup, settle, depth = mode_change.rtl_counts(os.path.join(ROOT, "rtl", "sense_gain_ctrl.sv"))
    assert startup > settle > 0 and depth == 2


def test_counts_read_from_an_image_that_icarus_compiled(tmp_path):
    source = os.path.join(CASES, "sense_gain_ctrl.sv")
    timescale = os.path.join(ROOT, "benches", "timescale.v")
    for extra, startup in (([], 6), (["-Psense_gain_ctrl.STARTUP_CYCLES=45"], 45)):
        target = str(tmp_path / f"counts_{startup}.vvp")
        subprocess.run(["iverilog", "-g2012", *extra, "-o", target, timescale, source], check=True)
        assert mode_change.compiled_counts(target) == (startup, 3)


def test_rtl_without_a_count_fails():
    with pytest.raises(ValueError):
        mode_change.rtl_counts(os.path.join(CASES, "no_startup.sv"))


def test_settle_cut_patch_applies_and_cuts_the_count(tmp_path):
    shutil.copytree(os.path.join(ROOT, "rtl"), tmp_path / "rtl")
    settle = mode_change.rtl_counts(str(tmp_path / "rtl" / "sense_gain_ctrl.sv"))[1]
    with open(os.path.join(ROOT, "tests", "faults", "settle_cycles_cut.patch")) as handle:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=tmp_path, stdin=handle, check=True)
    cut = mode_change.rtl_counts(str(tmp_path / "rtl" / "sense_gain_ctrl.sv"))[1]
    assert 0 < cut < settle / 2


def test_main_reads_the_folder_from_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", Case().write(tmp_path))
    assert mode_change.main(["mode_change"]) == 0
    assert "ready_margin_ns" in figures(capsys)
