# ---------------------------------------------------------------------------
#  cases.py : sizing cases, one line each
# ---------------------------------------------------------------------------
import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import design as design_file
from . import search, size, spec as spec_file, trial
from .errors import ImptuneError


class CaseError(ImptuneError):
    pass


@dataclass(frozen=True)
class Case:
    name:      str
    outcome:   str               # sized, refused or error
    text:      str = ""          # refusal or error
    predicted: tuple = ()
    simulated: tuple = ()
    found:     search.Figures = None
    idd_high:  float = math.nan
    met:       bool = False
    hidden:    tuple = ()
    swing:     tuple = ()            # ends predicted with each tap's C over its own swing

    @property
    def errors_pct(self):
        return tuple(100 * (guess - value) / value for guess, value in zip(self.predicted, self.simulated))

    @property
    def within(self):
        """Both tuning ends within the 5 % of the check; False where nothing was simulated."""
        errors = self.errors_pct
        return len(errors) == 2 and all(abs(error) <= size.TOLERANCE_PCT for error in errors)

    @property
    def missed(self):
        """A sized case outside the 5 %, or a case that could not be sized or checked."""
        return self.outcome == "error" or (self.outcome == "sized" and not self.within)


def figures_of(design_path, spec, folder):
    """Tune runs at tt and open-end sweeps of the extracted design, as a search trial measures them."""
    result = trial.run(design_path, folder, search.corners(spec))
    return search.figures(result)


def check(spec, design_path, folder):
    design = design_file.load(design_path)
    sizing = design.get("sizing") or {}
    try:
        predicted = (float(sizing["predicted_fmin_ghz"]), float(sizing["predicted_fmax_ghz"]))
    except (KeyError, TypeError, ValueError):
        raise CaseError(f"{design_path} holds no predicted tuning ends") from None
    hidden = tuple(size.hidden_faults(sizing, spec.tuning_min))
    found = figures_of(design_path, spec, folder)
    return Case(spec.name, "sized", predicted=predicted, simulated=(found.fmin_ghz, found.fmax_ghz),
                found=found, idd_high=found.idd_ma * spec.highest_current_factor,
                met=search.meets_rows(found, spec), hidden=hidden)


def swing_ends(spec, design, context):
    """Tuning ends of the equation result with each tap's varactor C averaged over its predicted swing."""
    tail = size.tail_of(context, design, spec)
    found = size.predict(design, context.all_rows["tt"], context.reference, context.pair_ff, spec.supply[1],
                         tail_ma=tail)
    return found.fmin_ghz, found.fmax_ghz


def run_case(spec_path, folder, trials=None, seed=search.SEED, refuse=True):
    """Size one specification, by the equations or by a search of that many trials, and check it.

    Without refusal the equation result is checked whatever its report
    says, so that every case's prediction meets a tune run, and its ends
    are also predicted over the swing.
    """
    name = Path(spec_path).stem
    try:
        spec = spec_file.read(spec_path)
        name = spec.name
        folder = Path(folder) / spec.name
        out = folder / f"{spec.name}.toml"
        swing = ()
        if trials is None and refuse:
            size.size(spec_path, out, folder / "size")
        elif trials is None:
            _, design, context = size.size(spec_path, out, folder / "size", refuse=False)
            swing = swing_ends(spec, design, context)
        else:
            search.search(spec_path, out, folder / "search", trials, seed, log=lambda line: None)
        case = check(spec, out, folder / "check")
        return replace(case, swing=swing)
    except size.Refusal as refusal:
        return Case(name, "refused", str(refusal))
    except ImptuneError as error:
        return Case(name, "error", str(error).splitlines()[0])


def line(case):
    if case.outcome != "sized":
        return f"{case.name:22s} {case.outcome:8s} {case.text}"
    found = case.found
    ends = "  ".join(f"{label} {guess:6.3f}/{value:6.3f} GHz {error:+6.2f} %" for label, guess, value, error
                     in zip(("fmin", "fmax"), case.predicted, case.simulated, case.errors_pct))
    hides = ", ".join(["halved varactor" if "varactor" in miss else "quarter pair" for miss in case.hidden]) or "none"
    if case.swing:
        ends += "  over the swing " + "  ".join(
            f"{label} {100 * (guess - value) / value:+6.2f} %"
            for label, guess, value in zip(("fmin", "fmax"), case.swing, case.simulated))
    return (f"{case.name:22s} sized    {ends}  {'within 5 %' if case.within else 'MISSED 5 %'}  "
            f"range {found.range_weak_pct:5.2f} %  loop gain {found.loop_gain_ss:4.2f} nominal at "
            f"{found.ss_corner}, {found.loop_gain_low:4.2f} lowest tail  start about {found.start_ns:5.1f} ns  "
            f"idd {case.idd_high:5.3f} mA highest  "
            f"rows {'met' if case.met else 'missed'}  hides {hides}")


def _one(arguments):
    path, folder, trials, seed, refuse = arguments
    return run_case(path, folder, trials, seed, refuse=refuse)


def run(spec_paths, folder, trials=None, seed=search.SEED, jobs=1, out=print, refuse=True):
    """Every case, jobs at a time, one line each in the order given; True when no case missed."""
    if not spec_paths:
        raise CaseError("no specification given")
    if jobs < 1:
        raise CaseError("--jobs must be at least 1")
    # Cases run in processes of their own, because the equation step is
    # Python-bound and threads would take turns on the interpreter lock.
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=jobs, mp_context=context) as pool:
        cases = list(pool.map(_one, [(path, folder, trials, seed, refuse) for path in spec_paths]))
    for case in cases:
        out(line(case))
    counts = {outcome: sum(case.outcome == outcome for case in cases) for outcome in ("sized", "refused", "error")}
    missed = sum(case.missed for case in cases)
    out(f"{len(cases)} cases: {counts['sized']} sized, {counts['refused']} refused, {counts['error']} errors, "
        f"{missed} missed")
    return missed == 0


# ---------------------------------------------------------------------------
#  Command
# ---------------------------------------------------------------------------
def add_arguments(parser):
    parser.add_argument("specs", nargs="+")
    parser.add_argument("--build", default="build/cases_sizing")
    parser.add_argument("--search", action="store_true", help="search each case instead of the equations alone")
    parser.add_argument("--trials", type=int, default=8)
    parser.add_argument("--seed", type=int, default=search.SEED)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--no-refuse", dest="refuse", action="store_false",
                        help="check every equation result, also one that its report would refuse")


def command(args):
    if args.search and args.trials < 1:
        raise CaseError("--trials must be at least 1")
    if args.search and not args.refuse:
        raise CaseError("--no-refuse applies to the equation step, not to --search")
    return run(args.specs, Path(args.build), args.trials if args.search else None, args.seed, args.jobs,
               out=lambda text: print(text, flush=True), refuse=args.refuse)
