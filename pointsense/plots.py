"""The datasheet's plots, from a finished signoff run of the channel and the 300-sample offset run."""

import argparse
from collections import namedtuple
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot
from matplotlib.lines import Line2D
from matplotlib.ticker import NullFormatter, ScalarFormatter
import numpy as np

from pointsense import measure
from pointsense import mode_change
from pointsense.post import NOMINAL_GAIN, pair_gains, plateau_ends
from pointsense.wrdata import printed_figure, read_wrdata

CORNERS = ("typical", "slow", "fast", "sf", "fs")
TYPICAL_POINT = {"vdd": 3.3, "temp": 27.0}  # the typical corner's own point in the limits file
GAIN_LIMITS = (9.8, 10.2)  # V/V, row gain
OFFSET_LIMIT_MV = 6.0  # row offset, +-
NOISE_BAND_HZ = (1e3, 1e6)  # row noise
OFFSET_SAMPLES = 300
MODE_CHANGE_POINT = ("slow", {"startup_cycles": 80.0, "temp": 105.0, "vdd": 3.0})  # the slowest change
MODE_CHANGE_LEAD_S = 0.3e-6  # shown before the first switch moves, and after the last ready
WAKE_POINT = ("slow", {"iref_delay": "10u", "temp": -40.0, "vdd": 3.0})  # the slowest late-iref wake
WAKE_LEAD_S = 1e-6  # shown before enable_req rises, and after ready rises
SUPPLY_POINT = ("slow", {"supply_case": 1.0, "temp": -40.0, "vdd": 3.0})  # the supply rows' one run
SUPPLY_LEAD_S = 2e-6  # shown before enable_req rises
SUPPLY_EVENTS = (("vdd_late", "wake after vdd arrives", "C2"), ("low", "change to 4.5 V/V", "C1"),
                 ("dip", "wake after the dip", "C4"))
COMMON_MODE_BAND_MV = mode_change.COMMON_MODE_BAND_V * 1000
FIGURE_SIZE = (5.0, 3.2)  # inches
TALL_FIGURE_SIZE = (5.0, 4.4)  # inches, three panels
DPI = 100
COLOURS = {corner: f"C{index}" for index, corner in enumerate(CORNERS)}
STYLES = ("-", "--", ":", "-.")  # supplies, lowest first
LIGHT = "0.6"

VALUE = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?[a-zA-Z]*")

Run = namedtuple("Run", "path corner params")


# READING THE RUNS

def parse_folder(name):
    """Corner and parameters of a run folder's name, such as sf_temp_105_vdd_3.0_sample_7.

    Returns (corner, {parameter: value as written}). A parameter's name may hold
    underscores (supply_ramp_1u); its value is one number with an optional unit
    suffix (-40, 3.0, 1u). The mismatch sample is the parameter sample.
    """
    corner = next((corner for corner in sorted(CORNERS, key=len, reverse=True)
                   if name == corner or name.startswith(corner + "_")), None)
    if corner is None:
        raise ValueError(f"folder {name!r}: no corner of {', '.join(CORNERS)}")
    params = {}
    words = []
    rest = name[len(corner) + 1:]
    for token in rest.split("_") if rest else []:
        if not token:
            raise ValueError(f"folder {name!r}: empty part between underscores")
        if not VALUE.fullmatch(token):
            words.append(token)
            continue
        if not words:
            raise ValueError(f"folder {name!r}: value {token!r} has no parameter name")
        key = "_".join(words)
        if key in params:
            raise ValueError(f"folder {name!r}: parameter {key!r} appears twice")
        params[key] = token
        words = []
    if words:
        raise ValueError(f"folder {name!r}: {'_'.join(words)!r} has no value")
    return corner, params


def bench_runs(run, bench):
    """Every run folder of a bench, sorted by name; each name must parse."""
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        raise ValueError(f"{folder}: no such folder")
    names = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    if not names:
        raise ValueError(f"{folder}: no run folders")
    return [Run(os.path.join(folder, name), *parse_folder(name)) for name in names]


