# ---------------------------------------------------------------------------
#  test_search.py : figures, margins and space of the Optuna search
# ---------------------------------------------------------------------------
from dataclasses import replace
from pathlib import Path

import optuna
import pytest

from imptune import cli, design as design_file, openend, search, size, spec as spec_file, startup, trial
from imptune.search import Figures, SearchError
from imptune.tune import Point

ROOT = Path(__file__).resolve().parent.parent
SPEC = spec_file.read(ROOT / "specs" / "lo24.toml")
GOOD = Figures(fmin_ghz=22.9, fmax_ghz=25.1, range_tt_pct=9.2, range_weak_pct=8.8, swing_vpp=1.05,
               idd_ma=1.9, loop_gain_low=1.1, loop_gain_ss=1.3, ss_corner="ss, 85 C, 1.08 V", start_ns=12.0)


# ---------------------------------------------------------------------------
#  rows and margins
# ---------------------------------------------------------------------------

def test_good_trial_meets_the_rows():
    assert search.meets_rows(GOOD, SPEC)


@pytest.mark.parametrize("change", [
    {"fmin_ghz": 24.001}, {"fmax_ghz": 24.249}, {"range_weak_pct": 5.99}, {"swing_vpp": 0.599},
    {"idd_ma": 3.001}, {"start_ns": 20.001},
])
def test_trial_just_past_a_row_misses(change):
    assert not search.meets_rows(replace(GOOD, **change), SPEC)


@pytest.mark.parametrize("change", [
    {"fmin_ghz": 24.0}, {"fmax_ghz": 24.25}, {"range_weak_pct": 6.0}, {"swing_vpp": 0.6}, {"idd_ma": 3.0},
    {"start_ns": 20.0},
])
def test_trial_at_a_row_meets_it(change):
    assert search.meets_rows(replace(GOOD, **change), SPEC)


def test_range_earns_nothing_past_the_target_window():
    wide = search.margins(replace(GOOD, range_weak_pct=14.0), SPEC)["range"]
    top = search.margins(replace(GOOD, range_weak_pct=10.0), SPEC)["range"]
    assert wide == top == pytest.approx(0.25)


def test_a_trial_that_misses_scores_below_one_that_meets():
    # the meeting trial has the poorer loop gain, the missing one a band short by 0.1 %
    meets = replace(GOOD, loop_gain_low=0.2)
    misses = replace(GOOD, loop_gain_low=2.0, fmin_ghz=SPEC.fmin_goal_ghz * 1.001)
    assert search.objective_value(meets, SPEC) > search.objective_value(misses, SPEC)


@pytest.mark.parametrize("gains", [(1.0, 1.2), (1.2, 1.0)])
def test_better_loop_gain_scores_higher_in_either_order(gains):
    first, second = (replace(GOOD, loop_gain_low=gain) for gain in gains)
    better = max((first, second), key=lambda found: found.loop_gain_low)
    worse = min((first, second), key=lambda found: found.loop_gain_low)
    assert search.objective_value(better, SPEC) > search.objective_value(worse, SPEC)


# ---------------------------------------------------------------------------
#  figures of a trial
# ---------------------------------------------------------------------------

def sweep_point(process, vdd, vctrl, freq, gain):
    # loss of 1 mS, so the conductance is 1 - gain
    return openend.Point(process, 27, vdd, vctrl, freq, 1.0 - gain, 1.0, 100.0)


def result(tune_settled=True):
    tuned = [Point(0.0, 23.0, 1.1, 1.9, 1.5, 1.0, tune_settled), Point(0.6, 24.0, 1.2, 1.9, 0.9, 1.0, True),
             Point(1.2, 25.0, 1.5, 1.95, 0.4, 1.0, True)]
    sweeps = {
        ("tt", 27, 1.2, 1.0):   [sweep_point("tt", 1.2, 0.0, 22.0, 1.6), sweep_point("tt", 1.2, 1.2, 24.0, 1.7)],
        ("ss", 85, 1.08, 0.74): [sweep_point("ss", 1.08, 0.0, 22.5, 1.2), sweep_point("ss", 1.08, 1.08, 24.0, 1.05)],
        ("ss", 85, 1.08, 1.0):  [sweep_point("ss", 1.08, 0.0, 22.4, 1.4), sweep_point("ss", 1.08, 1.08, 24.0, 1.3)],
    }
    return trial.Result(Path("."), sweeps, tuned)


