"""Model bench: runs the block decks at one corner, feeds the model and prints its figures."""

import dataclasses
import glob
import os
import re
import subprocess
import sys

import numpy as np

from pointsense import measure, model, post
from pointsense.wrdata import read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COARSE = {"low": -0.01, "high": 0.01, "step": 5e-4}
FINE_STEP_V = 1e-5
WINDOW_VOD_V = 1.0  # the fine sweep spans this output on each side
OFFSET_WINDOW_VOD_V = 0.2
SPICE_ERROR = re.compile(r"^\s*error\b|aborted|timestep too small|no such vector|cannot",
                         re.IGNORECASE)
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


def run_deck(folder, deck, name, params=None, variables=None, includes=()):
    """Copy a bench deck into the run folder under the run's includes, and run it."""
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        title, body = handle.read().split("\n", 1)
    lines = [title, ".include model_run.spice"]
    lines += [f".include {os.path.join(ROOT, path)}" for path in includes]
    lines += [f".param {key}={value:.12g}" for key, value in (params or {}).items()]
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n" + body)
    command = ["ngspice", "-b"]
    for key, value in (variables or {}).items():
        command += ["-D", f"{key}={value}"]
    command.append(f"{name}.sp")
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, HOME=folder), timeout=NGSPICE_MINUTES * 60)
    with open(os.path.join(folder, f"{name}.log")) as log:
        failure = spice_failure(log.read().splitlines(), result.returncode)
    if failure:
        raise ValueError(f"{name}: ngspice failed ({failure})")


def spice_failure(lines, returncode):
    """First error line of an ngspice log, or the exit status; empty when the run is clean.

    ngspice leaves its exit status at 0 after most errors in a control block.
    """
    errors = [line.strip() for line in lines if SPICE_ERROR.search(line)]
    if errors:
        return errors[0]
    return f"exit status {returncode}" if returncode else ""


# BLOCK RESULTS

def read_networks(folder):
    networks = {}
    for index in range(len(model.COMMON_MODES_V)):
        rf = read_wrdata(os.path.join(folder, f"network_rf_{index}.txt"))
        rin = read_wrdata(os.path.join(folder, f"network_rin_{index}.txt"))
        common_mode = float(rf["vsense"][0])
        level = min(model.COMMON_MODES_V, key=lambda cm: abs(cm - common_mode))
        if abs(level - common_mode) > 1e-9:
            raise ValueError(f"network_rf_{index}.txt is at {common_mode} V, no model common mode")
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


def read_curves(folder, levels):
    curves = {}
    for index, level in enumerate(levels):
        data = read_wrdata(os.path.join(folder, f"core_curve_{index}.txt"))
        if np.max(np.abs(data["vin"] - level)) > 1e-9:
            raise ValueError(f"core_curve_{index}.txt is not at {level} V common mode")
        curves[level] = model.Curve(vid=data["vid"], vod=data["vod"], vocm=data["vocm"])
    return curves


def read_coarse(folder, levels):
    """Raw coarse sweeps, which reach the rails and need not be monotonic there."""
    return [read_wrdata(os.path.join(folder, f"core_curve_{index}.txt"))
            for index in range(len(levels))]


def fine_window(sweeps, reach):
    """Sweep limits that take every common mode's output past +-reach, and the offset at 0 V."""
    lows, highs, offset = [], [], None
    for data in sweeps:
        vid, vod = data["vid"], data["vod"]
        below = np.flatnonzero(vod < -reach)
        above = np.flatnonzero(vod > reach)
        if not below.size or not above.size or below[-1] > above[0]:
            raise ValueError(f"the coarse sweep does not take the core's output through +-{reach} V")
        lows.append(vid[below[-1]])
        highs.append(vid[above[0]])
        if abs(data["vin"][0]) < 1e-9:
            span = slice(below[-1], above[0] + 1)
            offset = float(np.interp(0.0, vod[span], vid[span]))
    if offset is None:
        raise ValueError("the coarse sweep has no 0 V common mode")
    return min(lows), max(highs), offset