def select(runs, keys, **values):
    """Runs whose parameters are exactly keys, with the given values as written."""
    chosen = [run for run in runs if set(run.params) == set(keys)
              and all(run.params[key] == value for key, value in values.items())]
    if not chosen:
        wanted = ", ".join(sorted(keys)) + "".join(f", {key}={value}" for key, value in values.items())
        raise ValueError(f"{os.path.dirname(runs[0].path)}: no run folder with {wanted}")
    return chosen


def read_columns(path, *names):
    """read_wrdata, and a one-line error for a missing column."""
    data = read_wrdata(path)
    for name in names:
        if name not in data:
            raise ValueError(f"{path}: no column {name!r}")
    return data


def read_figure(folder, name, log="post.log"):
    """A figure that a bench's script printed as 'name = number' in a log of its run folder."""
    path = os.path.join(folder, log)
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from error
    return printed_figure(text, name, path)


def read_offsets(run, samples=None):
    """Offsets in mV of the typical_sample_N folders of an offset run, with the folders, by N.

    The samples must be numbered 1 to N without a gap, and N must equal samples when given.
    """
    runs = select(bench_runs(run, "offset"), ["sample"])
    runs = [one for one in runs if one.corner == "typical"]
    folder = os.path.join(run, "spec", "offset")
    if not runs:
        raise ValueError(f"{folder}: no typical_sample_N folders")
    try:
        runs.sort(key=lambda one: int(one.params["sample"]))
    except ValueError as error:
        raise ValueError(f"{folder}: a sample number is not an integer ({error})") from None
    numbers = [int(one.params["sample"]) for one in runs]
    count = len(runs) if samples is None else samples
    if numbers != list(range(1, count + 1)):
        raise ValueError(f"{folder}: {len(runs)} samples numbered {numbers[0]} to {numbers[-1]}, "
                         f"expected 1 to {count}")
    return runs, np.array([read_figure(one.path, "offset_mv") for one in runs])


def point_text(corner, params):
    """A corner and its point for a reader, such as 'sf, 105 C, 3.0 V'."""
    parts = [corner]
    if "temp" in params:
        parts.append(f"{float(params['temp']):g} C")
    if "vdd" in params:
        parts.append(f"{float(params['vdd']):.1f} V")
    return ", ".join(parts)


def corner_order(run):
    return CORNERS.index(run.corner)


# FIGURES

def new_figure(rows=1, size=FIGURE_SIZE, **options):
    figure, axes = pyplot.subplots(rows, 1, figsize=size, dpi=DPI, **options)
    return figure, axes


def legend(axes, fontsize="small", **options):
    axes.legend(fontsize=fontsize, frameon=False, **options)


