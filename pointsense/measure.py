from collections import namedtuple
import numbers

import numpy as np

HeadroomMargin = namedtuple("HeadroomMargin", "margin lower_bound")


# INPUT CHECKS

def _real_array(name, values, minimum_length=1):
    try:
        array = np.asarray(values)
    except Exception as error:
        raise ValueError(f"{name}: not an array ({error})") from error
    if array.dtype == bool or not np.issubdtype(array.dtype, np.number) \
            or np.issubdtype(array.dtype, np.complexfloating):
        raise ValueError(f"{name}: must be real numbers, got {array.dtype}")
    if array.ndim != 1:
        raise ValueError(f"{name}: must be one-dimensional, got shape {array.shape}")
    if len(array) < minimum_length:
        raise ValueError(f"{name}: needs at least {minimum_length} points, got {len(array)}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or inf")
    return array


def _complex_array(name, values):
    try:
        array = np.asarray(values)
    except Exception as error:
        raise ValueError(f"{name}: not an array ({error})") from error
    if array.dtype == bool or not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name}: must be numbers, got {array.dtype}")
    if array.ndim != 1 or len(array) == 0:
        raise ValueError(f"{name}: must be a non-empty one-dimensional array")
    array = array.astype(complex)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or inf")
    return array


def _scalar(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: must be a real number, got {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name}: must be finite")
    return value


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"lengths differ: {lengths}")


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: must be strictly increasing")


# LOOP GAIN

def loop_gain_middlebrook(tv, ti):
    """Loop gain from Middlebrook's voltage and current injections.

    tv and ti are the two return ratios at the same frequencies, signed so
    that each is positive real at low frequency in a negative-feedback loop.
    """
    tv = _complex_array("tv", tv)
    ti = _complex_array("ti", ti)
    _same_length(tv=tv, ti=ti)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise ValueError("tv + ti + 2 is zero")
    return (tv * ti - 1) / denominator


def _frequency_response(freq, values, name):
    """A positive, rising frequency axis and the complex values of one response on it."""
    freq = _real_array("freq", freq, minimum_length=2)
    values = _complex_array(name, values)
    _same_length(freq=freq, **{name: values})
    if freq[0] <= 0:
        raise ValueError("freq: must be positive")
    _increasing("freq", freq)
    return freq, values


def _falling_through_one(freq, ratio, what):
    """First downward crossing of ratio through 1, interpolated in log ratio against log f.

    Returns the index of the last sample at or above 1, the fraction of the way to the next
    sample, and the frequency of the crossing.
    """
    if np.any(ratio == 0):
        raise ValueError(f"{what}: holds zeros")
    crossings = np.flatnonzero((ratio[:-1] >= 1) & (ratio[1:] < 1))
    if len(crossings) == 0:
        return None
    index = crossings[0]
    log_ratio = np.log(ratio[index:index + 2])
    fraction = log_ratio[0] / (log_ratio[0] - log_ratio[1])
    log_freq = np.log(freq[index:index + 2])
    return index, fraction, float(np.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0])))


def phase_margin(freq, T):
    """Phase margin in degrees and the unity-gain frequency.

    The first downward crossing of |T| = 1 is found by interpolating
    log |T| against log f. The phase is unwrapped from the lowest frequency.
    """
    freq, loop_gain = _frequency_response(freq, T, "T")

    crossing = _falling_through_one(freq, np.abs(loop_gain), "T")
    if crossing is None:
        raise ValueError("|T| never falls through 1 in the data")
    index, fraction, f_cross = crossing

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_cross = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(180.0 + phase_cross), f_cross


# CLOSED-LOOP BANDWIDTH

def bandwidth_3db(freq, response):
    """Frequency where |response| first falls 3 dB (half power) below its value at the lowest
    frequency.

    The crossing is found by interpolating log |response| against log f between the last
    sample at or above the threshold and the first one below it, as phase_margin does.
    """
    freq, response = _frequency_response(freq, response, "response")

    magnitude = np.abs(response)
    if magnitude[0] == 0:
        raise ValueError("response: holds zeros")
    crossing = _falling_through_one(freq, magnitude * np.sqrt(2) / magnitude[0], "response")
    if crossing is None:
        raise ValueError(f"|response| does not fall 3 dB below its value at {freq[0]:g} Hz "
                         f"by {freq[-1]:g} Hz")
    return crossing[2]


# TIME RESPONSE

def settling_time(t, v, t_start, v_final, band):
    """Time from t_start until v last leaves v_final +- band."""
    t = _real_array("t", t, minimum_length=2)
    v = _real_array("v", v, minimum_length=2)
    _same_length(t=t, v=v)
    _increasing("t", t)
    t_start = _scalar("t_start", t_start)
    v_final = _scalar("v_final", v_final)
    band = _scalar("band", band)
    if band <= 0:
        raise ValueError("band: must be positive")
    if not t[0] <= t_start <= t[-1]:
        raise ValueError(f"t_start {t_start} is outside the data ({t[0]} to {t[-1]})")

    error = v - v_final
    outside = (np.abs(error) > band) & (t >= t_start)
    if outside[-1]:
        raise ValueError("not settled: the last sample is outside the band")
    if not np.any(outside):
        return 0.0

    last = np.flatnonzero(outside)[-1]
    edge = v_final + band if error[last] > 0 else v_final - band
    fraction = (v[last] - edge) / (v[last] - v[last + 1])
    t_exit = t[last] + fraction * (t[last + 1] - t[last])
    return float(t_exit - t_start)


