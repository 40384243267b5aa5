"""Model bench: runs the block decks at one corner, feeds the model and prints its figures."""

import dataclasses
import glob
import math
import os
import queue
import re
import subprocess
import sys
import threading
import time

import numpy as np

from pointsense import measure, model, post
from pointsense.wrdata import read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LATTICE = {"low": -0.01, "high": 0.01, "step": 5e-4}  # of the fine window's ends, in vid
FINE_STEP_V = 1e-5
WINDOW_VOD_V = 1.0  # the fine sweep spans this output on each side
SEARCH_STEP_V = 0.2  # output targets of the window search, with +-WINDOW_VOD_V among them
SEARCH_MARGIN_V = 0.2  # targets run this far past the window
OFFSET_WINDOW_VOD_V = 0.2
OFFSET_STEP_V = 0.01  # output targets of the offset bench's curve
OFFSET_MARGIN_V = 0.01
SERVO_GAIN = 1.0  # from the output error to the core's input
HEADER_GAIN = re.compile(r"^\s*\.param\s+gain_low\s*=\s*(\S+)\s*$", re.IGNORECASE)
SPICE_ERROR = re.compile(r"^\s*error\b|aborted|timestep too small|no such vector|cannot"
                         r"|not available", re.IGNORECASE)
NGSPICE_MINUTES = 20


# RUNNING NGSPICE

def prepare(folder):
    """Write .spiceinit and the include of this run's header and cells into the run folder."""
    osdi = sorted(glob.glob(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                                         "ngspice", "osdi", "*.osdi")))
    if not osdi:
        raise ValueError("no OSDI models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "model_run.spice"), "w") as handle:
        handle.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        handle.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")


def write_deck(folder, deck, name, params=None, includes=()):
    """Copy a bench deck into the run folder under the run's includes.

    The parameters go after the deck's body, because ngspice keeps the last .param of a name
    and the bench fixture sets its own defaults.
    """
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        title, body = handle.read().split("\n", 1)
    match = re.fullmatch(r"(.*\n)\.end\s*", body, re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError(f"{deck} does not end with .end")
    lines = [title, ".include model_run.spice"]
    lines += [f".include {os.path.join(ROOT, path)}" for path in includes]
    tail = [f".param {key}={value:.12g}" for key, value in (params or {}).items()]
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n" + match[1] + "\n".join(tail + [".end"]) + "\n")


def run_deck(folder, deck, name, params=None, includes=()):
    """Copy a bench deck into the run folder under the run's includes, and run it."""
    write_deck(folder, deck, name, params, includes)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, HOME=folder),
                                timeout=NGSPICE_MINUTES * 60)
    with open(os.path.join(folder, f"{name}.log")) as log:
        failure = spice_failure(log.read().splitlines(), result.returncode)
    if failure:
        raise ValueError(f"{name}: ngspice failed ({failure})")


def spice_failure(lines, returncode):
    """First error line of an ngspice log, or the exit status; empty when the run is clean.

    ngspice leaves its exit status at 0 after most errors in a control block, and a vector
    that is missing from print or wrdata is only a warning ("not available").
    """
    errors = [line.strip() for line in lines if SPICE_ERROR.search(line)]
    if errors:
        return errors[0]
    return f"exit status {returncode}" if returncode else ""