def gain_figure(run):
    """End-point gain at the worst common mode against temperature, a line per corner and supply."""
    runs = select(bench_runs(run, "gain"), ["temp", "vdd"])
    lines = {}
    for one in runs:
        path = os.path.join(one.path, "gain.txt")
        _, gains = pair_gains(read_columns(path, "vcm", "vsense", "vout"))
        temp, vdd = float(one.params["temp"]), float(one.params["vdd"])
        lines.setdefault((one.corner, vdd), {})[temp] = measure.furthest_from(gains, NOMINAL_GAIN)
    temps = sorted({temp for line in lines.values() for temp in line})
    supplies = sorted({vdd for _, vdd in lines})
    corners = [corner for corner in CORNERS if any(key[0] == corner for key in lines)]
    for corner in corners:
        for vdd in supplies:
            missing = set(temps) - set(lines.get((corner, vdd), {}))
            if missing:
                raise ValueError(f"{os.path.dirname(runs[0].path)}: no {corner} run at {vdd} V and "
                                 f"{', '.join(f'{temp:g}' for temp in sorted(missing))} C")
    if len(supplies) > len(STYLES):
        raise ValueError(f"gain: {len(supplies)} supplies, the plot has styles for {len(STYLES)}")

    figure, axes = new_figure()
    for corner in corners:
        for vdd, style in zip(supplies, STYLES):
            axes.plot(temps, [lines[corner, vdd][temp] for temp in temps], style, marker="o",
                      markersize=3, color=COLOURS[corner], linewidth=1)
    for limit in GAIN_LIMITS:
        axes.axhline(limit, color=LIGHT, linewidth=0.7)
    axes.axhline(NOMINAL_GAIN, color=LIGHT, linewidth=0.7, linestyle=":")
    axes.set_xticks(temps)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("gain (V/V)")
    axes.set_ylim(GAIN_LIMITS[0] - 0.02, NOMINAL_GAIN + 0.04)
    corner_handles = [Line2D([], [], color=COLOURS[corner], linewidth=1) for corner in corners]
    first = axes.legend(corner_handles, corners, fontsize="small", frameon=False, ncol=len(corners),
                        loc="center", bbox_to_anchor=(0.5, 0.88), handlelength=1.5, columnspacing=1.2)
    axes.add_artist(first)
    other_handles = [Line2D([], [], color="k", linestyle=style, linewidth=1)
                     for style in STYLES[:len(supplies)]]
    other_handles.append(Line2D([], [], color=LIGHT, linewidth=0.7))
    axes.legend(other_handles, [f"{vdd:.1f} V" for vdd in supplies] + ["limits"], fontsize="small",
                frameon=False, ncol=len(other_handles), loc="center", bbox_to_anchor=(0.5, 0.78))
    return figure, runs


def loop_data(folder):
    """Frequency, differential loop gain, phase margin and crossover, as post.loop computes them."""
    voltage_path = os.path.join(folder, "loop_dm_v.txt")
    current_path = os.path.join(folder, "loop_dm_i.txt")
    voltage = read_columns(voltage_path, "frequency", "tv")
    current = read_columns(current_path, "frequency", "ti")
    for path, data, name in ((voltage_path, voltage, "tv"), (current_path, current, "ti")):
        if not np.iscomplexobj(data[name]):
            raise ValueError(f"{path}: {name} is not a complex pair of columns")
    if not np.array_equal(voltage["frequency"], current["frequency"]):
        raise ValueError(f"{folder}: the two injections have different frequencies")
    ratio = measure.loop_gain_middlebrook(voltage["tv"], current["ti"])
    margin, crossover = measure.phase_margin(voltage["frequency"], ratio)
    return voltage["frequency"], ratio, margin, crossover


def typical_run(runs):
    """The typical corner at its own point (3.3 V, 27 C) if that was run, else at its lowest supply and
    temperature."""
    typical = [one for one in runs if one.corner == "typical"]
    if not typical:
        raise ValueError(f"{os.path.dirname(runs[0].path)}: no typical run folder")
    for one in typical:
        if all(float(one.params[key]) == value for key, value in TYPICAL_POINT.items()):
            return one
    return min(typical, key=lambda one: (float(one.params["vdd"]), float(one.params["temp"])))


