import numpy as np

from .checks import finite, increasing, same_length
from .errors import MeasureError


def compression_db(power_dbm, gain_db):
    """Gain change at each point of a power sweep against its first, small-signal point."""
    power_dbm = increasing("sweep power", power_dbm)
    gain_db = finite("sweep gain", gain_db, float)
    same_length(power=power_dbm, gain=gain_db)
    if power_dbm.size < 3:
        raise MeasureError(f"compression: {power_dbm.size} sweep points, at least 3 needed")
    return gain_db - gain_db[0]


def input_compression_dbm(power_dbm, gain_db, drop=1.0):
    """Input power at which the gain has first fallen by drop dB, interpolated in the sweep.

    A sweep whose gain never falls that far is cut short and fails.
    """
    if not drop > 0:
        raise MeasureError(f"compression: drop {drop} dB is not positive")
    change = compression_db(power_dbm, gain_db)
    power_dbm = np.asarray(power_dbm, dtype=float)
    below = np.flatnonzero(change <= -drop)
    if below.size == 0:
        raise MeasureError(
            f"compression: the sweep ends at {power_dbm[-1]:.1f} dBm with the gain "
            f"{-change.min():.2f} dB down at most, short of {drop:g} dB"
        )
    index = int(below[0])
    fraction = (-drop - change[index - 1]) / (change[index] - change[index - 1])
    return float(power_dbm[index - 1] + fraction * (power_dbm[index] - power_dbm[index - 1]))
