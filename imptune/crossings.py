# ---------------------------------------------------------------------------
#  crossings.py : shortest benches of the core at the crossings
# ---------------------------------------------------------------------------
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import design as design_file
from . import openend, spec as spec_file, trial, tune

# Crossings that the specification's ranges allow but its corners leave
# out: slow and cold and fast and hot at the low supply, and the passives
# against the transistors (the slow process with the best-case MIM and the
# fast one with the worst-case MIM). The supply is named here and taken
# from the specification file.
CROSSINGS = (
    ("ss_cold_low",  "ss", -40, "low",     "typ"),
    ("ff_hot_low",   "ff", 85,  "low",     "typ"),
    ("ss_cap_best",  "ss", 27,  "nominal", "bcs"),
    ("ff_cap_worst", "ff", 27,  "nominal", "wcs"),
)


@dataclass(frozen=True)
class Outcome:
    name:      str
    figures:   dict
    worst:     object
    misses:    tuple


def judge(found, worst, spec):
    """Misses of the binding rows that the tune bench and the open-end sweep measure."""
    if found is None:
        return ("a tune point did not settle",)
    misses = []
    if found["range_pct"] < spec.tuning_min:
        misses.append(f"tuning range {found['range_pct']:.2f} % under {spec.tuning_min:g} %")
    if found["swing_vpp"] < tune.SWING_MIN_VPP:
        misses.append(f"swing {found['swing_vpp']:.3f} Vpp under {tune.SWING_MIN_VPP:g} Vpp")
    if found["idd_ma"] > spec.core_max:
        misses.append(f"core current {found['idd_ma']:.3f} mA over {spec.core_max:g} mA")
    if worst.loop_gain <= 1:
        misses.append(f"loop gain {worst.loop_gain:.2f} at vctrl {worst.vctrl:g} V, no start")
    return tuple(misses)


def run(design_path, spec_path, folder, crossings=CROSSINGS):
    design = design_file.load(design_path)
    spec = spec_file.read(spec_path)
    folder = Path(folder)
    netlist, line = trial.build(design_path, folder)
    supplies = {"low": spec.supply[0], "nominal": spec.supply[1]}

    def one(crossing):
        name, process, temp, supply, cap = crossing
        vdd = supplies[supply]
        points = trial.run_tune(design, folder / name / "tune", netlist, line, process, temp, vdd, cap)
        vctrl = tuple(value for value in trial.VCTRL if value <= vdd + 1e-9)
        sweep = openend.sweep(design, folder / name / "sweep", openend.models(process, temp, cap),
                              netlist.resolve(), line.resolve(), vdd, vctrl, process, temp)
        found = tune.figures(points)
        worst = openend.worst(sweep)
        return Outcome(name, found, worst, judge(found, worst, spec))
    with ThreadPoolExecutor(max_workers=len(crossings)) as pool:
        return list(pool.map(one, crossings))


# ---------------------------------------------------------------------------
#  Command
# ---------------------------------------------------------------------------
def add_arguments(parser):
    parser.add_argument("design", nargs="?", default="designs/lo24.toml")
    parser.add_argument("--spec", default="specs/lo24.toml")
    parser.add_argument("--build", default="build/crossings")


def command(args):
    """Print every crossing; False where one misses a row."""
    outcomes = run(args.design, args.spec, args.build)
    print(f"{args.design} at the crossings, tune bench and open-end sweep on the extracted cell")
    print("  crossing       fmin     fmax     range   swing   idd     loop gain")
    print("                 GHz      GHz      %       Vpp     mA      (vctrl V)")
    for outcome in outcomes:
        found, worst = outcome.figures, outcome.worst
        if found is None:
            print(f"  {outcome.name:13s}  unsettled                                 "
                  f"{worst.loop_gain:5.2f} ({worst.vctrl:g})")
        else:
            print(f"  {outcome.name:13s}  {found['fmin_ghz']:7.3f}  {found['fmax_ghz']:7.3f}  "
                  f"{found['range_pct']:6.2f}  {found['swing_vpp']:6.3f}  {found['idd_ma']:6.3f}  "
                  f"{worst.loop_gain:5.2f} ({worst.vctrl:g})")
        for miss in outcome.misses:
            print(f"    miss: {miss}")
    return not any(outcome.misses for outcome in outcomes)
