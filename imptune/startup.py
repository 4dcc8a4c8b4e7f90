# ---------------------------------------------------------------------------
#  startup.py : start-up testbench of the extracted core
# ---------------------------------------------------------------------------
import math
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design as design_file
from . import model_line
from . import openend
from . import render
from . import spice
from . import traces
from . import waveform
from .errors import ImptuneError

GENERATOR = "imptune startup"
DESIGN    = "designs/lo24.toml"

# run
RAMP_NS    = 1.0
LIMIT_NS   = 20.0
WINDOW_NS  = 21.0
CHECK_NS   = 0.5
PERIODS    = 20
TOLERANCE  = 0.02
# The deck's windows last 20 periods of the small-signal frequency, not 20
# whole periods of the run, so it stops only at half the tolerance that the
# figure is judged on. A run that it stopped at 2 % grew 2.05 % between
# the windows of the post-check and read as not started.
STOP_TOLERANCE = TOLERANCE / 2
STARTED    = 0.6
THRESHOLD  = 0.9

# early end
SUPPLY_TOLERANCE = 0.01
GROWTH_MARGIN    = 2.0
LEAST_GAIN       = 1.05
# ngspice's words for a transient that cannot go on
TIMESTEP = "Timestep too small"

ENDINGS = {1: "settled", 2: "window", 3: "limit", 4: "growth", 5: "stalled"}
CODES   = {name: code for code, name in ENDINGS.items()}

# noise, about the tank's kT/C level
NOISE_UV   = 100.0
NOISE_PS   = 5

COLUMNS = ("v(la0)", "v(lb0)")


class StartupError(ImptuneError):
    pass


@dataclass(frozen=True)
class Start:
    started:     bool
    t_start_ns:  float | None
    settled_vpp: float
    end_ns:      float


def sweep_points(vdd, step=0.1):
    """vctrl from 0 to vdd in steps of 0.1 V, vdd itself included."""
    count = math.floor(vdd / step + 1e-9)
    points = [round(step * index, 6) for index in range(count + 1)]
    if vdd - points[-1] > 1e-9:
        points.append(round(vdd, 6))
    return tuple(points)


def noise_ua(loss_ms, c_ff, noise_uv=NOISE_UV, noise_ps=NOISE_PS):
    """Current held for noise_ps that gives noise_uv rms across a parallel tank of G and C."""
    if not (loss_ms > 0 and c_ff > 0):
        raise StartupError(f"the tank needs a positive loss and capacitance, not {loss_ms} mS and {c_ff} fF")
    return noise_uv * math.sqrt(2 * loss_ms * 1e-3 * c_ff * 1e-15 / (noise_ps * 1e-12))


def growth_bound(point):
    """Upper bound on the envelope's small-signal growth rate, per second."""
    values = (point.g_ms, point.loss_ms, point.c_ff)
    if not (all(map(math.isfinite, values)) and point.loss_ms > 0 and point.c_ff > 0):
        raise StartupError(f"no growth bound from G = {point.g_ms} mS, a loss of {point.loss_ms} mS "
                           f"and C = {point.c_ff} fF")
    # Twice the parallel-tank rate, with the loop gain taken as 1.05 at least,
    # so that an error of the tank fitted at one frequency, or a loop gain
    # near 1, cannot end a run that would have started.
    excess = max(point.loop_gain, LEAST_GAIN) - 1
    return GROWTH_MARGIN * point.loss_ms * 1e-3 * excess / (2 * point.c_ff * 1e-15)


# Bias and tail settle within this of the ramp (the start-up budget), and
# the envelope then grows from the injected noise at the small-signal rate.
SETTLE_NS = 8.0


