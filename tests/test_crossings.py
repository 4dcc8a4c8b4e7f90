# ---------------------------------------------------------------------------
#  test_crossings.py : judging the core at the crossings
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from imptune import crossings, openend, spec as spec_file, trial, tune

ROOT = Path(__file__).resolve().parent.parent
SPEC = spec_file.read(ROOT / "specs" / "lo24.toml")
GOOD = {"fmin_ghz": 22.9, "fmax_ghz": 25.1, "range_pct": 8.8, "swing_vpp": 1.0, "idd_ma": 2.0}


def worst(gain):
    return openend.Point("ss", -40, 1.08, 0.4, 23.0, 1.0 - gain, 1.0, 100.0)


def test_good_crossing_has_no_miss():
    assert crossings.judge(GOOD, worst(1.3), SPEC) == ()


@pytest.mark.parametrize("change, word", [
    ({"range_pct": 5.99}, "tuning range"), ({"swing_vpp": 0.599}, "swing"), ({"idd_ma": 3.001}, "core current"),
])
def test_just_past_a_row_is_a_miss(change, word):
    misses = crossings.judge(dict(GOOD, **change), worst(1.3), SPEC)
    assert len(misses) == 1 and word in misses[0]


@pytest.mark.parametrize("change", [{"range_pct": 6.0}, {"swing_vpp": 0.6}, {"idd_ma": 3.0}])
def test_at_a_row_is_no_miss(change):
    assert crossings.judge(dict(GOOD, **change), worst(1.3), SPEC) == ()


@pytest.mark.parametrize("gain, missed", [(1.0, True), (1.001, False)])
def test_loop_gain_of_one_does_not_start(gain, missed):
    assert bool(crossings.judge(GOOD, worst(gain), SPEC)) is missed


def test_unsettled_crossing_is_a_miss():
    assert crossings.judge(None, worst(1.3), SPEC) == ("a tune point did not settle",)


def test_unknown_capacitor_corner_fails():
    with pytest.raises(openend.OpenEndError):
        openend.models("tt", 27, "nocap")


def test_crossings_cover_both_supplies_and_both_mim_corners():
    assert {(process, supply) for _, process, _, supply, _ in crossings.CROSSINGS} >= {("ss", "low"), ("ff", "low")}
    assert {cap for *_, cap in crossings.CROSSINGS} >= {"bcs", "wcs"}


def test_crossings_take_their_supplies_from_the_specification(monkeypatch, tmp_path):
    text = (ROOT / "specs" / "lo24.toml").read_text()
    assert "low  = 1.08" in text and "vdd  = 1.2" in text
    spec_path = tmp_path / "spec.toml"
    spec_path.write_text(text.replace("low  = 1.08", "low  = 1.1").replace("vdd  = 1.2", "vdd  = 1.25"))
    tuned, swept = {}, {}

    def run_tune(design, folder, netlist, line, process, temp, vdd, cap):
        tuned[folder.parent.name] = vdd
        return [tune.Point(vctrl, 23.0 + vctrl, 1.0, 2.0, 1.0, 1.0, True) for vctrl in (0.0, vdd / 2, vdd)]

    def sweep(design, folder, cards, netlist, line, vdd, vctrl, process, temp):
        swept[folder.parent.name] = (vdd, vctrl)
        return [worst(1.3)]
    monkeypatch.setattr(trial, "build", lambda design_path, folder: (tmp_path / "core.spice", tmp_path / "line.spice"))
    monkeypatch.setattr(trial, "run_tune", run_tune)
    monkeypatch.setattr(openend, "sweep", sweep)

    outcomes = crossings.run(ROOT / "designs" / "lo24.toml", spec_path, tmp_path / "build")
    assert [outcome.name for outcome in outcomes] == [name for name, *_ in crossings.CROSSINGS]
    assert tuned == {"ss_cold_low": 1.1, "ff_hot_low": 1.1, "ss_cap_best": 1.25, "ff_cap_worst": 1.25}
    assert swept["ss_cold_low"] == (1.1, (0.0, 0.2, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0))
    assert swept["ss_cap_best"] == (1.25, trial.VCTRL)
