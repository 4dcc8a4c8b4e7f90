# ---------------------------------------------------------------------------
#  search.py : Optuna search on the extracted cell around the equations
# ---------------------------------------------------------------------------
import copy
import dataclasses
import hashlib
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import optuna

from . import design as design_file
from . import fom, openend, size, spec as spec_file, startup, trial, tune
from . import line as line_model
from .errors import ImptuneError

GENERATOR = "imptune search"
SEED      = 24
TRIALS    = 40

# Open-end corners of every trial, as (process, temp, vdd, reference
# scale): the weakest start-up points at the low supply with the tail at
# its lowest, the typical and fast ends, and ss at both temperatures with
# the nominal tail.
# Only the reference is scaled, by the bias cell's low spread (0.74 for
# lo24). The tail mirror is part of the extracted cell and runs at the
# corner's process, so its own spread comes from the simulation; the
# equation step has no mirror in its pair runs and takes the full factor
# (0.74 x 0.92 for lo24).
def corners(spec):
    low, nominal, high = spec.supply
    scale = round(1 + spec.bias[0] / 100, 6)
    return [("tt", 27, nominal, 1.0), ("ss", 85, low, scale), ("ss", -40, low, scale),
            ("ff", 85, low, scale), ("ff", -40, high, 1.0), ("ss", 85, low, 1.0), ("ss", -40, low, 1.0)]


class SearchError(ImptuneError):
    pass


class NotStarted(SearchError):
    """A trial whose tune runs at tt did not settle: the core has not started there.

    It carries the least open-end loop gain of its tt sweep and of its
    slow corners at the nominal tail, so that a search in which no trial
    starts is refused on the start-up row with its best figures.
    """
    def __init__(self, message, loop_gain_tt, loop_gain_ss, ss_corner):
        super().__init__(message)
        self.loop_gain_tt = loop_gain_tt
        self.loop_gain_ss = loop_gain_ss
        self.ss_corner = ss_corner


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
    ss_corner:      str = "" # where loop_gain_ss falls
    start_ns:       float = math.inf    # estimated from the open-end point there


def figures(result):
    """Trial figures from its tune runs at tt and its open-end sweeps."""
    # corners the figures rest on
    tt = next((corner for corner in result.sweeps if corner[0] == "tt"), None)
    if tt is None:
        raise SearchError(f"the sweeps of {result.folder} hold no tt corner")
    if not any(corner[0] == "ss" and corner[3] == 1.0 for corner in result.sweeps):
        raise SearchError(f"the sweeps of {result.folder} hold no ss corner at the nominal tail")
    for corner, points in result.sweeps.items():
        if not points:
            raise SearchError(f"the sweep of {result.folder} at {corner} holds no points")
    nominal_ss = {corner: openend.worst(points).loop_gain for corner, points in result.sweeps.items()
                  if corner[0] == "ss" and corner[3] == 1.0}
    ss_worst = min(nominal_ss, key=nominal_ss.get)
    ss_corner = f"ss, {ss_worst[1]:g} C, {ss_worst[2]:g} V"

    found = tune.figures(result.tune)
    if found is None:
        gain_tt = openend.worst(result.sweeps[tt]).loop_gain
        raise NotStarted(f"a tune point of {result.folder} has not settled (least open-end loop gain "
                         f"{gain_tt:.3f} at tt, {nominal_ss[ss_worst]:.3f} at {ss_corner})",
                         gain_tt, nominal_ss[ss_worst], ss_corner)

    spans = {}
    for corner, points in result.sweeps.items():
        frequencies = [point.freq_ghz for point in points]
        spans[corner] = fom.tuning_range_pct(min(frequencies), max(frequencies))
    if not spans[tt] > 0:
        raise SearchError(f"the tt sweep of {result.folder} does not tune")
    weakest = min(spans.values()) / spans[tt]
    low_tail = [openend.worst(points).loop_gain for corner, points in result.sweeps.items()
                if corner[3] != 1.0 or corner[0] == "tt"]
    start_ns = max(startup.estimate_ns(openend.worst(result.sweeps[corner])) for corner in nominal_ss)
    return Figures(found["fmin_ghz"], found["fmax_ghz"], found["range_pct"], found["range_pct"] * weakest,
                   found["swing_vpp"], found["idd_ma"], min(low_tail), nominal_ss[ss_worst],
                   ss_corner, start_ns)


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
        "startup":      ("start_ns",       "estimated ss nominal-tail start", "ns", startup.LIMIT_NS, "at most"),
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
            + (f" at {found.ss_corner}" if name == "startup" and found.ss_corner else "")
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


