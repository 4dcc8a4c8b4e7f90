# ---------------------------------------------------------------------------
#  bias.py : tail current and power-up time of the bias path
# ---------------------------------------------------------------------------
import math

import numpy as np

from .errors import ImptuneError

FRACTION = 0.9


class BiasError(ImptuneError):
    pass


def window_average(time, values, width):
    """Mean of values over the window of the given width that ends at each sample."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 3:
        raise BiasError("the waveform needs matching time and value columns of 3 samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise BiasError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BiasError("time does not rise strictly")
    if not width > 0:
        raise BiasError(f"the averaging window must be positive, not {width!r}")

    # trapezoidal running integral, read back at t - width
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    start = np.maximum(time - width, time[0])
    before = np.interp(start, time, area)
    span = time - start
    average = np.where(span > 0, (area - before) / np.where(span > 0, span, 1.0), values)
    return average


def settle_time(time, current, settled, width, fraction=FRACTION):
    """First time at which the windowed current reaches fraction of settled.

    A run that never gets there gives its last time, so a bound on the
    figure fails instead of passing on a missing value.
    """
    if not math.isfinite(settled) or settled <= 0:
        raise BiasError(f"the settled current must be positive, not {settled!r}")
    average = window_average(time, current, width)
    reached = np.nonzero(average >= fraction * settled)[0]
    time = np.asarray(time, dtype=float)
    if len(reached) == 0:
        return float(time[-1]), False
    index = reached[0]
    if index == 0:
        return float(time[0]), True

    # interpolate between the samples either side of the crossing
    low, high = average[index - 1], average[index]
    share = (fraction * settled - low) / (high - low) if high != low else 1.0
    return float(time[index - 1] + share * (time[index] - time[index - 1])), True


def tail_by_hand(reference_ua, mirror):
    """Tail current (mA) from the drawn ratios of both mirror stages."""
    stage = mirror["pmos_output_fingers"] / mirror["pmos_input_fingers"]
    tail = mirror["nmos_tail_fingers"] / mirror["nmos_input_fingers"]
    return reference_ua * stage * tail / 1e3