def loop_figure(run):
    """Differential loop gain at typical and at the lowest phase margin, magnitude over phase."""
    runs = select(bench_runs(run, "loop"), ["temp", "vdd"])
    data = {one.path: loop_data(one.path) for one in runs}
    typical = typical_run(runs)
    worst = min(runs, key=lambda one: data[one.path][2])
    shown = [typical] if worst is typical else [typical, worst]

    figure, (magnitude, phase) = new_figure(2, sharex=True)
    for one, colour in zip(shown, ("C0", "C3")):
        frequency, ratio, margin, crossover = data[one.path]
        degrees = np.degrees(np.unwrap(np.angle(ratio)))
        lowest = ", the lowest PM" if one is worst else ", PM"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(ratio)), color=colour, linewidth=1,
                           label=f"{point_text(one.corner, one.params)}{lowest} {margin:.1f} deg")
        phase.semilogx(frequency, degrees, color=colour, linewidth=1)
        phase_at = np.interp(np.log(crossover), np.log(frequency), degrees)
        magnitude.plot([crossover], [0], "o", color=colour, markersize=4)
        phase.plot([crossover], [phase_at], "o", color=colour, markersize=4)
        for axes in (magnitude, phase):
            axes.axvline(crossover, color=colour, linewidth=0.6, linestyle=":")
    magnitude.axhline(0, color=LIGHT, linewidth=0.7)
    phase.axhline(-180, color=LIGHT, linewidth=0.7)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_yticks([0, -90, -180, -270])
    phase.set_ylim(-300, 30)
    magnitude.plot([], [], "o:", color="k", markersize=4, linewidth=0.6, label="crossover")
    magnitude.legend(loc="lower left", fontsize="x-small", frameon=False)
    return figure, runs


def step_figure(run):
    """The 1 V output step at the run with the longest settling, both edges from their input edge."""
    runs = select(bench_runs(run, "step"), ["temp", "vdd"])
    slowest = max(runs, key=lambda one: read_figure(one.path, "settle_ns"))
    path = os.path.join(slowest.path, "step.txt")
    data = read_columns(path, "time", "vod", "vshunt")
    time, vod = data["time"], data["vod"]
    ends = plateau_ends(time, data["vshunt"])
    if len(ends) != 3:
        raise ValueError(f"{path}: {len(ends) - 1} input edges, the bench makes 2")

    figure, axes = new_figure()
    for edge, name, figure_name, colour in ((ends[0], "rising", "settle_rise_ns", "C0"),
                                            (ends[1], "falling", "settle_fall_ns", "C3")):
        settle = read_figure(slowest.path, figure_name) * 1e-9
        since = (time - time[edge]) * 1e6
        window = (since >= -0.1) & (since <= 1.0)
        axes.plot(since[window], vod[window], color=colour, linewidth=1,
                  label=f"{name} edge, settled in {settle * 1e9:.0f} ns")
        axes.plot([settle * 1e6], [np.interp(settle * 1e6, since, vod)], "o", color=colour, markersize=4)
    axes.axvline(0, color=LIGHT, linewidth=0.7)
    axes.set_xlabel("time after the input edge (us)")
    axes.set_ylabel("differential output (V)")
    axes.set_xlim(-0.1, 1.0)
    legend(axes, title=f"{point_text(slowest.corner, slowest.params)}, 0.1% band", title_fontsize="small",
           loc="center right")
    return figure, runs


def noise_figure(run):
    """Input-referred noise density, a curve per corner, with the integration band shaded."""
    runs = sorted(select(bench_runs(run, "noise"), ["temp"]), key=corner_order)
    figure, axes = new_figure()
    axes.axvspan(*NOISE_BAND_HZ, color="0.9", linewidth=0, label="1 kHz to 1 MHz")
    for one in runs:
        path = os.path.join(one.path, "noise.txt")
        data = read_columns(path, "frequency", "inoise_spectrum")
        frequency, density = data["frequency"], data["inoise_spectrum"]
        rms = measure.integrate_noise(frequency, density, *NOISE_BAND_HZ)
        axes.loglog(frequency, density * 1e9, color=COLOURS[one.corner], linewidth=1,
                    label=f"{point_text(one.corner, one.params)}, {rms * 1e6:.1f} uVrms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/sqrt(Hz))")
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_yticks([20, 30, 50, 100, 200])
    axes.legend(loc="upper right", fontsize="small", facecolor="white", edgecolor="none", framealpha=1)
    return figure, runs


