import os
import re
import sys
from collections import namedtuple

import numpy as np

from pointsense import measure
from pointsense.post import (FINAL_WINDOW_S, FULL_SCALE_V, NOMINAL_GAINS, STEP_BAND_V, folder_main,
                             plateau_mean)
from pointsense.wrdata import read_wrdata

GAINS = {"high": NOMINAL_GAINS[0], "low": NOMINAL_GAINS[1]}
SWITCHES = ("tap_high", "tap_low", "comp_low")
COLUMNS = ("time", "vshunt", "vod", "vocm", "vcmref", "vdd", "clk", "rst_n", "request", "enable",
           "supply_good", "ready") + SWITCHES + ("power_on",)
PARAMS = ("vddd_level", "iref_delay_s", "iref_start_s", "startup_override", "supply_case_flag")
STATES = {"high": (1, 0, 0), "low": (0, 1, 1)}
COMMON_MODE_BAND_V = 0.05  # the output_common_mode row's limit
IREF_TOLERANCE_S = 5e-9  # the logic's delay and half its edge, with room
DIP_DROP_V = 0.01  # vdd this far below its level marks the start of the dip

# Each plateau runs from the event that starts its settling to the next event, and is named by
# that event. The gain-change record wakes once and changes gain twice; the supply record wakes
# after vdd arrives late, changes to the low gain, and wakes again after a vdd dip.
Plateau = namedtuple("Plateau", "name gain start ready end ready_end")


class CountError(ValueError):
    """The logic counted a different number of clocks from the number the deck fed it."""


# RTL COUNTS

def rtl_counts(path):
    """STARTUP_CYCLES, SETTLE_CYCLES and the enable synchroniser's depth, as the RTL declares them."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from error

    def one(pattern, what):
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} declarations of {what}, not one")
        return found[0]

    startup = int(one(r"\bparameter\s+int\s+STARTUP_CYCLES\s*=\s*(\d+)", "STARTUP_CYCLES"))
    settle = int(one(r"\bparameter\s+int\s+SETTLE_CYCLES\s*=\s*(\d+)", "SETTLE_CYCLES"))
    high, low = one(r"\blogic\s*\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*enable_sync\s*;", "enable_sync")
    return startup, settle, int(high) - int(low) + 1


def compiled_counts(path):
    """STARTUP_CYCLES and SETTLE_CYCLES as Icarus compiled them into the run's image."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from error
    counts = []
    for name in ("STARTUP_CYCLES", "SETTLE_CYCLES"):
        found = re.findall(rf'\.param/l\s+"{name}"[^\n;]*?\+?C4<([01xz]+)>\s*;', text)
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} values of {name}, not one")
        if not set(found[0]) <= {"0", "1"}:
            raise ValueError(f"{path}: {name} holds unknown bits ({found[0]})")
        counts.append(int(found[0], 2))
    return tuple(counts)


# EDGES

