# ---------------------------------------------------------------------------
#  test_loss.py : open-end loss split by part
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from imptune import cli, loaded, loss, model_line, openend, reduce, size
from imptune import design as design_file
from imptune.errors import ImptuneError
from imptune.loss import LossError, Run, Split

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "tests" / "cases" / "loss_core.spice"
LO24 = ROOT / "designs" / "lo24.toml"

SHAPE = {"line": {"cells": 2}, "varactor": {"fingers": 6}, "pair": {"fingers": 16}}
CMIM  = {("2.38u", "2.38u"): 8.88e-15, ("2.53u", "2.53u"): 10.0e-15}


@pytest.fixture
def core():
    return reduce.read(CORE.read_text())


def named(netlist, name):
    found = [element for element in netlist.elements if element.name == name]
    assert len(found) == 1, name
    return found[0]


def names(netlist):
    return {element.name for element in netlist.elements}


def rw_nets(netlist):
    return {reduce.base(element.nodes[0]) for element in netlist.elements if element.name.startswith("Rw")}


# ---- classification --------------------------------------------------------

def test_devices_are_sorted_by_their_nets(core):
    assert {device.name for device in loss.varactors(core)} == {"X1", "X2", "X3", "X4"}
    assert {device.name for device in loss.pair(core)} == {"X5", "X6"}
    assert {element.name for element in loss.loads(core)} == {"X8", "X9", "X10", "X11"}
    loss.check(core, SHAPE)


@pytest.mark.parametrize("shape", [
    {**SHAPE, "line": {"cells": 3}},
    {**SHAPE, "varactor": {"fingers": 4}},
    {**SHAPE, "pair": {"fingers": 8}},
])
def test_a_netlist_of_another_design_is_refused(core, shape):
    with pytest.raises(LossError):
        loss.check(core, shape)


def test_no_varactor_is_an_error():
    varactor_lines = ("X1 ", "X2 ", "X3 ", "X4 ")
    text = "\n".join(line for line in CORE.read_text().splitlines() if not line.startswith(varactor_lines))
    netlist = reduce.read(text)
    with pytest.raises(LossError, match="no varactor"):
        loss.varactors(netlist)
    with pytest.raises(LossError):
        loss.ideal_varactors(netlist, 2.0)


@pytest.mark.parametrize("old, new", [("m=6", "m=six"), ("m=6", "m=2.5"), ("m=6", "m=0")])
def test_an_unparsed_multiplier_is_an_error(old, new):
    netlist = reduce.read(CORE.read_text().replace(old, new, 1))
    with pytest.raises(ImptuneError):
        loss.ideal_varactors(netlist, 2.0)


def test_a_third_pair_device_is_an_error():
    extra = "X99 lb[0]__d1 la[0]__p1 tail__s1 vss__b1 sg13_lv_nmos w=1u l=0.13u rfmode=1 m=16\n.ends"
    netlist = reduce.read(CORE.read_text().replace(".ends", extra))
    with pytest.raises(LossError, match="3 pair devices"):
        loss.pair(netlist)


# ---- rewrites --------------------------------------------------------------

def test_varactors_become_their_small_signal_c(core):
    found = loss.ideal_varactors(core, 2.0)
    assert not names(found) & {"X1", "X2", "X3", "X4"}
    assert {"X5", "X6", "X7"} <= names(found)
    capacitor = named(found, "Cvar1")
    assert capacitor.nodes == ["la[0]__g1", "vctrl__v1"]
    assert reduce.number(capacitor.value) == pytest.approx(12e-15)


def test_tap_cmim_become_the_kit_c(core):
    found = loss.ideal_loads(core, CMIM)
    assert not names(found) & {"X8", "X9", "X10", "X11"}
    assert named(found, "X12").model == "cap_cmim"
    assert reduce.number(named(found, "Cmim8").value) == pytest.approx(8.88e-15)
    assert reduce.number(named(found, "Cmim10").value) == pytest.approx(10.0e-15)
    assert named(found, "Cmim10").nodes == ["la[0]__c1", "vss__b1"]


def test_a_cmim_size_without_a_c_is_an_error(core):
    with pytest.raises(LossError, match="2.53u"):
        loss.ideal_loads(core, {("2.38u", "2.38u"): 8.88e-15})


def test_tap_routing_is_shorted_into_the_ports(core):
    found = loss.shorted_routing(core, loss.tap_net)
    assert rw_nets(found) == {"vctrl", "vss", "tail", "vdd"}
    assert named(found, "X1").nodes == ["vctrl__v1", "la[0]", "vctrl__v1", "vss__b1"]
    assert named(found, "X5").nodes == ["lb[0]", "la[0]", "tail__s1", "vss__b1"]
    assert "Cw0" not in names(found)
    assert named(found, "Cw1").nodes == ["la[0]", "vss__b1"]


