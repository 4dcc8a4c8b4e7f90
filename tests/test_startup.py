# ---------------------------------------------------------------------------
#  test_startup.py : start-time measure and start-up bench
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from imptune import cli, openend, startup

F0 = 24e9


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


@pytest.mark.parametrize("final, started", [(0.61, True), (0.59, False)])
def test_started_swing_limit(final, started):
    found = startup.start_time(*run(logistic(final=final)))
    assert found.started is started
    assert found.t_start_ns == (pytest.approx(5.88, abs=0.1) if started else startup.WINDOW_NS)


def test_decaying_oscillator_gives_the_window_end():
    found = startup.start_time(*run(lambda time: 1.0 * np.exp(-time / 2e-9)))
    assert not found.started
    assert found.t_start_ns == startup.WINDOW_NS


def test_dead_run_gives_the_window_end():
    time = np.linspace(0, 22e-9, 20000)
    noise = 1e-4 * np.random.default_rng(3).standard_normal(time.size)
    found = startup.start_time(time, noise)
    assert not found.started
    assert found.t_start_ns == startup.WINDOW_NS


def test_kick_that_dies_is_no_start():
    # a 0.3 mV kick settles to nothing: its own 90 % must not count as a start
    found = startup.start_time(*run(lambda time: 3e-4 * np.exp(-time / 0.3e-9) + 1e-14))
    assert found.t_start_ns == startup.WINDOW_NS


@pytest.mark.parametrize("step, started", [(0.019, True), (0.021, False)])
def test_settling_limit(step, started):
    edge = 12e-9 - 20 / F0

    def envelope(time):
        return logistic()(time) * np.where(time < edge, 1.0, 1.0 + step)
    assert startup.start_time(*run(envelope)).started is started


def test_garbled_waveform_fails():
    time, value = run(logistic())
    value[100] = np.nan
    with pytest.raises(startup.ImptuneError):
        startup.start_time(time, value)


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


def test_deck_holds_the_chosen_point():
    from imptune import design as design_file
    design = design_file.load("designs/lo24.toml")
    chosen = openend.Point("tt", 27, 1.08, 0.5, 24.0, -0.2, 2.0, 150.0)
    text = startup.deck(design, "header.spice", "cells.spice", 1.08, chosen)
    assert ".param vtune   = 0.5" in text
    assert "pwl(0 0 {tramp} {vsupply})" in text and ".param vsupply = 1.08" in text
    assert "set num_threads=1" in text


def test_deck_stops_at_half_the_settling_tolerance():
    from imptune import design as design_file
    design = design_file.load("designs/lo24.toml")
    chosen = openend.Point("tt", 27, 1.08, 0.5, 24.0, -0.2, 2.0, 150.0)
    text = startup.deck(design, "header.spice", "cells.spice", 1.08, chosen)
    assert startup.STOP_TOLERANCE == startup.TOLERANCE / 2
    assert "abs(late - early) <= 0.01 * late" in text
    assert "agree within 1 %" in text
