# ---------------------------------------------------------------------------
#  test_size.py : equation step of the sizing tool
# ---------------------------------------------------------------------------
import copy
import math
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from imptune import cli, design as design_file
from imptune import line as line_model
from imptune import loaded, mirror, openend, reduce, size, spec as spec_file, startup, trial, varactor
from imptune.size import SizeError

ROOT = Path(__file__).resolve().parent.parent
SPEC = spec_file.read(ROOT / "specs" / "lo24.toml")

# varactor rows per finger, a smooth C(V) with its least Q near threshold
ROWS = [{"vctrl_v": v, "c_eff_ff": c, "q_rf": q}
        for v, c, q in [(0.0, 2.0, 20.0), (0.4, 1.7, 18.0), (0.6, 1.5, 13.6), (0.8, 1.2, 30.0), (1.2, 1.0, 38.0)]]
COLD = [dict(row, c_eff_ff=row["c_eff_ff"] * (1.02 if row["vctrl_v"] > 0.5 else 1.0)) for row in ROWS]
HOT  = [dict(row, q_rf=row["q_rf"] * 0.8) for row in ROWS]
ALL_ROWS = {"tt": ROWS, "ss_hot": HOT, "ss_cold": COLD}
WIRING = size.Reference("test", 5.0, 20.0, 0.1)


def base(fixed=0.0, pitch=18.0, fingers=6):
    return size.skeleton(SPEC, 8.0, 40.0, pitch, fingers, fixed, 24, 52)


def centre_of(design):
    found = size.predict(design, ROWS, WIRING, 60.0)
    return (found.fmin_ghz + found.fmax_ghz) / 2


# ---------------------------------------------------------------------------
#  prediction
# ---------------------------------------------------------------------------

def test_more_fixed_load_lowers_the_band():
    assert centre_of(base(fixed=10.0)) < centre_of(base(fixed=0.0))


def test_shorter_pitch_raises_the_band():
    assert centre_of(base(pitch=16.0)) > centre_of(base(pitch=18.0))


def test_more_varactor_widens_the_range():
    narrow = size.predict(base(fingers=4), ROWS, WIRING, 60.0).range_pct
    wide = size.predict(base(fingers=8), ROWS, WIRING, 60.0).range_pct
    assert wide > narrow


def test_routing_loss_adds_to_the_loss():
    plain = size.predict(base(), ROWS, size.Reference("a", 5.0, 20.0, 0.0), 60.0).loss_ms
    routed = size.predict(base(), ROWS, size.Reference("b", 5.0, 20.0, 0.3), 60.0).loss_ms
    assert routed == pytest.approx(plain + 0.3)


def test_mim_corner_moves_the_band_with_the_fixed_load():
    design = base(fixed=10.0)
    worst = size.predict(design, ROWS, WIRING, 60.0, mim=1.1)
    best = size.predict(design, ROWS, WIRING, 60.0, mim=0.9)
    assert worst.fmin_ghz < size.predict(design, ROWS, WIRING, 60.0).fmin_ghz < best.fmin_ghz


# the two lowest Q values of ROWS swapped between 0.4 and 0.6 V
SWAPPED = [dict(row, q_rf={0.4: 13.6, 0.6: 18.0}.get(row["vctrl_v"], row["q_rf"])) for row in ROWS]


@pytest.mark.parametrize("rows, least", [(ROWS, 0.6), (SWAPPED, 0.4)], ids=["rows", "swapped"])
@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_tuning_points_take_the_least_q_in_either_order(rows, least, order):
    assert size.tuning_points(rows[::order], 1.2) == (0.0, 1.2, least)


def test_tuning_points_without_rows_fail():
    with pytest.raises(varactor.VaractorError):
        size.tuning_points([], 1.2)