def not_started_text(failed, trials, spec, out_path, sizing=None):
    """Refusal text of a search in which no trial started at tt: the best loop gains reached."""
    figures_ = {one.user_attrs[PLACE]: one.user_attrs[UNSTARTED] for one in failed}
    best = max(figures_, key=lambda place_: (figures_[place_]["loop_gain_tt"], -place_))
    best_ss = max(figures_, key=lambda place_: (figures_[place_]["loop_gain_ss"], -place_))
    low, nominal, _ = spec.supply
    return (f"no trial of {trials} started, {out_path} not written\n  "
            f"the tune runs at tt, 27 C, {nominal:g} V did not settle in any trial; the best least open-end "
            f"loop gain there is {figures_[best]['loop_gain_tt']:.3f} (trial {best}), and at the slow corners "
            f"with the nominal tail {figures_[best_ss]['loop_gain_ss']:.3f} at {figures_[best_ss]['ss_corner']} "
            f"(trial {best_ss}), with the tail at the most that the {spec.budget:g} mA budget allows"
            + need_text(sizing))


def need_text(sizing):
    """The equation step's own loop gain and its tail for a loop gain of 1, where its report holds them.

    Both come from the equation step's pair and loss model, not from the
    extracted trials, so the text names them as the equation step's.
    """
    try:
        tail = float((sizing or {})["settled_tail_tt_ma"])
        gain = float(sizing["predicted_loop_gain_ss_nominal_tail"])
        needed = float(sizing["tail_for_unit_loop_gain_ma"])
    except (KeyError, TypeError, ValueError):
        return ""
    text = f" ({tail:.3f} mA settled at tt); the equation step predicts a loop gain of {gain:.3f} with that tail"
    if not math.isfinite(needed):
        return text + " and finds no tail that reaches 1"
    return text + f" and puts the tail for a loop gain of 1 at about {needed:.3f} mA"


# ---------------------------------------------------------------------------
#  Search space
# ---------------------------------------------------------------------------

# The cell count, the line width and the varactor fingers are searched
# within a spread around the equation result; fewer cells than the equation
# step's would need a pitch past its bound. The pair is searched over a
# fixed range, and params_of clamps the equation result into it for the
# first trial. The tail is the equation step's, the most fingers whose
# settled tail at tt keeps within the tail bounds and the budget, because
# the pair is tail-limited. The fixed load and pitch are not searched: each
# trial centres its band with the equations, on a target moved by the
# searched shift, which takes up the model's error on the extracted cell.
# The gap is searched from 40 um up to the widest that the line model
# holds, because a wider gap lowers the line's loss at the same frequency.
# TopMetal1 under the strip is searched both ways, and the tap straps are
# always wide.
CELL_SPREAD    = 4
WIDTH_SPREAD   = 2
SPACING_RANGE  = (40, 60)
FINGER_SPREAD  = 2
PAIR_RANGE     = (16, 32)
SHIFT_RANGE    = (-6.0, 2.0)


# The varactor takes an even count, so that half of it, the halved-varactor
# fault, is a whole design. An odd count goes up by one.
def _even(count):
    return count + count % 2


def _around(value, spread, low, high):
    return max(low, value - spread), min(high, value + spread)


