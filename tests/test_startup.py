# ---------------------------------------------------------------------------
#  test_startup.py : start-time measure and start-up bench
# ---------------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from imptune import cli, openend, startup

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "swvco.limits.toml"
F0     = 24e9


def run(envelope, stop_ns=12.0, points=100):
    """Differential sine of F0 with the given peak-to-peak envelope."""
    time = np.arange(int(stop_ns * 1e-9 * F0 * points)) / (points * F0)
    return time, 0.5 * envelope(time) * np.sin(2 * np.pi * F0 * time + 0.1)


def logistic(final=1.0, middle_ns=5.0, rise_ns=0.4):
    return lambda time: final / (1 + np.exp(-(time - middle_ns * 1e-9) / (rise_ns * 1e-9)))


# ---------------------------------------------------------------------------
#  start time
# ---------------------------------------------------------------------------

def test_start_of_a_known_envelope():
    found = startup.start_time(*run(logistic()))
    # a logistic reaches 90 % at its middle plus rise times ln 9
    assert found.started
    assert found.settled_vpp == pytest.approx(1.0, rel=1e-3)
    assert found.t_start_ns == pytest.approx(5.0 + 0.4 * math.log(9), abs=1.5 / F0 * 1e9)


def test_start_is_not_the_end_of_the_run():
    found = startup.start_time(*run(logistic(middle_ns=3.0), stop_ns=15.0))
    assert found.t_start_ns < 5.0


def test_end_of_the_run_is_its_last_sample():
    time, value = run(logistic(), stop_ns=9.0)
    assert startup.start_time(time, value).end_ns == pytest.approx(time[-1] * 1e9)


def not_started(found):
    return not found.started and found.t_start_ns is None


@pytest.mark.parametrize("final, started", [(0.61, True), (0.59, False)])
def test_started_swing_limit(final, started):
    found = startup.start_time(*run(logistic(final=final)))
    if started:
        assert found.started and found.t_start_ns == pytest.approx(5.88, abs=0.1)
    else:
        assert not_started(found)


def test_decaying_oscillator_has_not_started():
    assert not_started(startup.start_time(*run(lambda time: 1.0 * np.exp(-time / 2e-9))))


def test_dead_run_has_not_started():
    time = np.linspace(0, 22e-9, 20000)
    noise = 1e-4 * np.random.default_rng(3).standard_normal(time.size)
    found = startup.start_time(time, noise)
    assert not_started(found)
    assert found.end_ns == pytest.approx(22.0)


def test_kick_that_dies_is_no_start():
    # a 0.3 mV kick settles to nothing: its own 90 % must not count as a start
    assert not_started(startup.start_time(*run(lambda time: 3e-4 * np.exp(-time / 0.3e-9) + 1e-14)))


@pytest.mark.parametrize("step, started", [(0.019, True), (0.021, False)])
def test_settling_limit(step, started):
    edge = 12e-9 - 20 / F0

    def envelope(time):
        return logistic()(time) * np.where(time < edge, 1.0, 1.0 + step)
    found = startup.start_time(*run(envelope))
    assert found.started if started else not_started(found)


def test_garbled_waveform_fails():
    time, value = run(logistic())
    value[100] = np.nan
    with pytest.raises(startup.ImptuneError):
        startup.start_time(time, value)


# ---------------------------------------------------------------------------
#  early end
# ---------------------------------------------------------------------------

def test_limit_is_the_startup_row():
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "startup"]
    assert len(rows) == 1
    assert rows[0]["figure"] == "startup.t_start_ns"
    assert startup.LIMIT_NS == rows[0]["max"]
    assert startup.LIMIT_NS < startup.WINDOW_NS


def point(loop_gain, loss_ms=1.6, c_ff=137.0):
    return openend.Point("ss", -40, 1.08, 0.4, 24.0, (1 - loop_gain) * loss_ms, loss_ms, c_ff)


def test_growth_bound_is_twice_the_tank_rate():
    rate = 1.6e-3 * 0.3 / (2 * 137e-15)
    assert startup.growth_bound(point(1.3)) == pytest.approx(2 * rate, rel=1e-9)


@pytest.mark.parametrize("loop_gain", [0.7, 1.0, 1.04])
def test_growth_bound_floor(loop_gain):
    assert startup.growth_bound(point(loop_gain)) == pytest.approx(startup.growth_bound(point(1.05)), rel=1e-9)
    assert startup.growth_bound(point(loop_gain)) > 0