def steepest_slope(t, v, direction):
    """Largest slope of v between neighbouring samples in one direction, as a positive number.

    direction is +1 for a rising edge and -1 for a falling one. Slopes the other way do not
    count, and a record that never moves the given way fails.
    """
    t = _real_array("t", t, minimum_length=2)
    v = _real_array("v", v, minimum_length=2)
    _same_length(t=t, v=v)
    _increasing("t", t)
    if isinstance(direction, (bool, np.bool_)) or direction not in (1, -1):
        raise ValueError(f"direction: must be +1 or -1, got {direction!r}")

    slope = direction * np.diff(v) / np.diff(t)
    steepest = float(np.max(slope))
    if steepest <= 0:
        raise ValueError(f"v never {'rises' if direction > 0 else 'falls'} in the record")
    return steepest


def level_crossings(t, v, level):
    """Times at which v crosses level, interpolated between samples, with +1 for a rise and
    -1 for a fall."""
    t = _real_array("t", t, minimum_length=2)
    v = _real_array("v", v, minimum_length=2)
    _same_length(t=t, v=v)
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index]), np.where(above[index + 1], 1, -1)


def startup_time(t, ok, t_ramp_end, hold=0.0):
    """Time after t_ramp_end at which every check passes for good, clipped at zero.

    The last failure is taken to end at the first passing sample after it. From there the
    checks must pass for at least hold before the data end.
    """
    t = _real_array("t", t, minimum_length=1)
    ok = np.asarray(ok)
    if ok.dtype != bool or ok.ndim != 1:
        raise ValueError("ok: must be a one-dimensional boolean array")
    _same_length(t=t, ok=ok)
    _increasing("t", t)
    t_ramp_end = _scalar("t_ramp_end", t_ramp_end)
    hold = _scalar("hold", hold)
    if hold < 0:
        raise ValueError("hold: must not be negative")
    if t[-1] < t_ramp_end:
        raise ValueError(f"the data end at {t[-1]}, before the ramp ends at {t_ramp_end}")
    if not ok[-1]:
        raise ValueError("never settles: the checks fail at the last sample")

    failing = np.flatnonzero(~ok)
    t_recovered = t[failing[-1] + 1] if len(failing) else t[0]
    if t[-1] - t_recovered < hold:
        raise ValueError(f"the checks pass for {t[-1] - t_recovered:.3g} s before the data end, "
                         f"less than the {hold:.3g} s hold")
    return float(max(0.0, t_recovered - t_ramp_end))


# NOISE

def _log_interpolate(x, xs, ys):
    index = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    x0, x1 = xs[index], xs[index + 1]
    y0, y1 = ys[index], ys[index + 1]
    if y0 > 0 and y1 > 0:
        fraction = np.log(x / x0) / np.log(x1 / x0)
        return float(np.exp(np.log(y0) + fraction * np.log(y1 / y0)))
    return float(y0 + (x - x0) / (x1 - x0) * (y1 - y0))


def integrate_noise(freq, density, f_lo, f_hi):
    """RMS of a noise density (per root hertz) between f_lo and f_hi."""
    freq = _real_array("freq", freq, minimum_length=2)
    density = _real_array("density", density, minimum_length=2)
    _same_length(freq=freq, density=density)
    _increasing("freq", freq)
    if freq[0] <= 0:
        raise ValueError("freq: must be positive")
    if np.any(density < 0):
        raise ValueError("density: must not be negative")
    f_lo = _scalar("f_lo", f_lo)
    f_hi = _scalar("f_hi", f_hi)
    if not f_lo < f_hi:
        raise ValueError("f_lo must be below f_hi")
    if f_lo < freq[0] or f_hi > freq[-1]:
        raise ValueError(f"data ({freq[0]} to {freq[-1]} Hz) do not cover {f_lo} to {f_hi} Hz")

    inside = (freq > f_lo) & (freq < f_hi)
    band_freq = np.concatenate(([f_lo], freq[inside], [f_hi]))
    band_density = np.concatenate(([_log_interpolate(f_lo, freq, density)],
                                   density[inside],
                                   [_log_interpolate(f_hi, freq, density)]))
    power = band_density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(band_freq))))


# GAIN

def endpoint_gain(v_in_lo, v_out_lo, v_in_hi, v_out_hi):
    """Slope between two operating points."""
    v_in_lo = _scalar("v_in_lo", v_in_lo)
    v_out_lo = _scalar("v_out_lo", v_out_lo)
    v_in_hi = _scalar("v_in_hi", v_in_hi)
    v_out_hi = _scalar("v_out_hi", v_out_hi)
    if v_in_hi == v_in_lo:
        raise ValueError("the two input points are equal")
    return (v_out_hi - v_out_lo) / (v_in_hi - v_in_lo)