def test_figures_take_the_weakest_corner_and_the_lowest_gains():
    found = search.figures(result())
    assert found.fmin_ghz == 23.0 and found.fmax_ghz == 25.0
    tt_span = 200 * 2.0 / 46.0
    ss_span = 200 * 1.5 / 46.5
    assert found.range_weak_pct == pytest.approx(found.range_tt_pct * ss_span / tt_span)
    assert found.loop_gain_low == pytest.approx(1.05)
    assert found.loop_gain_ss == pytest.approx(1.3)
    assert found.idd_ma == pytest.approx(1.95)


def corner_sweep(process, vdd, low_ghz, high_ghz, gain):
    return [sweep_point(process, vdd, 0.0, low_ghz, gain + 0.1), sweep_point(process, vdd, vdd, high_ghz, gain)]


# the narrowest span and the lowest gain in different corners, then swapped
NARROW = (22.8, 24.0, 1.2)
WEAK   = (22.0, 24.4, 1.05)


@pytest.mark.parametrize("swapped", [False, True], ids=["narrow_first", "weak_first"])
@pytest.mark.parametrize("reverse", [False, True], ids=["listed", "reversed"])
def test_figures_take_the_narrowest_span_and_the_lowest_gains_in_either_order(swapped, reverse):
    first, second = (WEAK, NARROW) if swapped else (NARROW, WEAK)
    sweeps = {
        ("tt", 27, 1.2, 1.0):    corner_sweep("tt", 1.2, 22.0, 24.0, 1.6),
        ("ss", 85, 1.08, 0.74):  corner_sweep("ss", 1.08, *first),
        ("ff", 85, 1.08, 0.74):  corner_sweep("ff", 1.08, *second),
        ("ff", -40, 1.32, 1.0):  corner_sweep("ff", 1.32, 21.0, 25.0, 0.5),
        ("ss", 85, 1.08, 1.0):   corner_sweep("ss", 1.08, 22.4, 24.0, 1.4 if swapped else 1.3),
        ("ss", -40, 1.08, 1.0):  corner_sweep("ss", 1.08, 22.4, 24.0, 1.3 if swapped else 1.4),
    }
    if reverse:
        sweeps = dict(reversed(sweeps.items()))
    found = search.figures(trial.Result(Path("."), sweeps, result().tune))
    tt_span = 200 * 2.0 / 46.0
    narrow_span = 200 * 1.2 / 46.8
    assert found.range_weak_pct == pytest.approx(found.range_tt_pct * narrow_span / tt_span)
    # the fast corner at the nominal tail counts for neither gain
    assert found.loop_gain_low == pytest.approx(1.05)
    assert found.loop_gain_ss == pytest.approx(1.3)
    assert found.ss_corner == ("ss, -40 C, 1.08 V" if swapped else "ss, 85 C, 1.08 V")
    # the longer start of the two ss corners at the nominal tail
    slowest = sweeps[("ss", -40, 1.08, 1.0) if swapped else ("ss", 85, 1.08, 1.0)]
    assert found.start_ns == pytest.approx(startup.estimate_ns(openend.worst(slowest)))
    assert found.start_ns > startup.SETTLE_NS


@pytest.mark.parametrize("tt_gain, low", [(1.0, 1.0), (1.1, 1.05)])
def test_loop_gain_at_the_low_tail_counts_tt_at_the_nominal_tail(tt_gain, low):
    found = result()
    found.sweeps[("tt", 27, 1.2, 1.0)] = corner_sweep("tt", 1.2, 22.0, 24.0, tt_gain)
    assert search.figures(found).loop_gain_low == pytest.approx(low)


def test_unsettled_trial_fails():
    with pytest.raises(SearchError, match="not settled"):
        search.figures(result(tune_settled=False))


def test_unsettled_trial_carries_its_least_loop_gains():
    with pytest.raises(search.NotStarted) as caught:
        search.figures(result(tune_settled=False))
    assert caught.value.loop_gain_tt == pytest.approx(1.6)
    assert caught.value.loop_gain_ss == pytest.approx(1.3)
    assert caught.value.ss_corner == "ss, 85 C, 1.08 V"


