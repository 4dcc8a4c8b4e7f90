# ---------------------------------------------------------------------------
#  tune.py : figures of the tune testbench from its waveforms
# ---------------------------------------------------------------------------
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import traces, waveform
from .errors import ImptuneError
from .fom import tuning_range_pct

# The deck writes one file a tuning point, tune_0.txt for vctrl = 0 and so
# on, with these columns.
PATTERN  = "tune_{index}.txt"
POINTS   = 3
COLUMNS  = ("v(la0)", "v(lb0)", "v(vctrl)", "v(xcore.tail)", "i(vdd)")

CYCLES    = 40
WINDOW    = 20
TOLERANCE = 0.02

# least settled swing, the specification's swing row
SWING_MIN_VPP = 0.6


class TuneError(ImptuneError):
    pass


@dataclass(frozen=True)
class Point:
    vctrl_v:    float
    freq_ghz:   float
    swing_vpp:  float
    idd_ma:     float
    vox_peak_v: float
    vds_peak_v: float
    settled:    bool


def point(columns, cycles=CYCLES, window=WINDOW, tolerance=TOLERANCE):
    """Figures of one tuning point over its last 'cycles' periods."""
    time = columns["time"]
    la, lb = columns["v(la0)"], columns["v(lb0)"]
    differential = la - lb
    try:
        settled = waveform.settled(time, differential, window, tolerance)
        freq = waveform.frequency(time, differential, cycles)
        kept_time, _ = waveform.window(time, differential, cycles)
    except waveform.WaveformError:
        # too few periods: a dead or very slow oscillator
        return Point(float(np.median(columns["v(vctrl)"])), float("nan"), float(np.ptp(differential)),
                     float("nan"), float("nan"), float("nan"), False)
    keep = (time >= kept_time[0]) & (time <= kept_time[-1])
    vctrl = columns["v(vctrl)"][keep]
    tail = columns["v(xcore.tail)"][keep]

    # The supply source's current is negative while it delivers power.
    idd = -columns["i(vdd)"][keep]
    average = float(np.trapezoid(idd, time[keep]) / (time[keep][-1] - time[keep][0]))

    # gate oxide of the varactors at the open end, drain to source of the pair
    oxide = max(np.max(np.abs(la[keep] - vctrl)), np.max(np.abs(lb[keep] - vctrl)))
    drain = max(np.max(np.abs(la[keep] - tail)), np.max(np.abs(lb[keep] - tail)))
    return Point(float(np.median(vctrl)), freq / 1e9, float(np.ptp(differential[keep])), average * 1e3,
                 float(oxide), float(drain), settled)


def figures(points):
    """Bench figures over the tuning points, or None where a point has not settled."""
    if not points:
        raise TuneError("no tuning points")
    if not all(one.settled for one in points):
        return None
    frequencies = [one.freq_ghz for one in points]
    low, high = min(frequencies), max(frequencies)
    return {
        "fmin_ghz":   low,
        "fmax_ghz":   high,
        "range_pct":  tuning_range_pct(low, high),
        "swing_vpp":  min(one.swing_vpp for one in points),
        "idd_ma":     max(one.idd_ma for one in points),
        "vox_peak_v": max(one.vox_peak_v for one in points),
        "vds_peak_v": max(one.vds_peak_v for one in points),
    }


def read_points(folder, count=POINTS):
    folder = Path(folder)
    return [point(traces.read(folder / PATTERN.format(index=index), COLUMNS)) for index in range(count)]


def report(points):
    lines = []
    for index, one in enumerate(points):
        lines.append(f"point{index}_vctrl_v = {one.vctrl_v:.6g}")
        lines.append(f"point{index}_swing_vpp = {one.swing_vpp:.6g}")
        if one.settled:
            lines.append(f"point{index}_freq_ghz = {one.freq_ghz:.6g}")
    found = figures(points)
    if found is None:
        unsettled = sum(not one.settled for one in points)
        lines.append(f"unsettled_points = {unsettled}")
    else:
        lines += [f"{name} = {value:.6g}" for name, value in found.items()]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
#  Command
# ---------------------------------------------------------------------------
def add_arguments(parser):
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the tune deck (default $SIGNOFF_DIR)")


def command(args):
    """Print the figures; an unsettled point is no failure of this command, it prints no figure."""
    if not args.folder:
        raise TuneError("no run folder: give one or set SIGNOFF_DIR")
    print(report(read_points(args.folder)))
    return True