def run_core(folder, ratio, levels, noise, reach=WINDOW_VOD_V):
    level_text = " ".join(f"{level:g}" for level in levels)
    run_deck(folder, "model_core.sp", "core_coarse", {"ratio": ratio},
             dict(COARSE, levels=level_text, noise=0, offset=0))
    low, high, offset = fine_window(read_coarse(folder, levels), reach)
    run_deck(folder, "model_core.sp", "core_fine", {"ratio": ratio},
             {"levels": level_text, "low": f"{low:.9g}", "high": f"{high:.9g}",
              "step": FINE_STEP_V, "noise": 1 if noise else 0, "offset": f"{offset:.9g}"})
    return read_curves(folder, levels)


# TRANSISTOR RUNS OF THE WHOLE CHANNEL

SCHEMATICS = ("cells/sense_cmfb.spice", "cells/sense_bias.spice")


def channel_gain(folder):
    run_deck(folder, "gain.sp", "channel_gain", includes=SCHEMATICS)
    common_modes, gains = post.pair_gains(read_wrdata(os.path.join(folder, "gain.txt")))
    return dict(zip(np.round(common_modes, 6), gains)), measure.furthest_from(gains, model.NOMINAL_GAIN)


def channel_noise(folder):
    run_deck(folder, "noise.sp", "channel_noise", includes=SCHEMATICS)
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


def run_blocks(folder, levels, noise=False, reach=WINDOW_VOD_V):
    """Network run, then the core's at the network's mean ratio at 0 V common mode."""
    run_deck(folder, "model_network.sp", "network")
    networks = read_networks(folder)
    rin, rf = network_figures(networks[0.0])
    ratio = float(np.mean([rf[side] / rin[side] for side in ("p", "n")]))
    curves = run_core(folder, ratio, levels, noise, reach)
    return networks, rin, rf, ratio, curves


def bench_model(folder):
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    networks, rin, rf, ratio, curves = run_blocks(folder, model.COMMON_MODES_V, noise=True)
    frequency, y_in, y_f = read_admittances(folder)

    # gain
    gains, gain = model.channel_gain(curves, networks)
    transistor_gains, transistor_gain = channel_gain(folder)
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
    print(f"model_gain_vv = {gain:.6g}")
    print(f"transistor_gain_vv = {transistor_gain:.6g}")
    print(f"model_gain_error_pct = {model.gain_error_pct(gain):.5g}")
    print(f"transistor_gain_error_pct = {model.gain_error_pct(transistor_gain):.5g}")
    print(f"gain_agreement_pp = {model.gain_agreement_pp(gain, transistor_gain):.4g}")
    _, gain_without_leads = model.channel_gain(curves, {cm: without_leads(network)
                                                        for cm, network in networks.items()})
    print(f"lead_term_pp = {abs(model.gain_error_pct(gain) - model.gain_error_pct(gain_without_leads)):.4g}")

    # offset
    vos, vocm, rin0, rf0, offset = model_offset(curves, networks)
    print(f"core_offset_uv = {vos * 1e6:.5g}")
    print(f"core_vocm_v = {vocm:.6g}")
    print(f"offset_mv = {offset * 1000:.5g}")

    # noise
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
    print(f"transistor_noise_uvrms = {channel_noise(folder) * 1e6:.4g}")


def bench_offset(folder):
    networks, _, _, _, curves = run_blocks(folder, (0.0,), reach=OFFSET_WINDOW_VOD_V)
    vos, vocm, rin0, rf0, offset = model_offset(curves, networks)
    print(f"core_offset_uv = {vos * 1e6:.5g}")
    print(f"ratio_p = {rf0['p'] / rin0['p']:.6g}")
    print(f"ratio_n = {rf0['n'] / rin0['n']:.6g}")
    print(f"offset_mv = {offset * 1000:.5g}")


def bench_thd(folder):
    networks, _, _, _, curves = run_blocks(folder, (0.0,))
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
