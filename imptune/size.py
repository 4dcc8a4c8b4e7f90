# ---------------------------------------------------------------------------
#  size.py : equation step of the sizing tool
# ---------------------------------------------------------------------------
import copy
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import design as design_file
from . import loaded, mirror, openend, preview, reduce, spec as spec_file, spice, startup, trial, tune, varactor
from .errors import ImptuneError
from . import line as line_model
from .line import LineError

GENERATOR = "imptune size"
METHOD    = "equations"

# ---------------------------------------------------------------------------
#  Fixed choices
# ---------------------------------------------------------------------------
# The shortest gates give the varactor its best RF-form Q and the pair its
# most gm, and 1 um fingers keep the varactor's gate resistance small
# against its channel. The mirror is the short-gate form that settles
# within the start-up budget (Tail mirror settling, candidate B).
LINES    = [(width, spacing, shunt) for width in (6.0, 8.0, 10.0) for spacing in (35.0, 40.0, 50.0, 55.0)
            for shunt in (False, True)]
VARACTOR = {"finger_width_um": 1.0, "length_um": 0.13}
# 2 um pair fingers give more negative conductance for less C than 1 um
# ones (Sizing, section 9)
PAIR     = {"finger_width_um": 2.0, "length_um": 0.13}
# a multiple of 8, so that a quarter of the pair is still an even count
PAIRS    = tuple(range(8, 41, 8))
MIRROR   = {
    "reference_ua": 2.0, "stage_ua": 60.0,
    "pmos_finger_width_um": 0.5, "pmos_length_um": 0.13,
    "pmos_input_fingers": 2, "pmos_output_fingers": 60,
    "nmos_finger_width_um": 3.0, "nmos_length_um": 0.25, "nmos_input_fingers": 2,
}
SHIELD   = {"bar_width_um": 1.0, "bar_pitch_um": 2.0, "row_gap_um": 8.0}
BYPASS   = {"count": 6, "side_um": 14.0}

# the cap_cmim corners of the kit move every MIM by these factors
MIM_CORNERS = {"cap_wcs": 1.1, "cap_bcs": 0.9}

PREDICT_GHZ = 24.0

# The periodic line stays close to a uniform one while its Bragg cut-off
# is at least this many times the highest oscillation frequency.
BRAGG_FACTOR = 3.0

# slow corners of the start-up prediction, as varactor rows and temperature
SLOW_CORNERS = (("ss_hot", 85), ("ss_cold", -40))

# The resonance is sought from 5 to 60 GHz on a coarse grid, then refined.
SCAN = {"low_hz": 5e9, "high_hz": 60e9, "points": 60}


class SizeError(ImptuneError):
    pass


class Refusal(SizeError):
    """A specification that the tool cannot meet: the row, the corner and the best figure reached."""
    def __init__(self, row, message, sizing=None):
        super().__init__(f"{row}: {message}")
        self.row = row
        self.sizing = sizing


@dataclass(frozen=True)
class Reference:
    """Wiring of one extracted cell, per conductor."""
    source:     str
    tap_ff:     float
    end_ff:     float
    routing_ms: float


NO_REFERENCE = Reference("none, first pass", 0.0, 0.0, 0.0)


@dataclass(frozen=True)
class Prediction:
    fmin_ghz:     float
    fmax_ghz:     float
    range_pct:    float
    loss_ms:      float
    # differential peak at the open end, at either tuning end
    swing_low_v:  float = math.nan
    swing_high_v: float = math.nan


# ---------------------------------------------------------------------------
#  Design skeleton
# ---------------------------------------------------------------------------

# The tap straps are always drawn wide: they took 0.055 mS off the client
# core's loss at ss, -40 C for 1.9 fF more wiring a tap (Sizing, section 9).
def skeleton(spec, width, spacing, pitch, fingers, fixed_ff, pair_fingers, tail_fingers, cells=16, shunt=False):
    stage = MIRROR["stage_ua"]
    tail_ma = stage * tail_fingers / MIRROR["nmos_input_fingers"] / 1e3
    return {
        "name": spec.name, "kit": design_file.KIT, "origin": f"{GENERATOR} {spec.path}, {METHOD}",
        "line": {"cells": cells, "pitch_um": pitch, "width_um": width, "spacing_um": spacing,
                 "shunt": bool(shunt), "wide_taps": True},
        "shield": dict(SHIELD),
        "varactor": {"fingers": fingers, **VARACTOR},
        "load": {"fixed_ff": fixed_ff, "buffer_ff": spec.buffer_ff},
        "pair": {"fingers": pair_fingers, **PAIR},
        "mirror": {**MIRROR, "tail_ma": round(tail_ma, 6), "nmos_tail_fingers": tail_fingers},
        "bypass": dict(BYPASS),
    }


def line_length_max(design):
    """Longest line that keeps this design inside the core width."""
    trial_design = copy.deepcopy(design)
    line = trial_design["line"]
    line["pitch_um"] = design_file.BOUNDS["line.pitch_um"][0]
    plan = design_file.derive(trial_design)["floorplan"]
    return line["cells"] * line["pitch_um"] + design_file.CORE_WIDTH_MAX_UM - plan["core_width"]


def longest_pitch(design):
    """Longest pitch on the 0.05 um grid within the core width and the pitch bound."""
    pitch = math.floor(line_length_max(design) / design["line"]["cells"] * 20) / 20
    return min(pitch, design_file.BOUNDS["line.pitch_um"][1])


