import math

import numpy as np

from .checks import finite
from .errors import MeasureError
from .tone import tone_amplitude

RS = 50.0


def available_dbm(emf_amplitude, rs=RS):
    """Available power of a sine source of peak EMF emf_amplitude behind rs."""
    if not emf_amplitude > 0:
        raise MeasureError(f"source amplitude {emf_amplitude} is not positive")
    return 10.0 * math.log10(emf_amplitude**2 / (8.0 * rs) / 1e-3)


def emf_amplitude(power_dbm, rs=RS):
    """Peak EMF of a source behind rs whose available power is power_dbm."""
    return math.sqrt(8.0 * rs * 1e-3 * 10.0 ** (power_dbm / 10.0))


def two_tone_products(time, volts, first, second, start, spacings=1):
    """Amplitudes of both tones and both third-order products, keyed 'low', 'high', 'im3_low', 'im3_high'.

    The window holds a whole number of periods of every tone, so it spans spacings periods of
    the tone spacing and both tones must be whole multiples of that spacing.
    """
    low, high = sorted((float(first), float(second)))
    spacing = high - low
    if not low > 0 or not spacing > 0:
        raise MeasureError(f"two-tone: tones {first:g} and {second:g} Hz must be positive and different")
    if int(spacings) != spacings or spacings < 1:
        raise MeasureError(f"two-tone: spacings must be a whole number of at least 1, not {spacings}")

    ratio = low / spacing
    if abs(ratio - round(ratio)) > 1e-6 * ratio:
        raise MeasureError(f"two-tone: {low:g} Hz is not a whole multiple of the {spacing:g} Hz spacing")
    window = spacings / spacing

    frequencies = {
        "low": low,
        "high": high,
        "im3_low": 2.0 * low - high,
        "im3_high": 2.0 * high - low,
    }
    if frequencies["im3_low"] <= 0:
        raise MeasureError("two-tone: the lower third-order product falls at or below 0 Hz")
    return {
        name: tone_amplitude(time, volts, frequency, start, round(frequency * window))
        for name, frequency in frequencies.items()
    }


def input_intercept_dbm(tone_dbm, products):
    """IIP3 from one two-tone run, the worse of the two sidebands.

    Each sideband pairs a product with its nearer tone: IIP3 = Pin + (Ptone - Pim3) / 2.
    """
    values = finite(
        "two-tone amplitudes",
        [products["low"], products["high"], products["im3_low"], products["im3_high"]],
        float,
    )
    if np.any(values <= 0):
        raise MeasureError("two-tone: a tone or product has zero amplitude")
    low, high, im3_low, im3_high = values
    lower = tone_dbm + 10.0 * math.log10(low / im3_low)
    upper = tone_dbm + 10.0 * math.log10(high / im3_high)
    return min(lower, upper)
