# ---------------------------------------------------------------------------
#  search.py : Optuna search on the extracted cell around the equations
# ---------------------------------------------------------------------------
import copy
from dataclasses import dataclass
from pathlib import Path

import optuna

from . import design as design_file
from . import fom, openend, size, spec as spec_file, trial, tune
from .errors import ImptuneError

GENERATOR = "imptune search"
SEED      = 24
TRIALS    = 40

# Open-end corners of every trial, as (process, temp, vdd, reference
# scale): the weakest start-up points at the low supply with the tail at
# its lowest, the typical and fast ends, and ss at the nominal tail.
# Only the reference is scaled, by the bias cell's low spread (0.74 for
# lo24). The tail mirror is part of the extracted cell and runs at the
# corner's process, so its own spread comes from the simulation; the
# equation step has no mirror in its pair runs and takes the full factor
# (0.74 x 0.92 for lo24).
def corners(spec):
    low, nominal, high = spec.supply
    scale = round(1 + spec.bias[0] / 100, 6)
    return [("tt", 27, nominal, 1.0), ("ss", 85, low, scale), ("ss", -40, low, scale),
            ("ff", 85, low, scale), ("ff", -40, high, 1.0), ("ss", 85, low, 1.0)]


class SearchError(ImptuneError):
    pass


@dataclass(frozen=True)
class Figures:
    fmin_ghz:       float
    fmax_ghz:       float
    range_tt_pct:   float
    range_weak_pct: float
    swing_vpp:      float
    idd_ma:         float
    loop_gain_low:  float    # least over the scaled corners and tt at the nominal tail
    loop_gain_ss:   float    # least over ss at the nominal tail


def figures(result):
    """Trial figures from its tune runs at tt and its open-end sweeps."""
    found = tune.figures(result.tune)
    if found is None:
        raise SearchError(f"a tune point of {result.folder} has not settled")

    # corners the figures rest on
    tt = next((corner for corner in result.sweeps if corner[0] == "tt"), None)
    if tt is None:
        raise SearchError(f"the sweeps of {result.folder} hold no tt corner")
    if not any(corner[0] == "ss" and corner[3] == 1.0 for corner in result.sweeps):
        raise SearchError(f"the sweeps of {result.folder} hold no ss corner at the nominal tail")
    for corner, points in result.sweeps.items():
        if not points:
            raise SearchError(f"the sweep of {result.folder} at {corner} holds no points")

    spans = {}
    for corner, points in result.sweeps.items():
        frequencies = [point.freq_ghz for point in points]
        spans[corner] = fom.tuning_range_pct(min(frequencies), max(frequencies))
    if not spans[tt] > 0:
        raise SearchError(f"the tt sweep of {result.folder} does not tune")
    weakest = min(spans.values()) / spans[tt]
    low_tail = [openend.worst(points).loop_gain for corner, points in result.sweeps.items()
                if corner[3] != 1.0 or corner[0] == "tt"]
    nominal_ss = [openend.worst(points).loop_gain for corner, points in result.sweeps.items()
                  if corner[0] == "ss" and corner[3] == 1.0]
    return Figures(found["fmin_ghz"], found["fmax_ghz"], found["range_pct"], found["range_pct"] * weakest,
                   found["swing_vpp"], found["idd_ma"], min(low_tail), min(nominal_ss))


def margins(found, spec):
    """Relative margin of each row the search holds; the least one is the objective."""
    range_low, range_high = spec.target
    return {
        "loop_gain": (found.loop_gain_low - spec.loop_gain) / spec.loop_gain,
        "band_low":  (spec.fmin_goal_ghz - found.fmin_ghz) / spec.fmin_goal_ghz,
        "band_high": (found.fmax_ghz - spec.fmax_goal_ghz) / spec.fmax_goal_ghz,
        # no reward beyond the top of the target window
        "range":     (min(found.range_weak_pct, range_high) - range_low) / range_low,
        "current":   (spec.budget - found.idd_ma * spec.highest_current_factor) / spec.budget,
        "swing":     (found.swing_vpp - tune.SWING_MIN_VPP) / tune.SWING_MIN_VPP,
    }


# ---------------------------------------------------------------------------
#  Binding rows
# ---------------------------------------------------------------------------
SENSES = {
    "at most":  lambda value, limit: value <= limit,
    "at least": lambda value, limit: value >= limit,
    "above":    lambda value, limit: value > limit,
}


