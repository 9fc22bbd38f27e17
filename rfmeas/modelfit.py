import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import minimize_scalar

from .checks import finite, increasing, same_length
from .compression import compression_db
from .errors import MeasureError
from .intercept import emf_amplitude

RS = 50.0
DESCRIBING_POINTS = 512  # samples of one period for the tanh fundamental

# PAD CAPACITANCE SEARCH
CPAD_LIMIT = 5e-12  # F
CPAD_STEP = 5e-15
INPUT_TOLERANCE = 1.0  # ohm, worst model impedance error over the fit frequencies


@dataclass
class ModelParameters:
    cpad: float  # pad to VSS, F
    rin: float  # input series network, ohm, H, F
    lin: float
    cin: float
    gm: float  # small-signal transconductance, S
    isat: float  # tanh current limit, A
    rout: float  # output parallel network, ohm, H, F
    lout: float
    cout: float
    idd: float  # supply current when enabled, A
    riref: float  # IREF pin voltage over its current, ohm

    def card(self, name="lerret"):
        values = " ".join(f"{field.name}={getattr(self, field.name):.9g}" for field in fields(self))
        return f".model {name} lerret_tank {values}\n"


# INPUT AND OUTPUT NETWORKS

def _reactance_fit(omega, values, name):
    """Least squares of values = a omega - b / omega, both a and b positive."""
    # Both columns are scaled to order one, because they differ by about 1e20 in hertz.
    centre = float(np.sqrt(omega.min() * omega.max()))
    matrix = np.column_stack([omega / centre, -centre / omega])
    (a, b), *_ = np.linalg.lstsq(matrix, values, rcond=None)
    a, b = a / centre, b * centre
    if not (a > 0 and b > 0):
        raise MeasureError(f"{name}: the fit gives a non-positive element ({a:.3g}, {b:.3g})")
    return a, b


def _checked(freq, values, name, kind):
    freq = increasing(f"{name} frequencies", freq)
    values = finite(f"{name} {kind}", values)
    same_length(freq=freq, values=values)
    if freq.size < 3:
        raise MeasureError(f"{name} fit: {freq.size} frequencies, at least 3 needed")
    return freq, values


def _fit_network(freq, values, name, kind):
    """Mean real part, and a and b of the imaginary part a w - b / w, from a few frequencies."""
    freq, values = _checked(freq, values, name, kind)
    real = float(np.mean(values.real))
    if not real > 0:
        raise MeasureError(f"{name} fit: the real part {real:.3g} is not positive")
    return (real,) + _reactance_fit(2 * np.pi * freq, values.imag, f"{name} fit")


def fit_series_rlc(freq, impedance):
    """Series R, L and C from an impedance at a few frequencies."""
    resistance, inductance, elastance = _fit_network(freq, impedance, "input", "impedance")
    return resistance, inductance, 1.0 / elastance


def fit_input(freq, impedance):
    """Pad capacitance, then series R, L and C behind it, from an impedance at a few frequencies.

    cpad is searched from 0 to CPAD_LIMIT for the least squared error of the whole input, with the series
    network fitted to what is left once cpad is taken off at each trial value.
    """
    freq, impedance = _checked(freq, impedance, "input", "impedance")
    omega = 2 * np.pi * freq

    def series(cpad):
        return fit_series_rlc(freq, 1.0 / (1.0 / impedance - 1j * omega * cpad))

    def cost(cpad):
        try:
            rin, lin, cin = series(cpad)
        except MeasureError:
            return math.inf
        return float(np.sum(np.abs(input_impedance(freq, cpad, rin, lin, cin) - impedance) ** 2))

    # SCAN, THEN REFINE
    # A trial cpad that leaves a non-positive series element costs inf. The scan is fine enough that
    # the best step's neighbours bracket the minimum.
    grid = np.arange(0.0, CPAD_LIMIT + 0.5 * CPAD_STEP, CPAD_STEP)
    costs = np.array([cost(c) for c in grid])
    if not np.any(np.isfinite(costs)):
        raise MeasureError(
            f"input fit: no pad capacitance up to {CPAD_LIMIT * 1e12:g} pF leaves positive series elements"
        )
    best = int(np.argmin(costs))
    if best == grid.size - 1:
        raise MeasureError(
            f"input fit: the best pad capacitance lies at the top of the search, {CPAD_LIMIT * 1e12:g} pF"
        )
    low, high = grid[max(best - 1, 0)], grid[best + 1]
    result = minimize_scalar(
        lambda picofarad: cost(picofarad * 1e-12),
        bounds=(low * 1e12, high * 1e12),
        method="bounded",
        options={"xatol": 1e-6},
    )
    cpad = float(grid[best])
    if result.success and result.fun < costs[best]:
        cpad = float(result.x) * 1e-12

    rin, lin, cin = series(cpad)
    worst = float(np.max(np.abs(input_impedance(freq, cpad, rin, lin, cin) - impedance)))
    if worst > INPUT_TOLERANCE:
        raise MeasureError(
            f"input fit: the model is up to {worst:.3g} ohm off the impedance, over {INPUT_TOLERANCE:g} ohm "
            f"(cpad {cpad * 1e15:.1f} fF)"
        )
    return cpad, rin, lin, cin


