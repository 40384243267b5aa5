"""Behavioural model of the sense channel: gain error, offset, noise and THD from block runs."""

from dataclasses import dataclass

import numpy as np

from pointsense import measure

NOMINAL_GAIN = 10.0
END_POINT_V = 0.08  # shunt voltage at full scale
COMMON_MODES_V = (-0.05, 0.0, 0.1)
OUTPUT_COMMON_MODE_V = 1.5
LEAD_OHM = 2.0  # each Kelvin lead adds to Rin
BOLTZMANN = 1.380649e-23
SOLVE_TOLERANCE_V = 1e-10  # on the output


@dataclass(frozen=True)
class Mode:
    """One gain of the channel, set by the tap of the feedback string that feeds the core."""

    gain_low: int  # the bench fixture's parameter
    nominal: float
    full_scale: float  # at the sense pins

    def summing_node(self, common_mode, output_common_mode=OUTPUT_COMMON_MODE_V):
        """The tap's level with no signal, from the ideal ratio of its units."""
        return (self.nominal * common_mode + output_common_mode) / (self.nominal + 1)


HIGH = Mode(gain_low=0, nominal=NOMINAL_GAIN, full_scale=END_POINT_V)
LOW = Mode(gain_low=1, nominal=4.5, full_scale=0.1778)


def mode_of(gain_low):
    """The mode that the bench fixture's gain_low selects, 0 for the high gain and 1 for the low."""
    for mode in (HIGH, LOW):
        if gain_low == mode.gain_low:
            return mode
    raise ValueError(f"gain_low is {gain_low}, not 0 or 1")