def estimate_ns(point, settle_ns=SETTLE_NS):
    """Start time from an open-end point: settling, then small-signal growth from the noise to 90 % of the
    started swing. A point that cannot grow gives infinity."""
    values = (point.g_ms, point.loss_ms, point.c_ff)
    if not (all(map(math.isfinite, values)) and point.loss_ms > 0 and point.c_ff > 0):
        raise StartupError(f"no start estimate from G = {point.g_ms} mS, a loss of {point.loss_ms} mS "
                           f"and C = {point.c_ff} fF")
    rate = point.loss_ms * 1e-3 * (point.loop_gain - 1) / (2 * point.c_ff * 1e-15)
    if not rate > 0:
        return math.inf
    noise_vpp = 2 * math.sqrt(2) * NOISE_UV * 1e-6
    return settle_ns + math.log(THRESHOLD * STARTED / noise_vpp) / rate * 1e9


def start_time(time, differential, periods=PERIODS, tolerance=TOLERANCE, started_vpp=STARTED,
               threshold=THRESHOLD):
    """Time from the ramp start until the envelope first reaches 90 % of its settled value.

    The envelope is the peak-to-peak value over each period, the period
    taken from the last whole periods of the run. A run counts as started
    only when its last two windows of 'periods' periods agree within the
    tolerance and the last one reaches started_vpp. A run that has not
    started has no start time.
    """
    time, differential = waveform._checked(time, differential)
    end_ns = float(time[-1] * 1e9)
    try:
        settled = waveform.settled(time, differential, periods, tolerance)
        final = waveform.swing(time, differential, periods)
        period = 1.0 / waveform.frequency(time, differential, periods)
    except waveform.WaveformError:
        tail = differential[-max(3, len(differential) // 20):]
        return Start(False, None, float(np.ptp(tail)), end_ns)
    if not settled or final < started_vpp:
        return Start(False, None, final, end_ns)

    edges = np.arange(time[0], time[-1], period)
    for start, stop in zip(edges[:-1], edges[1:]):
        keep = (time >= start) & (time <= stop)
        if np.count_nonzero(keep) >= 2 and np.ptp(differential[keep]) >= threshold * final:
            return Start(True, min(stop * 1e9, end_ns), final, end_ns)
    return Start(False, None, final, end_ns)


def ending(log):
    """How the deck ended its run, from the code it prints."""
    try:
        code = spice.measures(log, "startup_end")["startup_end"]
    except spice.SpiceError as error:
        raise StartupError(f"the start-up run did not say how it ended: {error}") from None
    if code not in ENDINGS:
        raise StartupError(f"the start-up run ended with the unknown code {code:g}")
    return ENDINGS[int(code)]


def deck(design, header, netlist, vdd, chosen, window_ns=WINDOW_NS, early_end=True, klu=True):
    first_ns = RAMP_NS + 2 * PERIODS / chosen.freq_ghz + CHECK_NS
    pauses = math.ceil((window_ns - first_ns) / CHECK_NS) + 2
    return render.deck(
        "startup/startup.sp.j2", generator=GENERATOR, header=header, netlist=netlist, pauses=pauses,
        vdd=f"{vdd:g}", vctrl=chosen.vctrl, loop_gain=chosen.loop_gain, freq_ghz=chosen.freq_ghz,
        loss_ms=chosen.loss_ms, c_ff=chosen.c_ff, ramp_ns=f"{RAMP_NS:g}",
        reference_ua=f"{design['mirror']['reference_ua']:g}",
        noise_ua=noise_ua(chosen.loss_ms, chosen.c_ff), noise_ps=NOISE_PS, noise_uv=f"{NOISE_UV:g}",
        taps=model_line.taps(design["line"]["cells"]), periods=PERIODS, check_ns=f"{CHECK_NS:g}",
        tolerance_pct=100 * STOP_TOLERANCE, started_vpp=f"{STARTED:g}", window_ns=f"{window_ns:g}",
        first_ns=first_ns, early_end=early_end, limit_ns=f"{LIMIT_NS:g}",
        reach_vpp=f"{THRESHOLD * STARTED:g}", growth_bound=growth_bound(chosen),
        supply_tolerance=SUPPLY_TOLERANCE, growth_margin=f"{GROWTH_MARGIN:g}",
        least_gain=f"{LEAST_GAIN:g}", endings=ENDINGS, klu=klu)


def run(design_path, folder, header, netlist, vdd, reference_scale=1.0, early_end=True):
    """Sweep, then power up at the point of lowest loop gain: chosen point, start and ending."""
    design = design_file.scaled_reference(design_file.load(design_path), reference_scale)
    folder = Path(folder)
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not Path(path).is_file():
            raise StartupError(f"no {what} file {path}")
    points = openend.sweep(design, folder / "sweep", [f".include {Path(header).resolve()}"],
                           Path(netlist).resolve(), None, vdd, sweep_points(vdd))
    chosen = openend.worst(points)
    text = deck(design, Path(header).resolve(), Path(netlist).resolve(), vdd, chosen, early_end=early_end)
    try:
        log = spice.run(folder, "startup.sp", text)
    except spice.SpiceError as error:
        # KLU can stop a run with a timestep too small where the run pauses,
        # which the default solver passes, so the run is repeated with it.
        if TIMESTEP not in str(error):
            raise
        shutil.copyfile(folder / "startup.log", folder / "startup_klu.log")
        print("startup: KLU stopped the run with a timestep too small, so it was run again with the "
              "default solver (KLU log in startup_klu.log)")
        text = deck(design, Path(header).resolve(), Path(netlist).resolve(), vdd, chosen,
                    early_end=early_end, klu=False)
        log = spice.run(folder, "startup.sp", text)
    ended = ending(log)
    if ended == "stalled":
        raise StartupError(f"the start-up run in {folder} stalled: its time stopped advancing before the "
                           f"window end, so it has no figure")
    columns = traces.read(folder / "startup.txt", COLUMNS, merge_equal=True)
    found = start_time(columns["time"], columns["v(la0)"] - columns["v(lb0)"])

    # a run cut short has stayed under 90 % of the least started swing
    if found.started and ended in ("limit", "growth"):
        raise StartupError(f"the run was ended by the {ended} rule at {found.end_ns:.4g} ns, "
                           f"yet reads as started at {found.t_start_ns:.4g} ns")
    return chosen, found, ended


# ---------------------------------------------------------------------------
#  Command
# ---------------------------------------------------------------------------
def add_arguments(parser):
    environment = os.environ.get
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--folder", default=environment("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=environment("SIGNOFF_HEADER"),
                        help="models, temperature and model line (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=environment("SIGNOFF_NETLIST"),
                        help="the core's netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--vdd", type=float, default=environment("SIGNOFF_VDD"), help="supply (default $SIGNOFF_VDD)")
    parser.add_argument("--reference-scale", type=float, default=1.0,
                        help="scale of the design's reference current, in the sweep and the power-up")
    parser.add_argument("--no-early-end", dest="early_end", action="store_false",
                        help="run to the window end unless settled, for characterisation")


def command(args):
    """Print the run's figures; a run that has not started prints no t_start_ns."""
    for name in ("folder", "header", "netlist", "vdd"):
        if getattr(args, name) in (None, ""):
            raise StartupError(f"no --{name}: give it or run under signoff")
    chosen, found, ended = run(args.design, args.folder, args.header, args.netlist, float(args.vdd),
                               args.reference_scale, args.early_end)
    print(f"vctrl_v = {chosen.vctrl:.6g}")
    print(f"loop_gain = {chosen.loop_gain:.6g}")
    print(f"settled_vpp = {found.settled_vpp:.6g}")
    print(f"started = {int(found.started)}")
    print(f"end_ns = {found.end_ns:.6g}")
    # the ending as a number, because signoff reads every 'name = value' line as a figure
    print(f"end_code = {CODES[ended]}")
    print(f"run ended by: {ended}")
    if found.started:
        print(f"t_start_ns = {found.t_start_ns:.6g}")
    return True
