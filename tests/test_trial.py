# ---------------------------------------------------------------------------
#  test_trial.py : the build of a trial runs with fixed addresses or fails
# ---------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

from imptune import design as design_file, openend, trial

ROOT = Path(__file__).resolve().parent.parent


def test_fixed_addresses_runs_setarch_here():
    command = trial.fixed_addresses()
    assert command[0] == "setarch" and command[-1] == "-R"


def test_setarch_refused_fails(monkeypatch):
    refused = subprocess.CompletedProcess([], 1, b"", b"setarch: failed to set personality: Operation not permitted")
    monkeypatch.setattr(trial.subprocess, "run", lambda *args, **kwargs: refused)
    with pytest.raises(trial.TrialError, match="Operation not permitted"):
        trial.fixed_addresses()


def test_setarch_missing_fails(monkeypatch):
    def missing(*args, **kwargs):
        raise FileNotFoundError("setarch")
    monkeypatch.setattr(trial.subprocess, "run", missing)
    with pytest.raises(trial.TrialError, match="cannot run"):
        trial.fixed_addresses()


def test_build_takes_the_line_from_the_design(monkeypatch, tmp_path):
    folder = tmp_path / "trial"
    seen = []

    def run(command, **kwargs):
        seen.append(command)
        for path in ("reduced/swvco_active.spice", "line/cps_line.spice"):
            (folder / "build" / path).parent.mkdir(parents=True, exist_ok=True)
            (folder / "build" / path).write_text("* stand-in\n")
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(trial, "fixed_addresses", lambda: [])
    monkeypatch.setattr(trial.subprocess, "run", run)
    netlist, line = trial.build(ROOT / "designs" / "lo24.toml", folder)
    [command] = seen
    assert command[0] == "make" and "LINE_FROM=design" in command
    assert command[-2:] == ["reduced", "line"]
    assert line == folder / "build" / "line" / "cps_line.spice"


# ---------------------------------------------------------------------------
#  open-end sweep corners
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("corner, name", [(("ss", -40, 1.08, 0.74), "ss_-40_1.08_0.74"),
                                          (("ff", 27, 1.2, 1.0, "wcs"), "ff_27_1.2_1_wcs")])
def test_corner_name(corner, name):
    assert trial.corner_name(corner) == name


def test_sweep_takes_the_scale_and_the_mim_corner_of_each_corner(monkeypatch, tmp_path):
    seen = {}

    def sweep(design, folder, cards, netlist, line, vdd, vctrl, process, temp):
        seen[folder.name] = (design["mirror"]["reference_ua"], cards, vdd, vctrl)
        return [folder.name]
    monkeypatch.setattr(openend, "sweep", sweep)
    design = design_file.load(ROOT / "designs" / "lo24.toml")
    corners = [("ss", -40, 1.08, 0.74), ("ff", 27, 1.2, 1.0, "wcs")]
    found = trial.sweep(design, tmp_path, tmp_path / "core.spice", tmp_path / "line.spice", corners)
    assert found == {corner: [trial.corner_name(corner)] for corner in corners}
    low, wcs = seen["ss_-40_1.08_0.74"], seen["ff_27_1.2_1_wcs"]
    assert low[0] == pytest.approx(0.74 * design["mirror"]["reference_ua"]) and low[1] == openend.models("ss", -40)
    assert max(low[3]) <= 1.08
    assert wcs[0] == design["mirror"]["reference_ua"] and wcs[1] == openend.models("ff", 27, "wcs")
    assert design["mirror"]["reference_ua"] == 2.0