def cell_counts(design):
    """Cell counts, fewest first, whose pitch on the longest line stays within the pitch bound.

    Every tap costs its routing loss and wiring capacitance, so the fewest
    cells that the pitch bound, the varactor row and the Bragg cut-off allow
    are taken first.
    """
    low, high = design_file.BOUNDS["line.cells"]
    pitch_max = design_file.BOUNDS["line.pitch_um"][1]
    longest = line_length_max(design)
    return [cells for cells in range(low, high + 1) if longest / cells <= pitch_max + 1e-9]


def bragg_ghz(design, rows, reference, freq_ghz):
    """Bragg cut-off of the periodic line with its largest cell capacitance, at vctrl = 0."""
    line, load = design["line"], design["load"]
    bar_fill = design["shield"]["bar_width_um"] / design["shield"]["bar_pitch_um"]
    cell_ff = design["varactor"]["fingers"] * at(rows, 0.0, "c_eff_ff") + load["fixed_ff"] + reference.tap_ff
    per_length = line_model.line(line["width_um"], line["spacing_um"], freq_ghz * 1e9,
                                 design_file.option(design, "line.shunt"), bar_fill=bar_fill)
    return loaded.bragg_hz(per_length.l, per_length.c, line["pitch_um"], cell_ff) / 1e9


# ---------------------------------------------------------------------------
#  Characterisation
# ---------------------------------------------------------------------------

def varactor_rows(folder, vdd=1.2):
    """RF-form varactor rows per finger at every corner of the specification."""
    corners = varactor.corners()
    shape = {"fingers": 4, **VARACTOR}

    def one(corner):
        return varactor.characterise(corner, shape, Path(folder) / corner["name"], vdd=vdd)
    with ThreadPoolExecutor(max_workers=trial.cores()) as pool:
        return {corner["name"]: rows for corner, rows in zip(corners, pool.map(one, corners))}


def at(rows, vctrl, column):
    vctrls = [row["vctrl_v"] for row in rows]
    return float(np.interp(vctrl, vctrls, [row[column] for row in rows]))


def allowed_tail(spec):
    """Highest settled tail at tt within the tail bounds and the budget at the highest corner."""
    return min(spec.tail[1], spec.budget / spec.highest_current_factor
               - (MIRROR["stage_ua"] + MIRROR["reference_ua"]) / 1e3)


def tail_fingers(spec, folder):
    """Even tail finger count whose settled core current stays within the budget."""
    allowed = allowed_tail(spec)
    low, high = design_file.BOUNDS["mirror.nmos_tail_fingers"]

    def tail_ma(fingers):
        design = {"mirror": {**MIRROR, "nmos_tail_fingers": fingers,
                             "tail_ma": MIRROR["stage_ua"] * fingers / MIRROR["nmos_input_fingers"] / 1e3}}
        return mirror.run_point(design, Path(folder) / f"tail_{fingers}", "tt", 27, spec.supply[1]).tail_ma

    found = None
    for fingers in range(low + low % 2, high + 1, 2):
        current = tail_ma(fingers)
        if current > allowed:
            break
        found = (fingers, current)
    factor = spec.highest_current_factor
    if found is None:
        raise Refusal("core_current", f"even {low} tail fingers settle above the {allowed:.3f} mA of tail at tt "
                      f"that the {spec.budget:g} mA budget allows at the highest corner (x {factor:.3f})")
    if found[1] < spec.tail[0]:
        raise Refusal("core_current", f"the {spec.budget:g} mA budget at the highest corner (x {factor:.3f}) "
                      f"leaves {found[1]:.3f} mA of tail at tt, below the specification's {spec.tail[0]:g} mA")
    return found


def pair_admittance(fingers, tail_ma, folder, process="tt", temp=27, vdd=1.2, freq_ghz=PREDICT_GHZ,
                    finger_width_um=PAIR["finger_width_um"]):
    """Pair capacitance per conductor (fF) and its differential conductance (mS)."""
    design = {"pair": {**PAIR, "fingers": fingers, "finger_width_um": finger_width_um},
              "mirror": {"tail_ma": tail_ma}}
    log = spice.run(folder, "pair_load.sp", preview.pair_deck(design, process, temp, vdd, freq_ghz, tail_ma))
    values = spice.measures(log, "cpair", "gpair")
    # Each side sees the other in antiphase, so across the pair the
    # conductance is half of one side's.
    return values["cpair"] * 1e15, values["gpair"] * 1e3 / 2


def design_pair(design, tail_ma, folder, process="tt", temp=27, vdd=1.2):
    """pair_admittance of the design's own pair, its finger count and width."""
    pair = design["pair"]
    return pair_admittance(pair["fingers"], tail_ma, folder, process, temp, vdd,
                           finger_width_um=pair["finger_width_um"])


def pair_fingers(spec, tail_ma, folder):
    """Fewest fingers that reach 95 % of the most negative conductance at the weakest point."""
    low_tail = tail_ma * spec.lowest_current_factor
    vdd = spec.supply[0]

    def one(fingers):
        return pair_admittance(fingers, low_tail, Path(folder) / f"pair_{fingers}", "ss", 85, vdd)[1]
    with ThreadPoolExecutor(max_workers=trial.cores()) as pool:
        conductances = dict(zip(PAIRS, pool.map(one, PAIRS)))
    best = min(conductances.values())
    if not best < 0:
        raise Refusal("startup", f"no pair of {PAIRS[0]} to {PAIRS[-1]} fingers gives a negative conductance at "
                      f"ss, 85 C, {vdd:g} V and the lowest budgeted tail of {low_tail:.3f} mA "
                      f"(best {best:+.4f} mS)")
    chosen = next(fingers for fingers in PAIRS if conductances[fingers] <= 0.95 * best)
    return chosen, conductances