@pytest.mark.parametrize("names", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_weakest_range_takes_the_least_corner_in_either_order(names):
    design = base(fixed=8.0)
    ranges = {name: size.predict(design, ALL_ROWS[name], WIRING, 60.0).range_pct for name in names}
    assert ranges["ss_cold"] < ranges["tt"]
    weakest = size.weakest_range(design, {name: ALL_ROWS[name] for name in names}, WIRING, 60.0, 1.2)
    assert weakest == ranges["ss_cold"]


# ---------------------------------------------------------------------------
#  solving
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("target", [22.5, 24.1, 25.5])
def test_centre_hits_the_target(target):
    design = base()
    longest = 19.5
    fixed, pitch = size.centre(design, ROWS, WIRING, 60.0, target, 1.2, longest)
    assert fixed == 0 or fixed >= design_file.CMIM_MIN_FF
    assert pitch <= longest
    placed = size._with(design, load__fixed_ff=fixed, line__pitch_um=pitch)
    # the pitch is rounded down to 0.05 um, which raises the band a little
    assert centre_of(placed) == pytest.approx(target, rel=0.01)


def test_solve_centres_the_band_and_sets_the_range():
    design = size.solve(SPEC, base(), ALL_ROWS, WIRING, 60.0)
    found = size.predict(design, ROWS, WIRING, 60.0)
    assert (found.fmin_ghz + found.fmax_ghz) / 2 == pytest.approx(
        (SPEC.fmin_goal_ghz + SPEC.fmax_goal_ghz) / 2, rel=0.01)
    weakest = size.weakest_range(design, ALL_ROWS, WIRING, 60.0, 1.2)
    assert abs(weakest - 9.0) < 1.5
    # an even count, so that the halved-varactor fault is a whole design
    assert design["varactor"]["fingers"] % 2 == 0


def test_unreachable_band_fails():
    with pytest.raises(size.Refusal) as refusal:
        size.centre(base(), ROWS, WIRING, 60.0, 60.0, 1.2, 19.5)
    assert refusal.value.row == "band_high"


@pytest.mark.parametrize("offset, reached", [(0.01, True), (-0.01, False)])
def test_largest_fixed_load_just_reaches_the_target(offset, reached):
    lowest = centre_of(base(fixed=design_file.BOUNDS["load.fixed_ff"][1], pitch=19.5))
    target = lowest + offset
    if reached:
        fixed, pitch = size.centre(base(), ROWS, WIRING, 60.0, target, 1.2, 19.5)
        assert pitch == 19.5 and design_file.CMIM_MIN_FF <= fixed <= design_file.BOUNDS["load.fixed_ff"][1]
    else:
        with pytest.raises(size.Refusal, match="largest fixed load") as refusal:
            size.centre(base(), ROWS, WIRING, 60.0, target, 1.2, 19.5)
        assert refusal.value.row == "band_low"


@pytest.mark.parametrize("share, fixed, shortened", [(0.25, 0.0, False), (0.45, 0.0, False),
                                                     (0.55, design_file.CMIM_MIN_FF, True),
                                                     (0.75, design_file.CMIM_MIN_FF, True)])
def test_load_under_the_smallest_cap_rounds_to_none_or_to_it(share, fixed, shortened):
    # the target is where the centring load is the given share of the smallest cap_cmim
    target = centre_of(base(fixed=share * design_file.CMIM_MIN_FF, pitch=19.5))
    found_fixed, pitch = size.centre(base(), ROWS, WIRING, 60.0, target, 1.2, 19.5)
    assert found_fixed == fixed
    if shortened:
        assert pitch < 19.5
        placed = size._with(base(), load__fixed_ff=found_fixed, line__pitch_um=pitch)
        assert centre_of(placed) == pytest.approx(target, rel=0.01)
    else:
        assert pitch == 19.5 and centre_of(base(fixed=0.0, pitch=19.5)) > target


def test_longest_line_fits_and_a_little_more_does_not(tmp_path):
    design = base()
    longest = size.line_length_max(design)
    fitting = math.floor(longest / 16 * 1e4) / 1e4
    for pitch, fits in ((fitting, True), (fitting + 0.01, False)):
        path = tmp_path / "design.toml"
        path.write_text(size.dumps(size._with(design, line__pitch_um=pitch)))
        if fits:
            design_file.load(path)
        else:
            with pytest.raises(design_file.DesignError, match="400 um"):
                design_file.load(path)


def test_notes_stand_over_the_tables_whose_keys_they_explain(tmp_path):
    design = base(fixed=8.0)
    design["sizing"] = {"spec": "specs/lo24.toml", "settled_tail_tt_ma": 1.882,
                        "predicted_loop_gain_ss_nominal_tail": 1.7, "reference_routing_ms": -0.02}
    text = size.dumps(design, "# banner")
    mirror_table = text.split("\n[mirror]\n")[0].rsplit("\n\n", 1)[1]
    sizing_notes = text.split("\n[sizing]\n")[0].rsplit("\n\n", 1)[1]
    assert "tail_ma is the drawn NMOS ratio" in mirror_table
    assert "settled_tail_tt_ma is the mirror testbench's tail at tt" in sizing_notes
    assert "lowest budgeted tail or the nominal one" in sizing_notes
    assert "A negative value means that the cascade overstates" in sizing_notes
    path = tmp_path / "design.toml"
    path.write_text(text)
    assert design_file.load(path)["sizing"]["reference_routing_ms"] == -0.02


def test_no_note_without_its_key():
    assert "settled_tail_tt_ma" not in size.dumps(base(fixed=8.0))


def test_written_design_reads_back(tmp_path):
    design = base(fixed=8.0)
    design["sizing"] = {"spec": "specs/lo24.toml", "predicted_fmin_ghz": 23.0}
    path = tmp_path / "design.toml"
    path.write_text(size.dumps(design, "# banner"))
    loaded = design_file.load(path)
    assert loaded["load"]["fixed_ff"] == 8.0
    assert loaded["sizing"]["predicted_fmin_ghz"] == 23.0


# ---------------------------------------------------------------------------
#  cell count and Bragg cut-off
# ---------------------------------------------------------------------------

def test_cell_counts_run_fewest_first_within_the_pitch_bound():
    design = base()
    longest = size.line_length_max(design)
    counts = size.cell_counts(design)
    low, high = design_file.BOUNDS["line.cells"]
    pitch_max = design_file.BOUNDS["line.pitch_um"][1]
    assert counts == sorted(counts) and counts[-1] == high
    assert all(longest / cells <= pitch_max for cells in counts)
    assert all(longest / cells > pitch_max for cells in range(low, counts[0]))


@pytest.mark.parametrize("excess, fewest", [(0.0, 12), (0.01, 13)])
def test_line_just_past_the_pitch_bound_drops_that_count(monkeypatch, excess, fewest):
    monkeypatch.setattr(size, "line_length_max", lambda design: 25.0 * 12 + excess)
    assert size.cell_counts(base()) == list(range(fewest, design_file.BOUNDS["line.cells"][1] + 1))


@pytest.mark.parametrize("cells, pitch, fingers, fixed", [(16, 18.0, 6, 8.0), (10, 24.0, 12, 0.0), (24, 12.5, 2, 20.0)])
def test_bragg_cut_off_matches_the_quarter_wave_form(cells, pitch, fingers, fixed):
    design = size.skeleton(SPEC, 8.0, 40.0, pitch, fingers, fixed, 24, 52, cells)
    cell_ff = fingers * ROWS[0]["c_eff_ff"] + fixed + WIRING.tap_ff
    per_length = line_model.line(8.0, 40.0, 26e9, bar_fill=0.5)
    f0 = loaded.quarter_wave_hz(per_length.l, per_length.c, cells, pitch, cell_ff)
    expected = 4 * cells * f0 / math.pi / 1e9
    assert size.bragg_ghz(design, ROWS, WIRING, 26.0) == pytest.approx(expected, rel=1e-6)


def cells_solved(monkeypatch, solving, bragg=lambda cells: 100.0):
    """solve_cells over 10 to 13 cells, where only the solving counts give a design."""
    monkeypatch.setattr(size, "cell_counts", lambda design: [10, 11, 12, 13])

    def solve(spec, design, all_rows, reference, pair_ff):
        cells = design["line"]["cells"]
        if cells not in solving:
            raise size.Refusal("band_high", f"{cells} cells leave the band low")
        return design
    monkeypatch.setattr(size, "solve", solve)
    monkeypatch.setattr(size, "predict", lambda *args, **kwargs: size.Prediction(23.0, 25.0, 8.3, 1.0))
    monkeypatch.setattr(size, "bragg_ghz", lambda design, *args: bragg(design["line"]["cells"]))
    return size.solve_cells(SPEC, base(), ALL_ROWS, WIRING, 60.0)


@pytest.mark.parametrize("solving, cells", [({12, 13}, 12), ({13, 11}, 11), ({10, 11, 12, 13}, 10)])
def test_solve_cells_takes_the_fewest_count_that_solves(monkeypatch, solving, cells):
    assert cells_solved(monkeypatch, solving)["line"]["cells"] == cells


# fmax of 25 GHz needs a cut-off of at least 75 GHz
@pytest.mark.parametrize("bragg, cells", [(75.0, 11), (74.99, 12)])
def test_solve_cells_skips_a_count_whose_bragg_cut_off_is_too_low(monkeypatch, bragg, cells):
    found = cells_solved(monkeypatch, {11, 12, 13}, lambda count: bragg if count == 11 else 100.0)
    assert found["line"]["cells"] == cells


def test_solve_cells_raises_the_first_refusal_when_none_solves(monkeypatch):
    with pytest.raises(size.Refusal, match="10 cells leave the band low") as refusal:
        cells_solved(monkeypatch, set())
    assert refusal.value.row == "band_high"


# ---------------------------------------------------------------------------
#  characterisation choices
# ---------------------------------------------------------------------------

def test_tail_takes_the_most_fingers_within_the_budget(monkeypatch, tmp_path):
    allowed = SPEC.budget / SPEC.highest_current_factor - 0.062

    def point(design, folder, process, temp, vdd):
        fingers = design["mirror"]["nmos_tail_fingers"]
        return mirror.Point(process, temp, vdd, 1.0, 5.0, 60.0, 0.036 * fingers)
    monkeypatch.setattr(mirror, "run_point", point)
    fingers, tail = size.tail_fingers(SPEC, tmp_path)
    assert tail <= allowed < 0.036 * (fingers + 2)


def allowed_tail(spec):
    return min(spec.tail[1], spec.budget / spec.highest_current_factor
               - (size.MIRROR["stage_ua"] + size.MIRROR["reference_ua"]) / 1e3)


def test_allowed_tail_of_lo24_is_the_budget_less_the_bias_branches():
    assert allowed_tail(SPEC) == pytest.approx(2.7 / (1.26 * 1.08) - 0.062)
    assert size.allowed_tail(SPEC) == allowed_tail(SPEC)
    assert size.allowed_tail(replace(SPEC, tail=(1.25, 1.5))) == 1.5


# the budget binds in lo24, the tail's own top where it is lowered to 1.5 mA
@pytest.mark.parametrize("spec", [SPEC, replace(SPEC, tail=(1.25, 1.5))], ids=["budget", "tail_max"])
@pytest.mark.parametrize("excess, chosen", [(0.0, 50), (1e-9, 48)])
def test_tail_at_the_allowed_current_is_taken_and_just_past_is_not(monkeypatch, tmp_path, spec, excess, chosen):
    allowed = allowed_tail(spec)

    def point(design, folder, process, temp, vdd):
        fingers = design["mirror"]["nmos_tail_fingers"]
        return mirror.Point(process, temp, vdd, 1.0, 5.0, 60.0, allowed + excess + 0.01 * (fingers - 50))
    monkeypatch.setattr(mirror, "run_point", point)
    fingers, tail = size.tail_fingers(spec, tmp_path)
    assert fingers == chosen and tail <= allowed


def test_tail_whose_fewest_fingers_exceed_the_allowed_current_fails(monkeypatch, tmp_path):
    low = design_file.BOUNDS["mirror.nmos_tail_fingers"][0]

    def point(design, folder, process, temp, vdd):
        fingers = design["mirror"]["nmos_tail_fingers"]
        return mirror.Point(process, temp, vdd, 1.0, 5.0, 60.0, allowed_tail(SPEC) + 1e-9 + 0.01 * (fingers - low))
    monkeypatch.setattr(mirror, "run_point", point)
    with pytest.raises(size.Refusal, match=f"even {low} tail fingers settle above") as refusal:
        size.tail_fingers(SPEC, tmp_path)
    assert refusal.value.row == "core_current"


def test_tail_under_the_floor_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(mirror, "run_point",
                        lambda design, *args: mirror.Point("tt", 27, 1.2, 1, 5, 60, 0.001 * design["mirror"]["nmos_tail_fingers"]))
    with pytest.raises(size.Refusal, match="below") as refusal:
        size.tail_fingers(SPEC, tmp_path)
    assert refusal.value.row == "core_current"


@pytest.mark.parametrize("order", [1, -1])
def test_pair_takes_the_fewest_fingers_near_the_most(monkeypatch, tmp_path, order):
    # saturating conductance; in both orders of the last two values
    values = {8: -1.0, 16: -2.0, 24: -2.3, 32: -2.4, 40: -2.39}
    if order < 0:
        values[32], values[40] = values[40], values[32]
    monkeypatch.setattr(size, "pair_admittance", lambda fingers, *args, **kwargs: (50.0, values[fingers]))
    chosen, conductances = size.pair_fingers(SPEC, 1.9, tmp_path)
    assert chosen == 24
    assert conductances == values


@pytest.mark.parametrize("past, chosen", [(0.0, 24), (1e-6, 32)])
def test_pair_at_95_percent_is_taken_and_just_short_is_not(monkeypatch, tmp_path, past, chosen):
    values = {8: -0.5, 16: -1.0, 24: 0.95 * -2.0 + past, 32: -1.95, 40: -2.0}
    monkeypatch.setattr(size, "pair_admittance", lambda fingers, *args, **kwargs: (50.0, values[fingers]))
    assert size.pair_fingers(SPEC, 1.9, tmp_path)[0] == chosen


@pytest.mark.parametrize("conductance", [0.1, 0.0])
def test_pair_without_negative_conductance_fails(monkeypatch, tmp_path, conductance):
    monkeypatch.setattr(size, "pair_admittance", lambda fingers, *args, **kwargs: (50.0, conductance))
    with pytest.raises(size.Refusal, match="no pair of 8 to 40 fingers gives a negative conductance") as refusal:
        size.pair_fingers(SPEC, 1.9, tmp_path)
    assert refusal.value.row == "startup"


# ---------------------------------------------------------------------------
#  Sizing report and start-up refusal
# ---------------------------------------------------------------------------

def context_of(tmp_path, reference=WIRING):
    return size.Context(tmp_path, ALL_ROWS, 52, 1.9, 24, {}, 60.0, reference)


def loss_of(design, reference=WIRING, rows=ROWS):
    return size.predict(design, rows, reference, 60.0).loss_ms


# slow corners of the report by temperature
SLOW = {85: "ss_hot", -40: "ss_cold"}


def per_corner(value):
    return value if isinstance(value, dict) else {temp: value for temp in SLOW}


def slow_losses(design, reference=WIRING):
    return {temp: loss_of(design, reference, ALL_ROWS[name]) for temp, name in SLOW.items()}


def fake_pair(monkeypatch, losses, low_gain, nominal_gain, quarter_gain=0.5, pair=24, tail=1.9):
    """Pair conductances at ss that give the wanted loop gains over each slow corner's loss.

    A gain, or a loss, is one value for both corners or a value per temperature.
    """
    losses, low_gain, nominal_gain, quarter_gain = map(per_corner, (losses, low_gain, nominal_gain, quarter_gain))

    def admittance(fingers, tail_ma, folder, process="tt", temp=27, vdd=1.2, freq_ghz=24.0, finger_width_um=2.0):
        if process == "tt":
            return 60.0, -1.0
        if fingers != pair:
            return 60.0, -quarter_gain[temp] * losses[temp]
        return 60.0, -(nominal_gain if tail_ma == tail else low_gain)[temp] * losses[temp]
    monkeypatch.setattr(size, "pair_admittance", admittance)


@pytest.mark.parametrize("low, nominal", [(0.9, 1.2), (1.2, 0.9)], ids=["nominal_higher", "low_higher"])
def test_report_holds_both_loop_gains_in_either_order(monkeypatch, tmp_path, low, nominal):
    design = base(fixed=8.0)
    fake_pair(monkeypatch, slow_losses(design), low, nominal)
    found = size.report(SPEC, design, context_of(tmp_path))
    assert found["predicted_loop_gain_low_tail"] == low
    assert found["predicted_loop_gain_ss_nominal_tail"] == nominal
    assert found["quarter_pair_fingers"] == 6 and found["quarter_pair_loop_gain"] == 0.5
    assert found["settled_tail_tt_ma"] == 1.9
    assert found["highest_corner_tail_ma"] == round(1.9 * SPEC.highest_current_factor, 4)
    assert "tail_ma" not in found and "predicted_loop_gain" not in found


# the nominal-tail gain and the quarter pair's differ between the slow corners
@pytest.mark.parametrize("hot, cold, worst", [(1.2, 1.4, "ss_hot"), (1.4, 1.2, "ss_cold")],
                         ids=["hot_worse", "cold_worse"])
def test_report_takes_the_slow_corner_of_least_nominal_loop_gain(monkeypatch, tmp_path, hot, cold, worst):
    design = base(fixed=8.0)
    losses = slow_losses(design)
    assert losses[85] != losses[-40]
    fake_pair(monkeypatch, losses, {85: hot - 0.3, -40: cold - 0.3}, {85: hot, -40: cold},
              quarter_gain={85: 0.4, -40: 0.6})
    found = size.report(SPEC, design, context_of(tmp_path))
    temp = {"ss_hot": 85, "ss_cold": -40}[worst]
    assert found["startup_corner"] == f"{worst}, 1.08 V"
    assert found["startup_loss_ms"] == round(losses[temp], 4)
    assert found["predicted_loop_gain_ss_nominal_tail"] == 1.2
    assert found["predicted_loop_gain_low_tail"] == 0.9
    assert found["quarter_pair_loop_gain"] == {85: 0.4, -40: 0.6}[temp]
    low_tail = 1.9 * SPEC.lowest_current_factor
    needed = size.needed_tail(1.9, low_tail, -0.9 * losses[temp], -1.2 * losses[temp], losses[temp])
    assert found["tail_for_unit_loop_gain_ma"] == pytest.approx(needed, abs=1e-4)


def test_report_holds_the_bragg_cut_off_at_the_predicted_fmax(monkeypatch, tmp_path):
    design = base(fixed=8.0)
    fake_pair(monkeypatch, slow_losses(design), 1.1, 1.3)
    found = size.report(SPEC, design, context_of(tmp_path))
    fmax = size.predict(design, ROWS, WIRING, 60.0).fmax_ghz
    assert found["bragg_ghz"] == round(size.bragg_ghz(design, ROWS, WIRING, fmax), 1)


@pytest.mark.parametrize("gain, refused", [(0.999, True), (1.0, True), (1.001, False)])
def test_startup_miss_just_under_and_over_1(gain, refused):
    sizing = {"predicted_loop_gain_ss_nominal_tail": gain, "settled_tail_tt_ma": 1.882,
              "startup_corner": "ss_cold, 1.08 V", "tail_for_unit_loop_gain_ma": 2.3}
    miss = size.startup_miss(sizing, SPEC)
    assert (miss is not None) is refused
    if refused:
        assert "at ss_cold, 1.08 V and the nominal tail (1.882 mA settled at tt" in miss
        assert f"is {gain:.3f}" in miss and "about 2.300 mA of tail would reach 1" in miss


def test_startup_miss_without_a_unit_gain_tail_says_so():
    sizing = {"predicted_loop_gain_ss_nominal_tail": 0.8, "settled_tail_tt_ma": 1.882,
              "startup_corner": "ss_hot, 1.08 V", "tail_for_unit_loop_gain_ma": float("nan")}
    assert "no tail found by the power law reaches 1" in size.startup_miss(sizing, SPEC)


STARTUP_REPORT = {"predicted_loop_gain_ss_nominal_tail": 1.5, "settled_tail_tt_ma": 1.882,
                  "startup_corner": "ss_hot, 1.08 V", "tail_for_unit_loop_gain_ma": 1.2}


@pytest.mark.parametrize("dropped, garbled", [
    ("predicted_loop_gain_ss_nominal_tail", None), ("predicted_loop_gain_ss_nominal_tail", "high"),
    ("settled_tail_tt_ma", None), ("startup_corner", None),
    ("tail_for_unit_loop_gain_ma", None), ("tail_for_unit_loop_gain_ma", "some"),
], ids=["no_gain", "garbled_gain", "no_tail", "no_corner", "no_needed_tail", "garbled_needed_tail"])
def test_startup_miss_of_an_incomplete_report_fails(dropped, garbled):
    sizing = dict(STARTUP_REPORT)
    if garbled is None:
        del sizing[dropped]
    else:
        sizing[dropped] = garbled
    with pytest.raises(SizeError, match="sizing report"):
        size.startup_miss(sizing, SPEC)


@pytest.mark.parametrize("weakest, missed", [(6.0, False), (5.99, True)])
def test_range_miss_at_the_row_and_just_under(weakest, missed):
    miss = size.range_miss({"predicted_weakest_range_pct": weakest}, SPEC)
    if missed:
        assert miss == "the predicted range at the weakest corner is 5.99 %, under the row's 6 %"
    else:
        assert miss is None


@pytest.mark.parametrize("sizing", [{}, {"predicted_weakest_range_pct": "wide"}, {"predicted_weakest_range_pct": None}],
                         ids=["missing", "garbled", "empty"])
def test_range_miss_of_a_garbled_report_fails(sizing):
    with pytest.raises(SizeError, match="sizing report"):
        size.range_miss(sizing, SPEC)


# ---------------------------------------------------------------------------
#  Tail for a loop gain of 1
# ---------------------------------------------------------------------------

# g = -k I^n through (1 mA, -1 mS) and (4 mA, -2 mS) gives n = 0.5, so a
# loss of 3 mS needs (3 / 1)^2 = 9 mA and a loss of 1 mS needs 1 mA
@pytest.mark.parametrize("loss, needed", [(3.0, 9.0), (1.0, 1.0), (1.5, 2.25)])
@pytest.mark.parametrize("swapped", [False, True], ids=["nominal_first", "low_first"])
def test_needed_tail_follows_the_power_law_through_both_tails(loss, needed, swapped):
    points = [(4.0, -2.0), (1.0, -1.0)]
    (tail, nominal_ms), (low_tail, low_ms) = points[::-1] if swapped else points
    assert size.needed_tail(tail, low_tail, low_ms, nominal_ms, loss) == pytest.approx(needed, rel=1e-12)


def test_needed_tail_of_a_linear_pair():
    assert size.needed_tail(2.0, 1.0, -1.0, -2.0, 3.0) == pytest.approx(3.0, rel=1e-12)


@pytest.mark.parametrize("low_ms, nominal_ms, loss", [
    (0.1, -1.0, 1.0), (-1.0, 0.0, 1.0), (0.0, 0.2, 1.0), (-1.0, -2.0, 0.0), (-2.0, -1.0, 1.0), (-1.0, -1.0, 1.0),
], ids=["low_positive", "nominal_zero", "both_positive", "no_loss", "weaker_at_nominal", "flat"])
def test_needed_tail_without_a_power_law_is_nan(low_ms, nominal_ms, loss):
    assert math.isnan(size.needed_tail(4.0, 1.0, low_ms, nominal_ms, loss))


def test_needed_tail_of_equal_tails_is_nan():
    assert math.isnan(size.needed_tail(1.9, 1.9, -1.0, -2.0, 1.0))


def equations_without_simulation(monkeypatch, tmp_path, low, nominal, start_ns=12.0):
    """The equation step on stand-in characterisation, with the wanted loop gains and extracted start."""
    design = base(fixed=8.0)
    context = context_of(tmp_path / "build", reference=size.NO_REFERENCE)
    monkeypatch.setattr(size, "characterise", lambda spec, folder: context)
    monkeypatch.setattr(size, "solve", lambda spec, first, all_rows, reference, pair_ff: copy.deepcopy(design))
    monkeypatch.setattr(size, "measure_reference", lambda *args: WIRING)
    monkeypatch.setattr(size, "measured_startup", lambda *args: (1.3, "ss, -40 C, 1.08 V", start_ns))
    fake_pair(monkeypatch, slow_losses(design), low, nominal)


# the low-tail gain on either side of the nominal-tail one
@pytest.mark.parametrize("low, nominal, refused", [
    (1.2, 0.999, True), (0.9, 1.001, False), (0.999, 1.2, False), (1.001, 0.9, True),
])
def test_equation_step_refuses_a_design_that_would_not_start(monkeypatch, tmp_path, capsys, low, nominal, refused):
    equations_without_simulation(monkeypatch, tmp_path, low, nominal)
    out = tmp_path / "lo24.toml"
    status = cli.main(["size", str(ROOT / "specs" / "lo24.toml"), "--out", str(out), "--build", str(tmp_path / "b")])
    assert status == (cli.FAILURE if refused else cli.SUCCESS)
    assert out.exists() is not refused
    printed = capsys.readouterr()
    if refused:
        assert "startup:" in printed.err and f"is {nominal:.3f}" in printed.err and "not written" in printed.err
        assert "predicted_loop_gain_ss_nominal_tail" in printed.out
    else:
        assert design_file.load(out)["sizing"]["predicted_loop_gain_ss_nominal_tail"] == nominal


def test_search_takes_an_equation_result_that_would_not_start(monkeypatch, tmp_path):
    equations_without_simulation(monkeypatch, tmp_path, 0.8, 0.9)
    out = tmp_path / "equations.toml"
    _, design, _ = size.size(ROOT / "specs" / "lo24.toml", out, tmp_path / "b", refuse=False)
    assert design["sizing"]["predicted_loop_gain_ss_nominal_tail"] == 0.9 and out.exists()


# the weaker slow corner in either order, and the longer start where the loss differs
@pytest.mark.parametrize("hot, cold, corner", [(1.2, 1.4, "ss, 85 C, 1.08 V"), (1.4, 1.2, "ss, -40 C, 1.08 V")],
                         ids=["hot_worse", "cold_worse"])
def test_measured_startup_takes_the_weaker_slow_corner(monkeypatch, tmp_path, hot, cold, corner):
    gains = {85: hot, -40: cold}
    monkeypatch.setattr(trial, "build", lambda path, folder: (tmp_path / "cell.spice", tmp_path / "line.spice"))

    def sweep(design, folder, netlist, line, corners):
        assert corners == [("ss", 85, 1.08, 1.0), ("ss", -40, 1.08, 1.0)]
        return {one: [openend.Point("ss", one[1], 1.08, 0.0, 24.0, (1 - gains[one[1]]) * 1.0, 1.0, 100.0),
                      openend.Point("ss", one[1], 1.08, 1.08, 25.0, (1 - gains[one[1]] - 0.1) * 1.0, 1.0, 100.0)]
                for one in corners}
    monkeypatch.setattr(trial, "sweep", sweep)
    gain, found_corner, start = size.measured_startup(tmp_path / "d.toml", base(), SPEC, tmp_path)
    weakest = openend.Point("ss", 0, 1.08, 0.0, 24.0, 1 - 1.2, 1.0, 100.0)
    assert gain == pytest.approx(1.2) and found_corner == corner
    assert start == pytest.approx(startup.estimate_ns(weakest))


@pytest.mark.parametrize("start_ns, refused", [(20.0, False), (20.01, True), (math.inf, True)])
def test_equation_step_refuses_a_design_whose_extracted_start_is_too_slow(monkeypatch, tmp_path, start_ns, refused):
    equations_without_simulation(monkeypatch, tmp_path, 1.2, 1.3, start_ns)
    out = tmp_path / "lo24.toml"
    if refused:
        with pytest.raises(size.Refusal, match="over the 20 ns row") as refusal:
            size.size(ROOT / "specs" / "lo24.toml", out, tmp_path / "b")
        assert refusal.value.row == "startup" and not out.exists()
        assert refusal.value.sizing["extracted_startup_corner"] == "ss, -40 C, 1.08 V"
    else:
        size.size(ROOT / "specs" / "lo24.toml", out, tmp_path / "b")
        assert design_file.load(out)["sizing"]["extracted_start_estimate_ns"] == 20.0


@pytest.mark.parametrize("weakest, refused", [(5.99, True), (6.0, False)])
def test_equation_step_refuses_a_design_whose_range_misses_the_row(monkeypatch, tmp_path, weakest, refused):
    equations_without_simulation(monkeypatch, tmp_path, 1.2, 1.3)
    monkeypatch.setattr(size, "weakest_range", lambda *args: weakest)
    out = tmp_path / "lo24.toml"
    if refused:
        with pytest.raises(size.Refusal, match="5.99 %, under the row's 6 %") as refusal:
            size.size(ROOT / "specs" / "lo24.toml", out, tmp_path / "b")
        assert refusal.value.row == "tuning_range"
        assert refusal.value.sizing["predicted_weakest_range_pct"] == 5.99
        assert not out.exists()
    else:
        size.size(ROOT / "specs" / "lo24.toml", out, tmp_path / "b")
        assert design_file.load(out)["sizing"]["predicted_weakest_range_pct"] == 6.0


def test_report_of_no_loss_fails(monkeypatch, tmp_path):
    design = base(fixed=8.0)
    fake_pair(monkeypatch, 1.0, 1.2, 1.5)
    routing = -loss_of(design, size.Reference("none", 5.0, 20.0, 0.0))
    context = context_of(tmp_path, size.Reference("test", 5.0, 20.0, routing))
    with pytest.raises(SizeError, match="predicted open-end loss"):
        size.report(SPEC, design, context)


@pytest.mark.parametrize("pair, varactor_fingers, quarter, half", [(16, 6, 4, 3), (4, 2, 1, 1), (40, 12, 10, 6)])
def test_fault_sizes_of_whole_designs(pair, varactor_fingers, quarter, half):
    design = size.skeleton(SPEC, 8.0, 40.0, 18.0, varactor_fingers, 8.0, pair, 52)
    assert size.fault_sizes(design) == (quarter, half)


@pytest.mark.parametrize("pair, varactor_fingers, message", [
    (18, 6, "pair of 18 fingers is no multiple of 4"), (6, 6, "pair of 6 fingers is no multiple of 4"),
    (16, 7, "varactor of 7 fingers is odd"), (16, 3, "varactor of 3 fingers is odd"),
])
def test_fault_sizes_that_are_no_whole_design_fail(monkeypatch, tmp_path, pair, varactor_fingers, message):
    design = size.skeleton(SPEC, 8.0, 40.0, 18.0, varactor_fingers, 8.0, pair, 52)
    with pytest.raises(SizeError, match=message):
        size.fault_sizes(design)

    # the report refuses before any simulation
    def simulated(*args, **kwargs):
        raise AssertionError("simulated")
    monkeypatch.setattr(size, "pair_admittance", simulated)
    monkeypatch.setattr(size, "tail_of", simulated)
    with pytest.raises(SizeError, match=message):
        size.report(SPEC, design, context_of(tmp_path))


# ---------------------------------------------------------------------------
#  Routing loss of the reference cell
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("excess", [-0.05, 0.0, 0.05])
def test_routing_loss_is_kept_as_measured(monkeypatch, tmp_path, excess):
    design = base(fixed=8.0)
    model = loss_of(design, size.Reference("model", 5.0, 20.0, 0.0))
    monkeypatch.setattr(trial, "build", lambda path, folder: (tmp_path / "cell.spice", tmp_path / "line.spice"))
    monkeypatch.setattr(size, "wiring", lambda netlist, cells: (5.0, 20.0))
    monkeypatch.setattr(openend, "sweep", lambda *args: [openend.Point("tt", 27, 1.2, 0.6, 24.0, -1.0,
                                                                       model + excess, 100.0)])
    found = size.measure_reference(tmp_path / "design.toml", design, tmp_path, ALL_ROWS, 60.0, 1.2, "test")
    assert found.routing_ms == pytest.approx(excess, abs=1e-4)


# ---------------------------------------------------------------------------
#  Buffer load of the specification
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value", ["-0.01", "30.01"])
def test_buffer_load_past_the_design_range_fails_before_any_simulation(monkeypatch, tmp_path, value):
    path = tmp_path / "spec.toml"
    path.write_text((ROOT / "specs" / "lo24.toml").read_text().replace("buffer_ff = 10.0", f"buffer_ff = {value}"))

    def simulated(*args, **kwargs):
        raise AssertionError("simulated")
    monkeypatch.setattr(size, "characterise", simulated)
    with pytest.raises(spec_file.SpecError, match=r"'load\.buffer_ff'"):
        size.size(path, tmp_path / "out.toml", tmp_path / "build")
    assert not (tmp_path / "out.toml").exists()


# ---------------------------------------------------------------------------
#  wiring of the reference cell
# ---------------------------------------------------------------------------

CELL = [
    ".subckt swvco_active vdd vss la[0] la[1] la[2] lb[0] lb[1] lb[2]",
    "Cw0 la[0]__t1 vss 10f", "Cw1 lb[0] vss 30f",
    "Cw2 la[1]__t1 vss 2f", "Cw3 la[1] vctrl 2f", "Cw4 la[2] vss 4f",
    "Cw5 lb[1] vss 4f", "Cw6 lb[2]__n vss 4f",
    "X0 la[1] vss cap_cmim w=2u l=2u",
    ".ends swvco_active", ""]


def cell(tmp_path, lines=CELL):
    path = tmp_path / "cell.spice"
    path.write_text("\n".join(lines))
    return path


def test_wiring_per_tap_and_at_the_open_end(tmp_path):
    tap_ff, end_ff = size.wiring(cell(tmp_path), 3)
    assert tap_ff == pytest.approx(4.0)
    assert end_ff == pytest.approx(20.0)


@pytest.mark.parametrize("dropped, net", [("Cw6 lb[2]__n vss 4f", r"lb\[2\]"), ("Cw1 lb[0] vss 30f", r"lb\[0\]")])
def test_wiring_without_a_tap_net_fails_naming_it(tmp_path, dropped, net):
    with pytest.raises(SizeError, match=net):
        size.wiring(cell(tmp_path, [line for line in CELL if line != dropped]), 3)


def test_wiring_with_a_garbled_value_fails(tmp_path):
    lines = [line.replace("4f", "4x!") if line.startswith("Cw4") else line for line in CELL]
    with pytest.raises(reduce.ReduceError, match="not a number"):
        size.wiring(cell(tmp_path, lines), 3)


# ---------------------------------------------------------------------------
#  5 % check
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("simulated, passed", [
    ((24.0, 25.0), True), ((24.0 / 1.049, 25.0), True), ((24.0 / 1.051, 25.0), False),
    ((24.0, 25.0 / 0.951), True), ((24.0, 25.0 / 0.949), False),
])
def test_five_percent_check_just_inside_and_past(simulated, passed):
    assert size.Check((24.0, 25.0), simulated).passed is passed


def test_check_of_a_design_without_predictions_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(size.dumps(base()))
    with pytest.raises(SizeError, match="no predicted"):
        size.check(path, tmp_path / "build")


# ---------------------------------------------------------------------------
#  Faults that the sizing report says a design would hide
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("halved, quarter, count", [
    (5.99, 1.0, 0), (6.0, 1.0, 1), (5.99, 1.001, 1), (6.0, 1.001, 2),
])
def test_hidden_faults_just_past_each_limit(halved, quarter, count):
    sizing = {"predicted_halved_range_pct": halved, "quarter_pair_loop_gain": quarter}
    assert len(size.hidden_faults(sizing, 6.0)) == count


@pytest.mark.parametrize("sizing", [
    {"quarter_pair_loop_gain": 0.5},
    {"predicted_halved_range_pct": 4.5},
    {"predicted_halved_range_pct": "many", "quarter_pair_loop_gain": 0.5},
], ids=["no_halved", "no_quarter", "garbled"])
def test_hidden_faults_of_an_incomplete_report_fail(sizing):
    with pytest.raises(SizeError, match="sizing report"):
        size.hidden_faults(sizing, 6.0)


def test_committed_design_hides_no_fault():
    sizing = design_file.load(ROOT / "designs" / "lo24.toml")["sizing"]
    assert size.hidden_faults(sizing, spec_file.read(ROOT / sizing["spec"]).tuning_min) == []


def sized_copy(tmp_path, **changes):
    design = design_file.load(ROOT / "designs" / "lo24.toml")
    design["sizing"].update(changes)
    path = tmp_path / "sized.toml"
    path.write_text(size.dumps(design))
    return path


HIDDEN = pytest.mark.parametrize("changes, hidden", [
    ({}, None), ({"predicted_halved_range_pct": 6.34}, "half the varactor keeps 6.34 %"),
    ({"quarter_pair_loop_gain": 1.2}, "quarter-width pair has a loop gain of 1.20"),
], ids=["committed", "halved_hidden", "quarter_starts"])


@HIDDEN
@pytest.mark.parametrize("simulated, passed", [((24.0, 25.0), True), ((24.0 / 1.051, 25.0), False)],
                         ids=["within", "past"])
def test_size_check_reports_hidden_faults_and_follows_the_5_percent_check(monkeypatch, tmp_path, capsys,
                                                                        changes, hidden, simulated, passed):
    monkeypatch.setattr(size, "check", lambda design_path, folder: size.Check((24.0, 25.0), simulated))
    args = type("Args", (), {"design": str(sized_copy(tmp_path, **changes)), "build": str(tmp_path / "build")})
    assert size.check_command(args) is passed
    printed = capsys.readouterr().out
    assert (hidden or "would hide a fault: none") in printed


@pytest.mark.parametrize("changes", [{"predicted_halved_range_pct": "many"}, {"quarter_pair_loop_gain": None}],
                         ids=["garbled", "missing"])
def test_size_check_of_an_unusable_fault_report_fails(monkeypatch, tmp_path, changes):
    monkeypatch.setattr(size, "check", lambda design_path, folder: size.Check((24.0, 25.0), (24.0, 25.0)))
    design = design_file.load(ROOT / "designs" / "lo24.toml")
    for key, value in changes.items():
        if value is None:
            del design["sizing"][key]
        else:
            design["sizing"][key] = value
    path = tmp_path / "sized.toml"
    path.write_text(size.dumps(design))
    args = type("Args", (), {"design": str(path), "build": str(tmp_path / "build")})
    with pytest.raises(SizeError, match="sizing report"):
        size.check_command(args)


def test_size_check_of_a_design_without_its_specification_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(size, "check", lambda design_path, folder: size.Check((24.0, 25.0), (24.0, 25.0)))
    args = type("Args", (), {"design": str(sized_copy(tmp_path, spec="specs/absent.toml")),
                             "build": str(tmp_path / "build")})
    with pytest.raises(spec_file.SpecError, match="not found"):
        size.check_command(args)


def test_skeleton_draws_wide_taps_and_writes_both_line_keys():
    design = size.skeleton(SPEC, 8.0, 40.0, 20.0, 6, 8.0, 24, 48, 15, shunt=True)
    assert design["line"]["wide_taps"] is True and design["line"]["shunt"] is True
    table = tomllib.loads(size.dumps(design))["line"]
    assert table["shunt"] is True and table["wide_taps"] is True
    assert design_file.option(size.skeleton(SPEC, 8.0, 40.0, 20.0, 6, 8.0, 24, 48, 15), "line.shunt") is False


def test_shunt_raises_the_predicted_band_and_lowers_the_line_loss():
    plain = size.skeleton(SPEC, 8.0, 40.0, 20.0, 6, 8.0, 24, 48, 15)
    shunt = size.skeleton(SPEC, 8.0, 40.0, 20.0, 6, 8.0, 24, 48, 15, shunt=True)
    reference = size.Reference("test", 5.0, 20.0, 0.0)
    low = size.predict(plain, ROWS, reference, 40.0)
    high = size.predict(shunt, ROWS, reference, 40.0)
    # L falls 15 % and the line's own C is a small share of the loaded tank's
    assert high.fmin_ghz > low.fmin_ghz * 1.03 and high.fmax_ghz > low.fmax_ghz * 1.03
    assert high.loss_ms != low.loss_ms


@pytest.mark.parametrize("width", [1.0, 2.0])
def test_design_pair_passes_the_design_s_own_count_and_width(monkeypatch, width):
    calls = []
    monkeypatch.setattr(size, "pair_admittance", lambda fingers, tail, folder, process, temp, vdd,
                        finger_width_um: calls.append((fingers, tail, process, temp, vdd, finger_width_um)) or (1, 2))
    design = size.skeleton(SPEC, 8.0, 40.0, 20.0, 6, 8.0, 24, 48, 15)
    design["pair"]["finger_width_um"] = width
    assert size.design_pair(design, 1.9, "unused", "ss", -40, 1.08) == (1, 2)
    assert calls == [(24, 1.9, "ss", -40, 1.08, width)]
