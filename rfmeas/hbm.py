from dataclasses import dataclass

import numpy as np

from .checks import finite, increasing, same_length
from .errors import MeasureError
from .wrdata import read_wrdata

# LIMITS INTO A SHORT
PEAK_PER_VOLT = (1.20 / 2000, 1.48 / 2000)  # A/V, 1.20 to 1.48 A at 2 kV
RISE_LIMITS = (2e-9, 10e-9)
DECAY_LIMITS = (130e-9, 170e-9)
DECAY_LEVEL = 0.368


@dataclass(frozen=True)
class HbmFigures:
    peak: float  # A, signed
    rise: float  # s, 10% to 90% of the peak
    decay: float  # s, peak to 36.8% of the peak


def _rising_crossing(time, magnitude, peak_index, level):
    index = np.flatnonzero(magnitude[:peak_index] < level)[-1]
    return float(np.interp(level, magnitude[index:index + 2], time[index:index + 2]))


def _falling_crossing(time, magnitude, peak_index, level):
    at_or_below = np.flatnonzero(magnitude[peak_index:] <= level)
    if at_or_below.size == 0:
        raise MeasureError(
            f"hbm: the current never falls to {DECAY_LEVEL:.1%} of its peak ({level:.4g} A) within the"
            f" record, which ends at {time[-1] * 1e9:.1f} ns with {magnitude[-1]:.4g} A"
        )
    index = peak_index + at_or_below[0]

    # np.interp needs rising sample points, so the falling edge is read negated
    return float(np.interp(-level, -magnitude[index - 1:index + 1], time[index - 1:index + 1]))


def hbm_figures(time, current):
    """Peak current, 10-90% rise time and decay time of a discharge into a short.

    The crossings are taken on the magnitude of the current, so a negative discharge
    is measured like a positive one. The returned peak keeps its sign. Crossings are
    interpolated linearly between samples. The rise runs from the last upward
    crossing of 10% of the peak before it to the last one of 90%, and the decay ends
    at the first crossing of 36.8% after the peak.
    """
    time = increasing("hbm time", time)
    if np.iscomplexobj(current):
        raise MeasureError("hbm current: complex, a transient current is real")
    current = finite("hbm current", current, float)
    same_length(time=time, current=current)

    magnitude = np.abs(current)
    peak_index = int(np.argmax(magnitude))
    peak = magnitude[peak_index]
    if peak == 0:
        raise MeasureError("hbm: the current is zero throughout")

    if not np.any(magnitude[:peak_index] < 0.1 * peak):
        raise MeasureError(
            f"hbm: the current never rises through 10% and 90% of its peak; before the peak it is"
            f" at least {magnitude[:peak_index + 1].min():.4g} A against {0.1 * peak:.4g} A"
        )
    start = _rising_crossing(time, magnitude, peak_index, 0.1 * peak)
    top = _rising_crossing(time, magnitude, peak_index, 0.9 * peak)
    end = _falling_crossing(time, magnitude, peak_index, DECAY_LEVEL * peak)
    return HbmFigures(
        peak=float(current[peak_index]), rise=top - start, decay=end - float(time[peak_index])
    )


def hbm_figures_from_file(path, vector):
    """hbm_figures of one current vector of a transient wrdata file."""
    table = read_wrdata(path, min_rows=3)
    if table.scale_name.lower() != "time":
        raise MeasureError(f"{path}: scale '{table.scale_name}', a transient with scale 'time' is needed")
    return hbm_figures(table.scale, table[vector])


def hbm_violations(figures, volts):
    """Every miss of the standard's short-circuit waveform at a test voltage, as sentences.

    The peak limits scale with the magnitude of the voltage, and the peak must have
    the voltage's sign.
    """
    if not np.isfinite(volts) or volts == 0:
        raise MeasureError(f"hbm: test voltage {volts} V")
    low, high = (abs(volts) * limit for limit in PEAK_PER_VOLT)
    violations = []

    if np.sign(figures.peak) != np.sign(volts):
        violations.append(f"peak {figures.peak:.4g} A has the opposite sign to the {volts:g} V discharge")
    if not low <= abs(figures.peak) <= high:
        violations.append(
            f"peak {abs(figures.peak):.4g} A outside {low:.4g} to {high:.4g} A at {abs(volts):g} V"
        )
    if not RISE_LIMITS[0] <= figures.rise <= RISE_LIMITS[1]:
        violations.append(
            f"rise time {figures.rise * 1e9:.2f} ns outside"
            f" {RISE_LIMITS[0] * 1e9:g} to {RISE_LIMITS[1] * 1e9:g} ns"
        )
    if not DECAY_LIMITS[0] <= figures.decay <= DECAY_LIMITS[1]:
        violations.append(
            f"decay time {figures.decay * 1e9:.1f} ns outside"
            f" {DECAY_LIMITS[0] * 1e9:g} to {DECAY_LIMITS[1] * 1e9:g} ns"
        )
    return violations


def check_hbm(figures, volts):
    """Raises naming every violation of hbm_violations, returns the figures otherwise."""
    violations = hbm_violations(figures, volts)
    if violations:
        raise MeasureError(f"hbm waveform at {volts:g} V fails: " + "; ".join(violations))
    return figures