def test_all_routing_is_shorted(core):
    found = loss.shorted_routing(core)
    assert rw_nets(found) == set()
    assert named(found, "X1").nodes == ["vctrl", "la[0]", "vctrl", "vss"]
    assert named(found, "X7").nodes == ["tail", "nbias", "vss", "vss"]
    assert named(found, "Cw2").nodes == ["vctrl", "vss"]
    assert len(found.elements) == len(core.elements) - 23 - 1


def test_routing_without_a_match_is_an_error(core):
    with pytest.raises(LossError, match="no Rw"):
        loss.shorted_routing(core, lambda net: net == "ibias")


def test_routing_across_two_nets_is_an_error():
    netlist = reduce.read(CORE.read_text().replace("Rw22 vdd vdd__c1", "Rw22 vdd vss__b3"))
    with pytest.raises(LossError, match="joins nets"):
        loss.shorted_routing(netlist)


def test_the_pair_becomes_one_c_between_its_gates(core):
    found = loss.ideal_pair(core, 19.0)
    assert not names(found) & {"X5", "X6"}
    capacitor = named(found, "Cpair")
    assert capacitor.nodes == ["la[0]__p1", "lb[0]__p1"]
    assert reduce.number(capacitor.value) == pytest.approx(19e-15)
    with pytest.raises(LossError):
        loss.ideal_pair(core, 0.0)


def test_a_written_variant_reads_back(core, tmp_path):
    variant = loss.ideal_pair(loss.ideal_loads(loss.ideal_varactors(loss.shorted_routing(core), 2.0), CMIM), 19.0)
    path = loss.write(variant, tmp_path / "swvco_active.spice", "every listed loss removed")
    again = reduce.read(path.read_text())
    assert again.ports == core.ports
    assert [element.text() for element in again.elements] == [element.text() for element in variant.elements]


def test_the_lossless_line_has_no_resistance():
    design = design_file.load(LO24)
    cells = design["line"]["cells"]
    text = loss.lossless_line(model_line.render(design, "designs/lo24.toml"), cells)
    rows = [line.split() for line in text.splitlines() if line and not line.startswith(("*", "+", "."))]
    assert sum(1 for row in rows if row[0].startswith(("vra", "vrb")) and row[3] == "0") == 2 * cells
    assert not [row for row in rows if row[0].startswith(("ra", "rb", "rg"))]
    assert sum(1 for row in rows if row[0].startswith("la_")) == cells


def test_a_line_without_its_resistors_is_an_error():
    with pytest.raises(LossError, match="0 series resistors"):
        loss.lossless_line(".subckt cps_line la0 lb0 vdd vss\nla_0 la0 vdd 1n\n.ends\n", 1)


# ---- bench output ----------------------------------------------------------

CMIM_LOG = "cmim 1 8.877e-15\ncmim 2 1.0006e-14\ncmim done\n"


def test_cmim_bench_is_read():
    assert loss.parse_cmim(CMIM_LOG, 2) == [8.877e-15, 1.0006e-14]


@pytest.mark.parametrize("log", [
    CMIM_LOG.replace("cmim done\n", ""),
    CMIM_LOG.replace("1.0006e-14", "garbled"),
    CMIM_LOG.replace("cmim 2 ", "cmim 3 "),
    CMIM_LOG.replace("8.877e-15", "-8.877e-15"),
    CMIM_LOG.replace("8.877e-15", "0"),
    CMIM_LOG.replace("cmim 2 1.0006e-14", "cmim 2"),
    "",
])
def test_a_bad_cmim_bench_is_an_error(log):
    with pytest.raises(LossError):
        loss.parse_cmim(log, 2)


def test_a_cmim_bench_short_of_sizes_is_an_error():
    with pytest.raises(LossError, match="1 sizes"):
        loss.parse_cmim("cmim 1 8.877e-15\ncmim done\n", 2)


def test_the_tail_off_resonance_is_read():
    assert loss.off_frequency("openend 0.4 2.4e10 -8e-4 2e-13 2.43e10 1.6e-3\n") == pytest.approx(24.3)
    for log in ("", "openend 0.4 2.4e10 -8e-4 2e-13 2.43e10\n", "openend 0.4 2.4e10 -8e-4 2e-13 high 1.6e-3\n"):
        with pytest.raises(ImptuneError):
            loss.off_frequency(log)