def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated between samples."""
    times, directions = measure.level_crossings(time, values, level)
    return times[directions == (1 if rising else -1)]


def single(times, what):
    if len(times) != 1:
        raise ValueError(f"{len(times)} {what}, the bench makes one")
    return float(times[0])


def exactly(times, count, what):
    if len(times) != count:
        raise ValueError(f"{what} {len(times)} times after reset, not {count}")
    return [float(value) for value in times]


def clocks_between(clock, start, stop):
    return int(np.count_nonzero((clock > start) & (clock <= stop)))


# EVENTS

def events(data, threshold, supply_case=False):
    """Reset release, enable_req, supply_good, power_on and ready edges, and the switch changes of
    each gain change, checked against the order that the record's case makes."""
    time = data["time"]
    release = single(crossings(time, data["rst_n"], threshold, True), "reset releases")
    if len(crossings(time, data["rst_n"], threshold, False)):
        raise ValueError("reset is asserted again after its release")

    def after_release(name, rising):
        edges = crossings(time, data[name], threshold, rising)
        return edges[edges > release]

    enable = single(crossings(time, data["enable"], threshold, True), "rises of enable_req")
    if len(crossings(time, data["enable"], threshold, False)):
        raise ValueError("enable_req falls again")
    if not release < enable:
        raise ValueError("enable_req must rise after the reset release")

    good_rises = crossings(time, data["supply_good"], threshold, True)
    good_falls = crossings(time, data["supply_good"], threshold, False)
    power_ups, power_downs = after_release("power_on", True), after_release("power_on", False)
    rises, falls = after_release("ready", True), after_release("ready", False)
    requests_low = crossings(time, data["request"], threshold, True)
    requests_high = crossings(time, data["request"], threshold, False)

    if supply_case:
        good_rises = exactly(good_rises, 2, "supply_good rises")
        good_falls = exactly(good_falls, 1, "supply_good falls")
        if not enable < good_rises[0] < good_falls[0] < good_rises[1]:
            raise ValueError("supply_good must rise after enable_req, then fall and rise once more")
        power_ups = exactly(power_ups, 2, "power_on rises")
        power_downs = exactly(power_downs, 1, "power_on falls")
        if not good_rises[0] < power_ups[0] < good_falls[0] < power_downs[0] < good_rises[1] \
                < power_ups[1]:
            raise ValueError("power_on must rise only after supply_good and fall only after it falls")
        rises, falls = exactly(rises, 3, "ready rises"), exactly(falls, 2, "ready falls")
        if not (power_ups[0] < rises[0] < falls[0] < rises[1] < good_falls[0] < falls[1]
                <= power_downs[0] and power_ups[1] < rises[2]):
            raise ValueError("the edges of ready are out of order")
        requests = [single(requests_low, "low-gain requests")]
        if len(requests_high):
            raise ValueError("the supply record requests the high gain again")
        changes = [(falls[0], rises[1])]
    else:
        good_rises = exactly(good_rises, 1, "supply_good rises")
        if len(good_falls):
            raise ValueError("supply_good falls in the gain-change record")
        power_ups = [single(power_ups, "rises of power_on after reset")]
        if len(power_downs):
            raise ValueError("the channel is powered down again after its wake")
        if not max(enable, good_rises[0]) < power_ups[0]:
            raise ValueError("power_on must rise after enable_req and supply_good")
        rises, falls = exactly(rises, 3, "ready rises"), exactly(falls, 2, "ready falls")
        if not power_ups[0] < rises[0] < falls[0] < rises[1] < falls[1] < rises[2]:
            raise ValueError("the edges of ready are out of order")
        requests = [single(requests_low, "low-gain requests"),
                    single(requests_high, "high-gain requests")]
        changes = [(falls[0], rises[1]), (falls[1], rises[2])]

    for request, ready, name in zip(requests, rises, ("low", "high")):
        if request < ready:
            raise ValueError(f"the {name} gain is requested {(ready - request) * 1e9:.4g} ns "
                             "before the ready it must wait for")

    switched = [[] for _ in changes]
    for name in SWITCHES:
        for rising in (True, False):
            for edge in after_release(name, rising):
                inside = [index for index, (fall, rise) in enumerate(changes) if fall <= edge < rise]
                if not inside:
                    raise ValueError(f"{name} switches at {edge * 1e6:.4g} us, outside a gain change")
                switched[inside[0]].append(edge)
    for edges, name in zip(switched, ("low", "high")):
        if len(edges) != 3:
            raise ValueError(f"the change to the {name} gain moves {len(edges)} switches, not 3")

    return {"release": release, "enable": enable, "supply_good": good_rises,
            "supply_lost": list(good_falls), "power_on": power_ups[0], "power_ups": power_ups,
            "power_downs": list(power_downs), "ready": rises, "ready_falls": falls,
            "first_switch": [min(edges) for edges in switched],
            "last_switch": [max(edges) for edges in switched]}


def state_at(data, moment, threshold):
    return tuple(int(np.interp(moment, data["time"], data[name]) > threshold) for name in SWITCHES)


def dip_start(data, found):
    """End of the low gain's plateau: the first sample after its ready at which vdd has left its
    level, or supply_good falling if that comes first."""
    time, vdd = data["time"], data["vdd"]
    ready = found["ready"][1]
    level = np.interp(ready, time, vdd)
    low = np.flatnonzero((time > ready) & (vdd < level - DIP_DROP_V))
    if len(low) == 0:
        raise ValueError("vdd never dips after the low gain's ready")
    return min(float(time[low[0]]), found["supply_lost"][0])


def plateaus(data, found, supply_case):
    time = data["time"]
    ready, falls = found["ready"], found["ready_falls"]
    if supply_case:
        return [Plateau("vdd_late", "high", found["power_ups"][0], ready[0], found["first_switch"][0],
                        falls[0]),
                Plateau("low", "low", found["last_switch"][0], ready[1], dip_start(data, found),
                        falls[1]),
                Plateau("dip", "low", found["power_ups"][1], ready[2], time[-1], time[-1])]
    return [Plateau("start", "high", found["power_on"], ready[0], found["first_switch"][0], falls[0]),
            Plateau("low", "low", found["last_switch"][0], ready[1], found["first_switch"][1],
                    falls[1]),
            Plateau("high", "high", found["last_switch"][1], ready[2], time[-1], time[-1])]


