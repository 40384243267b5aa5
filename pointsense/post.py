"""Figures of the channel's benches, from the files that each deck writes in its run folder."""

import os
import sys

import numpy as np

from pointsense import measure
from pointsense.wrdata import read_wrdata

NOMINAL_GAIN = 10.0
NOMINAL_GAINS = (10.0, 4.5)  # high (reset) and low gain, V/V
FULL_SCALE_V = 0.8  # differential output at full scale, the same in both gains
FULL_SCALE_IN_V = 0.08
GAIN_LIMITS = (9.8, 10.2)  # the gain row's limits, V/V
STEP_BAND_V = 1e-3  # 0.1% of the 1 V step
CM_RANGE_V = (-0.05, 0.1)
STARTUP_VOCM_V = 0.05
STARTUP_VOD_V = 0.02
STARTUP_HOLD_S = 5e-6  # the checks must pass this long before the record ends
FINAL_WINDOW_S = 0.5e-6  # end of each step that sets its final value
EDGE_TOLERANCE_V = 1e-5
IDLE_WINDOW_S = 5e-6  # end of each plateau that is averaged
OFF_WINDOW_S = 1e-6  # end of a powered-down record that is averaged
DISCHARGED_V = 1e-4  # the outputs move by less than this over the last OFF_WINDOW_S of a power-down
SAFE_LOW, SAFE_HIGH = 0.1, 0.9  # a control at its safe level, share of vdd
# level of each level shifter's output in the safe state, 1 for vdd: powered down, high tap
# closed, low tap and comp_low open
SAFE_WORD = {"power_on": 0, "tap_high": 1, "tap_low": 0, "comp_low": 0}