def fit_parallel_rlc(freq, admittance):
    """Parallel R, L and C from an admittance at a few frequencies."""
    conductance, capacitance, reciprocal_inductance = _fit_network(freq, admittance, "output", "admittance")
    return 1.0 / conductance, 1.0 / reciprocal_inductance, capacitance


# TRANSFER

def series_impedance(freq, rin, lin, cin):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return rin + 1j * omega * lin + 1.0 / (1j * omega * cin)


def input_impedance(freq, cpad, rin, lin, cin):
    """cpad at the pad in parallel with the series network."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 1.0 / (1j * omega * cpad + 1.0 / series_impedance(freq, rin, lin, cin))


def output_admittance(freq, rout, lout, cout):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 1.0 / rout + 1j * omega * cout + 1.0 / (1j * omega * lout)


def control_per_emf(freq, cpad, rin, lin, cin, rs=RS):
    """Voltage across the input capacitor per volt of source EMF."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    pad = input_impedance(freq, cpad, rin, lin, cin)
    current = pad / (rs + pad) / series_impedance(freq, rin, lin, cin)
    return current / (1j * omega * cin)


def model_gain(freq, parameters, load_admittance, rs=RS):
    """Small-signal gain of the model against the available voltage, half the EMF, as a complex ratio."""
    p = parameters
    control = control_per_emf(freq, p.cpad, p.rin, p.lin, p.cin, rs)
    total = output_admittance(freq, p.rout, p.lout, p.cout) + load_admittance
    return -2.0 * p.gm * control / total


def fit_transconductance(freq, gain, cpad, rin, lin, cin, rout, lout, cout, load_admittance, rs=RS):
    """gm that puts the model's gain magnitude on the measured one, least squares in dB."""
    freq = increasing("gain frequencies", freq)
    gain = finite("gain", gain)
    same_length(freq=freq, gain=gain)
    if np.any(gain == 0):
        raise MeasureError("gm fit: zero gain")
    unit = ModelParameters(cpad, rin, lin, cin, 1.0, 1.0, rout, lout, cout, 0.0, 1.0)
    shape = np.abs(model_gain(freq, unit, load_admittance, rs))
    return float(np.exp(np.mean(np.log(np.abs(gain) / shape))))


# COMPRESSION

def tanh_fundamental(x):
    """Fundamental amplitude of tanh(x sin t), per unit of x; 1 for small x."""
    x = np.atleast_1d(np.asarray(x, dtype=float))
    phase = 2 * np.pi * np.arange(DESCRIBING_POINTS) / DESCRIBING_POINTS
    sine = np.sin(phase)
    out = np.empty_like(x)
    small = np.abs(x) < 1e-6
    out[small] = 1.0
    big = ~small
    out[big] = 2.0 * np.mean(np.tanh(np.outer(x[big], sine)) * sine, axis=1) / x[big]
    return out


def tanh_compression_db(power_dbm, isat, gm, drive_per_emf):
    """Gain change of the tanh law at each available input power."""
    amplitude = np.array([emf_amplitude(p) for p in np.atleast_1d(power_dbm)])
    return 20.0 * np.log10(tanh_fundamental(gm * drive_per_emf * amplitude / isat))


def fit_saturation(power_dbm, gain_db, gm, drive_per_emf, least_drop=1.0):
    """isat of the tanh law that best follows a measured compression sweep, least squares in dB.

    The sweep must compress by at least least_drop dB, and the best isat must lie inside the search.
    """
    change = compression_db(power_dbm, gain_db)
    power_dbm = np.asarray(power_dbm, dtype=float)
    if change.min() > -least_drop:
        raise MeasureError(
            f"isat fit: the sweep ends at {power_dbm[-1]:.1f} dBm with {-change.min():.2f} dB of "
            f"compression, short of {least_drop:g} dB"
        )

    # SEARCH IN LOG(ISAT)
    # Between a limit reached at a hundredth of the smallest drive and one a hundred times the largest.
    drive = gm * drive_per_emf * np.array([emf_amplitude(p) for p in power_dbm])
    low, high = math.log(drive[0] / 100.0), math.log(drive[-1] * 100.0)

    def cost(log_isat):
        model = tanh_compression_db(power_dbm, math.exp(log_isat), gm, drive_per_emf)
        return float(np.sum((model - model[0] - change) ** 2))

    result = minimize_scalar(cost, bounds=(low, high), method="bounded", options={"xatol": 1e-6})
    if not result.success:
        raise MeasureError(f"isat fit did not converge: {result.message}")
    margin = 1e-3 * (high - low)
    if result.x < low + margin or result.x > high - margin:
        raise MeasureError("isat fit: the best value lies at the edge of the search")
    isat = math.exp(result.x)
    rms = math.sqrt(result.fun / power_dbm.size)
    return isat, rms


def tanh_intercept_dbm(isat, gm, drive_per_emf, rs=RS):
    """IIP3 of the tanh law in available power. Its cubic term gives an intercept drive of 2 isat / gm."""
    emf = 2.0 * isat / (gm * drive_per_emf)
    return 10.0 * math.log10(emf**2 / (8.0 * rs) / 1e-3)
