import numpy as np

from .checks import finite, increasing, same_length
from .errors import MeasureError

POINTS_PER_CYCLE = 64  # uniform resample
MINIMUM_POINTS_PER_CYCLE = 4  # simulator points needed inside the window


def tone_amplitude(time, volts, frequency, start, cycles):
    """Peak amplitude of the tone at frequency over whole cycles from start."""
    time = increasing("tone time", time)
    volts = finite("tone volts", volts, float)
    same_length(time=time, volts=volts)
    if time.size < 2:
        raise MeasureError("tone: fewer than two samples")
    if not frequency > 0:
        raise MeasureError(f"tone: frequency {frequency} is not positive")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"tone: cycles must be a whole number of at least 1, not {cycles}")
    cycles = int(cycles)

    # WINDOW
    period = 1.0 / frequency
    stop = start + cycles * period
    slack = 1e-9 * cycles * period
    if start < time[0] - slack:
        raise MeasureError(f"tone: window starts at {start:g} s, before the data at {time[0]:g} s")
    if stop > time[-1] + slack:
        raise MeasureError(f"tone: window ends at {stop:g} s, past the data's end at {time[-1]:g} s")
    inside = np.count_nonzero((time >= start - slack) & (time <= stop + slack))
    if inside < MINIMUM_POINTS_PER_CYCLE * cycles:
        raise MeasureError(
            f"tone: {inside} samples in {cycles} cycles, at least {MINIMUM_POINTS_PER_CYCLE} a cycle needed"
        )

    # PROJECTION
    # The endpoint is left out so the samples tile whole periods evenly.
    count = POINTS_PER_CYCLE * cycles
    grid = start + period * np.arange(count) * cycles / count
    samples = np.interp(grid, time, volts)
    phase = 2.0 * np.pi * frequency * (grid - start)
    in_phase = 2.0 * np.mean(samples * np.cos(phase))
    quadrature = 2.0 * np.mean(samples * np.sin(phase))
    return float(np.hypot(in_phase, quadrature))
