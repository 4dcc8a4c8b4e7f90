# ---------------------------------------------------------------------------
#  bias.py : tail current and power-up time of the bias path
# ---------------------------------------------------------------------------
import math
import os
from pathlib import Path

import numpy as np

from . import design as design_file
from . import model_line, render, spice, traces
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
    """Time from which the windowed current stays at or above fraction of settled.

    The charging current of the ramp can pass the level before the tail is
    up, so the last rise through it counts, not the first. A run that ends
    below it gives its last time, so a bound on the figure fails instead of
    passing on a missing value.
    """
    if not math.isfinite(settled) or settled <= 0:
        raise BiasError(f"the settled current must be positive, not {settled!r}")
    average = window_average(time, current, width)
    time = np.asarray(time, dtype=float)
    level = fraction * settled
    below = np.nonzero(average < level)[0]
    if len(below) == 0:
        return float(time[0]), True
    index = below[-1] + 1
    if index == len(time):
        return float(time[-1]), False

    # interpolate between the samples either side of the last rise
    low, high = average[index - 1], average[index]
    share = (level - low) / (high - low)
    return float(time[index - 1] + share * (time[index] - time[index - 1])), True


def tail_by_hand(reference_ua, mirror):
    """Tail current (mA) from the drawn ratios of both mirror stages."""
    stage = mirror["pmos_output_fingers"] / mirror["pmos_input_fingers"]
    tail = mirror["nmos_tail_fingers"] / mirror["nmos_input_fingers"]
    return reference_ua * stage * tail / 1e3


# ---------------------------------------------------------------------------
#  Testbench
# ---------------------------------------------------------------------------
GENERATOR  = "imptune bias"
DESIGN     = "designs/lo24.toml"
RAMP_NS    = 1.0
WINDOW_NS  = 12.0
STEP_PS    = 2

# About five periods of the carrier, which averages the ripple that the
# running core puts on the tail at twice its frequency.
AVERAGE_NS = 0.2

COLUMN = "i(vline)"


def mismatch_run(header_text):
    """True where the header loads the kit's mismatch libraries, as in a sample."""
    return any(line.lstrip().lower().startswith(".lib") and "_mismatch" in line
               for line in header_text.splitlines())


def deck(design, header, netlist, vdd, power_up):
    return render.deck(
        "bias/bias.sp.j2", generator=GENERATOR, header=header, netlist=netlist, vdd=f"{vdd:g}",
        vctrl=f"{vdd / 2:g}", ramp_ns=f"{RAMP_NS:g}", window_ns=f"{WINDOW_NS:g}", step_ps=STEP_PS,
        taps=model_line.taps(design["line"]["cells"]), power_up=power_up)


def run(design_path, folder, header, netlist, vdd, power_up=None):
    """Operating point, and the power-up unless the header is a mismatch sample's or power_up is False."""
    design = design_file.load(design_path)
    folder = Path(folder)
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not Path(path).is_file():
            raise BiasError(f"no {what} file {path}")
    if power_up is None:
        power_up = not mismatch_run(Path(header).read_text())
    text = deck(design, Path(header).resolve(), Path(netlist).resolve(), vdd, power_up)
    values = spice.measures(spice.run(folder, "bias.sp", text), "ibias_ua", "itail_ma")
    if not power_up:
        return values, None
    columns = traces.read(folder / "bias.txt", [COLUMN], merge_equal=True)
    found, reached = settle_time(columns["time"], columns[COLUMN], values["itail_ma"] * 1e-3,
                                 AVERAGE_NS * 1e-9)
    return values, (found * 1e9, reached)


def add_arguments(parser):
    environment = os.environ.get
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--folder", default=environment("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=environment("SIGNOFF_HEADER"),
                        help="models, temperature and model line (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=environment("SIGNOFF_NETLIST"),
                        help="netlist of both cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--vdd", type=float, default=environment("SIGNOFF_VDD"), help="supply (default $SIGNOFF_VDD)")


def command(args):
    """Print the cell's current and the tail; a mismatch sample has no power-up."""
    for name in ("folder", "header", "netlist", "vdd"):
        if getattr(args, name) in (None, ""):
            raise BiasError(f"no --{name}: give it or run under signoff")
    values, power_up = run(args.design, args.folder, args.header, args.netlist, float(args.vdd))
    print(f"ibias_ua = {values['ibias_ua']:.6g}")
    print(f"itail_ma = {values['itail_ma']:.6g}")
    if power_up is None:
        print("power-up: not run in a mismatch sample, whose rows read the operating point")
        return True
    t_bias, reached = power_up
    if not reached:
        print(f"power-up: the tail did not reach 90 % of {values['itail_ma']:.4g} mA by the window end")
    print(f"t_bias_ns = {t_bias:.6g}")
    return True