class Session:
    """One ngspice process that loads a deck once and then takes its analyses step by step.

    Each step's commands end with an echo of a marker, and the step is over when the
    marker comes back. stdbuf makes ngspice write its output line by line into the pipe.
    """

    def __init__(self, folder, name, command=("stdbuf", "-oL", "ngspice", "-p"),
                 minutes=NGSPICE_MINUTES):
        self.name = name
        self.seconds = minutes * 60
        self.steps = 0
        self.log = open(os.path.join(folder, f"{name}.log"), "w")
        self.process = subprocess.Popen([*command, f"{name}.sp"], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, encoding="ascii",
                                        errors="replace", env=dict(os.environ, HOME=folder))
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()
        try:
            self.step("load", [])
        except ValueError:
            self.close()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.log.write(line)
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def step(self, what, commands):
        """Send commands, wait for them to finish and fail on any error in their output."""
        self.steps += 1
        marker = f"@@ {self.name} step {self.steps} done @@"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in commands))
            self.process.stdin.write(f"echo {marker}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise ValueError(f"{self.name}: ngspice stopped before {what} ({error})") from error
        output = []
        deadline = time.monotonic() + self.seconds
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                self.close(kill=True)
                raise ValueError(f"{self.name}: {what} took more than {self.seconds} s") from None
            if line is None:
                code = self.process.wait()
                failure = spice_failure(output, code) or "ngspice ended"
                raise ValueError(f"{self.name}: {what} failed ({failure})")
            if line.strip() == marker:
                break
            output.append(line)
        failure = spice_failure(output, 0)
        if failure:
            raise ValueError(f"{self.name}: {what} failed ({failure})")
        return output

    def close(self, kill=False):
        """Quit ngspice, or kill it when it does not quit; returns its exit status."""
        if self.process.poll() is None and not kill:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                kill = True
        if self.process.poll() is None and kill:
            self.process.kill()
            self.process.wait()
        self.reader.join(timeout=60)
        self.log.close()
        return self.process.returncode

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        code = self.close()
        if kind is None and code:
            raise ValueError(f"{self.name}: ngspice exit status {code}")


# GAIN IN FORCE

def gain_in_force():
    """The mode that the run's gain_low selects, which signoff sets in the environment and
    writes into the header as well. A run where the two disagree stops."""
    value = os.environ.get("SIGNOFF_GAIN_LOW", "0")
    try:
        mode = model.mode_of(float(value))
    except ValueError:
        raise ValueError(f"SIGNOFF_GAIN_LOW is {value!r}, not 0 or 1") from None
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        for line in handle:
            match = HEADER_GAIN.match(line)
            if match and float(match[1]) != mode.gain_low:
                raise ValueError(f"the header sets gain_low={match[1]} and the environment {value}")
    return mode


def high_gain_only(bench):
    mode = gain_in_force()
    if mode is not model.HIGH:
        raise ValueError(f"the model's {bench} bench runs in the high gain alone")
    return mode


# BLOCK RESULTS

def read_networks(folder, mode=model.HIGH):
    networks = {}
    for index in range(len(model.COMMON_MODES_V)):
        rf = read_wrdata(os.path.join(folder, f"network_rf_{index}.txt"))
        rin = read_wrdata(os.path.join(folder, f"network_rin_{index}.txt"))
        common_mode = float(rf["vsense"][0])
        level = min(model.COMMON_MODES_V, key=lambda cm: abs(cm - common_mode))
        if abs(level - common_mode) > 1e-9:
            raise ValueError(f"network_rf_{index}.txt is at {common_mode} V, no model common mode")
        for name, run in (("rf", rf), ("rin", rin)):
            if np.max(np.abs(run["vsum"] - mode.summing_node(level))) > 1e-6:
                raise ValueError(f"network_{name}_{index}.txt holds its tap at {run['vsum'][0]} V, "
                                 f"not at {mode.summing_node(level):.6g} V of the "
                                 f"{mode.nominal:g} V/V gain")
        networks[level] = model.Network(
            common_mode=level,
            vout=rf["vout"],
            rf_p=(rf["vout"] - rf["vsum"]) / rf["i_outn"],
            rf_n=(rf["vout"] - rf["vsum"]) / rf["i_outp"],
            vsense=rin["vsense"],
            rin_p=(rin["vsense"] - rin["vsum"]) / rin["i_sensep"] + model.LEAD_OHM,
            rin_n=(rin["vsense"] - rin["vsum"]) / rin["i_sensen"] + model.LEAD_OHM)
    if sorted(networks) != sorted(model.COMMON_MODES_V):
        raise ValueError("network runs do not cover the three common modes")
    return networks


def read_admittances(folder):
    feedback = read_wrdata(os.path.join(folder, "network_yf.txt"))
    inputs = read_wrdata(os.path.join(folder, "network_yin.txt"))
    if not np.array_equal(feedback["frequency"], inputs["frequency"]):
        raise ValueError("network admittances have different frequencies")
    return (feedback["frequency"], {"p": inputs["y_inp"], "n": inputs["y_inn"]},
            {"p": feedback["y_fp"], "n": feedback["y_fn"]})


# SWEEP TABLE OF THE CORE DECK

@dataclasses.dataclass
class Segment:
    """A stretch of the core's sweep at one input common mode, drive = start + pitch * k."""

    level: float
    start: float
    pitch: float
    points: int


def table_commands(segments, servo_gain=0.0):
    """alter commands that load the core deck's sweep table, and the sweep's last count."""
    if not 1 <= len(segments) <= 3:
        raise ValueError(f"the core deck's table holds 1 to 3 segments, not {len(segments)}")
    commands, edges, origin = [], [], 0
    for index, segment in enumerate(segments):
        if segment.points < 1:
            raise ValueError("a sweep segment needs at least one point")
        if index:
            edges.append(origin - 0.5)
        base = segment.start - segment.pitch * origin
        commands += [f"alter vlevel{index} dc = {segment.level!r}",
                     f"alter vbase{index} dc = {base!r}",
                     f"alter vpitch{index} dc = {segment.pitch!r}"]
        origin += segment.points
    edges += [1e9] * (2 - len(edges))
    commands += [f"alter vedge{index} dc = {edge!r}" for index, edge in enumerate(edges, start=1)]
    commands.append(f"alter vservo dc = {float(servo_gain)!r}")
    return commands, origin - 1


def rising(levels, low, high, step):
    """One segment for each level, each from low to high."""
    points = int(round((high - low) / step)) + 1
    if points < 3 or abs(low + (points - 1) * step - high) > 1e-9 * step:
        raise ValueError(f"{low}..{high} is no whole number of {step} steps")
    return [Segment(level, low, step, points) for level in levels]


def serpentine(levels, low, high, step):
    """As rising, but every other segment runs downwards, so that consecutive levels meet at
    the same end of the sweep and the step from one to the next is small."""
    return [segment if index % 2 == 0
            else Segment(segment.level, high, -step, segment.points)
            for index, segment in enumerate(rising(levels, low, high, step))]


def sweep(session, what, segments, path, servo_gain=0.0):
    commands, last = table_commands(segments, servo_gain)
    session.step(what, commands + [
        f"dc vcount 0 {last} 1",
        "let vid = v(sump) - v(sumn)",
        "let vod = v(outp) - v(outn)",
        "let vocm = 0.5 * (v(outp) + v(outn))",
        "let vicm = 0.5 * (v(sump) + v(sumn))",
        "let vin = v(in)",
        f"wrdata {path} vid vod vocm vicm vin"])


def read_segments(path, segments):
    """Split a sweep file into its segments, each with vid rising."""
    data = read_wrdata(path)
    count = data[next(iter(data))]  # the sweep's scale is its counter
    total = sum(segment.points for segment in segments)
    if not np.array_equal(count, np.arange(total)):
        raise ValueError(f"{os.path.basename(path)} holds {len(count)} points, "
                         f"the sweep has {total}")
    result, origin = [], 0
    for segment in segments:
        span = slice(origin, origin + segment.points)
        order = -1 if segment.pitch < 0 else 1
        part = {name: data[name][span][::order] for name in ("vid", "vod", "vocm", "vin")}
        if np.max(np.abs(part["vin"] - segment.level)) > 1e-9:
            raise ValueError(f"{os.path.basename(path)}: points {span.start} to "
                             f"{span.stop - 1} are not at {segment.level} V common mode")
        result.append(part)
        origin += segment.points
    return result


def passes(part, reach):
    vod = part["vod"]
    if vod[0] >= -reach or vod[-1] <= reach or np.any(np.diff(vod) <= 0):
        raise ValueError(f"the core's output does not pass +-{reach} V in the sweep "
                         f"({vod[0]:.4g} to {vod[-1]:.4g} V)")


def fine_window(parts, reach):
    """Ends of the fine sweep on the coarse lattice, past every common mode's +-reach."""
    lows, highs = [], []
    for part in parts:
        passes(part, reach)
        vid_low, vid_high = np.interp([-reach, reach], part["vod"], part["vid"])
        lows.append(math.ceil((vid_low - LATTICE["low"]) / LATTICE["step"]) - 1)
        highs.append(math.floor((vid_high - LATTICE["low"]) / LATTICE["step"]) + 1)
    low, high = (LATTICE["low"] + index * LATTICE["step"] for index in (min(lows), max(highs)))
    if low < LATTICE["low"] - 1e-12 or high > LATTICE["high"] + 1e-12:
        raise ValueError(f"the core's output passes +-{reach} V outside "
                         f"{LATTICE['low']}..{LATTICE['high']} V at its input")
    return float(f"{low:.9g}"), float(f"{high:.9g}")


def curve_of(part):
    return model.Curve(vid=part["vid"], vod=part["vod"], vocm=part["vocm"])


def search_segments(levels, reach, step=SEARCH_STEP_V, margin=SEARCH_MARGIN_V):
    span = round(reach + margin, 12)
    return serpentine(levels, -span, span, step)


def run_core(folder, mode, ratio, levels, noise):
    """Window search by the output, then the fine sweep by the input, in one ngspice run."""
    write_deck(folder, "model_core.sp", "core", {"ratio": ratio, "gain_low": mode.gain_low})
    with Session(folder, "core") as session:
        session.step("setup", ["set wr_singlescale", "set wr_vecnames"])
        search = search_segments(levels, WINDOW_VOD_V)
        sweep(session, "window search", search, "core_search.txt", SERVO_GAIN)
        low, high = fine_window(read_segments(os.path.join(folder, "core_search.txt"), search),
                                WINDOW_VOD_V)
        # A DC sweep point converged from its neighbour lags it by up to 1 uV at the output,
        # so every level's curve is taken rising for the lag to have one sign, although the
        # step from one level's end to the next one's start is then the whole window.
        fine = rising(levels, low, high, FINE_STEP_V)
        sweep(session, "fine sweep", fine, "core_curve.txt")
        parts = read_segments(os.path.join(folder, "core_curve.txt"), fine)
        curves = {level: curve_of(part) for level, part in zip(levels, parts)}
        if noise:
            commands, _ = table_commands([Segment(0.0, 0.0, 0.0, 1)])
            session.step("noise", commands + [
                "alter vcount dc = 0",
                f"alter vdm dc = {float(curves[0.0].offset()[0])!r}",
                "noise v(outp,outn) vdm dec 20 500 2meg",
                "setplot previous",
                "wrdata core_noise.txt inoise_spectrum"])
    return curves


def run_core_offset(folder, mode, ratio):
    """The core's curve near its zero crossing, sampled by the output in one sweep."""
    write_deck(folder, "model_core.sp", "core", {"ratio": ratio, "gain_low": mode.gain_low})
    with Session(folder, "core") as session:
        session.step("setup", ["set wr_singlescale", "set wr_vecnames"])
        segments = search_segments((0.0,), OFFSET_WINDOW_VOD_V, OFFSET_STEP_V, OFFSET_MARGIN_V)
        sweep(session, "offset curve", segments, "core_curve.txt", SERVO_GAIN)
    part = read_segments(os.path.join(folder, "core_curve.txt"), segments)[0]
    passes(part, OFFSET_WINDOW_VOD_V)
    return {0.0: curve_of(part)}


# TRANSISTOR RUNS OF THE WHOLE CHANNEL

SCHEMATICS = ("cells/sense_cmfb.spice", "cells/sense_bias.spice", "cells/sense_gain_select.spice",
              "cells/sense_gain_load.spice", "cells/sense_level_shift.spice",
              "cells/sense_vddd_detect.spice")


def channel_gain(folder, mode):
    run_deck(folder, "gain.sp", "channel_gain", {"gain_low": mode.gain_low}, SCHEMATICS)
    data = read_wrdata(os.path.join(folder, "gain.txt"))
    if post.nominal_gain(data) != mode.nominal:
        raise ValueError(f"the transistors ran at {post.nominal_gain(data):g} V/V nominal, "
                         f"the model at {mode.nominal:g} V/V")
    common_modes, gains = post.pair_gains(data)
    return dict(zip(np.round(common_modes, 6), gains)), measure.furthest_from(gains, mode.nominal)


def channel_noise(folder, mode):
    run_deck(folder, "noise.sp", "channel_noise", {"gain_low": mode.gain_low, "transfer": 0},
             SCHEMATICS)
    data = read_wrdata(os.path.join(folder, "noise.txt"))
    return model.noise_rms(data["frequency"], data["inoise_spectrum"])


def level_label(level):
    """Common mode as a figure name allows it: m50mv, 0mv, p100mv."""
    sign = "m" if level < 0 else "p" if level > 0 else ""
    return f"{sign}{abs(level) * 1000:.0f}mv"


def log_interpolate(x, xs, values):
    return (np.interp(np.log(x), np.log(xs), values.real)
            + 1j * np.interp(np.log(x), np.log(xs), values.imag))


# FIGURES

def without_leads(network):
    return dataclasses.replace(network, rin_p=network.rin_p - model.LEAD_OHM,
                               rin_n=network.rin_n - model.LEAD_OHM)


def network_figures(network, vout=1.5):
    vsense = network.common_mode
    rin = {side: float(network.rin(side, vsense)) for side in ("p", "n")}
    rf = {side: float(network.rf(side, vout)) for side in ("p", "n")}
    return rin, rf


def model_offset(curves, networks):
    vos, vocm = curves[0.0].offset()
    rin, rf = network_figures(networks[0.0], vocm)
    offset = model.offset(vos, vocm, rf["p"] / rin["p"], rf["n"] / rin["n"])
    return vos, vocm, rin, rf, offset


def run_blocks(folder, mode, core, *arguments):
    """Network run, then the core's at the network's mean ratio at 0 V common mode."""
    run_deck(folder, "model_network.sp", "network", {"gain_low": mode.gain_low})
    networks = read_networks(folder, mode)
    rin, rf = network_figures(networks[0.0])
    ratio = float(np.mean([rf[side] / rin[side] for side in ("p", "n")]))
    curves = core(folder, mode, ratio, *arguments)
    return networks, rin, rf, ratio, curves


def bench_model(folder):
    mode = gain_in_force()
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    networks, rin, rf, ratio, curves = run_blocks(folder, mode, run_core, model.COMMON_MODES_V, True)

    # gain
    gains, gain = model.channel_gain(curves, networks, mode)
    transistor_gains, transistor_gain = channel_gain(folder, mode)
    for cm in model.COMMON_MODES_V:
        slope = curves[cm].slope(curves[cm].offset()[0])
        loop_gain = slope * model.feedback_factor(ratio)
        label = level_label(cm)
        print(f"core_gain_at_cm_{label} = {slope:.6g}")
        print(f"loop_gain_at_cm_{label} = {loop_gain:.6g}")
        print(f"small_signal_gain_at_cm_{label} = {model.small_signal_gain(ratio, loop_gain):.6g}")
        print(f"model_gain_at_cm_{label} = {gains[cm]:.6g}")
        print(f"transistor_gain_at_cm_{label} = {transistor_gains[round(cm, 6)]:.6g}")
    print(f"rin_p_ohm = {rin['p']:.6g}")
    print(f"rin_n_ohm = {rin['n']:.6g}")
    print(f"rf_p_ohm = {rf['p']:.6g}")
    print(f"rf_n_ohm = {rf['n']:.6g}")
    print(f"ratio = {ratio:.6g}")
    print(f"nominal_gain_vv = {mode.nominal:.6g}")
    print(f"model_gain_vv = {gain:.6g}")
    print(f"transistor_gain_vv = {transistor_gain:.6g}")
    print(f"model_gain_error_pct = {model.gain_error_pct(gain, mode.nominal):.5g}")
    print(f"transistor_gain_error_pct = {model.gain_error_pct(transistor_gain, mode.nominal):.5g}")
    print(f"gain_agreement_pp = {model.gain_agreement_pp(gain, transistor_gain, mode.nominal):.4g}")
    _, gain_without_leads = model.channel_gain(curves, {cm: without_leads(network)
                                                        for cm, network in networks.items()}, mode)
    lead_term = abs(model.gain_error_pct(gain, mode.nominal)
                    - model.gain_error_pct(gain_without_leads, mode.nominal))
    print(f"lead_term_pp = {lead_term:.4g}")

    # offset
    vos, vocm, rin0, rf0, offset = model_offset(curves, networks)
    print(f"core_offset_uv = {vos * 1e6:.5g}")
    print(f"core_vocm_v = {vocm:.6g}")
    print(f"offset_mv = {offset * 1000:.5g}")

    # noise
    frequency, y_in, y_f = read_admittances(folder)
    data = read_wrdata(os.path.join(folder, "core_noise.txt"))
    noise_frequency = data["frequency"]
    if noise_frequency[0] < frequency[0] * 0.999 or noise_frequency[-1] > frequency[-1] * 1.001:
        raise ValueError("the network's admittances do not span the core's noise run")
    y_in, y_f = ({side: log_interpolate(noise_frequency, frequency, values[side])
                  for side in ("p", "n")} for values in (y_in, y_f))
    density = model.input_noise_density(data["inoise_spectrum"], y_in, y_f, rin, rf, temp_c)
    core_at_100k = np.interp(1e5, data["frequency"], data["inoise_spectrum"])
    print(f"core_noise_nv_at_100khz = {core_at_100k * 1e9:.4g}")
    print(f"noise_uvrms = {model.noise_rms(noise_frequency, density) * 1e6:.4g}")
    print(f"transistor_noise_uvrms = {channel_noise(folder, mode) * 1e6:.4g}")


def bench_offset(folder):
    networks, _, _, _, curves = run_blocks(folder, high_gain_only("offset"), run_core_offset)
    vos, vocm, rin0, rf0, offset = model_offset(curves, networks)
    print(f"core_offset_uv = {vos * 1e6:.5g}")
    print(f"ratio_p = {rf0['p'] / rin0['p']:.6g}")
    print(f"ratio_n = {rf0['n'] / rin0['n']:.6g}")
    print(f"offset_mv = {offset * 1000:.5g}")


def bench_thd(folder):
    networks, _, _, _, curves = run_blocks(folder, high_gain_only("thd"), run_core, (0.0,), False)
    print(f"thd_db = {model.thd_db(curves[0.0], networks[0.0]):.4g}")


BENCHES = {"model": bench_model, "offset": bench_offset, "thd": bench_thd}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m pointsense.model_bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SIGNOFF_TEMP", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        print(f"{', '.join(missing)} not set", file=sys.stderr)
        return 2
    try:
        prepare(os.environ["SIGNOFF_DIR"])
        BENCHES[argv[1]](os.environ["SIGNOFF_DIR"])
    except (ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