def offset_figure(offsets):
    """Histogram of the 300 samples' input offset with mean, 3 sigma and the limits."""
    runs, values = read_offsets(offsets, OFFSET_SAMPLES)
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    figure, axes = new_figure()
    axes.hist(values, bins=np.linspace(-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV, 49), color="C0",
              alpha=0.8, label=f"{len(values)} samples")
    axes.axvline(mean, color="k", linewidth=1, label=f"mean {mean:+.3f} mV")
    for side in (-1, 1):
        axes.axvline(mean + side * 3 * sigma, color="k", linewidth=1, linestyle="--",
                     label=f"mean +- 3 sigma ({3 * sigma:.2f} mV)" if side < 0 else None)
        axes.axvline(side * OFFSET_LIMIT_MV, color="C3", linewidth=1,
                     label=f"limits +-{OFFSET_LIMIT_MV:g} mV" if side < 0 else None)
    axes.set_xlim(-OFFSET_LIMIT_MV - 1, OFFSET_LIMIT_MV + 1)
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    legend(axes, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=2)
    return figure, runs


def startup_figure(run):
    """Start-up after a 1 us supply ramp at the slowest start, outputs above and supply current below."""
    runs = select(bench_runs(run, "startup"), ["supply_ramp", "temp"], supply_ramp="1u")
    start = {one.path: read_figure(one.path, "start_us") for one in runs}
    slowest = max(runs, key=lambda one: start[one.path])
    path = os.path.join(slowest.path, "startup.txt")
    data = read_columns(path, "time", "vocm", "vod", "idd")
    params_path = os.path.join(slowest.path, "startup_params.txt")
    ramp_end = float(read_columns(params_path, "ramp_end")["ramp_end"][0]) * 1e6
    held = ramp_end + start[slowest.path]
    time = data["time"] * 1e6

    figure, (outputs, current) = new_figure(2, sharex=True)
    outputs.plot(time, data["vocm"], color="C0", linewidth=1, label="output common-mode error")
    outputs.plot(time, data["vod"], color="C3", linewidth=1, label="differential output")
    current.plot(time, data["idd"] * 1e3, color="C2", linewidth=1)
    for axes in (outputs, current):
        axes.axvline(ramp_end, color=LIGHT, linewidth=0.7, linestyle="--")
        axes.axvline(held, color="k", linewidth=0.7, linestyle=":")
    current.plot([], [], color=LIGHT, linewidth=0.7, linestyle="--", label="end of supply ramp")
    current.plot([], [], color="k", linewidth=0.7, linestyle=":",
                 label=f"holds, {start[slowest.path]:.2f} us after the ramp")
    outputs.set_ylabel("voltage (V)")
    current.set_ylabel("supply (mA)")
    current.set_xlabel("time (us)")
    current.set_xlim(0, 3 * held)
    legend(outputs, loc="lower right", title=point_text(slowest.corner, slowest.params) + ", 1 us ramp",
           title_fontsize="small")
    legend(current, loc="lower right")
    return figure, runs


def mode_change_run(run, corner, point, text):
    """The one mode_change run folder at a corner whose parameters are exactly the point's, a
    number compared as a number and a text (such as 10u) as written; text names the point."""
    runs = [one for one in bench_runs(run, "mode_change") if one.corner == corner
            and set(one.params) == set(point)
            and all(one.params[key] == value if isinstance(value, str)
                    else float(one.params[key]) == value for key, value in point.items())]
    if len(runs) != 1:
        raise ValueError(f"{os.path.join(run, 'spec', 'mode_change')}: {len(runs)} run folders at "
                         f"{text}, not 1")
    return runs


def mode_change_record(run, corner, point, text, supply_case=False):
    """The run folder at the point, its record, its parameters and its events, read as the
    mode-change script reads them."""
    runs = mode_change_run(run, corner, point, text)
    folder = runs[0].path
    data = read_columns(os.path.join(folder, "mode_change.txt"), *mode_change.COLUMNS)
    params = mode_change.read_params(folder)
    if params["supply_case_flag"] != int(supply_case):
        raise ValueError(f"{folder}: supply_case_flag is {params['supply_case_flag']:g}, not "
                         f"{int(supply_case)}")
    found = mode_change.events(data, params["vddd_level"] / 2, supply_case)
    plateaus = {plateau.name: plateau for plateau in mode_change.plateaus(data, found, supply_case)}
    return runs, data, params, found, plateaus


