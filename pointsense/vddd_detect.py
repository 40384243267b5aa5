"""Figures of the vddd detector's bench, from the files that its deck writes in its run folder."""

import os
import sys

import numpy as np

from pointsense import measure
from pointsense.post import SAFE_WORD, folder_main
from pointsense.wrdata import read_wrdata

COLUMNS = ("time", "supply", "logic", "vforce", "power_on_out", "tap_high_out", "tap_low_out",
           "comp_low_out", "idetect", "pin")
PARAMETERS = ("vdd_level", "vddd_level", "ramp_end", "release_at", "word_at", "loss_at",
              "hold_at", "hold_step", "logic_low", "logic_high", "logic_end", "sag_word_at",
              "sag_at", "reset_at", "sag_bottom", "sag_end", "clear_at", "sag_level",
              "reset_level", "follow_start", "follow_period", "follow_top", "follow_step",
              "follow_levels")
SWEEP_COLUMNS = ("v-sweep", "sweep_force", "sweep_idetect")

# safe state of each output, 1 for vdd, with vddd absent
SAFE = {f"{name}_out": level for name, level in SAFE_WORD.items()}
# the word that the logic drives before vddd collapses, the opposite of the safe one
UNSAFE_WORD = {name: 1 - level for name, level in SAFE.items()}
# the pins sit at 0 V after the release
RELEASED_WORD = {name: 0 for name in SAFE}

RAIL_FRACTION = 0.1  # a settled output lies within this share of vdd from its rail
CURRENT_WINDOW_S = 5e-6  # supply current is averaged over this long before each event
HOLD_S = 2e-6  # every word must last at least this long before the next event
GATE_FLOOR_V = 1.0  # the outputs are judged for glitches once the supply exceeds this
FOLLOW_S = 1e-6  # a shifter follows an edge of its pin that reaches its output within this
LEVEL_TOLERANCE_V = 2e-3  # vddd at each edge of the sag and the search against its level


def read_records(folder):
    data = read_wrdata(os.path.join(folder, "vddd_detect.txt"))
    params = read_wrdata(os.path.join(folder, "vddd_detect_params.txt"))
    sweep = read_wrdata(os.path.join(folder, "vddd_detect_sweep.txt"))
    missing = [name for name in COLUMNS if name not in data]
    missing += [name for name in PARAMETERS if name not in params]
    missing += [name for name in SWEEP_COLUMNS if name not in sweep]
    if missing:
        raise ValueError(f"the bench's files lack {', '.join(missing)}")
    values = {name: float(params[name][0]) for name in PARAMETERS}
    return data, values, sweep


def check_events(values, end):
    if not (0 < values["vddd_level"] < values["vdd_level"]):
        raise ValueError(f"vddd {values['vddd_level']:g} V and vdd {values['vdd_level']:g} V are "
                         "not a logic and a high supply")
    order = [values[name] for name in ("ramp_end", "release_at", "word_at", "loss_at", "hold_at",
                                       "hold_step", "logic_end", "sag_word_at", "sag_at")]
    order += [values[name] for name in ("sag_end", "clear_at", "follow_start")]
    if not (order[0] > 0 and all(later - earlier > HOLD_S
                                 for earlier, later in zip(order, order[1:]))):
        raise ValueError("the ramp end, the release, the word, the loss of vddd, its return, its "
                         "step, the word before the sag, the sag and its end, the cleared "
                         f"pins and the search must follow each other at least {HOLD_S * 1e6:g} us "
                         "apart")
    if not values["sag_at"] < values["reset_at"] < values["sag_bottom"] < values["sag_end"]:
        raise ValueError("the reset word does not arrive while vddd sags")
    if end < values["follow_start"] + values["follow_levels"] * values["follow_period"]:
        raise ValueError(f"the record ends at {end * 1e6:.4g} us, before the follow search's last "
                         "level ends")
    if not values["logic_low"] <= values["vddd_level"] <= values["logic_high"]:
        raise ValueError(f"vddd {values['vddd_level']:g} V lies outside the logic's range of "
                         f"{values['logic_low']:g} to {values['logic_high']:g} V")


def window_mean(time, values, start, stop):
    """Time-weighted mean of values from start to stop, interpolated at both ends."""
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"the record from {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us does not "
                         f"hold {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(span, time, values), span) / (stop - start))


def at_word(data, word, vdd):
    """Samples at which every output lies within RAIL_FRACTION of vdd from its level in word."""
    ok = np.ones(len(data["time"]), dtype=bool)
    for name, level in word.items():
        if level:
            ok &= data[name] > (1 - RAIL_FRACTION) * vdd
        else:
            ok &= data[name] < RAIL_FRACTION * vdd
    return ok


def settle_time(data, word, vdd, start, stop):
    """Time after start at which every output reaches word and stays there until stop."""
    span = data["time"] < stop
    ok = at_word(data, word, vdd)[span]
    if not ok[-1]:
        names = [name for name in word if not at_word(data, {name: word[name]}, vdd)[span][-1]]
        raise ValueError(f"{', '.join(names)} short of the word at {stop * 1e6:.4g} us")
    return measure.startup_time(data["time"][span], ok, start, hold=HOLD_S)