def furthest_from(values, target):
    """The value furthest from target; the first one wins a tie."""
    values = _real_array("values", values, minimum_length=1)
    target = _scalar("target", target)
    return float(values[np.argmax(np.abs(values - target))])


def _failure_edge(cm, gain, threshold, failing, inward):
    """Common mode where the gain crosses threshold, walking inward from a failing point.

    A failure that reaches into the range gives an edge inside it, so the
    margin comes out negative rather than zero.
    """
    passing = failing + inward
    while 0 <= passing < len(cm) and gain[passing] < threshold:
        passing += inward
    if not 0 <= passing < len(cm):
        raise ValueError("the gain is below the threshold at every point")
    failing = passing - inward
    fraction = (gain[passing] - threshold) / (gain[passing] - gain[failing])
    return cm[passing] + fraction * (cm[failing] - cm[passing])


def headroom_margin(cm, gain, gain_ref, cm_low, cm_high, drop=0.005):
    """Input common-mode margin beyond [cm_low, cm_high] before the gain drops.

    Returns (margin, lower_bound). A side with no failure in the sweep counts
    with its reach, and lower_bound is then set if that side sets the margin.
    """
    cm = _real_array("cm", cm, minimum_length=2)
    gain = _real_array("gain", gain, minimum_length=2)
    _same_length(cm=cm, gain=gain)
    _increasing("cm", cm)
    gain_ref = _scalar("gain_ref", gain_ref)
    cm_low = _scalar("cm_low", cm_low)
    cm_high = _scalar("cm_high", cm_high)
    drop = _scalar("drop", drop)
    if gain_ref <= 0:
        raise ValueError("gain_ref: must be positive")
    if not 0 < drop < 1:
        raise ValueError("drop: must lie between 0 and 1")
    if not cm_low < cm_high:
        raise ValueError("cm_low must be below cm_high")
    if cm[0] >= cm_low or cm[-1] <= cm_high:
        raise ValueError("the sweep must reach beyond cm_low and cm_high")
    threshold = gain_ref * (1 - drop)

    # LOW SIDE, WALKING DOWN
    low_margin, low_open = cm_low - cm[0], True
    for index in np.flatnonzero(cm < cm_low)[::-1]:
        if gain[index] < threshold:
            edge = _failure_edge(cm, gain, threshold, index, +1)
            low_margin, low_open = cm_low - edge, False
            break

    # HIGH SIDE, WALKING UP
    high_margin, high_open = cm[-1] - cm_high, True
    for index in np.flatnonzero(cm > cm_high):
        if gain[index] < threshold:
            edge = _failure_edge(cm, gain, threshold, index, -1)
            high_margin, high_open = edge - cm_high, False
            break

    margin = min(low_margin, high_margin)
    lower_bound = (low_open and low_margin == margin) or (high_open and high_margin == margin)
    return HeadroomMargin(float(margin), bool(lower_bound))


# OUTPUT SWING

def swing_within_gain(amplitude, gain, swing, gain_min, gain_max):
    """Output swing at the largest input amplitude up to which the gain stays in its limits.

    amplitude rises from point to point, and gain and swing are the end-point gain and the
    output swing at each amplitude. Every point up to the first one outside gain_min to
    gain_max passes. The crossing of the limit that this point breaks is interpolated
    linearly in the gain between it and the last passing point, and the swing is taken at the
    same fraction of the way. A gain outside the limits at the first point, or inside them at
    every point, fails.
    """
    amplitude = _real_array("amplitude", amplitude, minimum_length=2)
    gain = _real_array("gain", gain, minimum_length=2)
    swing = _real_array("swing", swing, minimum_length=2)
    _same_length(amplitude=amplitude, gain=gain, swing=swing)
    _increasing("amplitude", amplitude)
    gain_min = _scalar("gain_min", gain_min)
    gain_max = _scalar("gain_max", gain_max)
    if not gain_min < gain_max:
        raise ValueError("gain_min must be below gain_max")

    outside = np.flatnonzero((gain < gain_min) | (gain > gain_max))
    if len(outside) == 0:
        raise ValueError(f"the gain stays within {gain_min:g} to {gain_max:g} up to the largest "
                         f"amplitude, {amplitude[-1]:g}, so the sweep must reach further")
    failing = outside[0]
    if failing == 0:
        raise ValueError(f"the gain is {gain[0]:.6g}, outside {gain_min:g} to {gain_max:g}, "
                         f"already at the smallest amplitude, {amplitude[0]:g}")
    passing = failing - 1
    limit = gain_min if gain[failing] < gain_min else gain_max
    fraction = (limit - gain[passing]) / (gain[failing] - gain[passing])
    return float(swing[passing] + fraction * (swing[failing] - swing[passing]))