def test_unsettled_trial_without_its_sweeps_fails_as_an_error_not_as_unstarted():
    found = result(tune_settled=False)
    del found.sweeps[("tt", 27, 1.2, 1.0)]
    with pytest.raises(SearchError, match="no tt corner") as caught:
        search.figures(found)
    assert not isinstance(caught.value, search.NotStarted)


@pytest.mark.parametrize("dropped, message", [
    (("tt", 27, 1.2, 1.0), "no tt corner"),
    (("ss", 85, 1.08, 1.0), "no ss corner at the nominal tail"),
])
def test_trial_without_a_corner_fails(dropped, message):
    found = result()
    del found.sweeps[dropped]
    with pytest.raises(SearchError, match=message):
        search.figures(found)


def test_trial_with_an_empty_sweep_fails():
    found = result()
    found.sweeps[("ss", 85, 1.08, 0.74)] = []
    with pytest.raises(SearchError, match="holds no points"):
        search.figures(found)


def test_trial_whose_tt_sweep_does_not_tune_fails():
    found = result()
    found.sweeps[("tt", 27, 1.2, 1.0)] = [sweep_point("tt", 1.2, 0.0, 23.0, 1.6), sweep_point("tt", 1.2, 1.2, 23.0, 1.7)]
    with pytest.raises(SearchError, match="does not tune"):
        search.figures(found)


# ---------------------------------------------------------------------------
#  search space
# ---------------------------------------------------------------------------

def test_equation_result_comes_back_from_its_parameters(monkeypatch):
    base = size.skeleton(SPEC, 8.0, 40.0, 18.0, 6, 8.0, 24, 52)
    monkeypatch.setattr(search, "place", lambda design, spec, context, shift: design)
    again = search.suggest(optuna.trial.FixedTrial(search.params_of(base)), base, SPEC, None)
    for section in ("line", "varactor", "load", "pair", "mirror"):
        for key, value in base[section].items():
            assert again[section][key] == pytest.approx(value), key


@pytest.mark.parametrize("fingers, even", [(7, 8), (6, 6), (5, 6)])
def test_an_odd_varactor_count_enters_the_search_as_even(monkeypatch, fingers, even):
    base = size.skeleton(SPEC, 8.0, 40.0, 18.0, fingers, 8.0, 24, 52)
    assert search.params_of(base)["varactor_fingers"] == even
    monkeypatch.setattr(search, "place", lambda design, spec, context, shift: design)
    for count in (even - 2, even + 2):
        params = dict(search.params_of(base), varactor_fingers=count)
        assert search.suggest(optuna.trial.FixedTrial(params), base, SPEC, None)["varactor"]["fingers"] == count


ROWS = [{"vctrl_v": v, "c_eff_ff": c, "q_rf": q}
        for v, c, q in [(0.0, 2.0, 20.0), (0.6, 1.5, 13.6), (1.2, 1.0, 38.0)]]


@pytest.mark.parametrize("shift", [-4.0, 0.0, 2.0])
def test_placing_centres_the_predicted_band_on_the_shifted_target(monkeypatch, tmp_path, shift):
    context = size.Context(tmp_path, {"tt": ROWS}, 52, 1.9, 24, {}, 60.0, size.Reference("test", 5.0, 20.0, 0.1))
    monkeypatch.setattr(size, "tail_of", lambda context, design, spec: 1.9)
    monkeypatch.setattr(size, "pair_admittance", lambda *args, **kwargs: (60.0, -2.0))
    base = size.skeleton(SPEC, 8.0, 40.0, 18.0, 6, 0.0, 24, 52)
    placed = search.place(base, SPEC, context, shift)
    found = size.predict(placed, ROWS, context.reference, 60.0)
    target = (SPEC.fmin_goal_ghz + SPEC.fmax_goal_ghz) / 2 * (1 + shift / 100)
    assert (found.fmin_ghz + found.fmax_ghz) / 2 == pytest.approx(target, rel=0.01)