# ---------------------------------------------------------------------------
#  Swing
# ---------------------------------------------------------------------------
# The trough of the conducting drain cannot fall under the common-source
# node, which the tune testbench of designs/lo24.toml holds at 0.46 to
# 0.53 V at tt. The single-ended peak is held to vdd less this level.
TAIL_NODE_V      = 0.5
SWING_ITERATIONS = 40
SWING_TOLERANCE  = 1e-6


def open_end_swing(tail_ma, loss_ms, vdd):
    """Differential peak (V) at the open end of a tail-limited pair, held by the headroom."""
    for name, value in (("tail", tail_ma), ("loss", loss_ms), ("vdd", vdd)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise SizeError(f"the swing needs a positive {name}, not {value!r}")
    if vdd <= TAIL_NODE_V:
        raise SizeError(f"a supply of {vdd:g} V leaves no headroom over the {TAIL_NODE_V:g} V tail node")

    # fundamental of a square current of +-I/2, (4/pi) I/2, into R = 1/G
    driven = 2 / math.pi * tail_ma / loss_ms
    return min(driven, 2 * (vdd - TAIL_NODE_V))


def tap_swings(open_end_v, shape):
    """Single-ended peak at every tap, half the differential one on the standing wave."""
    if not (math.isfinite(open_end_v) and open_end_v >= 0):
        raise SizeError(f"the open-end swing must be a finite figure of at least 0 V, not {open_end_v!r}")
    shape = np.asarray(shape, dtype=float)
    if shape.size < 1 or not np.all(np.isfinite(shape)) or np.any(shape < 0):
        raise SizeError("the standing wave must give a finite, non-negative level at every tap")
    return open_end_v / 2 * shape


def swing_at(rows, vctrl, vdd, amplitude):
    """Varactor C per finger at vctrl, averaged over a single-ended peak on the gate."""
    ordered = sorted(rows, key=lambda row: row["vctrl_v"])
    vctrls = [row["vctrl_v"] for row in ordered]
    if not vctrls[0] - 1e-9 <= vctrl <= vctrls[-1] + 1e-9:
        raise SizeError(f"vctrl = {vctrl:g} V lies outside the rows, {vctrls[0]:g} to {vctrls[-1]:g} V")
    upper = min(int(np.searchsorted(vctrls, vctrl - 1e-9)), len(vctrls) - 1)
    if abs(vctrls[upper] - vctrl) <= 1e-9 or upper == 0:
        return varactor.swing_capacitance(ordered[upper], vdd, amplitude)
    lower = upper - 1
    share = (vctrl - vctrls[lower]) / (vctrls[upper] - vctrls[lower])
    return ((1 - share) * varactor.swing_capacitance(ordered[lower], vdd, amplitude)
            + share * varactor.swing_capacitance(ordered[upper], vdd, amplitude))


# ---------------------------------------------------------------------------
#  Prediction
# ---------------------------------------------------------------------------

def tuning_points(rows, vdd):
    """vctrl of the two tuning ends and of the least Q."""
    return 0.0, vdd, varactor.least_q(rows)["vctrl_v"]


def predict(design, rows, reference, pair_ff, vdd=1.2, mim=1.0, tail_ma=None):
    """Tuning ends from the cascade with the large-signal varactor C, and the loss at the least Q.

    Without a tail, every varactor takes c_eff_ff, its C over the fixed
    AMPLITUDE_V sine. With the settled tail (mA), each tap takes its C
    over its own swing, from the tail-limited open-end swing and the
    standing wave, and the prediction carries the open-end swings.
    """
    line, load = design["line"], design["load"]
    fingers = design["varactor"]["fingers"]
    bar_fill = design["shield"]["bar_width_um"] / design["shield"]["bar_pitch_um"]
    end_ff = [pair_ff, mim * load["buffer_ff"], reference.end_ff]

    # The varactor's Q loads its own C only. The fixed load and the tap's
    # wiring are lossless here; the wiring's loss is in the routing term.
    def cascade(vctrl, lossy, varactor_ff=None):
        wiring = mim * load["fixed_ff"] + reference.tap_ff
        if varactor_ff is None:
            cell = fingers * at(rows, vctrl, "c_eff_ff")
        else:
            cell = [fingers * value for value in varactor_ff]
        q = at(rows, vctrl, "q_rf") if lossy else None
        return loaded.Cascade(line["width_um"], line["spacing_um"], line["cells"], line["pitch_um"],
                              cell, q, shunt=design_file.option(design, "line.shunt"), bar_fill=bar_fill,
                              fixed_ff=wiring)

    def swing_end(vctrl):
        lossless, varactor_ff = cascade(vctrl, False), None
        freq = loaded.resonance_hz(lossless, end_ff, **SCAN)
        for _ in range(SWING_ITERATIONS):
            loss_ms = cascade(vctrl, True, varactor_ff).admittance(freq).real * 1e3 + reference.routing_ms
            swing = open_end_swing(tail_ma, loss_ms, vdd)
            amplitudes = tap_swings(swing, lossless.standing_wave(freq)[:-1])
            varactor_ff = [swing_at(rows, vctrl, vdd, amplitude) for amplitude in amplitudes]
            lossless = cascade(vctrl, False, varactor_ff)
            moved = loaded.resonance_hz(lossless, end_ff, **SCAN)
            if abs(moved - freq) <= SWING_TOLERANCE * freq:
                return moved / 1e9, swing
            freq = moved
        raise SizeError(f"the swing at vctrl = {vctrl:g} V has not settled in {SWING_ITERATIONS} steps")

    low, high, least = tuning_points(rows, vdd)
    if tail_ma is None:
        fmin = loaded.resonance_hz(cascade(low, False), end_ff, **SCAN) / 1e9
        fmax = loaded.resonance_hz(cascade(high, False), end_ff, **SCAN) / 1e9
        swings = (math.nan, math.nan)
    else:
        (fmin, swing_low), (fmax, swing_high) = swing_end(low), swing_end(high)
        swings = (swing_low, swing_high)
    lossy = cascade(least, True)
    f_least = loaded.resonance_hz(lossy, end_ff, **SCAN)
    loss = lossy.admittance(f_least).real * 1e3 + reference.routing_ms
    return Prediction(fmin, fmax, 200 * (fmax - fmin) / (fmax + fmin), loss, *swings)


# ---------------------------------------------------------------------------
#  Solving
# ---------------------------------------------------------------------------

def _with(design, **changes):
    result = copy.deepcopy(design)
    for path, value in changes.items():
        section, key = path.split("__")
        result[section][key] = value
    return result


def centre(design, rows, reference, pair_ff, target_ghz, vdd, pitch_max):
    """Fixed load and pitch that centre the tuning ends on the target.

    The longest pitch is tried first with the fixed load that centres the
    band, rounded to 0.01 fF. A load under the smallest cap_cmim becomes 0
    below half of that cap and the smallest cap from half of it upwards.
    Rounded to 0, the band is left a little above the target at the longest
    pitch. Rounded up to the smallest cap, or where the band already lies
    at or below the target with no load, the pitch is shortened until the
    band is centred, and rounded down to the 0.05 um grid.
    """
    low_pitch = design_file.BOUNDS["line.pitch_um"][0]
    smallest = design_file.CMIM_MIN_FF

    def middle(fixed, pitch):
        found = predict(_with(design, load__fixed_ff=fixed, line__pitch_um=pitch), rows, reference, pair_ff, vdd)
        return (found.fmin_ghz + found.fmax_ghz) / 2 - target_ghz

    if middle(0.0, pitch_max) <= 0:
        fixed = 0.0
    elif middle(design_file.BOUNDS["load.fixed_ff"][1], pitch_max) > 0:
        most = design_file.BOUNDS["load.fixed_ff"][1]
        raise Refusal("band_low", f"the largest fixed load ({most:g} fF) on the longest line leaves the band "
                      f"centred at {middle(most, pitch_max) + target_ghz:.3f} GHz at tt, above the "
                      f"{target_ghz:.3f} GHz target")
    else:
        fixed = brentq(lambda value: middle(value, pitch_max), 0.0, design_file.BOUNDS["load.fixed_ff"][1], xtol=1e-3)
        if fixed >= smallest:
            return round(fixed, 2), pitch_max
        fixed = smallest if fixed >= smallest / 2 else 0.0
    if middle(fixed, pitch_max) > 0:
        return fixed, pitch_max
    if middle(fixed, low_pitch) < 0:
        raise Refusal("band_high", f"even a {low_pitch:g} um pitch leaves the band centred at "
                      f"{middle(fixed, low_pitch) + target_ghz:.3f} GHz at tt, below the {target_ghz:.3f} GHz target")
    pitch = brentq(lambda value: middle(fixed, value), low_pitch, pitch_max, xtol=1e-3)
    # a shorter pitch raises the band, so round down to the grid
    return fixed, math.floor(pitch * 20) / 20


def weakest_range(design, all_rows, reference, pair_ff, vdd):
    return min(predict(design, rows, reference, pair_ff, vdd).range_pct for rows in all_rows.values())


def solve(spec, base, all_rows, reference, pair_ff):
    """Varactor fingers for the range, then fixed load and pitch for the band, twice over."""
    vdd = spec.supply[1]
    rows = all_rows["tt"]
    target_range = sum(spec.target) / 2
    target_ghz = (spec.fmin_goal_ghz + spec.fmax_goal_ghz) / 2
    longest = longest_pitch(base)
    design = _with(base, line__pitch_um=longest, load__fixed_ff=0.0)
    low, high = design_file.BOUNDS["varactor.fingers"]
    for _ in range(2):
        ranges = {}
        refusals = []
        # even counts, so that the halved-varactor fault is a whole design
        for fingers in range(low + low % 2, high + 1, 2):
            trial_design = _with(design, varactor__fingers=fingers)
            try:
                fixed, pitch = centre(trial_design, rows, reference, pair_ff, target_ghz, vdd, longest)
                centred = _with(trial_design, load__fixed_ff=fixed, line__pitch_um=pitch)
                design_file.check_bounds(centred)
                design_file.derive(centred)
            except Refusal as refusal:
                refusals.append(refusal)
                continue
            except (SizeError, LineError, design_file.DesignError):
                continue
            ranges[fingers] = (weakest_range(centred, all_rows, reference, pair_ff, vdd), centred)
        if not ranges:
            if refusals:
                raise refusals[0]
            raise SizeError(f"no varactor finger count of {design['line']['cells']} cells lets the band be centred")
        fingers = min(ranges, key=lambda count: abs(ranges[count][0] - target_range))
        design = ranges[fingers][1]
    return design


@dataclass
class Context:
    """Characterisation that the equations rest on, kept for later predictions."""
    folder:       Path
    all_rows:     dict
    tail_fingers: int
    tail_ma:      float
    pair_fingers: int
    conductances: dict
    pair_ff:      float
    reference:    Reference = NO_REFERENCE


def tail_of(context, design, spec):
    """Settled tail at tt of the design's own mirror."""
    fingers = design["mirror"]["nmos_tail_fingers"]
    if fingers == context.tail_fingers:
        return context.tail_ma
    shaped = {"mirror": dict(design["mirror"])}
    return mirror.run_point(shaped, context.folder / "mirror" / f"tail_{fingers}", "tt", 27, spec.supply[1]).tail_ma


def fault_sizes(design):
    """Fingers of the quarter-width pair and of the halved varactor."""
    pair, varactor_fingers = design["pair"]["fingers"], design["varactor"]["fingers"]
    if pair % 4:
        raise SizeError(f"the pair of {pair} fingers is no multiple of 4, so the quarter-width pair "
                        f"is no whole design")
    if varactor_fingers % 2:
        raise SizeError(f"the varactor of {varactor_fingers} fingers is odd, so the halved varactor "
                        f"is no whole design")
    return pair // 4, varactor_fingers // 2


def report(spec, design, context):
    """Predicted figures of a design, for the design file, the reader and the 5 % check."""
    vdd, low_vdd = spec.supply[1], spec.supply[0]
    all_rows, reference = context.all_rows, context.reference
    fingers = design["pair"]["fingers"]
    quarter, half = fault_sizes(design)
    tail_ma = tail_of(context, design, spec)
    width = design["pair"]["finger_width_um"]
    pair_ff = design_pair(design, tail_ma, context.folder / "pair_chosen" / f"pair_{fingers}_{width:g}",
                          "tt", 27, vdd)[0]
    low_tail = tail_ma * spec.lowest_current_factor

    # pair conductance at the slow corners and the low supply
    def weak(count, tail, name, temp):
        return pair_admittance(count, tail, context.folder / "pair_chosen" / f"{name}_{temp:g}_{count}_{width:g}",
                               "ss", temp, low_vdd, finger_width_um=width)[1]

    found = predict(design, all_rows["tt"], reference, pair_ff, vdd)
    start = {}
    for corner, temp in SLOW_CORNERS:
        loss = predict(design, all_rows[corner], reference, pair_ff, vdd).loss_ms
        if not (loss > 0 and found.loss_ms > 0):
            raise SizeError(f"the predicted open-end loss is {min(loss, found.loss_ms):.4f} mS with a routing "
                            f"loss of {reference.routing_ms:.4f} mS, so no loop gain can be given")
        low_ms, nominal_ms = weak(fingers, low_tail, "weak", temp), weak(fingers, tail_ma, "nominal", temp)
        start[corner] = (temp, loss, low_ms, nominal_ms)
    worst = min(start, key=lambda corner: -start[corner][3] / start[corner][1])
    temp, loss, pair_ms, nominal_ms = start[worst]
    quarter_ms = weak(quarter, low_tail, "weak", temp)
    needed = needed_tail(tail_ma, low_tail, pair_ms, nominal_ms, loss)
    halved = _with(design, varactor__fingers=half)
    values = {
        "predicted_fmin_ghz":                  round(found.fmin_ghz, 4),
        "predicted_fmax_ghz":                  round(found.fmax_ghz, 4),
        "predicted_range_pct":                 round(found.range_pct, 3),
        "predicted_weakest_range_pct":         round(weakest_range(design, all_rows, reference, pair_ff, vdd), 3),
        "predicted_halved_range_pct":          round(weakest_range(halved, all_rows, reference, pair_ff, vdd), 3),
        "predicted_loss_ms":                   round(found.loss_ms, 4),
        "bragg_ghz":                           round(bragg_ghz(design, all_rows["tt"], reference,
                                                               found.fmax_ghz), 1),
        "startup_corner":                      f"{worst}, {low_vdd:g} V",
        "startup_loss_ms":                     round(loss, 4),
        "predicted_loop_gain_low_tail":        round(-pair_ms / loss, 3),
        "predicted_loop_gain_ss_nominal_tail": round(-nominal_ms / loss, 3),
        "pair_conductance_low_tail_ms":        round(pair_ms, 4),
        "pair_conductance_nominal_tail_ms":    round(nominal_ms, 4),
        "tail_for_unit_loop_gain_ma":          round(needed, 4),
        "quarter_pair_fingers":                quarter,
        "quarter_pair_conductance_ms":         round(quarter_ms, 4),
        "quarter_pair_loop_gain":              round(-quarter_ms / loss, 3),
        "settled_tail_tt_ma":                  round(tail_ma, 4),
        "highest_corner_tail_ma":              round(tail_ma * spec.highest_current_factor, 4),
    }
    for name, factor in MIM_CORNERS.items():
        moved = predict(design, all_rows["tt"], reference, pair_ff, vdd, mim=factor)
        values[f"{name}_fmin_ghz"] = round(moved.fmin_ghz, 4)
        values[f"{name}_fmax_ghz"] = round(moved.fmax_ghz, 4)
    values.update({f"reference_{key}": value for key, value in asdict(reference).items()})
    return values


def needed_tail(tail_ma, low_tail_ma, low_ms, nominal_ms, loss_ms):
    """Settled tail at tt that would give a loop gain of 1, by a power law through the two tails."""
    if not (low_ms < 0 and nominal_ms < 0 and loss_ms > 0 and tail_ma > 0 and low_tail_ma > 0
            and tail_ma != low_tail_ma):
        return float("nan")
    exponent = math.log(nominal_ms / low_ms) / math.log(tail_ma / low_tail_ma)
    if not exponent > 0:
        return float("nan")
    return tail_ma * (loss_ms / -nominal_ms) ** (1 / exponent)


def startup_miss(sizing, spec):
    """Why the report's loop gain at the worst slow corner and the nominal tail cannot start the core, or None."""
    try:
        gain = float(sizing["predicted_loop_gain_ss_nominal_tail"])
        tail = float(sizing["settled_tail_tt_ma"])
        corner = str(sizing["startup_corner"])
        needed = float(sizing["tail_for_unit_loop_gain_ma"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizeError(f"the sizing report lacks a usable {error}") from None
    if gain > 1.0:
        return None
    need = (f"about {needed:.3f} mA of tail would reach 1" if math.isfinite(needed)
            else "no tail found by the power law reaches 1")
    return (f"the predicted loop gain at {corner} and the nominal tail ({tail:.3f} mA settled at tt, "
            f"the most that the {spec.budget:g} mA budget allows) is {gain:.3f}, not above 1; {need}")


def measured_startup(design_path, design, spec, folder):
    """Least open-end loop gain of the extracted design at the slow corners, the low supply and the nominal
    tail, its corner, and the longest start estimated from those points."""
    netlist, line = trial.build(design_path, folder)
    low = spec.supply[0]
    corners = [("ss", temp, low, 1.0) for _, temp in SLOW_CORNERS]
    sweeps = trial.sweep(design, Path(folder) / "sweep", netlist, line, corners)
    worst_points = {corner: openend.worst(points) for corner, points in sweeps.items()}
    worst = min(worst_points, key=lambda corner: worst_points[corner].loop_gain)
    longest = max(startup.estimate_ns(point) for point in worst_points.values())
    return worst_points[worst].loop_gain, f"ss, {worst[1]:g} C, {worst[2]:g} V", longest


def measured_miss(sizing, spec):
    """Why the extracted design's estimated start at the slow corners misses the start-up row, or None."""
    try:
        gain = float(sizing["extracted_loop_gain_ss_nominal_tail"])
        corner = str(sizing["extracted_startup_corner"])
        start = sizing["extracted_start_estimate_ns"]
        start = math.inf if start == "none" else float(start)
        tail = float(sizing["settled_tail_tt_ma"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizeError(f"the sizing report lacks a usable {error}") from None
    if start <= startup.LIMIT_NS:
        return None
    return (f"the extracted design's start at the slow corners, the low supply and the nominal tail "
            f"({tail:.3f} mA settled at tt, the most that the {spec.budget:g} mA budget allows) is estimated "
            f"at {start:.1f} ns from its open-end loop gain, least {gain:.3f} at {corner}, over the "
            f"{startup.LIMIT_NS:g} ns row")


def range_miss(sizing, spec):
    """Why the report's range at the weakest corner misses the tuning-range row, or None."""
    try:
        weakest = float(sizing["predicted_weakest_range_pct"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizeError(f"the sizing report lacks a usable {error}") from None
    if weakest >= spec.tuning_min:
        return None
    return (f"the predicted range at the weakest corner is {weakest:.2f} %, under the row's "
            f"{spec.tuning_min:g} %")


# ---------------------------------------------------------------------------
#  Reference extraction
# ---------------------------------------------------------------------------

def wiring(netlist_path, cells):
    """Wiring capacitance per tap and at the open end, per conductor, from a merged netlist."""
    netlist = reduce.read(Path(netlist_path).read_text())
    per_net = {}
    for element in netlist.elements:
        if element.model or element.name[0].lower() != "c":
            continue
        value = reduce.number(element.value)
        for node in element.nodes:
            net = reduce.base(node)
            per_net[net] = per_net.get(net, 0.0) + value
    wanted = [f"l{side}[{k}]" for side in "ab" for k in range(cells)]
    missing = [net for net in wanted if net not in per_net]
    if missing:
        raise SizeError(f"{netlist_path} holds no wiring capacitance on net {missing[0]}")
    taps = [per_net[f"l{side}[{k}]"] for side in "ab" for k in range(1, cells)]
    ends = [per_net[f"l{side}[0]"] for side in "ab"]
    return sum(taps) / len(taps) * 1e15, sum(ends) / 2 * 1e15


def measure_reference(design_path, design, folder, all_rows, pair_ff, vdd, name):
    """Wiring per tap and routing loss of the design's own extracted cell."""
    netlist, line = trial.build(design_path, folder)
    tap_ff, end_ff = wiring(netlist, design["line"]["cells"])
    least = tuning_points(all_rows["tt"], vdd)[2]
    point, = openend.sweep(design, Path(folder) / "reference_sweep", openend.models("tt", 27),
                           netlist.resolve(), line.resolve(), vdd, (round(least, 3),))
    model = predict(design, all_rows["tt"], Reference("model", tap_ff, end_ff, 0.0), pair_ff, vdd)

    # Kept as measured. A negative routing loss means that the cascade
    # overstates the cell's own loss, and the second pass takes it off.
    routing = point.loss_ms - model.loss_ms
    return Reference(f"extracted cell of {name}", round(tap_ff, 3), round(end_ff, 3), round(routing, 4))


# ---------------------------------------------------------------------------
#  Design file
# ---------------------------------------------------------------------------

def _toml(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, int):
        return str(value)
    return repr(float(value))


# Notes written over a table that holds the key, where the key alone could
# be misread.
NOTES = {
    ("mirror", "tail_ma"): (
        "tail_ma is the drawn NMOS ratio times stage_ua, not the tail that the",
        "mirror settles to."),
    ("sizing", "settled_tail_tt_ma"): (
        "settled_tail_tt_ma is the mirror testbench's tail at tt, 27 C and vdd, held",
        "within the specification's tail bounds and the budget."),
    ("sizing", "predicted_loop_gain_ss_nominal_tail"): (
        "Predicted loop gains are the pair's conductance at the low supply, at the",
        "lowest budgeted tail or the nominal one, over the tank's loss with the",
        "varactor of the same corner, at the slow corner (85 or -40 C) where the",
        "nominal one is least. tail_for_unit_loop_gain_ma follows a power law",
        "through the two tails."),
    ("sizing", "reference_routing_ms"): (
        "reference_routing_ms is the extracted cell's open-end loss less the cascade's.",
        "A negative value means that the cascade overstates the cell's loss."),
    ("sizing", "trial_loop_gain_ss_nominal_tail"): (
        "trial_ keys are the best trial's figures on its extracted cell.",),
}


def dumps(design, header=""):
    lines = [header] if header else []
    for key in ("name", "kit", "origin"):
        lines.append(f"{key:<7}= {_toml(design[key])}")
    for section, table in design.items():
        if not isinstance(table, dict) or section in ("derived",):
            continue
        lines.append("")
        lines += [f"# {text}" for (name, key), note in NOTES.items() if name == section and key in table
                  for text in note]
        lines.append(f"[{section}]")
        width = max(len(key) for key in table)
        lines += [f"{key:<{width}} = {_toml(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


HEADER = """\
# ---------------------------------------------------------------------------
#  {name}.toml : sized design of {spec}
# ---------------------------------------------------------------------------
# generated by {generator} from {spec}, do not edit"""


def characterise(spec, folder):
    vdd = spec.supply[1]
    all_rows = varactor_rows(folder / "varactor", vdd)
    fingers, tail = tail_fingers(spec, folder / "mirror")
    pair, conductances = pair_fingers(spec, tail, folder / "pair")
    pair_ff, _ = pair_admittance(pair, tail, folder / "pair_tt", "tt", 27, vdd)
    return Context(folder, all_rows, fingers, tail, pair, conductances, pair_ff)


def solve_cells(spec, base, all_rows, reference, pair_ff):
    """The fewest cells that solve within the bounds and keep the Bragg cut-off clear of the band."""
    vdd = spec.supply[1]
    refusals = []
    for cells in cell_counts(base):
        try:
            design = solve(spec, _with(base, line__cells=cells), all_rows, reference, pair_ff)
        except Refusal as refusal:
            refusals.append(refusal)
            continue
        except (SizeError, LineError, design_file.DesignError):
            continue
        fmax = predict(design, all_rows["tt"], reference, pair_ff, vdd).fmax_ghz
        if bragg_ghz(design, all_rows["tt"], reference, fmax) >= BRAGG_FACTOR * fmax:
            return design
    if refusals:
        raise refusals[0]
    raise SizeError(f"no cell count of {cell_counts(base)} lets the band be centred")


def size(spec_path, out_path, folder, refuse=True):
    """Equation step: a design file for the specification, with its predictions.

    A design whose report says it would not start at the slow corners with
    the nominal tail, or whose range at the weakest corner misses the row,
    is refused before the file is written, unless refuse is off, as for the
    search, which starts from it and measures its own.
    """
    spec = spec_file.read(spec_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spec.supply[1]
    context = characterise(spec, folder)

    # The first pass has no wiring; its own extraction gives the wiring and
    # routing loss of the second.
    best = None
    refusals = []
    for width, spacing, shunt in LINES:
        base = skeleton(spec, width, spacing, 20.0, 6, 0.0, context.pair_fingers, context.tail_fingers, 16, shunt)
        try:
            design = solve_cells(spec, base, context.all_rows, NO_REFERENCE, context.pair_ff)
        except Refusal as refusal:
            refusals.append(refusal)
            continue
        except (SizeError, LineError, design_file.DesignError):
            continue
        loss = predict(design, context.all_rows["tt"], NO_REFERENCE, context.pair_ff, vdd).loss_ms
        if best is None or loss < best[0]:
            best = (loss, design)
    if best is None:
        if refusals:
            raise refusals[0]
        raise SizeError(f"no line of {LINES} lets {spec.path} be sized")
    first = best[1]
    first_path = folder / "first_pass.toml"
    first_path.write_text(dumps(first))
    checked_first = design_file.load(first_path)
    context.reference = measure_reference(first_path, checked_first, folder / "reference", context.all_rows,
                                          context.pair_ff, vdd, f"the first pass of {spec_path}")

    design = solve(spec, first, context.all_rows, context.reference, context.pair_ff)
    design["sizing"] = {"spec": str(spec_path), "method": METHOD, **report(spec, design, context)}
    if refuse:
        for row, miss in (("startup", startup_miss(design["sizing"], spec)),
                          ("tuning_range", range_miss(design["sizing"], spec))):
            if miss:
                raise Refusal(row, f"{miss}; {out_path} not written", design["sizing"])

        # The predicted loop gain has been kinder than the extracted cell's,
        # so the design is drawn and extracted before it is written.
        final_path = folder / "final.toml"
        final_path.write_text(dumps(design))
        gain, corner, start = measured_startup(final_path, design_file.load(final_path), spec, folder / "final")
        design["sizing"]["extracted_loop_gain_ss_nominal_tail"] = round(gain, 3)
        design["sizing"]["extracted_startup_corner"] = corner
        design["sizing"]["extracted_start_estimate_ns"] = round(start, 2) if math.isfinite(start) else "none"
        miss = measured_miss(design["sizing"], spec)
        if miss:
            raise Refusal("startup", f"{miss}; {out_path} not written", design["sizing"])
    header = HEADER.format(name=spec.name, spec=spec_path, generator=GENERATOR)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(dumps(design, header))
    design_file.load(out_path)
    return out_path, design, context


# ---------------------------------------------------------------------------
#  5 % check
# ---------------------------------------------------------------------------
TOLERANCE_PCT = 5.0


@dataclass(frozen=True)
class Check:
    predicted: tuple
    simulated: tuple

    @property
    def errors_pct(self):
        return tuple(100 * (guess - found) / found for guess, found in zip(self.predicted, self.simulated))

    @property
    def passed(self):
        return all(abs(error) <= TOLERANCE_PCT for error in self.errors_pct)


def hidden_faults(sizing, tuning_min):
    """Faults of the design file that the design's own report says it would hide."""
    try:
        halved = float(sizing["predicted_halved_range_pct"])
        quarter = float(sizing["quarter_pair_loop_gain"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizeError(f"the sizing report lacks a usable {error}") from None
    misses = []
    if halved >= tuning_min:
        misses.append(f"half the varactor keeps {halved:.2f} % at the weakest corner, "
                      f"so the tuning-range row ({tuning_min:g} %) cannot catch it")
    if quarter > 1.0:
        misses.append(f"the quarter-width pair has a loop gain of {quarter:.2f} at ss and would start")
    return misses


def check(design_path, folder):
    """Tune runs at tt on the extracted cell against the equation step's tuning ends."""
    design = design_file.load(design_path)
    sizing = design.get("sizing")
    if not sizing or "predicted_fmin_ghz" not in sizing or "predicted_fmax_ghz" not in sizing:
        raise SizeError(f"{design_path} holds no predicted tuning ends: it was not written by the sizing tool")
    netlist, line = trial.build(design_path, folder)
    points = trial.run_tune(design, Path(folder) / "tune", netlist, line)
    found = tune.figures(points)
    if found is None:
        raise SizeError(f"a tune point of {design_path} has not settled, so there is nothing to compare")
    return Check((sizing["predicted_fmin_ghz"], sizing["predicted_fmax_ghz"]),
                 (float(found["fmin_ghz"]), float(found["fmax_ghz"])))


def add_check_arguments(parser):
    parser.add_argument("design")
    parser.add_argument("--build", default="build/size_check")


def check_command(args):
    design = design_file.load(args.design)
    sizing = design.get("sizing") or {}
    if "spec" not in sizing:
        raise SizeError(f"{args.design} names no specification: it was not written by the sizing tool")
    spec_path = Path(sizing["spec"])
    if not spec_path.is_absolute():
        spec_path = trial.ROOT / spec_path
    hidden = hidden_faults(sizing, spec_file.read(spec_path).tuning_min)
    found = check(args.design, Path(args.build) / Path(args.design).stem)
    print(f"{args.design}: predicted against simulated at tt, 27 C")
    for name, guess, value, error in zip(("fmin", "fmax"), found.predicted, found.simulated, found.errors_pct):
        print(f"  {name}  {guess:8.3f} GHz  {value:8.3f} GHz  {error:+6.2f} %")
    print(f"  within {TOLERANCE_PCT:g} %: {found.passed}")

    # reported only, the exit status follows the 5 % check
    for miss in hidden:
        print(f"  would hide a fault: {miss}")
    if not hidden:
        print("  would hide a fault: none")
    return found.passed


# ---------------------------------------------------------------------------
#  Command
# ---------------------------------------------------------------------------
def add_arguments(parser):
    parser.add_argument("spec", nargs="?", default="specs/lo24.toml")
    parser.add_argument("--out", help="design file to write (default designs/NAME.toml)")
    parser.add_argument("--build", default="build/size")


def print_sizing(sizing):
    for key, value in sizing.items():
        print(f"  {key:36s} {value}")


def command(args):
    spec = spec_file.read(args.spec)
    out = args.out or f"designs/{spec.name}.toml"
    try:
        path, design, _ = size(args.spec, out, Path(args.build) / spec.name)
    except Refusal as error:
        print(f"{out}: refused by the equation step")
        if error.sizing:
            print_sizing(error.sizing)
        raise
    print(f"{path}: written by the equation step")
    print_sizing(design["sizing"])
    return True