def rows(spec):
    """Binding rows that a trial measures: figure, label, unit, limit and sense."""
    return {
        "band_low":     ("fmin_ghz",       "fmin",                      "GHz", spec.band[0],       "at most"),
        "band_high":    ("fmax_ghz",       "fmax",                      "GHz", spec.band[1],       "at least"),
        "tuning_range": ("range_weak_pct", "weakest range",             "%",   spec.tuning_min,    "at least"),
        "swing":        ("swing_vpp",      "swing",                     "Vpp", tune.SWING_MIN_VPP, "at least"),
        "core_current": ("idd_ma",         "idd",                       "mA",  spec.core_max,      "at most"),
        "startup":      ("loop_gain_ss",   "ss nominal-tail loop gain", "",    1.0,                "above"),
    }


def meets_rows(found, spec):
    """Whether the trial meets the specification's binding rows, as far as it measures them."""
    return all(SENSES[sense](getattr(found, figure), limit) for figure, _, _, limit, sense in rows(spec).values())


def _amount(value, unit, form=".3f"):
    return f"{value:{form}} {unit}".rstrip()


def missed_rows(found_list, spec):
    """Lines naming the rows that no trial met, each with its best figure over the trials."""
    lines = []
    for name, (figure, label, unit, limit, sense) in rows(spec).items():
        values = [getattr(found, figure) for found in found_list]
        if any(SENSES[sense](value, limit) for value in values):
            continue
        best = min(values) if sense == "at most" else max(values)
        lines.append(f"{name}: no trial met it, best {label} {_amount(best, unit)} "
                     f"against {_amount(limit, unit, 'g')}")
    return lines


def missed_by(found, spec):
    """Lines naming the rows that one trial missed, with its figure."""
    return [f"{name}: {label} {_amount(getattr(found, figure), unit)} against {_amount(limit, unit, 'g')}"
            for name, (figure, label, unit, limit, sense) in rows(spec).items()
            if not SENSES[sense](getattr(found, figure), limit)]


HARD = ("band_low", "band_high", "range", "current", "swing")


def objective_value(found, spec):
    """The least margin, below -1 for a design that misses a row.

    A design that misses a row scores -1 plus its worst margin. One that
    meets them all scores its least margin, less a small current term that
    breaks ties. That stays near or above -1 only while the low-tail loop
    gain is not negative: a pair that adds loss instead of cancelling it
    gives a loop-gain margin below -1, and such a design can score below
    one that misses a row.
    """
    margin = margins(found, spec)
    hard = min(margin[name] for name in HARD)
    if hard < 0:
        return -1.0 + hard
    return min(margin.values()) - 0.001 * found.idd_ma / spec.budget


# ---------------------------------------------------------------------------
#  Search space
# ---------------------------------------------------------------------------

# The line width and the varactor fingers are searched within a spread
# around the equation result. The pair is searched over a fixed range, and
# params_of clamps the equation result into it for the first trial. The
# tail stops at the equation step's count, the most fingers whose settled
# tail at tt keeps within the tail bounds and the budget, and place refuses
# a trial whose tail falls under the bounds. The fixed load and pitch are
# not searched: each trial centres its band with the equations, on a
# target moved by the searched shift, which takes up the model's error on
# the extracted cell. The gap stays at the widest that the line model
# holds, because a wider gap lowers the tank's capacitance and loss at the
# same frequency.
WIDTH_SPREAD   = 2
SPACING_UM     = 40.0
FINGER_SPREAD  = 2
PAIR_RANGE     = (16, 40)
TAIL_SPREAD    = 8
SHIFT_RANGE    = (-6.0, 2.0)


# The varactor takes an even count, so that half of it, the halved-varactor
# fault, is a whole design. An odd count goes up by one.
def _even(count):
    return count + count % 2


def _around(value, spread, low, high):
    return max(low, value - spread), min(high, value + spread)


def tail_range(base):
    """Even tail fingers from TAIL_SPREAD under the equation result up to it."""
    top = base["mirror"]["nmos_tail_fingers"]
    low = design_file.BOUNDS["mirror.nmos_tail_fingers"][0]
    return max(low + low % 2, top - TAIL_SPREAD), top