# ---------------------------------------------------------------------------
#  cell count and tail of the search
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cells, expected", [(8, (8, 12)), (16, (16, 20)), (21, (21, 24)), (24, (24, 24))])
def test_cell_space_runs_from_the_equation_result_up_to_the_spread(cells, expected):
    base = size.skeleton(SPEC, 8.0, 40.0, 18.0, 6, 8.0, 24, 48, cells)
    assert search.cell_range(base) == expected
    assert expected[1] - expected[0] <= search.CELL_SPREAD
    assert search.params_of(base)["cells"] == cells


def test_every_sampled_tail_is_the_equation_results(monkeypatch):
    base = size.skeleton(SPEC, 8.0, 40.0, 18.0, 6, 8.0, 24, 48, 16)
    monkeypatch.setattr(search, "place", lambda design, spec, context, shift: design)
    study = optuna.create_study(sampler=optuna.samplers.RandomSampler(seed=24))
    tails, cells = set(), set()
    for _ in range(40):
        one = study.ask()
        design = search.suggest(one, base, SPEC, None)
        tails.add((design["mirror"]["nmos_tail_fingers"], design["mirror"]["tail_ma"]))
        cells.add(design["line"]["cells"])
        study.tell(one, 0.0)
    assert tails == {(48, base["mirror"]["tail_ma"])}
    assert cells == {16, 17, 18, 19, 20}
    assert "tail_fingers" not in search.params_of(base)


def placed_with_tail(monkeypatch, tmp_path, tail_ma):
    context = size.Context(tmp_path, {"tt": ROWS}, 48, 1.882, 24, {}, 60.0, size.Reference("test", 5.0, 20.0, 0.1))
    monkeypatch.setattr(size, "tail_of", lambda context, design, spec: tail_ma)
    monkeypatch.setattr(size, "pair_admittance", lambda *args, **kwargs: (60.0, -2.0))
    return search.place(size.skeleton(SPEC, 8.0, 40.0, 18.0, 6, 0.0, 24, 46), SPEC, context, 0.0)


@pytest.mark.parametrize("tail_ma, refused", [
    (SPEC.tail[0] - 1e-6, True), (SPEC.tail[0], False),
    (size.allowed_tail(SPEC), False), (size.allowed_tail(SPEC) + 1e-6, True),
    (2.0389, True),
], ids=["under_min", "at_min", "at_allowed", "over_allowed", "committed_52"])
def test_trial_whose_settled_tail_leaves_the_bounds_is_refused(monkeypatch, tmp_path, tail_ma, refused):
    if refused:
        with pytest.raises(SearchError, match="46 tail fingers settle to .* outside the 1.25 to 1.9221 mA"):
            placed_with_tail(monkeypatch, tmp_path, tail_ma)
    else:
        assert placed_with_tail(monkeypatch, tmp_path, tail_ma)["mirror"]["nmos_tail_fingers"] == 46


def test_tail_max_binds_where_it_lies_under_the_budget():
    spec = replace(SPEC, tail=(1.25, 1.5))
    search.hold_tail(spec, 40, 1.5)
    with pytest.raises(SearchError, match="1.25 to 1.5000 mA"):
        search.hold_tail(spec, 40, 1.5001)


# ---------------------------------------------------------------------------
#  whole search on stand-in trials
# ---------------------------------------------------------------------------