@pytest.mark.parametrize("low, high", [(1.05, 1.06), (1.2, 1.3)])
def test_growth_bound_rises_with_loop_gain(low, high):
    assert startup.growth_bound(point(low)) < startup.growth_bound(point(high))


@pytest.mark.parametrize("conductance, loss, capacitance",
                         [(-0.4, 0.0, 137.0), (-0.4, 1.6, -1.0), (-0.4, math.nan, 137.0), (-0.4, 1.6, math.inf),
                          (math.nan, 1.6, 137.0)])
def test_growth_bound_of_a_garbled_point_fails(conductance, loss, capacitance):
    with pytest.raises(startup.StartupError):
        startup.growth_bound(openend.Point("ss", -40, 1.08, 0.4, 24.0, conductance, loss, capacitance))


# ---------------------------------------------------------------------------
#  start estimate
# ---------------------------------------------------------------------------

def test_estimate_by_hand():
    # 1.6 mS x 0.3 over 2 x 137 fF is 1.7518e9 per second; growth from
    # 0.2828 mVpp of noise to 0.54 Vpp takes ln(1909.2) = 7.5544 of it
    assert startup.estimate_ns(point(1.3)) == pytest.approx(8.0 + 7.5544 / 1.7518, rel=1e-4)


@pytest.mark.parametrize("loop_gain", [1.0, 0.99, 0.5])
def test_estimate_of_a_core_that_cannot_grow_is_infinite(loop_gain):
    assert startup.estimate_ns(point(loop_gain)) == math.inf


@pytest.mark.parametrize("low, high", [(1.1, 1.3), (1.3, 1.1)])
def test_estimate_falls_as_the_loop_gain_rises_in_either_order(low, high):
    faster = min(low, high, key=lambda gain: startup.estimate_ns(point(gain)))
    assert faster == max(low, high)


def test_estimate_just_inside_and_past_the_row():
    # loop gains whose estimates fall either side of the 20 ns row
    inside = 1 + 7.5544 / (12.0e-9 * 1.6e-3 / (2 * 137e-15)) + 1e-4
    assert startup.estimate_ns(point(inside)) <= startup.LIMIT_NS
    assert startup.estimate_ns(point(inside - 2e-4)) > startup.LIMIT_NS


@pytest.mark.parametrize("conductance, loss, capacitance",
                         [(-0.4, 0.0, 137.0), (-0.4, 1.6, 0.0), (math.nan, 1.6, 137.0)])
def test_estimate_of_a_garbled_point_fails(conductance, loss, capacitance):
    with pytest.raises(startup.StartupError):
        startup.estimate_ns(openend.Point("ss", -40, 1.08, 0.4, 24.0, conductance, loss, capacitance))


@pytest.mark.parametrize("code, name", sorted(startup.ENDINGS.items()))
def test_ending_codes(code, name):
    assert startup.ending(f"late = 0.1\nstartup_end = {code}\n") == name


@pytest.mark.parametrize("log", ["", "startup_end = 6\n", "startup_end = 0\n", "startup_end = x\n",
                                 "startup_end = 2\nstartup_end = 2\n", "startup_end = nan\n"])
def test_missing_or_garbled_ending_fails(log):
    with pytest.raises(startup.StartupError):
        startup.ending(log)


