"""Figures of the level shifter's bench, from the files that its deck writes in its run folder."""

import os
import sys

import numpy as np

from pointsense import measure
from pointsense.post import folder_main
from pointsense.wrdata import read_wrdata

COLUMNS = ("time", "vin", "vout", "vout_b", "idd", "iddd")
PARAMETERS = ("vdd_level", "vddd_level")
SETTLE_S = 1e-6  # supply current is averaged from this long after each input edge
MINIMUM_WINDOW_S = 0.5e-6
STILL_FRACTION = 1e-3  # share of vddd by which the input moves when its next edge begins
RAIL_FRACTION = 0.1  # a settled output lies within this share of vdd from its rail


def input_edges(time, vin, vddd):
    """The input's rise and fall at vddd/2, the rise first."""
    edges, directions = measure.level_crossings(time, vin, vddd / 2)
    if list(directions) != [1, -1]:
        raise ValueError(f"the input crosses vddd/2 {len(edges)} times, the bench makes one rise "
                         "and then one fall")
    return [float(edge) for edge in edges]


def output_delay(time, values, vdd, edge, stop, direction, name):
    """Time from edge to the output's first crossing of vdd/2 in direction before stop.

    The output must cross exactly once in that interval, and it must sit at the rail it
    leaves at the edge and at the rail it reaches at stop.
    """
    moments, directions = measure.level_crossings(time, values, vdd / 2)
    inside = [(float(moment), sign) for moment, sign in zip(moments, directions)
              if edge <= moment < stop]
    if len(inside) != 1 or inside[0][1] != direction:
        turns = "rise" if direction > 0 else "fall"
        raise ValueError(f"{name} crosses vdd/2 {len(inside)} times after the input edge at "
                         f"{edge * 1e6:.4g} us, where it must {turns} once")
    start, end = np.interp([edge, stop], time, values)
    low, high = RAIL_FRACTION * vdd, (1 - RAIL_FRACTION) * vdd
    if (direction > 0 and not (start < low and end > high)) or \
            (direction < 0 and not (start > high and end < low)):
        raise ValueError(f"{name} moves from {start:.3g} V to {end:.3g} V, not rail to rail")
    return inside[0][0] - edge


def settled_mean(time, values, vin, start, tolerance):
    """Time-weighted mean of values from start until the input next moves by tolerance."""
    first = np.searchsorted(time, start)
    if first >= len(time) - 1:
        raise ValueError(f"the record ends before {start * 1e6:.4g} us")
    moved = np.flatnonzero(np.abs(vin[first:] - vin[first]) > tolerance)
    last = first + moved[0] - 1 if len(moved) else len(time) - 1
    if time[last] - time[first] < MINIMUM_WINDOW_S:
        raise ValueError(f"the input holds still for {(time[last] - time[first]) * 1e6:.3g} us "
                         f"from {start * 1e6:.4g} us, less than {MINIMUM_WINDOW_S * 1e6:g} us")
    span = slice(first, last + 1)
    return float(np.trapezoid(values[span], time[span]) / (time[last] - time[first]))


def level_shift(folder):
    data = read_wrdata(os.path.join(folder, "level_shift.txt"))
    params = read_wrdata(os.path.join(folder, "level_shift_params.txt"))
    missing = [name for name in COLUMNS if name not in data]
    missing += [name for name in PARAMETERS if name not in params]
    if missing:
        raise ValueError(f"the bench's files lack {', '.join(missing)}")
    vdd, vddd = float(params["vdd_level"][0]), float(params["vddd_level"][0])
    if not (0 < vddd < vdd):
        raise ValueError(f"vddd {vddd:g} V and vdd {vdd:g} V are not a logic and a high supply")
    time = data["time"]
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")

    rise, fall = input_edges(time, data["vin"], vddd)
    end = float(time[-1])
    if fall - rise <= SETTLE_S or end - fall <= SETTLE_S:
        raise ValueError(f"a state lasts less than the {SETTLE_S * 1e6:g} us wait before its "
                         "supply current is read")
    delays = {
        "out_rise": output_delay(time, data["vout"], vdd, rise, fall, 1, "out"),
        "out_b_fall": output_delay(time, data["vout_b"], vdd, rise, fall, -1, "out_b"),
        "out_fall": output_delay(time, data["vout"], vdd, fall, end, -1, "out"),
        "out_b_rise": output_delay(time, data["vout_b"], vdd, fall, end, 1, "out_b"),
    }

    # each state is averaged from 1 us after its edge until the input moves again
    states = {"high": rise + SETTLE_S, "low": fall + SETTLE_S}
    tolerance = STILL_FRACTION * vddd
    idd = {state: settled_mean(time, data["idd"], data["vin"], start, tolerance)
           for state, start in states.items()}
    iddd = {state: settled_mean(time, data["iddd"], data["vin"], start, tolerance)
            for state, start in states.items()}

    for name, value in delays.items():
        print(f"delay_{name}_ns = {value * 1e9:.4g}")
    print(f"delay_ns = {max(delays.values()) * 1e9:.4g}")
    for state in states:
        print(f"static_{state}_na = {idd[state] * 1e9:.4g}")
    print(f"static_na = {max(idd.values()) * 1e9:.4g}")
    print(f"static_logic_na = {max(iddd.values()) * 1e9:.4g}")


def main(argv):
    return folder_main(argv, "level_shift", level_shift)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