def run_search(monkeypatch, tmp_path, found_list, failed=(), equations_gain=1.7, equations_range=8.5,
               unstarted=None):
    """Search whose trial n gives found_list[n], or fails where n is in failed, or has not started with
    the loop gains unstarted[n], with no ngspice run."""
    unstarted = unstarted or {}
    base = size.skeleton(SPEC, 8.0, 40.0, 18.0, 6, 8.0, 24, 48)
    sizing = {"predicted_loop_gain_ss_nominal_tail": equations_gain, "settled_tail_tt_ma": 1.882,
              "startup_corner": "ss_hot, 1.08 V", "tail_for_unit_loop_gain_ma": 2.1,
              "predicted_weakest_range_pct": equations_range}
    context = size.Context(tmp_path, {"tt": ROWS}, 48, 1.882, 24, {}, 60.0, size.NO_REFERENCE)
    monkeypatch.setattr(size, "size", lambda spec_path, out, folder, refuse=True:
                        (out, dict(base, sizing=dict(sizing)), context))
    # the searched cell count needs a pitch that keeps the line in the core
    monkeypatch.setattr(search, "place", lambda design, spec, context, shift:
                        size._with(design, line__pitch_um=size.longest_pitch(design)))
    monkeypatch.setattr(size, "report", lambda spec, design, context: {"predicted_fmin_ghz": 23.0})
    monkeypatch.setattr(search, "own_context", lambda spec, design, context, folder: context)

    def run(path, folder, corners):
        number = int(Path(folder).name.split("_")[1])
        if number in failed:
            raise trial.TrialError(f"trial {number} does not build")
        if number in unstarted:
            gain_tt, gain_ss = unstarted[number]
            raise search.NotStarted(f"trial {number} has not settled", gain_tt, gain_ss, "ss, -40 C, 1.08 V")
        return number
    monkeypatch.setattr(trial, "run", run)
    monkeypatch.setattr(search, "figures", lambda number: found_list[number])
    out = tmp_path / "lo24.toml"
    out.write_text("committed\n")
    status = cli.main(["search", str(ROOT / "specs" / "lo24.toml"), "--out", str(out),
                       "--build", str(tmp_path / "build"), "--trials", str(len(found_list))])
    return status, out


LOW_FMAX = replace(GOOD, fmax_ghz=24.1)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_search_that_no_trial_meets_fails_naming_the_row(monkeypatch, tmp_path, capsys, order):
    found_list = [replace(LOW_FMAX, fmax_ghz=24.1), replace(LOW_FMAX, fmax_ghz=24.2),
                  replace(LOW_FMAX, fmax_ghz=23.9)][::order]
    status, out = run_search(monkeypatch, tmp_path, found_list)
    assert status == cli.FAILURE
    assert out.read_text() == "committed\n"
    error = capsys.readouterr().err
    assert "band_high: no trial met it, best fmax 24.200 GHz against 24.25 GHz" in error
    assert "band_low" not in error and "startup" not in error


def test_search_names_every_row_that_no_trial_met(monkeypatch, tmp_path, capsys):
    found_list = [replace(GOOD, fmax_ghz=24.2, start_ns=25.0), replace(GOOD, fmax_ghz=24.0, start_ns=22.0)]
    status, out = run_search(monkeypatch, tmp_path, found_list)
    assert status == cli.FAILURE and out.read_text() == "committed\n"
    error = capsys.readouterr().err
    assert "imptune search: band_high: no trial of 2 met the rows" in error
    assert "band_high: no trial met it, best fmax 24.200 GHz" in error
    assert "startup: no trial met it, best estimated ss nominal-tail start 22.000 ns against 20 ns" in error


def test_search_whose_rows_are_met_only_apart_names_the_best_trials_misses(monkeypatch, tmp_path, capsys):
    # trial 0 misses the upper band, trial 1 the start-up row and scores higher
    found_list = [replace(GOOD, fmax_ghz=24.2), replace(GOOD, start_ns=21.0, ss_corner="ss, -40 C, 1.08 V")]
    assert search.objective_value(found_list[1], SPEC) > search.objective_value(found_list[0], SPEC)
    status, out = run_search(monkeypatch, tmp_path, found_list)
    assert status == cli.FAILURE and out.read_text() == "committed\n"
    error = capsys.readouterr().err
    assert "imptune search: startup: no trial of 2 met the rows" in error
    assert ("trial 1, the best, misses startup: estimated ss nominal-tail start 21.000 ns against 20 ns "
            "at ss, -40 C, 1.08 V") in error


def test_search_writes_the_one_trial_that_meets_the_rows(monkeypatch, tmp_path):
    # trial 2 meets the rows, trial 1 scores higher but cannot start at ss
    found_list = [LOW_FMAX, replace(GOOD, start_ns=20.5, loop_gain_low=1.4), replace(GOOD, loop_gain_low=1.0)]
    assert search.objective_value(found_list[1], SPEC) > search.objective_value(found_list[2], SPEC)
    status, out = run_search(monkeypatch, tmp_path, found_list)
    assert status == cli.SUCCESS
    sizing = design_file.load(out)["sizing"]
    assert sizing["best_trial"] == 2 and sizing["first_trial_meeting_rows"] == 2
    assert sizing["trial_loop_gain_ss_nominal_tail"] == 1.3
    assert sizing["trial_start_estimate_ns"] == 12.0 and sizing["trial_startup_corner"] == "ss, 85 C, 1.08 V"