def test_stalled_run_has_no_figure(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "core.spice"
    header.write_text("* header\n")
    netlist.write_text("* core\n")
    chosen = openend.Point("ss", 85, 1.08, 0.4, 24.0, -0.4, 1.6, 137.0)
    monkeypatch.setattr(openend, "sweep", lambda *args, **kwargs: [chosen])
    monkeypatch.setattr(startup.spice, "run", lambda folder, name, text: "startup_end = 5\n")
    with pytest.raises(startup.StartupError, match="stalled"):
        startup.run(ROOT / "designs" / "lo24.toml", tmp_path / "run", header, netlist, 1.08)


@pytest.mark.parametrize("window_ns", [21.0, 40.0])
def test_deck_counts_its_pauses_to_the_window_end(window_ns):
    text = deck_text(window_ns=window_ns)
    first = float(next(line for line in text.splitlines() if line.startswith("let tnext")).split()[-1][:-1])
    expected = math.ceil((window_ns - first) / startup.CHECK_NS) + 2
    assert f"let pauses = {expected}" in text
    assert "if ended = 0 & pauses < 0" in text and "let ended = 5" in text


def deck_text(**values):
    from imptune import design as design_file
    design = design_file.load(ROOT / "designs" / "lo24.toml")
    chosen = openend.Point("tt", 27, 1.08, 0.5, 24.0, -0.4, 1.6, 137.0)
    return startup.deck(design, "header.spice", "cells.spice", 1.08, chosen, **values)


def test_deck_holds_the_early_end():
    text = deck_text()
    assert "let tlimit = 20n" in text
    assert f"let rate = {startup.growth_bound(point(1.25)):.6g}" in text
    assert "ever < 0.54 & tb >= tlimit" in text
    assert "abs(supply_late - supply_early) <= 0.01 * abs(supply_late)" in text
    assert 'echo "startup_end = $&ended"' in text


def test_deck_without_the_early_end():
    text = deck_text(early_end=False)
    assert "tlimit" not in text and "ended = 3" not in text and "ended = 4" not in text
    assert "let tend = 21n" in text and 'echo "startup_end = $&ended"' in text


# ---------------------------------------------------------------------------
#  sweep points and noise
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vdd, last, count", [(1.2, 1.2, 13), (1.08, 1.08, 12), (1.32, 1.32, 15)])
def test_sweep_reaches_the_supply(vdd, last, count):
    points = startup.sweep_points(vdd)
    assert points[0] == 0.0
    assert points[-1] == pytest.approx(last)
    assert len(points) == count


def test_noise_gives_its_voltage_across_a_tank():
    # held samples of sigma for ts have a one-sided density 2 sigma^2 ts, and
    # a parallel tank turns a white density S into S / (4 G C) of variance
    sigma = startup.noise_ua(2.0, 150.0) * 1e-6
    variance = 2 * sigma ** 2 * startup.NOISE_PS * 1e-12 / (4 * 2e-3 * 150e-15)
    assert math.sqrt(variance) == pytest.approx(startup.NOISE_UV * 1e-6, rel=1e-9)


@pytest.mark.parametrize("loss, capacitance", [(0.0, 100.0), (1.0, -1.0)])
def test_noise_of_a_lossless_or_negative_tank_fails(loss, capacitance):
    with pytest.raises(startup.StartupError):
        startup.noise_ua(loss, capacitance)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert cli.main(["startup"]) == cli.FAILURE


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    assert cli.main(["startup", "--folder", str(tmp_path), "--header", str(header),
                     "--netlist", str(tmp_path / "absent.spice"), "--vdd", "1.2"]) == cli.FAILURE


def printed(monkeypatch, capsys, found, ended):
    chosen = openend.Point("ss", -40, 1.08, 0.4, 24.0, -0.4, 1.6, 137.0)
    monkeypatch.setattr(startup, "run", lambda *args: (chosen, found, ended))
    status = cli.main(["startup", "--folder", "f", "--header", "h", "--netlist", "n", "--vdd", "1.08"])
    lines = capsys.readouterr().out.splitlines()
    return status, dict(line.split(" = ") for line in lines if " = " in line)


def test_started_run_prints_its_start(monkeypatch, capsys):
    status, values = printed(monkeypatch, capsys, startup.Start(True, 14.72, 0.88, 16.7), "settled")
    assert status == cli.SUCCESS
    assert values["t_start_ns"] == "14.72" and values["started"] == "1" and values["end_ns"] == "16.7"


@pytest.mark.parametrize("end_ns, ended", [(21.0, "window"), (20.0, "limit"), (9.5, "growth")])
def test_run_that_has_not_started_prints_no_start(monkeypatch, capsys, end_ns, ended):
    status, values = printed(monkeypatch, capsys, startup.Start(False, None, 0.081, end_ns), ended)
    assert status == cli.SUCCESS
    assert "t_start_ns" not in values
    assert values["started"] == "0" and float(values["end_ns"]) == end_ns and values["end_code"] == str(startup.CODES[ended])
    assert {"vctrl_v", "loop_gain", "settled_vpp"} <= set(values)


@pytest.mark.parametrize("scale", ["0", "-0.74", "nan", "x"])
def test_bad_reference_scale_fails(tmp_path, scale):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    assert cli.main(["startup", "--folder", str(tmp_path), "--header", str(header), "--netlist", str(header),
                     "--vdd", "1.2", "--reference-scale", scale]) == cli.FAILURE


def test_reference_scale_reaches_the_deck():
    from imptune import design as design_file
    design = design_file.scaled_reference(design_file.load(ROOT / "designs" / "lo24.toml"), 0.74)
    assert design["mirror"]["reference_ua"] == pytest.approx(0.74 * 2.0)
    chosen = openend.Point("tt", 27, 1.08, 0.5, 24.0, -0.2, 2.0, 150.0)
    assert ".param iref    = 1.48u" in startup.deck(design, "header.spice", "cells.spice", 1.08, chosen)


@pytest.mark.parametrize("scale", [0.0, -0.74, math.nan, math.inf])
def test_bad_reference_scale_is_refused(scale):
    from imptune import design as design_file
    with pytest.raises(design_file.DesignError):
        design_file.scaled_reference(design_file.load(ROOT / "designs" / "lo24.toml"), scale)


def test_deck_holds_the_chosen_point():
    from imptune import design as design_file
    design = design_file.load(ROOT / "designs" / "lo24.toml")
    chosen = openend.Point("tt", 27, 1.08, 0.5, 24.0, -0.2, 2.0, 150.0)
    text = startup.deck(design, "header.spice", "cells.spice", 1.08, chosen)
    assert ".param vtune   = 0.5" in text
    assert "pwl(0 0 {tramp} {vsupply})" in text and ".param vsupply = 1.08" in text
    assert "set num_threads=1" in text


def test_deck_stops_at_half_the_settling_tolerance():
    from imptune import design as design_file
    design = design_file.load(ROOT / "designs" / "lo24.toml")
    chosen = openend.Point("tt", 27, 1.08, 0.5, 24.0, -0.2, 2.0, 150.0)
    text = startup.deck(design, "header.spice", "cells.spice", 1.08, chosen)
    assert startup.STOP_TOLERANCE == startup.TOLERANCE / 2
    assert "abs(late - early) <= 0.01 * late" in text
    assert "agree within 1 %" in text


def stand_in_runs(monkeypatch, tmp_path, outcomes):
    """startup.run with ngspice replaced: each call takes the next outcome, an error text or a log."""
    header, netlist = tmp_path / "header.spice", tmp_path / "core.spice"
    header.write_text("* header\n")
    netlist.write_text("* core\n")
    chosen = openend.Point("ss", 85, 1.08, 0.4, 24.0, -0.4, 1.6, 137.0)
    monkeypatch.setattr(openend, "sweep", lambda *args, **kwargs: [chosen])
    decks = []

    def run(folder, name, text):
        decks.append(text)
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "startup.log").write_text("log\n")
        outcome = outcomes[len(decks) - 1]
        if outcome.startswith("error"):
            raise startup.spice.SpiceError(outcome[len("error "):])
        return outcome

    monkeypatch.setattr(startup.spice, "run", run)
    return header, netlist, decks