def hold_tail(spec, fingers, tail_ma):
    """Refuse a settled tail outside the specification's bounds or over the budget."""
    allowed = size.allowed_tail(spec)
    if not spec.tail[0] <= tail_ma <= allowed:
        raise SearchError(f"{fingers} tail fingers settle to {tail_ma:.4f} mA at tt, outside the "
                          f"{spec.tail[0]:g} to {allowed:.4f} mA that the tail bounds and the budget allow")


def place(design, spec, context, shift_pct):
    """Fixed load and pitch that centre the predicted band on the shifted target."""
    vdd = spec.supply[1]
    tail_ma = size.tail_of(context, design, spec)
    hold_tail(spec, design["mirror"]["nmos_tail_fingers"], tail_ma)
    fingers = design["pair"]["fingers"]
    pair_ff = size.pair_admittance(fingers, tail_ma, context.folder / "pair_search" / f"pair_{fingers}_{tail_ma:.4f}",
                                   "tt", 27, vdd)[0]
    longest = size.longest_pitch(design)
    target = (spec.fmin_goal_ghz + spec.fmax_goal_ghz) / 2 * (1 + shift_pct / 100)
    fixed, pitch = size.centre(design, context.all_rows["tt"], context.reference, pair_ff, target, vdd, longest)
    placed = copy.deepcopy(design)
    placed["load"]["fixed_ff"] = fixed
    placed["line"]["pitch_um"] = pitch
    return placed


def suggest(trial_, base, spec, context):
    design = copy.deepcopy(base)
    line = design["line"]
    bounds = design_file.BOUNDS
    width = _around(int(round(base["line"]["width_um"])), WIDTH_SPREAD, 5, 10)
    fingers = _around(_even(base["varactor"]["fingers"]), FINGER_SPREAD, *bounds["varactor.fingers"])
    line["width_um"] = float(trial_.suggest_int("width_um", *width))
    line["spacing_um"] = SPACING_UM
    design["varactor"]["fingers"] = trial_.suggest_int("varactor_fingers", *fingers, step=2)
    design["pair"]["fingers"] = trial_.suggest_int("pair_fingers", *PAIR_RANGE, step=8)
    tail = trial_.suggest_int("tail_fingers", *tail_range(base), step=2)
    mirror = design["mirror"]
    mirror["nmos_tail_fingers"] = tail
    mirror["tail_ma"] = round(mirror["stage_ua"] * tail / mirror["nmos_input_fingers"] / 1e3, 6)
    shift = trial_.suggest_float("centre_shift_pct", *SHIFT_RANGE, step=0.25)
    return place(design, spec, context, shift)


def params_of(design):
    """The search parameters of the equation result, for the first trial."""
    return {
        "width_um": int(round(design["line"]["width_um"])),
        "varactor_fingers": _even(design["varactor"]["fingers"]),
        "pair_fingers": min(PAIR_RANGE[1], max(PAIR_RANGE[0], 8 * round(design["pair"]["fingers"] / 8))),
        "tail_fingers": tail_range(design)[1],
        "centre_shift_pct": 0.0,
    }


# ---------------------------------------------------------------------------
#  Search
# ---------------------------------------------------------------------------