def test_search_starts_from_an_equation_result_that_would_not_start(monkeypatch, tmp_path, capsys):
    status, out = run_search(monkeypatch, tmp_path, [GOOD, GOOD], equations_gain=0.95)
    assert status == cli.SUCCESS
    assert "equation result: the predicted loop gain at ss_hot, 1.08 V and the nominal tail" in capsys.readouterr().out


def test_search_starts_from_an_equation_result_short_of_the_range(monkeypatch, tmp_path, capsys):
    status, out = run_search(monkeypatch, tmp_path, [GOOD, GOOD], equations_range=5.99)
    assert status == cli.SUCCESS
    assert "equation result: the predicted range at the weakest corner is 5.99 %" in capsys.readouterr().out


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_missed_rows_take_the_best_figure_in_either_order(order):
    found_list = [replace(GOOD, fmin_ghz=24.1, idd_ma=3.2), replace(GOOD, fmin_ghz=24.05, idd_ma=3.1)][::order]
    assert search.missed_rows(found_list, SPEC) == [
        "band_low: no trial met it, best fmin 24.050 GHz against 24 GHz",
        "core_current: no trial met it, best idd 3.100 mA against 3 mA"]


def test_search_whose_trials_all_fail_leaves_the_design_file(monkeypatch, tmp_path, capsys):
    status, out = run_search(monkeypatch, tmp_path, [GOOD, GOOD, GOOD], failed=(0, 1, 2))
    assert status == cli.FAILURE and out.read_text() == "committed\n"
    assert "no trial of 3 completed" in capsys.readouterr().err


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_search_in_which_no_trial_starts_is_refused_on_startup_with_its_best_gains(monkeypatch, tmp_path,
                                                                                   capsys, order):
    gains = [(0.62, 0.55), (0.81, 0.70), (0.74, 0.77)][::order]
    status, out = run_search(monkeypatch, tmp_path, [GOOD] * 3, unstarted=dict(enumerate(gains)))
    assert status == cli.FAILURE and out.read_text() == "committed\n"
    error = capsys.readouterr().err
    assert error.startswith("imptune search: startup: no trial of 3 started")
    # the best tt gain sits in the middle either way; the best ss gain moves
    best_ss = 2 if order == 1 else 0
    assert "loop gain there is 0.810 (trial 1)" in error
    assert ("(1.882 mA settled at tt); the equation step predicts a loop gain of 1.700 with that tail and puts "
            "the tail for a loop gain of 1 at about 2.100 mA") in error
    assert f"0.770 at ss, -40 C, 1.08 V (trial {best_ss})" in error


@pytest.mark.parametrize("sizing, text", [
    ({}, ""),
    ({"settled_tail_tt_ma": "x", "predicted_loop_gain_ss_nominal_tail": 0.9, "tail_for_unit_loop_gain_ma": 2.0}, ""),
    ({"settled_tail_tt_ma": 1.2, "tail_for_unit_loop_gain_ma": 2.0}, ""),
    ({"settled_tail_tt_ma": 1.2, "predicted_loop_gain_ss_nominal_tail": 0.9,
      "tail_for_unit_loop_gain_ma": float("nan")},
     " (1.200 mA settled at tt); the equation step predicts a loop gain of 0.900 with that tail and finds no "
     "tail that reaches 1"),
])
def test_needed_tail_text_of_a_missing_garbled_or_unfound_figure(sizing, text):
    assert search.need_text(sizing) == text


def test_search_in_which_no_trial_starts_raises_a_refusal(monkeypatch, tmp_path):
    monkeypatch.setattr(cli, "main", lambda argv: search.command(cli.parser().parse_args(argv)))
    with pytest.raises(size.Refusal) as caught:
        run_search(monkeypatch, tmp_path, [GOOD] * 2, unstarted={0: (0.5, 0.4), 1: (0.6, 0.5)})
    assert caught.value.row == "startup"