def test_a_varactor_row_must_be_at_the_vctrl():
    rows = [{"vctrl_v": 0.35, "c_ff": 1.8, "c_eff_ff": 1.9, "q_rf": 30.0},
            {"vctrl_v": 0.4, "c_ff": 1.7, "c_eff_ff": 1.8, "q_rf": 28.0}]
    assert loss.varactor_row(rows, 0.4)["c_ff"] == 1.7
    with pytest.raises(LossError):
        loss.varactor_row(rows, 0.45)
    with pytest.raises(LossError):
        loss.varactor_row([{**rows[1], "q_rf": float("nan")}], 0.4)


# ---- least loop gain -------------------------------------------------------

def point(vctrl, g_ms, loss_ms=1.6):
    return openend.Point("ss", -40, 1.08, vctrl, 24.0, g_ms, loss_ms, 140.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_loop_gain_is_picked_in_either_order(order):
    points = [point(0.0, -2.2), point(0.4, -1.9), point(0.8, -2.0, 1.5)][::order]
    assert loss.pick(points).vctrl == 0.4


def test_no_points_is_an_error():
    with pytest.raises(ImptuneError):
        loss.pick([])


# ---- split -----------------------------------------------------------------

def runs(whole, **parts):
    """A split whose parts are the given values in mS, taps included in routing."""
    parts = {"line": 0.0, "varactor": 0.0, "fixed": 0.0, "routing": 0.0, "taps": 0.0, "pair": 0.0, **parts}
    return Split(Run("whole", whole, 24.0, 140.0),
                 {key: Run(key, whole - value, 24.0, 140.0) for key, value in parts.items()})


def test_parts_are_the_whole_less_each_run():
    split = runs(1.64, line=0.90, varactor=0.44, fixed=0.04, routing=0.22, taps=0.18)
    assert split.part_ms("line") == pytest.approx(0.90)
    assert split.pct(split.part_ms("line")) == pytest.approx(54.878, abs=1e-3)
    assert split.total_ms == pytest.approx(1.60)
    assert split.remainder_ms == pytest.approx(0.04)
    assert not split.miss


@pytest.mark.parametrize("total, miss", [(0.9001, False), (0.8999, True), (1.0999, False), (1.1001, True)])
def test_a_sum_past_the_tolerance_is_a_miss(total, miss):
    split = runs(1.0, line=total / 2, varactor=total / 2)
    assert split.miss is miss


def test_a_split_without_a_whole_or_a_part_is_an_error():
    with pytest.raises(LossError):
        runs(0.0, line=0.1)
    with pytest.raises(LossError):
        runs(float("nan"))
    with pytest.raises(LossError, match="pair"):
        Split(Run("whole", 1.0, 24.0, 140.0),
              {key: Run(key, 0.5, 24.0, 140.0) for key in ("line", "varactor", "fixed", "routing")})


def test_the_secant_finds_a_lumped_c():
    inductance = 0.3e-9

    def resonance(c_ff):
        return Run("pair", 1.0, 1 / (2 * math.pi * math.sqrt(inductance * (120 + c_ff) * 1e-15)) / 1e9, 0.0)
    steps = [(0.0, resonance(0.0)), (25.0, resonance(25.0))]
    assert loss.secant(steps, resonance(19.0).freq_ghz) == pytest.approx(19.0, rel=1e-9)


# ---- model and hand check --------------------------------------------------

@pytest.mark.parametrize("cell_ff, end_ff", [(40.0, 30.0), (25.0, 0.0), (60.0, 60.0)])
def test_the_hand_line_loss_agrees_with_the_cascade(cell_ff, end_ff):
    cascade = loaded.Cascade(7.0, 40.0, 15, 21.55, cell_ff, None, bar_fill=0.5)
    freq = loaded.resonance_hz(cascade, [end_ff], **size.SCAN)
    values = cascade.parameters(freq)
    hand = loss.line_hand_ms(values.r, values.l, values.c + cell_ff * 1e-15 / 2 / 21.55e-6, 15 * 21.55e-6, freq)
    assert cascade.admittance(freq).real * 1e3 == pytest.approx(hand, rel=0.02)
    assert loss.LosslessCascade(7.0, 40.0, 15, 21.55, cell_ff, None, bar_fill=0.5).admittance(freq).real \
        == pytest.approx(0.0, abs=1e-12)


def test_the_hand_check_reads_the_bench_line():
    design = design_file.load(LO24)
    text = model_line.render(design, "designs/lo24.toml")
    hand = loss.line_hand_check(design, text, 40.0, 21.0)
    doubled = text.replace(f"ra0 la0 ma0 {loss.cell_value(text, 'ra0'):.6g}",
                           f"ra0 la0 ma0 {2 * loss.cell_value(text, 'ra0'):.6g}")
    assert loss.line_hand_check(design, doubled, 40.0, 21.0) == pytest.approx(2 * hand, rel=1e-5)
    with pytest.raises(LossError, match="ra0"):
        loss.line_hand_check(design, text.replace("ra0 ", "rx0 "), 40.0, 21.0)


def test_the_model_split_holds_to_size_predict():
    design = design_file.load(LO24)
    row = {"vctrl_v": 0.4, "c_ff": 1.7, "c_eff_ff": 1.9, "q_rf": 25.0}
    model = loss.model_split(design, row, loss.reference(design), 20.0, 1.08)
    assert model.loss_ms == pytest.approx(size.predict(design, [row], loss.reference(design), 20.0, 1.08).loss_ms)
    assert model.part_ms("routing") == design["sizing"]["reference_routing_ms"]
    assert 0 < model.part_ms("line") < model.loss_ms
    assert 0 < model.part_ms("varactor") < model.loss_ms


def test_the_model_puts_the_varactor_q_on_the_varactor_alone():
    design = design_file.load(LO24)
    row = {"vctrl_v": 0.4, "c_ff": 1.7, "c_eff_ff": 1.9, "q_rf": 25.0}
    wiring = loss.reference(design)
    model = loss.model_split(design, row, wiring, 20.0, 1.08)

    # the same cell with the fixed load taken into the lossy C loses more
    heavier = size._with(design, varactor__fingers=design["varactor"]["fingers"] * 3)
    assert loss.model_split(heavier, row, wiring, 20.0, 1.08).part_ms("varactor") > model.part_ms("varactor")

    # a varactor of Q 25 at about 24 GHz loses G = wC/Q per conductor pair, halved in series
    varactor_ff = design["varactor"]["fingers"] * row["c_eff_ff"]
    per_tap_ms = 2 * 3.14159 * model.freq_ghz * 1e9 * varactor_ff / 2 * 1e-15 / 25.0 * 1e3
    assert per_tap_ms < model.part_ms("varactor") < design["line"]["cells"] * per_tap_ms


def test_a_design_without_its_reference_is_an_error():
    design = design_file.load(LO24)
    del design["sizing"]["reference_tap_ff"]
    with pytest.raises(LossError, match="reference_tap_ff"):
        loss.reference(design)


# ---- command ---------------------------------------------------------------

def found(split):
    model = loss.Model(1.9, 23.3, 0.07, (1.0, 23.4), (1.0, 23.3))
    return loss.Corner(("ss", -40, 1.08), point(0.4, -2.0, split.whole.loss_ms), split, model, 1.7,
                       {("2.38u", "2.38u"): 8.88}, (21.0, 19.0), 0.9)


@pytest.mark.parametrize("total, status, verdict", [(0.95, cli.SUCCESS, "within 10 %"), (0.8999, cli.FAILURE, "MISS")])
def test_the_command_prints_and_fails_on_a_miss(monkeypatch, tmp_path, capsys, total, status, verdict):
    split = runs(1.0, line=total / 2, varactor=total / 2)
    split = Split(split.whole, split.variants, Run("rest", 0.0, 24.0, 140.0))
    monkeypatch.setattr(loss, "run", lambda *args, **kwargs: ([found(split)], Path("core.spice")))
    assert cli.main(["loss", str(LO24), "--build", str(tmp_path)]) == status
    out = capsys.readouterr().out
    assert verdict in out
    assert re.search(rf"sum of parts\s+{total:.4f}\s+{100 * total:.1f}\n", out)
    rows = (tmp_path / "lo24" / "loss.csv").read_text().splitlines()
    assert "ss_-40_1.08_1,0.4,bench,sum,,,%.5f,%.2f" % (total, 100 * total) in rows


def test_the_command_is_registered():
    args = cli.parser().parse_args(["loss", "designs/lo24.toml", "--reuse", "--build", "build/x"])
    assert args.handler is loss.command
    assert args.reuse and args.build == "build/x"


def test_reuse_without_a_build_is_an_error(tmp_path):
    assert cli.main(["loss", str(LO24), "--reuse", "--build", str(tmp_path)]) == cli.FAILURE
    with pytest.raises(LossError, match="no .* to reuse"):
        loss.run(LO24, tmp_path / "lo24", reuse=True)


# ---- kit -------------------------------------------------------------------

def test_the_kit_cmim_matches_the_design_rule(tmp_path):
    found = loss.cmim_capacitance([("2.38u", "2.38u"), ("2.53u", "2.53u")], tmp_path, "tt", 27)
    for side in (2.38, 2.53):
        key = (f"{side:g}u", f"{side:g}u")
        assert found[key] * 1e15 == pytest.approx(design_file.cmim_ff(side), rel=0.005)