@dataclass
class Network:
    """One input common mode of the gain network, Rin with its lead, Rf by output level."""

    common_mode: float
    vout: np.ndarray
    rf_p: np.ndarray  # sump to outn
    rf_n: np.ndarray  # sumn to outp
    vsense: np.ndarray
    rin_p: np.ndarray
    rin_n: np.ndarray

    def __post_init__(self):
        for name in ("vout", "rf_p", "rf_n", "vsense", "rin_p", "rin_n"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
                raise ValueError(f"network {name} must be a finite 1-D record of two or more points")
            setattr(self, name, values)
        if np.any(self.rf_p <= 0) or np.any(self.rf_n <= 0) or np.any(self.rin_p <= 0) \
                or np.any(self.rin_n <= 0):
            raise ValueError("network resistances must be positive")
        if np.any(np.diff(self.vout) <= 0) or np.any(np.diff(self.vsense) <= 0):
            raise ValueError("network sweeps must increase")

    def rf(self, side, vout):
        table = self.rf_p if side == "p" else self.rf_n
        return _inside(vout, self.vout, table, "output")

    def rin(self, side, vsense):
        table = self.rin_p if side == "p" else self.rin_n
        return _inside(vsense, self.vsense, table, "sense pin")

    def ratio(self, side, vout, vsense):
        return self.rf(side, vout) / self.rin(side, vsense)


@dataclass
class Curve:
    """Open-loop transfer curve of the core at one input common mode."""

    vid: np.ndarray
    vod: np.ndarray
    vocm: np.ndarray

    def __post_init__(self):
        for name in ("vid", "vod", "vocm"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
                raise ValueError(f"core {name} must be a finite 1-D record of three or more points")
            setattr(self, name, values)
        if not self.vid.shape == self.vod.shape == self.vocm.shape:
            raise ValueError("core curve records differ in length")
        if np.any(np.diff(self.vid) <= 0):
            raise ValueError("core curve vid must increase")
        if np.any(np.diff(self.vod) <= 0):
            raise ValueError("core curve vod is not monotonic, so the loop has no single solution")

    def output(self, vid):
        return (_inside(vid, self.vid, self.vod, "core input"),
                _inside(vid, self.vid, self.vocm, "core input"))

    def offset(self):
        """Input vid at which vod crosses zero, and the output common mode there."""
        vid = _inside(0.0, self.vod, self.vid, "core output")
        return vid, _inside(vid, self.vid, self.vocm, "core input")

    def slope(self, vid, half_width=2e-5):
        low, _ = self.output(vid - half_width)
        high, _ = self.output(vid + half_width)
        return (high - low) / (2 * half_width)


def _inside(x, xs, ys, what):
    if np.any(np.asarray(x) < xs[0]) or np.any(np.asarray(x) > xs[-1]):
        raise ValueError(f"{what} level {x} lies outside the block's sweep {xs[0]}..{xs[-1]}")
    return np.interp(x, xs, ys)


# LOOP

def summing_node(vsense, vout, rin, rf):
    """Summing-node voltage between a sense pin and an output, no core input current."""
    return (vsense * rf + vout * rin) / (rin + rf)


def loop_residual(vid, curve, network, vsensep, vsensen):
    vod, vocm = curve.output(vid)
    voutp, voutn = vocm + vod / 2, vocm - vod / 2
    sump = summing_node(vsensep, voutn, network.rin("p", vsensep), network.rf("p", voutn))
    sumn = summing_node(vsensen, voutp, network.rin("n", vsensen), network.rf("n", voutp))
    return vid - (sump - sumn)


def loop_output(curve, network, vsensep, vsensen):
    """Differential output of the closed loop, solved by bisection on the core's input."""
    low, high = curve.vid[0], curve.vid[-1]
    residual_low = loop_residual(low, curve, network, vsensep, vsensen)
    residual_high = loop_residual(high, curve, network, vsensep, vsensen)
    if residual_low * residual_high > 0:
        raise ValueError("the loop's solution lies outside the core's sweep")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if middle in (low, high) or curve.output(high)[0] - curve.output(low)[0] < SOLVE_TOLERANCE_V:
            break
        residual = loop_residual(middle, curve, network, vsensep, vsensen)
        if residual * residual_low > 0:
            low, residual_low = middle, residual
        else:
            high = middle
    return curve.output(0.5 * (low + high))[0]


# GAIN

def end_point_gain(curve, network, half_span=END_POINT_V):
    """Difference quotient over the full-scale end points, sense pins split about the common mode."""
    cm = network.common_mode
    outputs = [loop_output(curve, network, cm + vsense / 2, cm - vsense / 2)
               for vsense in (-half_span, half_span)]
    return (outputs[1] - outputs[0]) / (2 * half_span)


def channel_gain(curves, networks, mode=HIGH):
    """End-point gain at each input common mode, and the one furthest from the nominal."""
    if set(curves) != set(networks):
        raise ValueError("core curves and network runs cover different common modes")
    gains = {cm: end_point_gain(curves[cm], networks[cm], mode.full_scale) for cm in sorted(curves)}
    return gains, measure.furthest_from(list(gains.values()), mode.nominal)


def small_signal_gain(ratio, loop_gain):
    """Closed-loop gain from the ratio and one loop gain T."""
    return ratio * loop_gain / (1 + loop_gain)


def gain_error_pct(gain, nominal=NOMINAL_GAIN):
    return (gain / nominal - 1) * 100


def gain_agreement_pp(model_gain, transistor_gain, nominal=NOMINAL_GAIN):
    return abs(gain_error_pct(model_gain, nominal) - gain_error_pct(transistor_gain, nominal))


# OFFSET

def feedback_factor(ratio):
    return 1 / (1 + ratio)


def offset(vos, vocm, ratio_p, ratio_n):
    """Input-referred offset from the core's offset and the two sides' ratio mismatch.

    The core's offset is referred through the noise gain over the signal gain, 1/(1 - beta),
    and the output common mode turns unequal feedback factors into a differential error.
    """
    beta_p, beta_n = feedback_factor(ratio_p), feedback_factor(ratio_n)
    beta = (beta_p + beta_n) / 2
    return (vocm * (beta_p - beta_n) - vos) / (1 - beta)


# NOISE

def thermal_density_sq(resistance, temp_c):
    return 4 * BOLTZMANN * (temp_c + 273.15) * resistance


def input_noise_density(core_density, y_in, y_f, rin, rf, temp_c):
    """Input-referred density of the channel, both sides.

    The core's noise is raised by the summing node's noise gain over the signal gain,
    |Yin + Yf| / |Yin|, taken as the mean of the two sides. Rin's noise is at the input,
    and Rf's noise current reaches it through Rin, so each side adds 4kT (Rin + Rin^2/Rf).
    """
    noise_gain = np.mean([np.abs((y_in[side] + y_f[side]) / y_in[side]) for side in ("p", "n")],
                         axis=0)
    network_sq = sum(thermal_density_sq(rin[side] + rin[side] ** 2 / rf[side], temp_c)
                     for side in ("p", "n"))
    return np.sqrt((core_density * noise_gain) ** 2 + network_sq)


def noise_rms(frequency, density, low=1e3, high=1e6):
    return measure.integrate_noise(frequency, density, low, high)


# DISTORTION

def harmonic_distortion(samples, harmonics=9):
    """THD of one whole period sampled evenly, from the 2nd to the given harmonic."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2 * harmonics + 2:
        raise ValueError(f"one period needs more than {2 * harmonics + 1} samples")
    spectrum = np.abs(np.fft.rfft(samples)) / samples.size
    if spectrum[1] <= 0:
        raise ValueError("no fundamental")
    return float(np.sqrt(np.sum(spectrum[2:harmonics + 1] ** 2)) / spectrum[1])


def sine_in_loop(curve, network, amplitude=END_POINT_V, points=256):
    """Output over one period of a sine at the sense pins, solved point by point."""
    cm = network.common_mode
    phase = 2 * np.pi * np.arange(points) / points
    vsense = amplitude * np.sin(phase)
    return np.array([loop_output(curve, network, cm + v / 2, cm - v / 2) for v in vsense])


def thd_db(curve, network, amplitude=END_POINT_V, points=256):
    return 20 * np.log10(harmonic_distortion(sine_in_loop(curve, network, amplitude, points)))