def test_search_with_an_unstarted_trial_and_a_crashed_one_is_an_error_not_a_refusal(monkeypatch, tmp_path, capsys):
    status, out = run_search(monkeypatch, tmp_path, [GOOD] * 2, failed=(1,), unstarted={0: (0.6, 0.5)})
    assert status == cli.FAILURE and out.read_text() == "committed\n"
    error = capsys.readouterr().err
    assert "no trial of 2 completed" in error and "startup" not in error


def test_corners_hold_the_lowest_tail_at_the_low_supply():
    found = search.corners(SPEC)
    assert ("ss", 85, 1.08, 0.74) in found and ("tt", 27, 1.2, 1.0) in found


@pytest.mark.parametrize("shunt", [False, True])
def test_shunt_is_searched_both_ways_and_taps_are_always_wide(monkeypatch, shunt):
    base = size.skeleton(SPEC, 8.0, 40.0, 18.0, 6, 8.0, 24, 52, shunt=not shunt)
    monkeypatch.setattr(search, "place", lambda design, spec, context, shift: design)
    params = dict(search.params_of(base), shunt=shunt)
    design = search.suggest(optuna.trial.FixedTrial(params), base, SPEC, None)
    assert design["line"]["shunt"] is shunt and design["line"]["wide_taps"] is True
    assert search.params_of(design)["shunt"] is shunt


@pytest.mark.parametrize("shunt, width, spacing, expected", [
    (False, 7, 60, 60.0), (False, 10, 60, 55.0), (True, 7, 60, 49.0), (True, 7, 45, 45.0), (False, 5, 40, 40.0),
])
def test_searched_gap_stops_at_the_widest_that_the_model_holds(monkeypatch, shunt, width, spacing, expected):
    base = size.skeleton(SPEC, 8.0, 40.0, 18.0, 6, 8.0, 24, 52)
    monkeypatch.setattr(search, "place", lambda design, spec, context, shift: design)
    params = dict(search.params_of(base), shunt=shunt, width_um=width, spacing_um=spacing)
    assert search.suggest(optuna.trial.FixedTrial(params), base, SPEC, None)["line"]["spacing_um"] == expected


def test_chosen_design_is_predicted_with_its_own_extracted_wiring(monkeypatch, tmp_path):
    design = size.skeleton(SPEC, 8.0, 49.0, 24.1, 12, 0.0, 16, 48, 13, shunt=True)
    first = size.Reference("first pass", 10.2, 44.3, 0.74)
    own = size.Reference("chosen", 7.1, 30.2, 0.31)
    context = size.Context(tmp_path, {"tt": ROWS}, 48, 1.882, 32, {}, 60.0, first)
    calls = {}

    def measured(path, loaded_design, folder, all_rows, pair_ff, vdd, name):
        calls.update(pair_ff=pair_ff, fingers=loaded_design["pair"]["fingers"])
        return own
    monkeypatch.setattr(size, "tail_of", lambda context, design, spec: 1.882)
    monkeypatch.setattr(size, "pair_admittance", lambda fingers, tail, folder, *args, finger_width_um=1.0:
                        (25.0 * finger_width_um, -2.0))
    monkeypatch.setattr(size, "measure_reference", measured)
    found = search.own_context(SPEC, design, context, tmp_path / "chosen")
    assert found.reference == own and context.reference == first
    assert calls == {"pair_ff": 50.0, "fingers": 16}


@pytest.mark.parametrize("spacing, expected", [(35.0, 40), (40.0, 40), (49.0, 50), (52.4, 50), (60.0, 60), (61.0, 60)])
def test_gap_of_the_equation_result_enters_the_search_on_its_grid(spacing, expected):
    base = size.skeleton(SPEC, 8.0, spacing, 18.0, 6, 8.0, 24, 52)
    assert search.params_of(base)["spacing_um"] == expected


def test_client_design_comes_back_from_its_parameters(monkeypatch):
    client = design_file.load(ROOT / "designs" / "lo24.toml")
    base = {key: value for key, value in client.items() if key not in ("derived", "sizing")}
    monkeypatch.setattr(search, "place", lambda design, spec, context, shift: design)
    again = search.suggest(optuna.trial.FixedTrial(search.params_of(base)), base, SPEC, None)
    for section in ("line", "varactor", "pair"):
        assert again[section] == base[section], section