# COUNTS

def clock_counts(clock, found, supply_case, startup_cycles, settle_cycles, sync_depth):
    """Clocks fed between the events against the counts that the logic was compiled with.
    power_on follows the later of enable_req and supply_good by the synchroniser and one edge,
    the start-up count runs from power_on, and a loss of supply_good drops ready and power_on
    together one edge after the synchroniser."""
    power_ups, ready = found["power_ups"], found["ready"]
    fed = {"power_on": clocks_between(clock, max(found["enable"], found["supply_good"][0]),
                                      power_ups[0]),
           "startup": clocks_between(clock, power_ups[0], ready[0]),
           "low": clocks_between(clock, found["last_switch"][0], ready[1])}
    expected = {"power_on": sync_depth + 1, "startup": startup_cycles, "low": settle_cycles}
    if supply_case:
        lost = found["supply_lost"][0]
        fed.update({"ready_off": clocks_between(clock, lost, found["ready_falls"][1]),
                    "power_off": clocks_between(clock, lost, found["power_downs"][0]),
                    "power_on_again": clocks_between(clock, found["supply_good"][1], power_ups[1]),
                    "startup_again": clocks_between(clock, power_ups[1], ready[2])})
        expected.update({"ready_off": sync_depth + 1, "power_off": sync_depth + 1,
                         "power_on_again": sync_depth + 1, "startup_again": startup_cycles})
    else:
        fed["high"] = clocks_between(clock, found["last_switch"][1], ready[2])
        expected["high"] = settle_cycles
    for name in fed:
        print(f"clocks_{name} = {fed[name]}")
        print(f"clocks_{name}_expected = {expected[name]}")
    wrong = [name for name in fed if fed[name] != expected[name]]
    if wrong:
        raise CountError("the logic did not count the clock it was fed: "
                         + ", ".join(f"{name} took {fed[name]} clocks against {expected[name]}"
                                     for name in wrong))


# PLATEAU FIGURES

def settling(data, plateau):
    """Settling of the differential output into the step bench's band about the plateau's final
    value, and of the output common mode into 50 mV of vcmref, both from the plateau's start."""
    time = data["time"]
    last = int(np.searchsorted(time, plateau.end, side="right")) - 1
    final = plateau_mean(time, data["vod"], last, FINAL_WINDOW_S)
    first = max(int(np.searchsorted(time, plateau.start, side="right")) - 1, 0)
    window = slice(first, last + 1)
    differential = measure.settling_time(time[window], data["vod"][window], plateau.start, final,
                                         STEP_BAND_V)
    if plateau.start + differential > time[last] - FINAL_WINDOW_S:
        raise ValueError(f"{plateau.name}: the output leaves the 0.1% band {differential * 1e9:.4g} ns "
                         "after its start, inside the window that sets its final value")
    offset = data["vocm"][window] - data["vcmref"][window]
    try:
        common = measure.settling_time(time[window], offset, plateau.start, 0.0, COMMON_MODE_BAND_V)
    except ValueError as error:
        raise ValueError(f"{plateau.name}: output common mode: {error}") from None
    return differential, common


def sampled(data, plateau, clock, threshold):
    """Largest error against the gain in force (share of the full scale) and largest common-mode
    offset from vcmref, over the rising clock edges while ready is high."""
    time = data["time"]
    edges = clock[(clock > plateau.ready) & (clock < plateau.ready_end)]
    if len(edges) == 0:
        raise ValueError(f"{plateau.name}: no clock edge samples the output while ready is high")
    for edge in edges:
        if state_at(data, edge, threshold) != STATES[plateau.gain]:
            raise ValueError(f"{plateau.name}: the switches at {edge * 1e6:.5g} us are "
                             f"{state_at(data, edge, threshold)}, not {STATES[plateau.gain]}")
    output = np.interp(edges, time, data["vod"])
    ideal = GAINS[plateau.gain] * np.interp(edges, time, data["vshunt"])
    error = np.max(np.abs(output - ideal)) / FULL_SCALE_V * 100
    offset = np.interp(edges, time, data["vocm"]) - np.interp(edges, time, data["vcmref"])
    return float(error), float(np.max(np.abs(offset)))


# FIGURES

def read_params(folder):
    params = read_wrdata(os.path.join(folder, "mode_change_params.txt"))
    missing = [name for name in PARAMS if name not in params]
    if missing:
        raise ValueError(f"mode_change_params.txt lacks {', '.join(missing)}")
    return {name: float(params[name][0]) for name in PARAMS}