def search(spec_path, out_path, folder, trials=TRIALS, seed=SEED, sampler="tpe", log=print):
    spec = spec_file.read(spec_path)
    folder = Path(folder)
    equations_path = folder / "equations.toml"
    # The search starts from the equation result even where its report
    # says it would not start, because the trials measure their own loop gain.
    _, base, context = size.size(spec_path, equations_path, folder / "equations", refuse_startup=False)
    miss = size.startup_miss(base.pop("sizing"), spec)
    if miss:
        log(f"equation result: {miss}")

    samplers = {"tpe": optuna.samplers.TPESampler(seed=seed),
                "random": optuna.samplers.RandomSampler(seed=seed)}
    if sampler not in samplers:
        raise SearchError(f"unknown sampler '{sampler}'")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="maximize", sampler=samplers[sampler])
    study.enqueue_trial(params_of(base))
    records = []

    def objective(trial_):
        trial_folder = folder / sampler / f"trial_{trial_.number:03d}"
        trial_folder.mkdir(parents=True, exist_ok=True)
        path = trial_folder / "design.toml"
        try:
            design = suggest(trial_, base, spec, context)
            design["origin"] = f"{GENERATOR} {spec_path}, trial {trial_.number}"
            path.write_text(size.dumps(design))
            design_file.load(path)
            result = trial.run(path, trial_folder, corners(spec))
            found = figures(result)
        except ImptuneError as error:
            log(f"trial {trial_.number:3d}: failed, {error}")
            records.append((trial_.number, None, False))
            raise
        value = objective_value(found, spec)
        met = meets_rows(found, spec)
        records.append((trial_.number, found, met))
        margin = margins(found, spec)
        missed = {name: margin[name] for name in HARD if margin[name] < 0}
        least = min(missed or margin, key=(missed or margin).get)
        log(f"trial {trial_.number:3d}: {value:+.4f}  band {found.fmin_ghz:.3f}-{found.fmax_ghz:.3f} GHz  "
            f"range {found.range_weak_pct:.2f} %  swing {found.swing_vpp:.3f} Vpp  idd {found.idd_ma:.3f} mA  "
            f"loop gain {found.loop_gain_low:.2f} ({found.loop_gain_ss:.2f} at ss)  "
            f"least margin {least}  rows {'met' if met else 'missed'}")
        trial_.set_user_attr("meets_rows", met)
        return value

    study.optimize(objective, n_trials=trials, catch=(ImptuneError,))
    complete = [one for one in study.trials if one.state == optuna.trial.TrialState.COMPLETE]
    if not complete:
        raise SearchError(f"no trial of {trials} completed, {out_path} not written")
    figures_of = {number: found for number, found, _ in records if found is not None}

    # Only a trial that meets the rows is written. Where none does, the
    # rows that no trial met are named, or else those of the best trial.
    meeting = [one for one in complete if one.user_attrs.get("meets_rows")]
    if not meeting:
        best = max(complete, key=lambda one: one.value)
        lines = missed_rows([figures_of[one.number] for one in complete], spec)
        if not lines:
            lines = [f"trial {best.number}, the best, misses " + line
                     for line in missed_by(figures_of[best.number], spec)]
        raise SearchError(f"no trial of {trials} met the rows, {out_path} not written\n  " + "\n  ".join(lines))
    best = max(meeting, key=lambda one: one.value)
    design = suggest(optuna.trial.FixedTrial(best.params), base, spec, context)
    found = figures_of[best.number]
    first_met = min(one.number for one in meeting)

    # the equation step's prediction for the chosen design, for the 5 % check
    predicted = size.report(spec, design, context)
    design["origin"] = f"{GENERATOR} {spec_path}"
    design["sizing"] = {
        "spec": str(spec_path), "method": f"equations, then Optuna ({sampler})",
        "seed": seed, "trials": trials, "best_trial": best.number,
        "first_trial_meeting_rows": first_met,
        **predicted,
        "objective": round(best.value, 5),
        **{f"margin_{key}": round(value, 5) for key, value in margins(found, spec).items()},
        "trial_fmin_ghz": round(found.fmin_ghz, 4), "trial_fmax_ghz": round(found.fmax_ghz, 4),
        "trial_weakest_range_pct": round(found.range_weak_pct, 3),
        "trial_loop_gain_low_tail": round(found.loop_gain_low, 3),
        "trial_loop_gain_ss_nominal_tail": round(found.loop_gain_ss, 3),
    }
    header = size.HEADER.format(name=spec.name, spec=spec_path, generator=GENERATOR)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(size.dumps(design, header))
    design_file.load(out_path)
    return out_path, design, records


# ---------------------------------------------------------------------------
#  Command
# ---------------------------------------------------------------------------
def add_arguments(parser):
    parser.add_argument("spec", nargs="?", default="specs/lo24.toml")
    parser.add_argument("--out", help="design file to write (default designs/NAME.toml)")
    parser.add_argument("--build", default="build/search")
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--sampler", choices=("tpe", "random"), default="tpe")


def command(args):
    if args.trials < 1:
        raise SearchError("--trials must be at least 1")
    spec = spec_file.read(args.spec)
    out = args.out or f"designs/{spec.name}.toml"
    path, design, records = search(args.spec, out, Path(args.build) / spec.name, args.trials, args.seed,
                                   args.sampler, log=lambda line: print(line, flush=True))
    print(f"{path}: best of {args.trials} trials")
    size.print_sizing(design["sizing"])
    return True