def cell_range(base):
    """Cell counts from the equation result's up to CELL_SPREAD more, within the bounds."""
    cells = base["line"]["cells"]
    return cells, min(design_file.BOUNDS["line.cells"][1], cells + CELL_SPREAD)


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
    fingers, width = design["pair"]["fingers"], design["pair"]["finger_width_um"]
    pair_ff = size.design_pair(design, tail_ma,
                               context.folder / "pair_search" / f"pair_{fingers}_{width:g}_{tail_ma:.4f}",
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
    line["cells"] = trial_.suggest_int("cells", *cell_range(base))
    line["width_um"] = float(trial_.suggest_int("width_um", *width))
    line["shunt"] = trial_.suggest_categorical("shunt", [False, True])
    line["wide_taps"] = True
    # the widest gap that the line model holds at this width, if less
    spacing = trial_.suggest_int("spacing_um", *SPACING_RANGE, step=5)
    line["spacing_um"] = float(min(spacing, line_model.widest_spacing(line["width_um"], line["shunt"])))
    design["varactor"]["fingers"] = trial_.suggest_int("varactor_fingers", *fingers, step=2)
    design["pair"]["fingers"] = trial_.suggest_int("pair_fingers", *PAIR_RANGE, step=8)
    shift = trial_.suggest_float("centre_shift_pct", *SHIFT_RANGE, step=0.25)
    return place(design, spec, context, shift)


def params_of(design):
    """The search parameters of the equation result, for the first trial."""
    return {
        "cells": design["line"]["cells"],
        "width_um": int(round(design["line"]["width_um"])),
        "shunt": design_file.option(design, "line.shunt"),
        "spacing_um": min(SPACING_RANGE[1], max(SPACING_RANGE[0], 5 * round(design["line"]["spacing_um"] / 5))),
        "varactor_fingers": _even(design["varactor"]["fingers"]),
        "pair_fingers": min(PAIR_RANGE[1], max(PAIR_RANGE[0], 8 * round(design["pair"]["fingers"] / 8))),
        "centre_shift_pct": 0.0,
    }


# ---------------------------------------------------------------------------
#  Study storage
# ---------------------------------------------------------------------------
# The study lives in Optuna's storage, so that a stopped search resumes
# where it stopped. Each trial gets a sampler seeded from the search's seed
# and the trial's place in the search, so a resumed search draws what an
# uninterrupted one would. In the default file, a trial that was running
# when the search stopped is closed as failed without a "failure" note, and
# its place is drawn again. A storage named with --storage may be shared by
# searches on other machines, so its running trials are left alone.
PLACE   = "place"
FAILURE = "failure"
UNSTARTED = "not_started"
FOUND   = "figures"
MET     = "meets_rows"


def storage_url(folder):
    return f"sqlite:///{(Path(folder) / 'study.db').resolve()}"


def study_name(spec, sampler, seed, mark):
    return f"{spec.name}-{sampler}-{seed}-{mark}"


def sampler_for(sampler, seed, place_):
    if sampler == "tpe":
        return optuna.samplers.TPESampler(seed=seed + place_)
    if sampler == "random":
        return optuna.samplers.RandomSampler(seed=seed + place_)
    raise SearchError(f"unknown sampler '{sampler}'")


def fingerprint(spec_path, base):
    text = Path(spec_path).read_bytes() + size.dumps(base).encode()
    return hashlib.sha256(text).hexdigest()[:16]


def counted(study):
    """Finished trials by their place: complete ones and those that failed in the objective."""
    done = {}
    for one in study.get_trials(deepcopy=False):
        if one.state == optuna.trial.TrialState.COMPLETE or (
                one.state == optuna.trial.TrialState.FAIL and FAILURE in one.user_attrs):
            done[one.user_attrs[PLACE]] = one
    return done


def open_study(spec, spec_path, base, folder, sampler, seed, storage=None):
    """Create the study, or load it and close the trials that a stopped search left running.

    The study is named by the specification file and the equation result
    as well as the sampler and seed, so a changed specification starts a
    study of its own in the same storage.
    """
    url = storage or storage_url(folder)
    name = study_name(spec, sampler, seed, fingerprint(spec_path, base))
    study = optuna.create_study(storage=url, study_name=name, direction="maximize", load_if_exists=True,
                                sampler=sampler_for(sampler, seed, 0))
    if storage is None:
        for stale in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)):
            study.tell(stale.number, state=optuna.trial.TrialState.FAIL)
    return study, url


