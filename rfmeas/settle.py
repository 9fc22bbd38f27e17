import numpy as np

from .checks import finite, increasing, same_length
from .errors import MeasureError


def settled_time(time, volts, start, stop, band=0.02, hold=300e-9):
    """Time from start until the waveform enters, for good, the band around its value at stop.

    Fails unless it has stayed inside the band for at least hold before stop. For a
    single pole this passes only when the time constant is short enough to leave the
    waveform within about 1.5% of its final value at stop, so it never passes a gate
    still more than the band away.
    """
    time = increasing("settle time", time)
    volts = finite("settle volts", volts, float)
    same_length(time=time, volts=volts)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(
            f"settle: {start:g} to {stop:g} s is not inside the data's {time[0]:g} to {time[-1]:g} s"
        )
    if not 0 < hold < stop - start:
        raise MeasureError(f"settle: hold {hold:g} s does not fit between {start:g} and {stop:g} s")

    final = float(np.interp(stop, time, volts))
    if final == 0:
        raise MeasureError(f"settle: the waveform is at 0 V at {stop:g} s")
    window = (time >= start) & (time <= stop)
    outside = np.flatnonzero(window & (np.abs(volts - final) > band * abs(final)))
    entered = start if outside.size == 0 else time[outside[-1] + 1]
    if stop - entered < hold:
        raise MeasureError(
            f"not settled: the waveform entered {band:.0%} of its {final:.4g} V at {stop:g} s"
            f" only {(stop - entered) * 1e9:.0f} ns before it, {hold * 1e9:.0f} ns are needed"
        )
    return entered - start