def figures(folder):
    data = read_wrdata(os.path.join(folder, "mode_change.txt"))
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise ValueError(f"mode_change.txt lacks {', '.join(missing)}")
    params = read_params(folder)
    threshold = params["vddd_level"] / 2
    if not 0.4 < threshold < 0.8:
        raise ValueError(f"the logic supply is {2 * threshold:g} V, outside 0.8 to 1.6 V")
    iref_delay, iref_start = params["iref_delay_s"], params["iref_start_s"]
    if iref_delay < 0:
        raise ValueError(f"iref_delay is {iref_delay:g} s")
    if params["supply_case_flag"] not in (0, 1):
        raise ValueError(f"supply_case is {params['supply_case_flag']:g}, not 0 or 1")
    supply_case = params["supply_case_flag"] == 1
    override = params["startup_override"]
    if override < 0 or override != int(override):
        raise ValueError(f"startup_cycles is {override:g}, not a count")
    short = override > 0
    if short and (supply_case or iref_delay > 0):
        raise ValueError("a wake is judged with the RTL's own start-up count, not a short one")
    if supply_case and iref_delay > 0:
        raise ValueError("the supply record has no late iref")

    # COUNTS COMPILED
    rtl_startup, rtl_settle, sync_depth = rtl_counts(os.path.join(folder, "sense_gain_ctrl.sv"))
    startup_cycles, settle_cycles = compiled_counts(os.path.join(folder, "sense_gain_ctrl.vvp"))
    if startup_cycles != (int(override) if short else rtl_startup) or settle_cycles != rtl_settle:
        raise ValueError(f"the image counts {startup_cycles} and {settle_cycles} clocks, not the "
                         f"{int(override) if short else rtl_startup} and {rtl_settle} that the run "
                         "asked for")

    time = data["time"]
    found = events(data, threshold, supply_case)
    clock = crossings(time, data["clk"], threshold, True)

    # LATE IREF
    if iref_delay > 0:
        late = iref_start - found["power_on"]
        print(f"iref_after_power_on_us = {late * 1e6:.5g}")
        if abs(late - iref_delay) > IREF_TOLERANCE_S:
            raise ValueError(f"iref starts {late * 1e6:.5g} us after power_on rises, "
                             f"not {iref_delay * 1e6:.5g} us")

    clock_counts(clock, found, supply_case, startup_cycles, settle_cycles, sync_depth)

    # PLATEAUS
    result = {}
    for plateau in plateaus(data, found, supply_case):
        differential, common = settling(data, plateau)
        settle = max(differential, common)
        error, offset = sampled(data, plateau, clock, threshold)
        result[plateau.name] = (plateau, settle, error, offset, plateau.ready - (plateau.start + settle))
        print(f"settle_vod_ns_{plateau.name} = {differential * 1e9:.4g}")
        print(f"settle_vocm_ns_{plateau.name} = {common * 1e9:.4g}")
        print(f"settle_ns_{plateau.name} = {settle * 1e9:.4g}")
        print(f"error_pct_{plateau.name} = {error:.4g}")
        print(f"common_mode_mv_{plateau.name} = {offset * 1000:.4g}")
        print(f"ready_margin_ns_{plateau.name} = {(result[plateau.name][4]) * 1e9:.5g}")

    # A short start-up count is the bench's own, so its wake is printed and not judged.
    judged = [values for name, values in result.items() if not (short and name == "start")]
    print(f"error_pct = {max(values[2] for values in judged):.4g}")
    print(f"common_mode_mv = {max(values[3] for values in judged) * 1000:.4g}")
    print(f"ready_margin_ns = {min(values[4] for values in judged) * 1e9:.5g}")
    if short:
        return

    # WAKES
    # Each wake runs from the later of enable_req and supply_good to ready, and the start-up count
    # is set against the settling that it covers, both from power_on rising.
    wakes = [(max(found["enable"], found["supply_good"][0]), found["ready"][0], result[
        "vdd_late" if supply_case else "start"])]
    if supply_case:
        wakes.append((found["supply_good"][1], found["ready"][2], result["dip"]))
    covers = []
    for _, ready, (plateau, settle, *_) in wakes:
        if settle <= 0:
            raise ValueError(f"{plateau.name}: the output is inside its bands when power_on rises, "
                             "so no wake is timed")
        covers.append((ready - plateau.start) / settle)
    print(f"wake_ready_us = {max(ready - request for request, ready, _ in wakes) * 1e6:.5g}")
    print(f"startup_cover = {min(covers):.4g}")


def main(argv):
    return folder_main(argv, "mode_change", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