def settling_figures(folder, name):
    """The differential and common-mode settling and the ready margin that the script printed for
    a plateau, in seconds."""
    return tuple(read_figure(folder, f"{figure}_{name}") * 1e-9
                 for figure in ("settle_vod_ns", "settle_vocm_ns", "ready_margin_ns"))


def mark(axes, time, values, moment, colour, label=None):
    axes.plot([moment[0]], [np.interp(moment[1], time, values)], "o", color=colour, markersize=4,
              label=label)


def common_mode_band(axes, time, vcmref, scale=1.0):
    axes.fill_between(time, (vcmref - mode_change.COMMON_MODE_BAND_V) * scale,
                      (vcmref + mode_change.COMMON_MODE_BAND_V) * scale, color="0.9", linewidth=0,
                      label=f"vcmref +-{COMMON_MODE_BAND_MV:g} mV")


def mode_change_figure(run):
    """Differential output, output common mode and ready through the change to the low gain and
    back, with the short start-up count of the gain-change rows."""
    corner, point = MODE_CHANGE_POINT
    text = (f"{corner}, {point['temp']:g} C, {point['vdd']:.1f} V, "
            f"startup_cycles {point['startup_cycles']:g}")
    runs, data, params, found, plateaus = mode_change_record(run, corner, point, text)
    folder = runs[0].path
    if params["startup_override"] != point["startup_cycles"]:
        raise ValueError(f"{folder}: the run compiled startup_cycles {params['startup_override']:g}, "
                         f"not {point['startup_cycles']:g}")
    time = data["time"]
    start, stop = found["first_switch"][0] - MODE_CHANGE_LEAD_S, found["ready"][2] + MODE_CHANGE_LEAD_S
    window = (time >= start) & (time <= stop)
    since = time * 1e6
    offset = (data["vocm"] - data["vcmref"]) * 1000

    figure, (output, common, logic) = new_figure(3, size=TALL_FIGURE_SIZE, sharex=True,
                                                 height_ratios=(3, 2, 1))
    output.plot(since[window], data["vod"][window], color="C0", linewidth=1)
    for limit in (-COMMON_MODE_BAND_MV, COMMON_MODE_BAND_MV):
        common.axhline(limit, color=LIGHT, linewidth=0.7, linestyle="--")
    common.plot(since[window], offset[window], color="C0", linewidth=1)
    for name, gain, colour in (("low", 4.5, "C3"), ("high", 10.0, "C2")):
        plateau = plateaus[name]
        differential, common_mode, margin = settling_figures(folder, name)
        settled = plateau.start + differential
        mark(output, time, data["vod"], (settled * 1e6, settled), colour,
             f"{gain:g} V/V, settled in {max(differential, common_mode) * 1e9:.0f} ns, "
             f"ready {margin * 1e9:.0f} ns later")
        output.axhline(gain * np.interp(settled, time, data["vshunt"]), color=LIGHT, linewidth=0.7,
                       linestyle=":")
        if common_mode > 0:
            moment = plateau.start + common_mode
            mark(common, time, offset, (moment * 1e6, moment), colour)
    logic.plot(since[window], data["ready"][window], color="k", linewidth=1, label="ready")
    logic.plot(since[window], data["comp_low"][window], color="C3", linewidth=1, linestyle="--",
               label="comp_low")
    output.set_ylabel("differential (V)")
    common.set_ylabel("vocm - vcmref (mV)")
    logic.set_ylabel("logic (V)")
    logic.set_xlabel("time (us)")
    logic.set_xlim(start * 1e6, stop * 1e6)
    common.set_ylim(-2 * COMMON_MODE_BAND_MV, 2 * COMMON_MODE_BAND_MV)
    legend(output, title=f"{point_text(runs[0].corner, runs[0].params)}, 0.1% band", title_fontsize="small",
           loc="center", bbox_to_anchor=(0.55, 0.55))
    common.plot([], [], color=LIGHT, linewidth=0.7, linestyle="--",
                label=f"+-{COMMON_MODE_BAND_MV:g} mV")
    legend(common, loc="lower right")
    legend(logic, loc="center right", ncol=2)
    return figure, runs