def test_klu_timestep_failure_is_run_again_without_klu(monkeypatch, tmp_path, capsys):
    header, netlist, decks = stand_in_runs(monkeypatch, tmp_path, [
        "error ngspice printed 'doAnalyses: TRAN:  Timestep too small; time = 3.2e-09' on startup.sp",
        "startup_end = 5\n"])
    with pytest.raises(startup.StartupError, match="stalled"):
        startup.run(ROOT / "designs" / "lo24.toml", tmp_path / "run", header, netlist, 1.08)
    assert len(decks) == 2
    assert ".option method=trap reltol=1e-4 klu" in decks[0]
    assert "klu" not in decks[1].split(".option")[1].splitlines()[0]
    assert (tmp_path / "run" / "startup_klu.log").is_file()
    assert "run again with the default solver" in capsys.readouterr().out


def test_other_ngspice_failure_is_not_run_again(monkeypatch, tmp_path):
    header, netlist, decks = stand_in_runs(monkeypatch, tmp_path, ["error ngspice exited with status 1"])
    with pytest.raises(startup.spice.SpiceError, match="status 1"):
        startup.run(ROOT / "designs" / "lo24.toml", tmp_path / "run", header, netlist, 1.08)
    assert len(decks) == 1


def test_failure_without_klu_fails(monkeypatch, tmp_path):
    header, netlist, decks = stand_in_runs(monkeypatch, tmp_path, [
        "error ngspice printed 'Timestep too small' on startup.sp",
        "error ngspice printed 'Timestep too small' on startup.sp"])
    with pytest.raises(startup.spice.SpiceError, match="Timestep too small"):
        startup.run(ROOT / "designs" / "lo24.toml", tmp_path / "run", header, netlist, 1.08)
    assert len(decks) == 2