def next_place(study, trials):
    """Lowest place under trials that is neither finished nor running, or None."""
    running = {one.user_attrs.get(PLACE)
               for one in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,))}
    done = counted(study)
    return next((place_ for place_ in range(trials) if place_ not in done and place_ not in running), None)


# ---------------------------------------------------------------------------
#  Search
# ---------------------------------------------------------------------------

def own_context(spec, design, context, folder):
    """The equation step's context with the reference wiring of the design's own extracted cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "design.toml"
    path.write_text(size.dumps(design))
    vdd = spec.supply[1]
    tail_ma = size.tail_of(context, design, spec)
    pair_ff = size.design_pair(design, tail_ma, folder / "pair", "tt", 27, vdd)[0]
    reference = size.measure_reference(path, design_file.load(path), folder / "reference", context.all_rows,
                                       pair_ff, vdd, f"the chosen design of {spec.path}")
    return dataclasses.replace(context, reference=reference)


def search(spec_path, out_path, folder, trials=TRIALS, seed=SEED, sampler="tpe", log=print, storage=None):
    spec = spec_file.read(spec_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    equations_path = folder / "equations.toml"
    sampler_for(sampler, seed, 0)
    # The search starts from the equation result even where its report
    # says it would not start, because the trials measure their own loop gain.
    _, base, context = size.size(spec_path, equations_path, folder / "equations", refuse=False)
    sizing = base.pop("sizing")
    for miss in (size.startup_miss(sizing, spec), size.range_miss(sizing, spec)):
        if miss:
            log(f"equation result: {miss}")

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study, url = open_study(spec, spec_path, base, folder, sampler, seed, storage)
    done = counted(study)
    if done:
        log(f"resuming {study.study_name} from {url}: {len(done)} of {trials} trials finished")

    def objective(trial_, place_):
        trial_folder = folder / sampler / f"trial_{place_:03d}"
        trial_folder.mkdir(parents=True, exist_ok=True)
        path = trial_folder / "design.toml"
        design = suggest(trial_, base, spec, context)
        design["origin"] = f"{GENERATOR} {spec_path}, trial {place_}"
        path.write_text(size.dumps(design))
        design_file.load(path)
        result = trial.run(path, trial_folder, corners(spec))
        return figures(result)

    # one trial at a time, each from its own seeded sampler
    while (place_ := next_place(study, trials)) is not None:
        study.sampler = sampler_for(sampler, seed, place_)
        waiting = study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.WAITING,))
        if place_ == 0 and not waiting:
            study.enqueue_trial(params_of(base))
        trial_ = study.ask()
        trial_.set_user_attr(PLACE, place_)
        try:
            found = objective(trial_, place_)
        except ImptuneError as error:
            log(f"trial {place_:3d}: failed, {error}")
            trial_.set_user_attr(FAILURE, str(error))
            if isinstance(error, NotStarted):
                trial_.set_user_attr(UNSTARTED, {"loop_gain_tt": error.loop_gain_tt,
                                                 "loop_gain_ss": error.loop_gain_ss,
                                                 "ss_corner": error.ss_corner})
            study.tell(trial_, state=optuna.trial.TrialState.FAIL)
            continue
        value = objective_value(found, spec)
        met = meets_rows(found, spec)
        trial_.set_user_attr(FOUND, asdict(found))
        trial_.set_user_attr(MET, met)
        study.tell(trial_, value)
        margin = margins(found, spec)
        missed = {name: margin[name] for name in HARD if margin[name] < 0}
        least = min(missed or margin, key=(missed or margin).get)
        log(f"trial {place_:3d}: {value:+.4f}  band {found.fmin_ghz:.3f}-{found.fmax_ghz:.3f} GHz  "
            f"range {found.range_weak_pct:.2f} %  swing {found.swing_vpp:.3f} Vpp  idd {found.idd_ma:.3f} mA  "
            f"loop gain {found.loop_gain_low:.2f} ({found.loop_gain_ss:.2f} at {found.ss_corner}, "
            f"start about {found.start_ns:.1f} ns)  "
            f"least margin {least}  rows {'met' if met else 'missed'}")

    done = counted(study)
    complete = sorted((one for place_, one in done.items() if place_ < trials
                       and one.state == optuna.trial.TrialState.COMPLETE), key=lambda one: one.user_attrs[PLACE])
    if not complete:
        failed = [one for place_, one in sorted(done.items()) if place_ < trials]
        if failed and all(UNSTARTED in one.user_attrs for one in failed):
            raise size.Refusal("startup", not_started_text(failed, trials, spec, out_path, sizing))
        raise SearchError(f"no trial of {trials} completed, {out_path} not written")
    names = {field.name for field in fields(Figures)}
    figures_of = {one.user_attrs[PLACE]: Figures(**{key: value for key, value in one.user_attrs[FOUND].items()
                                                      if key in names}) for one in complete}

    # Only a trial that meets the rows is written. Where none does, the
    # rows that no trial met are named, or else those of the best trial.
    meeting = [one for one in complete if one.user_attrs.get(MET)]
    if not meeting:
        best = max(complete, key=lambda one: one.value)
        best_place = best.user_attrs[PLACE]
        lines = missed_rows(list(figures_of.values()), spec)
        if not lines:
            lines = [f"trial {best_place}, the best, misses " + line
                     for line in missed_by(figures_of[best_place], spec)]
        row = lines[0].split(":")[0].split()[-1]
        raise size.Refusal(row, f"no trial of {trials} met the rows, {out_path} not written\n  "
                           + "\n  ".join(lines))
    best = max(meeting, key=lambda one: one.value)
    best_place = best.user_attrs[PLACE]
    design = suggest(optuna.trial.FixedTrial(best.params), base, spec, context)
    found = figures_of[best_place]
    first_met = min(one.user_attrs[PLACE] for one in meeting)

    # The equation step's prediction for the chosen design, for the 5 % check,
    # takes the wiring and routing of the chosen design's own extracted cell,
    # as the equation step's second pass takes those of its first. The first
    # pass of the search can differ from the chosen design by half its pair.
    predicted = size.report(spec, design, own_context(spec, design, context, folder / "chosen"))
    design["origin"] = f"{GENERATOR} {spec_path}"
    design["sizing"] = {
        "spec": str(spec_path), "method": f"equations, then Optuna ({sampler})",
        "seed": seed, "trials": trials, "best_trial": best_place,
        "first_trial_meeting_rows": first_met,
        **predicted,
        "objective": round(best.value, 5),
        **{f"margin_{key}": round(value, 5) for key, value in margins(found, spec).items()},
        "trial_fmin_ghz": round(found.fmin_ghz, 4), "trial_fmax_ghz": round(found.fmax_ghz, 4),
        "trial_weakest_range_pct": round(found.range_weak_pct, 3),
        "trial_idd_ma": round(found.idd_ma, 4),
        "trial_loop_gain_low_tail": round(found.loop_gain_low, 3),
        "trial_loop_gain_ss_nominal_tail": round(found.loop_gain_ss, 3),
        "trial_startup_corner": found.ss_corner,
        "trial_start_estimate_ns": round(found.start_ns, 2),
    }
    header = size.HEADER.format(name=spec.name, spec=spec_path, generator=GENERATOR)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(size.dumps(design, header))
    design_file.load(out_path)
    records = [(place_, figures_of.get(place_), bool(one.user_attrs.get(MET)))
               for place_, one in sorted(done.items()) if place_ < trials]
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
    parser.add_argument("--storage", help="Optuna storage URL of the study (default sqlite:///BUILD/study.db)")


def command(args):
    if args.trials < 1:
        raise SearchError("--trials must be at least 1")
    spec = spec_file.read(args.spec)
    out = args.out or f"designs/{spec.name}.toml"
    path, design, records = search(args.spec, out, Path(args.build) / spec.name, args.trials, args.seed,
                                   args.sampler, log=lambda line: print(line, flush=True), storage=args.storage)
    print(f"{path}: best of {args.trials} trials")
    size.print_sizing(design["sizing"])
    return True
