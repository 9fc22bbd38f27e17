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


@dataclass
class ModelParameters:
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


def _fit_network(freq, values, name, kind):
    """Mean real part, and a and b of the imaginary part a w - b / w, from a few frequencies."""
    freq = increasing(f"{name} frequencies", freq)
    values = finite(f"{name} {kind}", values)
    same_length(freq=freq, values=values)
    if freq.size < 3:
        raise MeasureError(f"{name} fit: {freq.size} frequencies, at least 3 needed")
    real = float(np.mean(values.real))
    if not real > 0:
        raise MeasureError(f"{name} fit: the real part {real:.3g} is not positive")
    return (real,) + _reactance_fit(2 * np.pi * freq, values.imag, f"{name} fit")


def fit_series_rlc(freq, impedance):
    """Series R, L and C from an impedance at a few frequencies."""
    resistance, inductance, elastance = _fit_network(freq, impedance, "input", "impedance")
    return resistance, inductance, 1.0 / elastance


def fit_parallel_rlc(freq, admittance):
    """Parallel R, L and C from an admittance at a few frequencies."""
    conductance, capacitance, reciprocal_inductance = _fit_network(freq, admittance, "output", "admittance")
    return 1.0 / conductance, 1.0 / reciprocal_inductance, capacitance


# TRANSFER

def input_impedance(freq, rin, lin, cin):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return rin + 1j * omega * lin + 1.0 / (1j * omega * cin)


def output_admittance(freq, rout, lout, cout):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 1.0 / rout + 1j * omega * cout + 1.0 / (1j * omega * lout)


def control_per_emf(freq, rin, lin, cin, rs=RS):
    """Voltage across the input capacitor per volt of source EMF."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 1.0 / ((rs + input_impedance(freq, rin, lin, cin)) * 1j * omega * cin)


def model_gain(freq, parameters, load_admittance, rs=RS):
    """Small-signal gain of the model against the available voltage, half the EMF, as a complex ratio."""
    p = parameters
    control = control_per_emf(freq, p.rin, p.lin, p.cin, rs)
    total = output_admittance(freq, p.rout, p.lout, p.cout) + load_admittance
    return -2.0 * p.gm * control / total


def fit_transconductance(freq, gain, rin, lin, cin, rout, lout, cout, load_admittance, rs=RS):
    """gm that puts the model's gain magnitude on the measured one, least squares in dB."""
    freq = increasing("gain frequencies", freq)
    gain = finite("gain", gain)
    same_length(freq=freq, gain=gain)
    if np.any(gain == 0):
        raise MeasureError("gm fit: zero gain")
    unit = ModelParameters(rin, lin, cin, 1.0, 1.0, rout, lout, cout, 0.0, 1.0)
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