def wake_figure(run):
    """Differential output, output common mode, power_on and ready through a wake with iref arriving
    late and the RTL's own start-up count."""
    corner, point = WAKE_POINT
    runs, data, params, found, plateaus = mode_change_record(
        run, corner, point, f"{corner}, iref {point['iref_delay']} late, {point['temp']:g} C, "
                            f"{point['vdd']:.1f} V")
    folder = runs[0].path
    if not params["iref_delay_s"] > 0:
        raise ValueError(f"{folder}: iref_delay_s is {params['iref_delay_s']:g}, so iref is not late")
    differential, common_mode, margin = settling_figures(folder, "start")
    power_on = plateaus["start"].start
    time = data["time"]
    start, stop = found["enable"] - WAKE_LEAD_S, found["ready"][0] + WAKE_LEAD_S
    window = (time >= start) & (time <= stop)
    since = (time - found["enable"]) * 1e6

    def after_enable(moment):
        return (moment - found["enable"]) * 1e6

    figure, (output, common, logic) = new_figure(3, size=TALL_FIGURE_SIZE, sharex=True,
                                                 height_ratios=(3, 2, 1))
    output.plot(since[window], data["vod"][window], color="C0", linewidth=1)
    settled = power_on + differential
    mark(output, time, data["vod"], (after_enable(settled), settled), "C3",
         f"settled {differential * 1e6:.2f} us after power_on")
    output.axhline(10.0 * np.interp(settled, time, data["vshunt"]), color=LIGHT, linewidth=0.7,
                   linestyle=":")
    common_mode_band(common, since[window], data["vcmref"][window])
    common.plot(since[window], data["vocm"][window], color="C0", linewidth=1)
    settled = power_on + common_mode
    mark(common, time, data["vocm"], (after_enable(settled), settled), "C3",
         f"in the band {common_mode * 1e6:.2f} us after power_on")
    for axes in (output, common):
        axes.axvline(after_enable(params["iref_start_s"]), color=LIGHT, linewidth=0.7, linestyle="--")
    output.plot([], [], color=LIGHT, linewidth=0.7, linestyle="--", label="iref starts")
    logic.plot(since[window], data["power_on"][window], color="C2", linewidth=1, label="power_on")
    logic.plot(since[window], data["ready"][window], color="k", linewidth=1, linestyle="--",
               label=f"ready, {after_enable(found['ready'][0]):.2f} us, {margin * 1e6:.2f} us after "
                     "settling")
    output.set_ylabel("differential (V)")
    common.set_ylabel("common mode (V)")
    logic.set_ylabel("logic (V)")
    logic.set_xlabel("time from enable_req (us)")
    logic.set_xlim(after_enable(start), after_enable(stop))
    legend(output, title=f"{point_text(runs[0].corner, runs[0].params)}, iref 10 us late",
           title_fontsize="small", loc="center left")
    legend(common, loc="lower right")
    legend(logic, loc="center left")
    return figure, runs


