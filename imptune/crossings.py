# ---------------------------------------------------------------------------
#  crossings.py : open-end sweep of the core at the crossings
# ---------------------------------------------------------------------------
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import design as design_file
from . import openend, trial
from .errors import ImptuneError

CONFIG  = "signoff/corners/crossings.toml"
WORKERS = 2

# The open-end deck sets the MOS and MIM corners only, so a crossing that
# names a resistor, HBT or parameter corner is refused rather than swept
# without it.
KEYS = {"name", "process", "temp", "vdd", "cap"}


class CrossingsError(ImptuneError):
    pass


@dataclass(frozen=True)
class Crossing:
    name:     str
    process:  str
    temp:     float
    vdd:      float
    cap:      str


def read(path=CONFIG):
    """The [[corner]] entries of the crossings file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"cannot read {path}: {error}") from None
    corners = table.get("corner")
    if not isinstance(corners, list) or not corners:
        raise CrossingsError(f"{path} names no [[corner]]")

    crossings = []
    for corner in corners:
        if not isinstance(corner, dict):
            raise CrossingsError(f"{path}: a [[corner]] is no table")
        label = corner.get("name", "without a name")
        extra = sorted(set(corner) - KEYS)
        if extra:
            raise CrossingsError(f"{path}: corner {label} sets {', '.join(extra)}, which the open-end deck cannot")
        missing = sorted({"name", "process", "temp", "vdd"} - set(corner))
        if missing:
            raise CrossingsError(f"{path}: corner {label} has no {', '.join(missing)}")
        for key in ("temp", "vdd"):
            if isinstance(corner[key], bool) or not isinstance(corner[key], (int, float)):
                raise CrossingsError(f"{path}: corner {label} has {key} = {corner[key]!r}, not a number")
        for key in ("name", "process", "cap"):
            if not isinstance(corner.get(key, ""), str):
                raise CrossingsError(f"{path}: corner {label} has {key} = {corner[key]!r}, not a word")
        crossings.append(Crossing(corner["name"], corner["process"], float(corner["temp"]),
                                  float(corner["vdd"]), corner.get("cap", "typ")))
    return tuple(crossings)


def corner(crossing):
    """The crossing as a corner of trial.sweep, at the nominal reference."""
    return (crossing.process, crossing.temp, crossing.vdd, 1.0, crossing.cap)


def run(design_path, folder, crossings, workers=WORKERS):
    """Least loop gain of the open-end sweep at each crossing, as (crossing, point)."""
    design = design_file.load(design_path)
    netlist, line = trial.build(design_path, folder)
    sweeps = trial.sweep(design, Path(folder) / "sweep", netlist, line, [corner(one) for one in crossings],
                         workers=workers)
    return [(one, openend.worst(sweeps[corner(one)])) for one in crossings]


# ---------------------------------------------------------------------------
#  Command
# ---------------------------------------------------------------------------
def add_arguments(parser):
    parser.add_argument("design", nargs="?", default="designs/lo24.toml")
    parser.add_argument("--config", default=CONFIG, help="file of the crossing corners")
    parser.add_argument("--build", default="build/crossings")


# Figures only. The rows of the specification at these corners are judged
# by signoff run signoff/swvco.toml -D corners=crossings (make crossings).
def command(args):
    found = run(args.design, args.build, read(args.config))
    print(f"{args.design}: open-end sweep of the extracted cell at the crossings of {args.config}")
    print("  crossing       process  temp  vdd    MIM   least loop gain  at vctrl  f0")
    print("                          C     V                             V         GHz")
    for crossing, point in found:
        print(f"  {crossing.name:13s}  {crossing.process:7s}  {crossing.temp:4g}  {crossing.vdd:4.2f}   "
              f"{crossing.cap:4s}  {point.loop_gain:15.2f}  {point.vctrl:8.2f}  {point.freq_ghz:6.3f}")
    return True
