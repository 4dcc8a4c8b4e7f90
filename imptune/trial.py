# ---------------------------------------------------------------------------
#  trial.py : one design drawn, extracted and simulated
# ---------------------------------------------------------------------------
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import design as design_file
from . import openend, render, spice, tune
from .errors import ImptuneError

ROOT = Path(__file__).resolve().parent.parent

# vctrl of the open-end sweep, cut at each corner's supply
VCTRL = (0.0, 0.2, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2)


class TrialError(ImptuneError):
    pass


@dataclass
class Result:
    folder:  Path
    sweeps:  dict = field(default_factory=dict)
    tune:    list = field(default_factory=list)


# Magic names the nodes of an extracted net in an order that follows its
# memory addresses, so two extractions of one layout name them differently
# and ngspice orders its matrix differently (figures moved in the fourth
# digit). The build runs with address randomisation off, which makes the
# netlist the same byte for byte, so a search reproduces its figures.
def fixed_addresses():
    command = ["setarch", os.uname().machine, "-R"]
    try:
        done = subprocess.run([*command, "true"], capture_output=True)
    except OSError as error:
        raise TrialError(f"setarch cannot run: {error}") from error
    if done.returncode != 0:
        raise TrialError(f"setarch -R fails here: {done.stderr.decode().strip()}")
    return command


def build(design_path, folder):
    """Draw and extract swvco_active and write the model line of the design into folder/build."""
    folder = Path(folder)
    build_dir = folder / "build"
    build_dir.mkdir(parents=True, exist_ok=True)
    log = folder / "build.log"

    # No swvco_core is drawn here, so the model line takes the design's own geometry.
    command = [*fixed_addresses(), "make", "-s", "--no-print-directory", f"BUILD={build_dir.resolve()}",
               f"DESIGN={Path(design_path).resolve()}", "LINE_FROM=design", "reduced", "line"]
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise TrialError(f"the design in {design_path} does not build, see {log}")
    netlist = build_dir / "reduced" / "swvco_active.spice"
    line = build_dir / "line" / "cps_line.spice"
    for path in (netlist, line):
        if not path.is_file():
            raise TrialError(f"the build wrote no {path}")
    return netlist, line


# Corners of the open-end sweep: process, temperature, supply and the
# reference scale, with the MIM corner as a fifth entry where it is not
# typical. A scale below 1 gives the lowest tail that the bias cell's
# spread allows.
def corner_name(corner):
    process, temp, vdd, scale, *cap = corner
    return f"{process}_{temp:g}_{vdd:g}_{scale:g}" + "".join(f"_{value}" for value in cap)


def sweep(design, folder, netlist, line, corners, vctrl=VCTRL, workers=None):
    """Open-end sweep at each (process, temp, vdd, reference scale[, MIM corner])."""
    def one(corner):
        process, temp, vdd, scale, *cap = corner
        scaled = design_file.scaled_reference(design, scale)
        points = tuple(value for value in vctrl if value <= vdd + 1e-9)
        return corner, openend.sweep(scaled, Path(folder) / corner_name(corner), openend.models(process, temp, *cap),
                                     Path(netlist).resolve(), Path(line).resolve(), vdd, points, process, temp)
    with ThreadPoolExecutor(max_workers=workers or len(corners)) as pool:
        return dict(pool.map(one, corners))


def tune_deck(design, netlist, line, fractions=(0, 0.5, 1)):
    """The sign-off tune deck at tt, 27 C and 1.2 V with its own header, for runs outside signoff."""
    text = render.template("templates/benches/tune.sp.j2", design=design, design_path="trial",
                           generator="imptune trial")
    header = "\n".join([*openend.models("tt", 27), ".param vdd=1.2",
                        f".include {Path(line).resolve()}", f".include {Path(netlist).resolve()}"])
    text = text.replace("* swvco tune bench", f"* swvco tune bench\n{header}", 1)
    text = text.replace(".control", ".control\nset num_threads=1", 1)
    if tuple(fractions) != (0, 0.5, 1):
        raise TrialError("the tune deck runs vctrl at 0, vdd/2 and vdd only")
    return text


def run_tune(design, folder, netlist, line):
    folder = Path(folder)
    spice.run(folder, "tune.sp", tune_deck(design, netlist, line))
    return tune.read_points(folder)


def run(design_path, folder, corners, with_tune=True):
    """Build, sweep and, where asked, run the tune deck at tt."""
    design = design_file.load(design_path)
    folder = Path(folder)
    netlist, line = build(design_path, folder)
    result = Result(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweeps = pool.submit(sweep, design, folder / "sweep", netlist, line, corners)
        tuned = pool.submit(run_tune, design, folder / "tune", netlist, line) if with_tune else None
        result.sweeps = sweeps.result()
        result.tune = tuned.result() if tuned else []
    return result


def cores():
    return max(1, len(os.sched_getaffinity(0)))
