# ---------------------------------------------------------------------------
#  test_bias.py : power-up time and tail current of the bias path
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from imptune import bias

TAU = 2e-9


def rise(time, delay=1e-9, tau=TAU, settled=1.5e-3):
    return np.where(time < delay, 0.0, settled * (1 - np.exp(-(time - delay) / tau)))


def test_settle_time_of_a_known_rise():
    # 90 % of a first-order rise at delay + tau ln 10
    time = np.linspace(0, 20e-9, 4001)
    found, reached = bias.settle_time(time, rise(time), 1.5e-3, 1e-12)
    assert reached
    assert found == pytest.approx(1e-9 + TAU * np.log(10), rel=1e-3)


def test_ripple_at_twice_the_carrier_is_averaged():
    time = np.linspace(0, 20e-9, 40001)
    ripple = 0.3e-3 * np.sin(2 * np.pi * 48e9 * time)
    period = 1 / 48e9
    found, reached = bias.settle_time(time, rise(time) + ripple, 1.5e-3, 4 * period)
    assert reached

    # the window lags the rise by half its width
    assert found == pytest.approx(1e-9 + TAU * np.log(10) + 2 * period, rel=0.01)


def test_charging_spike_before_the_rise_is_not_the_settling():
    # a spike of 2 mA during the ramp passes 90 % long before the tail is up
    time = np.linspace(0, 20e-9, 4001)
    spike = np.where(time < 1e-9, 2e-3, 0.0)
    found, reached = bias.settle_time(time, rise(time, delay=3e-9) + spike, 1.5e-3, 1e-12)
    assert reached
    assert found == pytest.approx(3e-9 + TAU * np.log(10), rel=1e-3)


def test_dip_after_reaching_ninety_percent_counts_from_the_recovery():
    time = np.linspace(0, 20e-9, 2001)
    current = np.where(time < 4e-9, 0.0, 1.5e-3)
    current = np.where((time > 6e-9) & (time < 8e-9), 1.2e-3, current)
    found, reached = bias.settle_time(time, current, 1.5e-3, 1e-12)
    assert reached
    assert found == pytest.approx(8e-9, abs=2e-11)


def test_never_reached_gives_the_window_end():
    time = np.linspace(0, 10e-9, 1001)
    found, reached = bias.settle_time(time, rise(time, settled=1.2e-3), 1.5e-3, 1e-12)
    assert not reached
    assert found == 10e-9


@pytest.mark.parametrize("fraction, later", [(0.89, False), (0.91, True)])
def test_just_either_side_of_ninety_percent(fraction, later):
    # a current that holds at exactly fraction of settled from 2 ns
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 2e-9, 0.0, fraction * 1.5e-3)
    found, reached = bias.settle_time(time, current, 1.5e-3, 1e-12)
    assert reached is later


@pytest.mark.parametrize("settled", [0.0, -1e-3, float("nan")])
def test_garbled_settled_current_fails(settled):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(bias.BiasError, match="settled current"):
        bias.settle_time(time, rise(time), settled, 1e-12)


@pytest.mark.parametrize("time, values, message", [
    ([0, 1, 1, 2], [0, 1, 2, 3], "rise strictly"),
    ([0, 1, 2], [0, float("nan"), 1], "not finite"),
    ([0, 1], [0, 1], "3 samples"),
    ([0, 1, 2], [0, 1], "matching"),
])
def test_garbled_waveform_fails(time, values, message):
    with pytest.raises(bias.BiasError, match=message):
        bias.settle_time(np.array(time, dtype=float), np.array(values, dtype=float), 1.0, 0.1)


def test_window_average_of_a_step_by_hand():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 1.0, 1.0, 1.0])
    # over the last 2 s: (0.5 + 1) / 2 at t = 3, 1 at t = 4
    assert list(bias.window_average(time, values, 2.0)[3:]) == pytest.approx([0.75, 1.0])


def test_tail_by_hand_from_the_mirror_ratios():
    mirror = {"pmos_input_fingers": 2, "pmos_output_fingers": 60, "nmos_input_fingers": 2,
              "nmos_tail_fingers": 48}
    assert bias.tail_by_hand(2.0, mirror) == pytest.approx(1.44)


# ---------------------------------------------------------------------------
#  Testbench on stand-in cells
# ---------------------------------------------------------------------------
from pathlib import Path

from imptune import cli, model_line

ROOT  = Path(__file__).resolve().parent.parent
LO24  = ROOT / "designs" / "lo24.toml"
CELLS = 13
LAG_NS = 2.0


