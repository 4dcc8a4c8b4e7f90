# ---------------------------------------------------------------------------
#  test_cases.py : sizing cases, one line each
# ---------------------------------------------------------------------------
import multiprocessing
from dataclasses import replace
from pathlib import Path

import pytest

from imptune import cases, cli, size
from imptune.cases import Case, CaseError
from imptune.search import Figures

ROOT = Path(__file__).resolve().parent.parent
FOUND = Figures(fmin_ghz=23.1, fmax_ghz=25.2, range_tt_pct=9.2, range_weak_pct=8.8, swing_vpp=1.05, idd_ma=1.9,
                loop_gain_low=1.1, loop_gain_ss=1.3, ss_corner="ss, 85 C, 1.08 V", start_ns=12.0)


def sized(predicted=(24.0, 25.0), simulated=(24.0, 25.0), **changes):
    values = {"found": FOUND, "idd_high": 2.585, "met": True, **changes}
    return Case("lo24", "sized", predicted=predicted, simulated=simulated, **values)


# ---------------------------------------------------------------------------
#  5 % of a case
# ---------------------------------------------------------------------------

# 21 and 19 against 20 are exactly +5 and -5 %
@pytest.mark.parametrize("guess, within", [(21.0, True), (19.0, True), (21.002, False), (18.998, False)],
                         ids=["plus_5", "minus_5", "plus_5.01", "minus_5.01"])
@pytest.mark.parametrize("end", [0, 1], ids=["fmin", "fmax"])
def test_case_within_at_5_percent_and_just_past(guess, within, end):
    predicted, simulated = [24.0, 24.0], [24.0, 24.0]
    predicted[end], simulated[end] = guess, 20.0
    case = sized(tuple(predicted), tuple(simulated))
    assert case.within is within
    assert case.missed is not within


@pytest.mark.parametrize("simulated", [(), (24.0,)], ids=["none", "one_end"])
def test_case_without_its_simulation_is_not_within(simulated):
    case = sized(simulated=simulated)
    assert not case.within and case.missed


@pytest.mark.parametrize("case, missed", [
    (sized(), False), (sized(simulated=(24.0, 25.0 / 1.06)), True),
    (Case("lo28", "refused", "band_high: the band lies too high"), False),
    (Case("lo28", "error", "no line lets lo28 be sized"), True),
], ids=["sized_within", "sized_past", "refused", "error"])
def test_missed_cases(case, missed):
    assert case.missed is missed


# ---------------------------------------------------------------------------
#  Lines
# ---------------------------------------------------------------------------

def test_line_of_a_refused_case():
    case = Case("lo24_lowest_current", "refused", "core_current: even 10 tail fingers settle above 1.2 mA")
    assert cases.line(case) == ("lo24_lowest_current    refused  "
                                "core_current: even 10 tail fingers settle above 1.2 mA")


def test_line_of_a_sized_case():
    text = cases.line(sized((24.0, 25.5), (24.0, 25.0), hidden=("half the varactor keeps 6.3 %",)))
    assert text.startswith("lo24                   sized    ")
    for part in ("fmin 24.000/24.000 GHz  +0.00 %", "fmax 25.500/25.000 GHz  +2.00 %", "within 5 %",
                 "range  8.80 %", "loop gain 1.30 nominal at ss, 85 C, 1.08 V, 1.10 lowest tail",
                 "start about  12.0 ns", "idd 2.585 mA highest", "rows met", "hides halved varactor"):
        assert part in text, part


def test_line_of_a_case_checked_without_refusal_gives_both_predictions():
    case = replace(sized((24.0, 25.5), (24.0, 25.0)), swing=(23.76, 25.25))
    text = cases.line(case)
    assert "fmax 25.500/25.000 GHz  +2.00 %  over the swing fmin  -1.00 %  fmax  +1.00 %" in text


def test_no_refuse_with_a_search_fails():
    assert cli.main(["cases", str(ROOT / "specs" / "lo24.toml"), "--search", "--no-refuse"]) == cli.FAILURE


def test_case_without_refusal_checks_the_equation_result_and_predicts_over_the_swing(monkeypatch, tmp_path):
    calls = {}

    def equations(spec_path, out, folder, refuse=True):
        calls["refuse"] = refuse
        return out, {"pair": {"fingers": 16}}, "context"
    monkeypatch.setattr(size, "size", equations)
    monkeypatch.setattr(cases, "swing_ends", lambda spec, design, context: (23.5, 25.1))
    monkeypatch.setattr(cases, "check", lambda spec, out, folder: sized((23.0, 24.5), (23.6, 25.2)))
    case = cases.run_case(ROOT / "specs" / "lo24.toml", tmp_path, refuse=False)
    assert calls == {"refuse": False} and case.swing == (23.5, 25.1)