def check_crossings(data, vdd, start, stop, expected):
    """Every output crosses vdd/2 between start and stop as expected, +1 a rise and -1 a fall."""
    time = data["time"]
    for name in SAFE:
        moments, directions = measure.level_crossings(time, data[name], vdd / 2)
        inside = [int(sign) for moment, sign in zip(moments, directions) if start <= moment < stop]
        wanted = expected.get(name, [])
        if inside != wanted:
            raise ValueError(f"{name} crosses vdd/2 {len(inside)} times from {start * 1e6:.4g} to "
                             f"{stop * 1e6:.4g} us, where it must cross {len(wanted)} times")


def longest_unsafe(data, stop):
    """Longest stretch before stop in which an output lies on its unsafe side of half the
    instantaneous supply, while the supply exceeds GATE_FLOOR_V."""
    time, supply = data["time"], data["supply"]
    unsafe = np.zeros(len(time), dtype=bool)
    for name, level in SAFE.items():
        unsafe |= (data[name] < supply / 2) if level else (data[name] > supply / 2)
    unsafe &= (supply > GATE_FLOOR_V) & (time < stop)
    longest, begin = 0.0, None
    for index in range(len(time)):
        if unsafe[index] and begin is None:
            begin = time[index]
        elif not unsafe[index] and begin is not None:
            longest = max(longest, time[index] - begin)
            begin = None
    if begin is not None:
        longest = max(longest, stop - begin)
    return float(longest)


def sweep_scale(sweep):
    scale = sweep["v-sweep"]
    if len(scale) < 2 or np.any(np.diff(scale) <= 0):
        raise ValueError("the vddd sweep is not increasing")
    return scale


def threshold(sweep, vdd):
    """vddd at which force falls through vdd/2 in the sweep."""
    moments, directions = measure.level_crossings(sweep_scale(sweep), sweep["sweep_force"], vdd / 2)
    if list(directions) != [-1]:
        raise ValueError(f"force crosses vdd/2 {len(moments)} times in the vddd sweep, where it "
                         "must fall once")
    return float(moments[0])


def logic_range_current(sweep, low, high):
    """Largest detector current in the sweep with vddd from low to high."""
    scale = sweep_scale(sweep)
    inside = (scale >= low) & (scale <= high)
    if not (low < high and scale[0] <= low and scale[-1] >= high and np.any(inside)):
        raise ValueError(f"the vddd sweep from {scale[0]:g} to {scale[-1]:g} V does not span the "
                         f"logic's range of {low:g} to {high:g} V")
    return float(np.max(sweep["sweep_idetect"][inside]))


def sag_unsafe_outputs(data, values, vdd):
    """Number of outputs off their safe level at any sample from the bottom of the sag until the
    pins are cleared for the search, after the opposite word was driven before the sag."""
    time, logic = data["time"], data["logic"]
    if not 0 < values["sag_level"] < values["reset_level"] < values["vddd_level"]:
        raise ValueError(f"a sag to {values['sag_level']:g} V with reset below "
                         f"{values['reset_level']:g} V does not fit vddd {values['vddd_level']:g} V")
    at_reset = float(np.interp(values["reset_at"], time, logic))
    if abs(at_reset - values["reset_level"]) > LEVEL_TOLERANCE_V:
        raise ValueError(f"vddd is {at_reset:.4g} V when the reset word arrives, not "
                         f"{values['reset_level']:g} V")
    bottom = (time >= values["sag_bottom"]) & (time <= values["sag_end"])
    if not np.any(bottom) or np.max(np.abs(logic[bottom] - values["sag_level"])) > LEVEL_TOLERANCE_V:
        raise ValueError(f"vddd does not hold {values['sag_level']:g} V at the bottom of the sag")

    settle_time(data, UNSAFE_WORD, vdd, values["sag_word_at"], values["sag_at"])
    window = (time >= values["sag_bottom"]) & (time <= values["clear_at"])
    return sum(1 for name, level in SAFE.items()
               if not np.all(at_word(data, {name: level}, vdd)[window]))


def follows(data, vdd, edge, level, stop):
    """Every output lies at 1 - level when its pin crosses at edge, and at level from FOLLOW_S
    after the edge until stop."""
    time = data["time"]
    window = (time >= edge + FOLLOW_S) & (time <= stop)
    if not np.any(window):
        raise ValueError(f"no sample between {(edge + FOLLOW_S) * 1e6:.4g} and {stop * 1e6:.4g} us")
    for name in SAFE:
        before = float(np.interp(edge, time, data[name]))
        if (before > RAIL_FRACTION * vdd) if level else (before < (1 - RAIL_FRACTION) * vdd):
            return False
        if not np.all(at_word(data, {name: level}, vdd)[window]):
            return False
    return True