def stand_ins(tmp_path, lag_ns=LAG_NS):
    """Header, and a netlist of a 2 uA cell and a core whose tail follows ibias through a lag."""
    taps = model_line.taps(CELLS)
    header = tmp_path / "header.spice"
    header.write_text(f".temp 27\n.include {tmp_path / 'line.spice'}\n")
    (tmp_path / "line.spice").write_text("\n".join(
        [f".subckt cps_line {' '.join(model_line.pins(CELLS))}"]
        + [f"r{tap} {tap} vdd 1" for tap in taps] + [".ends cps_line", ""]))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt bmr_bias vdd vss iout",
        "iref iout vss dc 2u pwl(0 0 1n 2u)",
        "rcell vdd vss 300k",
        ".ends bmr_bias",
        f".subckt swvco_active vdd vss vctrl ibias {' '.join(taps)}",
        "rdiode ibias vdd 100k",
        "ecopy lag0 vss vdd ibias 1",
        "rlag lag0 lag 1k",
        f"clag lag vss {lag_ns}p",
        "gtaila la0 vss lag vss 3.6m",
        "gtailb lb0 vss lag vss 3.6m",
        ".ends swvco_active",
        ""]))
    return header, netlist


def test_bench_on_stand_ins_by_hand(tmp_path):
    header, netlist = stand_ins(tmp_path)
    values, (t_bias, reached) = bias.run(LO24, tmp_path / "run", header, netlist, 1.2)

    # 1.2 V over 300 kohm, and 0.2 V across the diode times 3.6 mS a side
    assert values["ibias_ua"] == pytest.approx(4.0, rel=1e-3)
    assert values["itail_ma"] == pytest.approx(1.44, rel=1e-3)

    # a 1 ns ramp through a 2 ns lag reaches 90 % at 5.126 ns, and the
    # 0.2 ns window adds about half its width
    assert reached
    assert t_bias == pytest.approx(5.126 + 0.1, abs=0.05)


def test_bench_command_prints_the_figures(tmp_path, capsys):
    header, netlist = stand_ins(tmp_path)
    assert cli.main(["bias", "--folder", str(tmp_path / "run"), "--header", str(header),
                     "--netlist", str(netlist), "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    assert "ibias_ua = 4" in out and "itail_ma = 1.44" in out and "t_bias_ns = 5.2" in out


def test_tail_that_is_not_up_gives_the_window_end(tmp_path, capsys):
    # a 20 ns lag cannot reach 90 % by 12 ns
    header, netlist = stand_ins(tmp_path, lag_ns=20.0)
    assert cli.main(["bias", "--folder", str(tmp_path / "run"), "--header", str(header),
                     "--netlist", str(netlist), "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    assert "t_bias_ns = 12" in out
    assert "did not reach 90 %" in out


def test_mismatch_header_is_told_by_its_libraries():
    assert bias.mismatch_run(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.temp 27\n")
    assert not bias.mismatch_run(".lib /kit/cornerMOSlv.lib mos_tt\n* mos_tt_mismatch in a comment\n")


def test_missing_inputs_fail(tmp_path):
    header, netlist = stand_ins(tmp_path)
    with pytest.raises(bias.BiasError, match="no netlist file"):
        bias.run(LO24, tmp_path / "run", header, tmp_path / "none.spice", 1.2)
    assert cli.main(["bias", "--folder", str(tmp_path / "run"), "--header", str(header),
                     "--netlist", str(netlist), "--vdd", ""]) == cli.FAILURE


# ---------------------------------------------------------------------------
#  Tail of the extracted core against the mirror ratios
# ---------------------------------------------------------------------------
REDUCED = ROOT / "build" / "reduced" / "swvco_active.spice"
LINE    = ROOT / "build" / "line" / "cps_line.spice"


def test_tail_of_the_extracted_core_by_hand(tmp_path, monkeypatch):
    for path in (REDUCED, LINE):
        assert path.is_file(), f"no {path}: run make views first"
    kit = Path(__import__("os").environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        f".lib {kit / 'cornerMOSlv.lib'} mos_tt", f".lib {kit / 'cornerCAP.lib'} cap_typ",
        f".lib {kit / 'cornerRES.lib'} res_typ", ".temp 27", f".include {LINE}", ""]))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(REDUCED.read_text() + "\n.subckt bmr_bias vdd vss iout\niref iout vss dc 2u\n"
                       "rcell vdd vss 300k\n.ends bmr_bias\n")
    values, power_up = bias.run(LO24, tmp_path / "run", header, netlist, 1.2, power_up=False)
    design = __import__("tomllib").loads(LO24.read_text())

    # 2 uA times 60/2 times 48/2 gives 1.44 mA; the short output devices
    # run at a higher drain voltage than their diodes and carry more
    hand = bias.tail_by_hand(design["mirror"]["reference_ua"], design["mirror"])
    assert power_up is None
    assert 1.0 < values["itail_ma"] / hand < 1.3
