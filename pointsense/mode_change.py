import os
import re
import sys

import numpy as np

from pointsense import measure
from pointsense.post import (FINAL_WINDOW_S, FULL_SCALE_V, NOMINAL_GAINS, STEP_BAND_V, folder_main,
                             plateau_mean)
from pointsense.wrdata import read_wrdata

GAINS = {"start": NOMINAL_GAINS[0], "low": NOMINAL_GAINS[1], "high": NOMINAL_GAINS[0]}  # after each event
SWITCHES = ("tap_high", "tap_low", "comp_low")
COLUMNS = ("time", "vshunt", "vod", "clk", "rst_n", "request", "enable", "ready") + SWITCHES + ("power_on",)
STATES = {"start": (1, 0, 0), "low": (0, 1, 1), "high": (1, 0, 0)}
IREF_TOLERANCE_S = 5e-9  # the logic's delay and half its edge, with room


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


# EDGES

def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated between samples."""
    times, directions = measure.level_crossings(time, values, level)
    return times[directions == (1 if rising else -1)]


def single(times, what):
    if len(times) != 1:
        raise ValueError(f"{len(times)} {what}, the bench makes one")
    return float(times[0])


def clocks_between(clock, start, stop):
    return int(np.count_nonzero((clock > start) & (clock <= stop)))


# EVENTS

def events(data, threshold):
    """Reset release, the wake, the three readies and the switch changes of the two gain changes."""
    time = data["time"]
    release = single(crossings(time, data["rst_n"], threshold, True), "reset releases")
    if len(crossings(time, data["rst_n"], threshold, False)):
        raise ValueError("reset is asserted again after its release")

    enable = single(crossings(time, data["enable"], threshold, True), "rises of enable_req")
    power_ups = crossings(time, data["power_on"], threshold, True)
    power_on = single(power_ups[power_ups > release], "rises of power_on after reset")
    power_downs = crossings(time, data["power_on"], threshold, False)
    if len(crossings(time, data["enable"], threshold, False)) or np.any(power_downs > release):
        raise ValueError("the channel is powered down again after its wake")
    if not release < enable < power_on:
        raise ValueError("power_on must rise after enable_req, and enable_req after the reset release")

    rises = crossings(time, data["ready"], threshold, True)
    falls = crossings(time, data["ready"], threshold, False)
    rises, falls = rises[rises > release], falls[falls > release]
    if len(rises) != 3 or len(falls) != 2:
        raise ValueError(f"ready rises {len(rises)} and falls {len(falls)} times after reset, "
                         "not 3 and 2")
    if not power_on < rises[0] < falls[0] < rises[1] < falls[1] < rises[2]:
        raise ValueError("the edges of ready are out of order")

    requests = (single(crossings(time, data["request"], threshold, True), "low-gain requests"),
                single(crossings(time, data["request"], threshold, False), "high-gain requests"))
    for request, ready, name in zip(requests, rises[:2], ("low", "high")):
        if request < ready:
            raise ValueError(f"the {name} gain is requested {(ready - request) * 1e9:.4g} ns "
                             "before the ready it must wait for")

    changes = {"low": [], "high": []}
    for name in SWITCHES:
        for rising in (True, False):
            for edge in crossings(time, data[name], threshold, rising):
                if edge <= release:
                    continue
                if falls[0] <= edge < rises[1]:
                    changes["low"].append(edge)
                elif falls[1] <= edge < rises[2]:
                    changes["high"].append(edge)
                else:
                    raise ValueError(f"{name} switches at {edge * 1e6:.4g} us, outside a gain change")
    for name, edges in changes.items():
        if len(edges) != 3:
            raise ValueError(f"the change to the {name} gain moves {len(edges)} switches, not 3")

    return {"release": release, "enable": enable, "power_on": power_on, "ready": rises,
            "first_switch": [min(changes["low"]), min(changes["high"])],
            "last_switch": [max(changes["low"]), max(changes["high"])]}


def state_at(data, moment, threshold):
    return tuple(int(np.interp(moment, data["time"], data[name]) > threshold) for name in SWITCHES)


# FIGURES

def figures(folder):
    data = read_wrdata(os.path.join(folder, "mode_change.txt"))
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise ValueError(f"mode_change.txt lacks {', '.join(missing)}")
    params = read_wrdata(os.path.join(folder, "mode_change_params.txt"))
    missing = [name for name in ("vddd_level", "iref_delay_s", "iref_start_s") if name not in params]
    if missing:
        raise ValueError(f"mode_change_params.txt lacks {', '.join(missing)}")
    threshold = float(params["vddd_level"][0]) / 2
    if not 0.4 < threshold < 0.8:
        raise ValueError(f"the logic supply is {2 * threshold:g} V, outside 0.8 to 1.6 V")
    iref_delay, iref_start = float(params["iref_delay_s"][0]), float(params["iref_start_s"][0])
    if iref_delay < 0:
        raise ValueError(f"iref_delay is {iref_delay:g} s")
    startup_cycles, settle_cycles, sync_depth = rtl_counts(os.path.join(folder, "sense_gain_ctrl.sv"))
    time, vod, vshunt = data["time"], data["vod"], data["vshunt"]
    found = events(data, threshold)
    clock = crossings(time, data["clk"], threshold, True)

    # LATE IREF
    if iref_delay > 0:
        late = iref_start - found["power_on"]
        print(f"iref_after_power_on_us = {late * 1e6:.5g}")
        if abs(late - iref_delay) > IREF_TOLERANCE_S:
            raise ValueError(f"iref starts {late * 1e6:.5g} us after power_on rises, "
                             f"not {iref_delay * 1e6:.5g} us")

    # CLOCKS COUNTED
    # power_on rises on the edge after the synchroniser, and the start-up count runs from it.
    fed = {"power_on": clocks_between(clock, found["enable"], found["power_on"]),
           "startup": clocks_between(clock, found["power_on"], found["ready"][0]),
           "low": clocks_between(clock, found["last_switch"][0], found["ready"][1]),
           "high": clocks_between(clock, found["last_switch"][1], found["ready"][2])}
    expected = {"power_on": sync_depth + 1, "startup": startup_cycles, "low": settle_cycles,
                "high": settle_cycles}
    for name in fed:
        print(f"clocks_{name} = {fed[name]}")
        print(f"clocks_{name}_expected = {expected[name]}")
    wrong = [name for name in fed if fed[name] != expected[name]]
    if wrong:
        raise CountError("the logic did not count the clock it was fed: "
                         + ", ".join(f"{name} took {fed[name]} clocks against {expected[name]}"
                                     for name in wrong))

    # PLATEAUS
    starts = [found["power_on"]] + found["last_switch"]
    ends = found["first_switch"] + [time[-1]]
    result = {}
    for name, start, end, ready in zip(GAINS, starts, ends, found["ready"]):
        last = int(np.searchsorted(time, end, side="right")) - 1
        final = plateau_mean(time, vod, last, FINAL_WINDOW_S)
        first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
        window = slice(first, last + 1)
        settle = measure.settling_time(time[window], vod[window], start, final, STEP_BAND_V)
        if start + settle > time[last] - FINAL_WINDOW_S:
            raise ValueError(f"{name}: the output leaves the 0.1% band {settle * 1e9:.4g} ns "
                             "after its start, inside the window that sets its final value")

        later = clock[clock > ready]
        if len(later) == 0 or later[0] >= end:
            raise ValueError(f"{name}: no clock edge samples the output after ready")
        sample = later[0]
        if state_at(data, sample, threshold) != STATES[name]:
            raise ValueError(f"{name}: the switches at the sample are {state_at(data, sample, threshold)}, "
                             f"not {STATES[name]}")
        output = np.interp(sample, time, vod)
        error = abs(output - GAINS[name] * np.interp(sample, time, vshunt)) / FULL_SCALE_V * 100
        result[name] = (settle, error, ready - (start + settle))

    for name, (settle, error, margin) in result.items():
        print(f"settle_ns_{name} = {settle * 1e9:.4g}")
        print(f"error_pct_{name} = {error:.4g}")
        print(f"ready_margin_ns_{name} = {margin * 1e9:.5g}")
    print(f"error_pct = {max(error for _, error, _ in result.values()):.4g}")
    print(f"ready_margin_ns = {min(margin for _, _, margin in result.values()) * 1e9:.5g}")
    print(f"wake_ready_us = {(found['ready'][0] - found['enable']) * 1e6:.5g}")
    # The start-up count against the wake that it covers, both from power_on rising.
    wake = result["start"][0]
    if wake <= 0:
        raise ValueError("the output is inside its band when power_on rises, so no wake is timed")
    print(f"startup_cover = {(found['ready'][0] - found['power_on']) / wake:.4g}")


def main(argv):
    return folder_main(argv, "mode_change", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