def test_line_of_a_sized_case_past_5_percent():
    text = cases.line(sized((24.0, 26.5), (24.0, 25.0), met=False))
    assert "MISSED 5 %" in text and "rows missed" in text and "hides none" in text


# ---------------------------------------------------------------------------
#  Run of several cases
# ---------------------------------------------------------------------------

def run_with(monkeypatch, outcomes, jobs=1):
    """run() over stand-in cases named by outcomes, with the lines it prints."""
    monkeypatch.setattr(cases, "run_case", lambda path, folder, trials, seed, refuse=True: outcomes[path])
    lines = []
    passed = cases.run(list(outcomes), Path("unused"), jobs=jobs, out=lines.append)
    return passed, lines


REFUSED = Case("lo28", "refused", "band_high: the band lies too high")
ERROR   = Case("lo20", "error", "no line lets lo20 be sized")


@pytest.mark.parametrize("outcomes, passed", [
    ({"lo28": REFUSED}, True),
    ({"lo24": sized(), "lo28": REFUSED}, True),
    ({"lo24": sized(simulated=(24.0, 23.0))}, False),
    ({"lo24": sized(), "lo20": ERROR}, False),
    ({"lo20": ERROR, "lo28": REFUSED}, False),
], ids=["refused_alone", "sized_and_refused", "missed", "error", "error_and_refused"])
def test_run_passes_only_without_a_missed_case(monkeypatch, outcomes, passed):
    found, lines = run_with(monkeypatch, outcomes)
    assert found is passed
    assert len(lines) == len(outcomes) + 1
    assert lines[-1].endswith(f"{sum(case.missed for case in outcomes.values())} missed")


def test_run_counts_each_outcome(monkeypatch):
    _, lines = run_with(monkeypatch, {"lo24": sized(), "lo28": REFUSED, "lo20": ERROR})
    assert lines[-1] == "3 cases: 1 sized, 1 refused, 1 errors, 1 missed"


def test_run_without_a_case_fails():
    with pytest.raises(CaseError, match="no specification"):
        cases.run([], Path("unused"), out=lambda text: None)


@pytest.mark.parametrize("jobs", [0, -1])
def test_run_with_fewer_than_one_job_fails(jobs):
    with pytest.raises(CaseError, match="at least 1"):
        cases.run(["specs/lo24.toml"], Path("unused"), jobs=jobs, out=lambda text: None)


def test_lines_come_out_in_the_order_given_whatever_order_the_cases_finish(monkeypatch):
    names = ["first", "second", "third"]
    context = multiprocessing.get_context("fork")
    finished = context.Queue()
    released = {name: context.Event() for name in names}

    # each case waits for the one after it, so the last given finishes first
    def run_case(path, folder, trials, seed, refuse=True):
        if path != names[-1]:
            assert released[names[names.index(path) + 1]].wait(10)
        finished.put(path)
        released[path].set()
        return Case(path, "refused", f"{path} refused")
    monkeypatch.setattr(cases, "run_case", run_case)
    lines = []
    assert cases.run(names, Path("unused"), jobs=3, out=lines.append)
    assert [finished.get(timeout=10) for _ in names] == names[::-1]
    assert [line.split()[0] for line in lines[:-1]] == names


# ---------------------------------------------------------------------------
#  One case
# ---------------------------------------------------------------------------

def test_refused_case_keeps_the_refusal(monkeypatch, tmp_path):
    def refuse(spec_path, out, folder):
        raise size.Refusal("startup", "the predicted loop gain is 0.900")
    monkeypatch.setattr(size, "size", refuse)
    case = cases.run_case(ROOT / "specs" / "lo24.toml", tmp_path)
    assert case.outcome == "refused" and case.text == "startup: the predicted loop gain is 0.900"
    assert not case.missed


def test_case_that_cannot_be_sized_keeps_the_first_line_of_its_error(monkeypatch, tmp_path):
    def fail(spec_path, out, folder):
        raise size.SizeError("no line lets lo24 be sized\n  more detail")
    monkeypatch.setattr(size, "size", fail)
    case = cases.run_case(ROOT / "specs" / "lo24.toml", tmp_path)
    assert (case.name, case.outcome, case.text) == ("lo24", "error", "no line lets lo24 be sized")


def test_unreadable_specification_is_an_error_named_by_its_file(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text('name = "nokit"\nkit = "nokit"\n')
    case = cases.run_case(path, tmp_path / "build")
    assert case.name == "nokit" and case.outcome == "error" and case.missed
