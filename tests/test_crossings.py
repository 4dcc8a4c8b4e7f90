# ---------------------------------------------------------------------------
#  test_crossings.py : crossing corners and their open-end figures
# ---------------------------------------------------------------------------
import argparse
import json
import subprocess
import tomllib
from pathlib import Path

import pytest

from imptune import crossings, openend, spec as spec_file, trial

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / crossings.CONFIG
SIGNOFF  = ROOT / "signoff" / "swvco.toml"
LIMITS   = ROOT / "signoff" / "swvco.limits.toml"
SPEC     = spec_file.read(ROOT / "specs" / "lo24.toml")
FOUND    = crossings.read(CONFIG)


def write(tmp_path, text):
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    return path


def corner(**keys):
    entry = {"name": "x", "process": "ss", "temp": -40, "vdd": 1.08, **keys}
    lines = ["[[corner]]"] + [f"{key} = {json.dumps(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


# ---- crossing list ----------------------------------------------------------

def test_crossings_cover_both_processes_at_the_low_supply_and_both_mim_corners():
    low = {(crossing.process, crossing.temp) for crossing in FOUND if crossing.vdd == SPEC.supply[0]}
    assert low >= {("ss", -40), ("ff", 85)}
    assert {(crossing.process, crossing.cap) for crossing in FOUND} >= {("ss", "bcs"), ("ff", "wcs")}


def test_crossing_supplies_are_those_of_the_specification():
    for crossing in FOUND:
        expected = SPEC.supply[1] if crossing.cap in ("bcs", "wcs") else SPEC.supply[0]
        assert crossing.vdd == expected, crossing.name


def test_crossings_are_not_corners_of_the_limits():
    limits = tomllib.loads(LIMITS.read_text())
    named = {(entry["process"], entry["temp"], entry["vdd"], entry.get("cap", "typ")) for entry in limits["corner"]}
    for crossing in FOUND:
        assert (crossing.process, crossing.temp, crossing.vdd, crossing.cap) not in named


# The crossings are a -D variant of the main configuration, so its name and
# its pending rows cover them.
def test_crossings_are_a_variant_of_the_main_configuration():
    table = tomllib.loads(SIGNOFF.read_text())
    assert table["name"] == "swvco"
    assert table["include"] == ["signoff/swvco.limits.toml", "signoff/swvco.common.toml",
                                "signoff/corners/$corners.toml"]
    assert table["vars"]["corners"] == "none"
    assert CONFIG == ROOT / "signoff" / "corners" / "crossings.toml"


def test_default_variant_adds_no_corner():
    assert "corner" not in tomllib.loads((ROOT / "signoff" / "corners" / "none.toml").read_text())


@pytest.mark.parametrize("key", ["include", "name", "vars", "library", "cell", "spice", "bench", "spec"])
def test_crossings_file_holds_corners_only(key):
    assert key not in tomllib.loads(CONFIG.read_text())


def test_signoff_accepts_the_configuration():
    done = subprocess.run(["signoff", "validate", str(SIGNOFF.relative_to(ROOT))], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


# ---- reading the crossings --------------------------------------------------

def test_capacitor_corner_defaults_to_typical(tmp_path):
    found = crossings.read(write(tmp_path, corner() + corner(name="y", cap="wcs")))
    assert [crossing.cap for crossing in found] == ["typ", "wcs"]
    assert found[0] == crossings.Crossing("x", "ss", -40.0, 1.08, "typ")


@pytest.mark.parametrize("text", [
    "[[corner]\nname = 1",
    "name = \"swvco-crossings\"\n",
    corner().replace('vdd = 1.08\n', ''),
    corner(vdd="1.08"),
    corner(temp=True),
    corner(name=3),
    corner(res="bcs"),
    "corner = [1]\n",
])
def test_missing_or_garbled_corner_fails(tmp_path, text):
    with pytest.raises(crossings.CrossingsError):
        crossings.read(write(tmp_path, text))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError):
        crossings.read(tmp_path / "none.toml")


def test_unknown_capacitor_corner_fails():
    with pytest.raises(openend.OpenEndError):
        openend.models("tt", 27, "nocap")


# ---- open-end figures -------------------------------------------------------

def point(vctrl, gain):
    return openend.Point("ss", -40, 1.08, vctrl, 23.0 + vctrl, 1.0 - gain, 1.0, 100.0)


def stub(monkeypatch, tmp_path, gains):
    """trial.build and openend.sweep replaced; each sweep returns gains at its first vctrl points."""
    swept = {}

    def sweep(design, folder, cards, netlist, line, vdd, vctrl, process, temp):
        swept[folder.name] = (cards, vdd, vctrl)
        return [point(value, gain) for value, gain in zip(vctrl, gains)]
    monkeypatch.setattr(trial, "build", lambda design_path, folder: (tmp_path / "core.spice", tmp_path / "line.spice"))
    monkeypatch.setattr(openend, "sweep", sweep)
    return swept


def test_each_crossing_is_swept_with_its_own_models_and_supply(monkeypatch, tmp_path):
    swept = stub(monkeypatch, tmp_path, (1.5, 1.4))
    found = crossings.run(ROOT / "designs" / "lo24.toml", tmp_path / "build", FOUND)
    assert [crossing for crossing, _ in found] == list(FOUND)
    for crossing in FOUND:
        cards, vdd, vctrl = swept[trial.corner_name(crossings.corner(crossing))]
        assert cards == openend.models(crossing.process, crossing.temp, crossing.cap)
        assert vdd == crossing.vdd and max(vctrl) <= crossing.vdd
    assert swept["ss_-40_1.08_1_typ"][2] == (0.0, 0.2, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0)
    assert swept["ss_27_1.2_1_bcs"][2] == trial.VCTRL


@pytest.mark.parametrize("gains, vctrl", [((1.4, 1.6), 0.0), ((1.6, 1.4), 0.2)])
def test_least_loop_gain_is_kept_in_either_order(monkeypatch, tmp_path, gains, vctrl):
    stub(monkeypatch, tmp_path, gains)
    found = crossings.run(ROOT / "designs" / "lo24.toml", tmp_path / "build", FOUND[:1])
    assert found[0][1].vctrl == vctrl
    assert found[0][1].loop_gain == pytest.approx(1.4)


def test_failed_sweep_fails_the_command(monkeypatch, tmp_path):
    def sweep(*args, **keys):
        raise openend.OpenEndError("no resonance in the sweep")
    monkeypatch.setattr(trial, "build", lambda design_path, folder: (tmp_path / "core.spice", tmp_path / "line.spice"))
    monkeypatch.setattr(openend, "sweep", sweep)
    with pytest.raises(openend.OpenEndError):
        crossings.run(ROOT / "designs" / "lo24.toml", tmp_path / "build", FOUND)


def test_command_prints_figures_without_a_verdict(monkeypatch, tmp_path, capsys):
    stub(monkeypatch, tmp_path, (0.9, 1.2))
    args = argparse.Namespace(design=str(ROOT / "designs" / "lo24.toml"), config=str(CONFIG),
                              build=str(tmp_path / "build"))
    assert crossings.command(args) is True
    printed = capsys.readouterr().out
    assert all(crossing.name in printed for crossing in FOUND)
    assert "0.90" in printed
    assert not any(word in printed.lower() for word in ("miss", "pass", "fail", "limit"))