def plateau_ends(time, stimulus, tolerance=EDGE_TOLERANCE_V):
    """Indices of the last sample of every flat stretch of a piecewise-constant stimulus.

    A stretch ends where the next sample moves by more than the tolerance. The last
    sample of the record closes the last stretch.
    """
    time = np.asarray(time, dtype=float)
    stimulus = np.asarray(stimulus, dtype=float)
    if time.ndim != 1 or time.shape != stimulus.shape or time.size < 3:
        raise ValueError("stimulus and time must be equal 1-D records of at least 3 samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    moving = np.abs(np.diff(stimulus)) > tolerance
    ends = [index for index in range(1, len(moving)) if moving[index] and not moving[index - 1]]
    if moving[0]:
        raise ValueError("the record starts on an edge")
    ends.append(len(time) - 1)
    return np.array(ends)


def pair_gains(data):
    """End-point gain at each common mode of a file of paired +-80 mV operating points."""
    vcm, vsense, vout = data["vcm"], data["vsense"], data["vout"]
    if len(vcm) % 2 or len(vcm) < 2:
        raise ValueError("the file must hold pairs of end points")
    cm = vcm[0::2]
    if not np.array_equal(cm, vcm[1::2]):
        raise ValueError("end points do not share their common modes")
    gains = np.array([measure.endpoint_gain(vsense[k], vout[k], vsense[k + 1], vout[k + 1])
                      for k in range(0, len(vcm), 2)])
    return cm, gains


def nominal_gain(data):
    """The gain in force, from the column that the deck writes beside its points."""
    values = np.unique(data["nominal"])
    if len(values) != 1 or values[0] not in NOMINAL_GAINS:
        raise ValueError(f"the nominal gain column holds {values}, not one of {NOMINAL_GAINS}")
    return float(values[0])


def gain(folder):
    data = read_wrdata(os.path.join(folder, "gain.txt"))
    cm, gains = pair_gains(data)
    for level, value in zip(cm, gains):
        print(f"gain_at_cm_{level * 1000:+.0f}mv = {value:.6g}")
    print(f"gain_vv = {measure.furthest_from(gains, nominal_gain(data)):.6g}")


def loop(folder):
    for mode in ("dm", "cm"):
        voltage = read_wrdata(os.path.join(folder, f"loop_{mode}_v.txt"))
        current = read_wrdata(os.path.join(folder, f"loop_{mode}_i.txt"))
        if not np.array_equal(voltage["frequency"], current["frequency"]):
            raise ValueError(f"loop_{mode}: the two injections have different frequencies")
        ratio = measure.loop_gain_middlebrook(voltage["tv"], current["ti"])
        margin, crossover = measure.phase_margin(voltage["frequency"], ratio)
        print(f"{mode}_dc_loop_gain_db = {20 * np.log10(abs(ratio[0])):.4g}")
        print(f"{mode}_crossover_mhz = {crossover / 1e6:.4g}")
        print(f"{mode}_pm_deg = {margin:.4g}")


def step(folder):
    data = read_wrdata(os.path.join(folder, "step.txt"))
    time, vod, vshunt = data["time"], data["vod"], data["vshunt"]
    ends = plateau_ends(time, vshunt)
    if len(ends) != 3:
        raise ValueError(f"step.txt holds {len(ends) - 1} input edges, the bench makes 2")
    times, slopes = [], []
    for start, stop in zip(ends[:-1], ends[1:]):
        window = slice(start, stop + 1)
        t_window, v_window = time[window], vod[window]
        tail = t_window >= t_window[-1] - FINAL_WINDOW_S
        final = float(np.mean(v_window[tail]))
        size = final - vod[start]
        if abs(abs(size) - 1.0) > 0.05:
            raise ValueError(f"output step is {size:.3f} V, not 1 V")
        settle = measure.settling_time(t_window, v_window, time[start], final, STEP_BAND_V)
        if time[start] + settle > t_window[-1] - FINAL_WINDOW_S:
            raise ValueError(f"the output leaves the 0.1% band {settle * 1e9:.4g} ns after the edge, "
                             "inside the window that sets its final value")
        times.append(settle)
        slopes.append(measure.steepest_slope(t_window, v_window, np.sign(size)))
    print(f"settle_rise_ns = {times[0] * 1e9:.4g}")
    print(f"settle_fall_ns = {times[1] * 1e9:.4g}")
    print(f"settle_ns = {max(times) * 1e9:.4g}")
    print(f"slope_rise_v_us = {slopes[0] * 1e-6:.4g}")
    print(f"slope_fall_v_us = {slopes[1] * 1e-6:.4g}")
    print(f"slope_v_us = {min(slopes) * 1e-6:.4g}")


def offset(folder):
    data = read_wrdata(os.path.join(folder, "offset.txt"))
    vsense, vout = data["vsense"], data["vout"]
    if len(vsense) != 3:
        raise ValueError("offset.txt must hold three points")
    slope = measure.endpoint_gain(vsense[0], vout[0], vsense[2], vout[2])
    print(f"offset_mv = {(vout[1] / slope - vsense[1]) * 1000:.5g}")


def noise(folder):
    data = read_wrdata(os.path.join(folder, "noise.txt"))
    rms = measure.integrate_noise(data["frequency"], data["inoise_spectrum"], 1e3, 1e6)
    transfer = read_wrdata(os.path.join(folder, "transfer.txt"))
    bandwidth = measure.bandwidth_3db(transfer["frequency"], transfer["vod"])
    print(f"noise_uvrms = {rms * 1e6:.4g}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4g}")


def headroom(folder):
    cm, gains = pair_gains(read_wrdata(os.path.join(folder, "headroom.txt")))
    reference = np.flatnonzero(np.abs(cm) < 1e-9)
    if len(reference) != 1:
        raise ValueError("headroom.txt has no point at 0 V common mode")
    gain_ref = gains[reference[0]]
    margin, bound = measure.headroom_margin(cm, gains, gain_ref, *CM_RANGE_V)
    if bound:
        print("note: the gain did not fall 0.5% within the sweep, so the margin is the sweep's reach")
    print(f"gain_ref_vv = {gain_ref:.6g}")
    print(f"margin_mv = {margin * 1000:.4g}")


def swing(folder):
    data = read_wrdata(os.path.join(folder, "swing.txt"))
    cm, gains = pair_gains(data)
    first, second = data["vsense"][0::2], data["vsense"][1::2]
    amplitude = np.abs(second - first) / 2
    if np.any(np.abs(first + second) > 0.01 * amplitude):
        raise ValueError("a pair of end points is not symmetric about 0 V on the shunt")
    # the end-point gain times the input span is the output swing, in either order of a pair
    swing_vpp = 2 * amplitude * gains
    levels = list(dict.fromkeys(cm))
    if len(levels) != 3:
        raise ValueError(f"swing.txt holds {len(levels)} common modes, the bench sets 3")
    swings = []
    for level in levels:
        at = cm == level
        if abs(amplitude[at][0] - FULL_SCALE_IN_V) > 1e-3:
            raise ValueError(f"the pairs at {level * 1000:+.0f} mV common mode start at "
                             f"+-{amplitude[at][0] * 1000:.4g} mV, not at full scale")
        try:
            swings.append(measure.swing_within_gain(amplitude[at], gains[at], swing_vpp[at],
                                                    *GAIN_LIMITS))
        except ValueError as error:
            raise ValueError(f"at {level * 1000:+.0f} mV common mode: {error}") from None
    for level, value in zip(levels, swings):
        print(f"swing_at_cm_{level * 1000:+.0f}mv_vpp = {value:.4g}")
    print(f"swing_vpp = {min(swings):.4g}")


def common_mode_peak(time, vocm, arrival):
    """Signed output common-mode error furthest from zero, from the first sample at or after
    arrival that lies within the start-up check's band to the end of the record."""
    inside = np.flatnonzero((time >= arrival) & (np.abs(vocm) < STARTUP_VOCM_V))
    if len(inside) == 0:
        raise ValueError(f"the output common mode never comes within {STARTUP_VOCM_V * 1000:g} mV "
                         "of vcmref")
    return measure.furthest_from(vocm[inside[0]:], 0.0)


def startup_checks(data, idd_quiescent, vod_target=0.0):
    """The start-up bench's three checks at each sample (output common mode, differential output
    against its target, supply current above half its quiescent value), and that current
    threshold."""
    threshold = 0.5 * idd_quiescent
    ok = ((np.abs(data["vocm"]) < STARTUP_VOCM_V)
          & (np.abs(data["vod"] - vod_target) < STARTUP_VOD_V) & (data["idd"] > threshold))
    return ok, threshold


def startup(folder):
    data = read_wrdata(os.path.join(folder, "startup.txt"))
    params = read_wrdata(os.path.join(folder, "startup_params.txt"))
    ramp_end = float(params["ramp_end"][0])
    ok, _ = startup_checks(data, float(params["idd_quiescent"][0]))
    start = measure.startup_time(data["time"], ok, ramp_end, hold=STARTUP_HOLD_S)

    # a late vcmref and the unpowered outputs both start at 0 V, so the search opens at its arrival
    peak = common_mode_peak(data["time"], data["vocm"], float(params["vcmref_arrival"][0]))
    print(f"start_us = {start * 1e6:.4g}")
    print(f"vocm_peak_mv = {peak * 1000:.4g}")


def plateau_mean(time, values, end, window):
    """Time-weighted mean of values over the window that closes at sample end."""
    start = np.searchsorted(time, time[end] - window)
    if start >= end:
        raise ValueError("the averaging window holds fewer than two samples")
    span = slice(start, end + 1)
    return float(np.trapezoid(values[span], time[span]) / (time[end] - time[start]))


def quiescent(folder):
    data = read_wrdata(os.path.join(folder, "quiescent.txt"))
    time, vcm, vocm, idd = data["time"], data["vcm"], data["vocm"], data["idd"]
    ends = plateau_ends(time, vcm)
    if len(ends) != 3:
        raise ValueError(f"quiescent.txt holds {len(ends)} common modes, the bench sets 3")
    if np.any(np.abs(vocm[ends]) > STARTUP_VOCM_V):
        raise ValueError("output common mode is off vcmref, so the channel is not in its idle state")
    levels = vcm[ends]
    currents = np.array([plateau_mean(time, idd, end, IDLE_WINDOW_S) for end in ends])
    reference = np.flatnonzero(np.abs(levels) < 1e-6)
    if len(reference) != 1:
        raise ValueError("quiescent.txt has no plateau at 0 V common mode")
    idd_ref = currents[reference[0]]
    if idd_ref <= 0:
        raise ValueError("supply current at 0 V common mode is not positive")
    for level, value in zip(levels, currents):
        print(f"idd_at_cm_{level * 1000:+.0f}mv_ua = {value * 1e6:.5g}")
    change = np.abs(currents - idd_ref) / idd_ref * 100
    print(f"change_pct = {np.max(change):.4g}")


def off_currents(data):
    """Print the vdd and iref pin currents, each the mean over the last OFF_WINDOW_S of the
    record, and their sum."""
    idd, iref = (plateau_mean(data["time"], data[name], len(data["time"]) - 1, OFF_WINDOW_S)
                 for name in ("idd", "iref"))
    print(f"idd_off_ua = {idd * 1e6:.4g}")
    print(f"iref_off_ua = {iref * 1e6:.4g}")
    print(f"supply_off_ua = {(idd + iref) * 1e6:.4g}")


def power_down(folder):
    data = read_wrdata(os.path.join(folder, "power_down.txt"))
    params = read_wrdata(os.path.join(folder, "power_down_params.txt"))
    time = data["time"]
    if time[-1] - float(params["power_off_at"][0]) < 10 * OFF_WINDOW_S:
        raise ValueError("the record ends too soon after power_on falls")
    off_currents(data)
    print(f"vod_off_mv = {data['vod'][-1] * 1000:.4g}")
    print(f"vcm_off_mv = {data['vcm'][-1] * 1000:.4g}")


def no_logic(folder):
    data = read_wrdata(os.path.join(folder, "no_logic.txt"))
    params = read_wrdata(os.path.join(folder, "no_logic_params.txt"))
    time, supply = data["time"], data["supply"]
    low = np.maximum(SAFE_LOW * supply, 0.05)
    safe = np.ones(len(time), dtype=bool)
    for name, level in SAFE_WORD.items():
        output = data[f"{name}_hv"]
        safe &= (output > SAFE_HIGH * supply) if level else (output < low)
    ramp_end = float(params["ramp_end"][0])
    settled = measure.startup_time(time, safe, ramp_end, hold=STARTUP_HOLD_S)
    print(f"safe_state_us = {settled * 1e6:.4g}")
    off_currents(data)


def wake(folder):
    data = read_wrdata(os.path.join(folder, "wake.txt"))
    params = read_wrdata(os.path.join(folder, "wake_params.txt"))
    time = data["time"]
    gain_in_force = nominal_gain({"nominal": params["nominal_gain"]})
    target = gain_in_force * data["vshunt"]
    ok, threshold = startup_checks(data, float(params["idd_quiescent"][0]), target)
    power_on_at = float(params["power_on_at"][0])

    # powered down, discharged, and out of the band over the last microsecond before the rise
    before = np.flatnonzero(time < power_on_at)
    if len(before) == 0 or time[0] > power_on_at - OFF_WINDOW_S:
        raise ValueError(f"the record holds less than {OFF_WINDOW_S * 1e6:g} us before power_on rises")
    lead = before[time[before] >= power_on_at - OFF_WINDOW_S]
    if len(lead) < 2 or np.any(data["idd"][lead] > threshold):
        raise ValueError("the channel is not powered down when power_on rises")
    if np.any(np.abs(data["vod"][lead] - target[lead]) < STARTUP_VOD_V):
        raise ValueError(f"the differential output lies within {STARTUP_VOD_V * 1000:g} mV of the "
                         "gain times the shunt voltage before power_on rises")
    for name in ("vod", "vocm"):
        moved = np.ptp(data[name][lead])
        if moved > DISCHARGED_V:
            raise ValueError(f"{name} moves by {moved * 1000:.3g} mV in the last "
                             f"{OFF_WINDOW_S * 1e6:g} us before power_on rises, so the outputs are "
                             "not at their powered-down level")
    print(f"wake_us = {measure.startup_time(time, ok, power_on_at, hold=STARTUP_HOLD_S) * 1e6:.4g}")


def track(folder):
    data = read_wrdata(os.path.join(folder, "track.txt"))
    ends = plateau_ends(data["time"], data["vshunt"])
    if len(ends) != 10:
        raise ValueError(f"track.txt holds {len(ends)} levels, the staircase has 10")
    vshunt, vod, vocm = data["vshunt"][ends], data["vod"][ends], data["vocm"][ends]
    if np.max(vshunt) < 0.079 or np.min(vshunt) > -0.079:
        raise ValueError("the staircase does not reach +-80 mV")
    error = np.abs(vod - NOMINAL_GAIN * vshunt) / FULL_SCALE_V * 100
    print(f"levels = {len(ends)}")
    print(f"error_pct = {np.max(error):.4g}")
    print(f"vocm_error_mv = {np.max(np.abs(vocm)) * 1000:.4g}")


BENCHES = {"gain": gain, "loop": loop, "step": step, "offset": offset, "noise": noise,
           "headroom": headroom, "startup": startup, "track": track, "quiescent": quiescent,
           "swing": swing, "power_down": power_down, "no_logic": no_logic, "wake": wake}


def folder_main(argv, prog, function):
    """Command line of a bench's own figures script: the run folder as its argument, or SIGNOFF_DIR."""
    if len(argv) > 2:
        print(f"usage: python3 -m pointsense.{prog} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        function(folder)
    except (ValueError, KeyError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m pointsense.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except (ValueError, KeyError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