def supply_figure(run):
    """The supply record: the outputs above, and vdd with supply_good, power_on and ready below,
    through the late vdd, its wake, the change to the low gain, the dip and the second wake."""
    corner, point = SUPPLY_POINT
    runs, data, params, found, plateaus = mode_change_record(
        run, corner, point, f"{corner}, supply record, {point['temp']:g} C, {point['vdd']:.1f} V",
        supply_case=True)
    folder = runs[0].path
    time = data["time"]
    start = found["enable"] - SUPPLY_LEAD_S
    window = time >= start
    since = time * 1e6

    figure, (output, supply, logic) = new_figure(3, size=TALL_FIGURE_SIZE, sharex=True,
                                                 height_ratios=(3, 1, 1.5))
    common_mode_band(output, since[window], data["vcmref"][window])
    output.plot(since[window], data["vocm"][window], color="C3", linewidth=1, label="common mode")
    output.plot(since[window], data["vod"][window], color="C0", linewidth=1, label="differential")
    for name, text, colour in SUPPLY_EVENTS:
        plateau = plateaus[name]
        differential, common_mode, _ = settling_figures(folder, name)
        settled = plateau.start + differential
        mark(output, time, data["vod"], (settled * 1e6, settled), colour, text)
        if common_mode > 0:
            moment = plateau.start + common_mode
            mark(output, time, data["vocm"], (moment * 1e6, moment), colour)
    supply.plot(since[window], data["vdd"][window], color="k", linewidth=1)

    # Each logic trace is drawn over its own band, scaled to the logic supply.
    names = ("supply_good", "power_on", "ready")
    for index, name in enumerate(names):
        logic.plot(since[window], data[name][window] / params["vddd_level"] + 1.5 * index, color="k",
                   linewidth=1)
    logic.set_yticks([0.5 + 1.5 * index for index in range(len(names))], names, fontsize="small")
    logic.set_ylim(-0.3, 1.5 * len(names) - 0.2)

    output.set_ylabel("output (V)")
    supply.set_ylabel("vdd (V)")
    logic.set_xlabel("time (us)")
    logic.set_xlim(start * 1e6, time[-1] * 1e6)
    lines = output.get_legend_handles_labels()
    traces = output.legend(lines[0][:3], lines[1][:3], fontsize="x-small", frameon=False,
                           loc="upper left", title=point_text(runs[0].corner, runs[0].params),
                           title_fontsize="x-small")
    output.add_artist(traces)
    output.legend(lines[0][3:], lines[1][3:], fontsize="x-small", frameon=False, loc="center left",
                  bbox_to_anchor=(0.0, 0.35), title="settled", title_fontsize="x-small")
    return figure, runs


PLOTS = (("gain_vs_temperature.png", gain_figure, "run"),
         ("loop_gain.png", loop_figure, "run"),
         ("step.png", step_figure, "run"),
         ("noise_density.png", noise_figure, "run"),
         ("offset_histogram.png", offset_figure, "offsets"),
         ("startup.png", startup_figure, "run"),
         ("mode_change.png", mode_change_figure, "run"),
         ("wake.png", wake_figure, "run"),
         ("supply_good.png", supply_figure, "run"))


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pointsense.plots",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="signoff run folder, such as build/signoff/sense_channel")
    parser.add_argument("--offsets", required=True,
                        help="300-sample offset run folder, such as build/crossings/offset_schematic")
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    args = parser.parse_args(argv[1:])
    folders = {"run": args.run, "offsets": args.offsets}
    drawn = []
    try:
        for folder in folders.values():
            if not os.path.isdir(os.path.join(folder, "spec")):
                raise ValueError(f"{folder}: not a run folder (no spec/ in it)")
        for name, draw, source in PLOTS:
            figure, runs = draw(folders[source])
            drawn.append((name, figure, runs))
        os.makedirs(args.out, exist_ok=True)
        for name, figure, runs in drawn:
            path = os.path.join(args.out, name)
            figure.tight_layout(pad=0.4)
            figure.savefig(path, dpi=DPI)
            pyplot.close(figure)
            names = " ".join(os.path.basename(one.path) for one in runs)
            print(f"wrote {path} from {os.path.dirname(runs[0].path)}: {names}")
    except (ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
