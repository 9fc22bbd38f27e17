import contextlib
import io

import numpy as np

from .checks import finite, increasing, same_length
from .errors import MeasureError

# skrf prints a matplotlib notice on stdout when imported. Bench figures are
# read from stdout, so the import runs with stdout captured.
with contextlib.redirect_stdout(io.StringIO()):
    import skrf

BOLTZMANN = 1.380649e-23


def _result(array):
    return array.item() if array.ndim == 0 else array


# DECIBELS

def db20(x):
    magnitude = np.abs(finite("db20 input", x))
    with np.errstate(divide="ignore"):
        return _result(20.0 * np.log10(magnitude))


def db10(x):
    magnitude = np.abs(finite("db10 input", x))
    with np.errstate(divide="ignore"):
        return _result(10.0 * np.log10(magnitude))


# GAIN, MATCH, NOISE

def gain_db(v_out, emf):
    """Gain against the available voltage of a matched source, half its EMF."""
    v_out = finite("v_out", v_out)
    emf = finite("emf", emf)
    if np.any(emf == 0):
        raise MeasureError("emf: zero")
    return db20(v_out / (np.abs(emf) / 2.0))


def reflection(v_port, emf, z0=50.0):
    """Gamma of a port fed by emf through a resistor equal to z0."""
    v_port = finite("v_port", v_port)
    emf = finite("emf", emf)
    if np.any(emf == 0):
        raise MeasureError("emf: zero")
    if not z0 > 0:
        raise MeasureError(f"z0: {z0} is not positive")
    return _result(2.0 * v_port / emf - 1.0)


def noise_figure_db(inoise, rs=50.0, t0=290.0):
    """NF from ngspice inoise_spectrum (V/sqrt(Hz) at the source EMF)."""
    inoise = finite("inoise", inoise, float)
    if np.any(inoise <= 0):
        raise MeasureError("inoise: non-positive value")
    if not (rs > 0 and t0 > 0):
        raise MeasureError(f"rs {rs} and t0 {t0} must be positive")
    return _result(10.0 * np.log10(inoise**2 / (4.0 * BOLTZMANN * t0 * rs)))


# TWO-PORT

def two_port(freq, v11, v21, v12, v22, emf=1.0, z0=50.0):
    """S-parameters from a port-1-fed run (v11, v21) and a port-2-fed run (v12, v22)."""
    freq = increasing("freq", freq)
    voltages = {
        name: finite(name, values)
        for name, values in (("v11", v11), ("v21", v21), ("v12", v12), ("v22", v22))
    }
    same_length(freq=freq, **voltages)
    if emf == 0:
        raise MeasureError("emf: zero")
    if not z0 > 0:
        raise MeasureError(f"z0: {z0} is not positive")

    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = reflection(voltages["v11"], emf, z0)
    s[:, 1, 0] = 2.0 * voltages["v21"] / emf
    s[:, 0, 1] = 2.0 * voltages["v12"] / emf
    s[:, 1, 1] = reflection(voltages["v22"], emf, z0)
    frequency = skrf.Frequency.from_f(freq, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=z0)


def mu(network):
    """Edwards-Sinsky mu, for a source on port 1."""
    if network.nports != 2:
        raise MeasureError(f"mu needs a two-port, got {network.nports} ports")
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))