def follow_vddd(data, values, vdd):
    """Lowest level of the staircase down to which every shifter follows both edges of its pin
    within FOLLOW_S at every level from the top, with the force line released."""
    time, logic = data["time"], data["logic"]
    start, period = values["follow_start"], values["follow_period"]
    top, step = values["follow_top"], values["follow_step"]
    count = int(round(values["follow_levels"]))
    if not (period > 2 * FOLLOW_S and step > 0 and count >= 1 and top - (count - 1) * step > 0):
        raise ValueError("the follow search's staircase is not a set of positive levels, each "
                         f"longer than twice {FOLLOW_S * 1e6:g} us")
    moments, directions = measure.level_crossings(time, data["pin"] - logic / 2, 0.0)
    lowest = None
    for index in range(count):
        begin, stop = start + index * period, start + (index + 1) * period
        inside = (moments >= begin) & (moments < stop)
        edges, signs = moments[inside], list(directions[inside])
        if signs != [1, -1]:
            raise ValueError(f"the pins cross half of vddd {len(signs)} times on level {index} of "
                             "the search, where they must rise and then fall")
        level = top - index * step
        for moment in edges:
            held = float(np.interp(moment, time, logic))
            if abs(held - level) > LEVEL_TOLERANCE_V:
                raise ValueError(f"vddd is {held:.4g} V at an edge of level {index} of the search, "
                                 f"not {level:.4g} V")
        span = (time >= begin) & (time <= stop)
        if np.any(data["vforce"][span] > RAIL_FRACTION * vdd):
            raise ValueError(f"the force line is asserted at {level:.4g} V, so the search does not "
                             "measure the shifters alone")
        if not (follows(data, vdd, edges[0], 1, edges[1]) and follows(data, vdd, edges[1], 0, stop)):
            break
        lowest = level
    if lowest is None:
        raise ValueError(f"the shifters do not follow their pins at the search's top, {top:g} V")
    if index == count - 1 and lowest is not None and lowest == top - (count - 1) * step:
        print(f"note: the shifters follow at every level, so {lowest:.4g} V is the search's floor")
    return lowest


def vddd_detect(folder):
    data, values, sweep = read_records(folder)
    time = data["time"]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    end = float(time[-1])
    check_events(values, end)
    vdd = values["vdd_level"]
    ramp_end, release_at = values["ramp_end"], values["release_at"]
    word_at, loss_at = values["word_at"], values["loss_at"]
    hold_at, hold_step = values["hold_at"], values["hold_step"]
    logic_end = values["logic_end"]

    # supply absent, at its level and at both ends of its range
    current = data["idetect"]
    absent = max(window_mean(time, current, release_at - CURRENT_WINDOW_S, release_at),
                 window_mean(time, current, hold_at - CURRENT_WINDOW_S, hold_at))
    present = window_mean(time, current, loss_at - CURRENT_WINDOW_S, loss_at)
    low = window_mean(time, current, hold_step - CURRENT_WINDOW_S, hold_step)
    high = window_mean(time, current, logic_end - CURRENT_WINDOW_S, logic_end)
    swept = logic_range_current(sweep, values["logic_low"], values["logic_high"])

    # forced, released, driven, forced again
    safe = settle_time(data, SAFE, vdd, ramp_end, release_at)
    unsafe = longest_unsafe(data, release_at)
    check_crossings(data, vdd, release_at, word_at, {"tap_high_out": [-1]})
    released = settle_time(data, RELEASED_WORD, vdd, release_at, word_at)
    check_crossings(data, vdd, word_at, loss_at,
                    {"power_on_out": [1], "tap_low_out": [1], "comp_low_out": [1]})
    settle_time(data, UNSAFE_WORD, vdd, word_at, loss_at)
    check_crossings(data, vdd, loss_at, hold_at, {"power_on_out": [-1], "tap_high_out": [1],
                                                  "tap_low_out": [-1], "comp_low_out": [-1]})
    lost = settle_time(data, SAFE, vdd, loss_at, hold_at)
    check_crossings(data, vdd, hold_at, logic_end, {"tap_high_out": [-1]})
    settle_time(data, RELEASED_WORD, vdd, hold_at, logic_end)
    unsafe_after_sag = sag_unsafe_outputs(data, values, vdd)
    follow = follow_vddd(data, values, vdd)

    print(f"detect_absent_ua = {absent * 1e6:.4g}")
    print(f"detect_present_ua = {present * 1e6:.4g}")
    print(f"detect_low_ua = {low * 1e6:.4g}")
    print(f"detect_high_ua = {high * 1e6:.4g}")
    print(f"detect_sweep_ua = {swept * 1e6:.4g}")
    print(f"detect_ua = {max(absent, present, low, high) * 1e6:.4g}")
    print(f"safe_us = {safe * 1e6:.4g}")
    print(f"unsafe_us = {unsafe * 1e6:.4g}")
    print(f"release_us = {released * 1e6:.4g}")
    print(f"loss_safe_us = {lost * 1e6:.4g}")
    print(f"threshold_v = {threshold(sweep, vdd):.4g}")
    print(f"follow_vddd_v = {follow:.4g}")
    print(f"sag_unsafe_outputs = {unsafe_after_sag}")


def main(argv):
    return folder_main(argv, "vddd_detect", vddd_detect)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
