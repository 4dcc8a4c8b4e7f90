# ---------------------------------------------------------------------------
#  test_loaded.py : varactor-loaded line, resonance and line report
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest
from scipy.optimize import brentq

from imptune import cli
from imptune import line as cps
from imptune import loaded, varactor
from imptune.design import load
from imptune.line import LineError

ROOT  = Path(__file__).resolve().parent.parent
LO24  = ROOT / "designs" / "lo24.toml"
CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------------------
#  Closed forms
# ---------------------------------------------------------------------------

def test_closed_forms_worked_example():
    # L = 1 uH/m, C = 40 pF/m, 20 um cells with 20 fF per conductor, so
    # 10 fF between the strips over 20 um adds 500 pF/m
    assert loaded.loaded_impedance(1e-6, 40e-12, 20.0, 20.0) == pytest.approx(math.sqrt(1e-6 / 540e-12), rel=1e-6, abs=0)
    assert loaded.bragg_hz(1e-6, 40e-12, 20.0, 20.0) == pytest.approx(
        1 / (math.pi * 20e-6 * math.sqrt(1e-6 * 540e-12)), rel=1e-6, abs=0)
    # 16 cells of 20 um: 1 / (4 x 320 um x sqrt(1e-6 x 540e-12)) = 33.62 GHz
    assert loaded.quarter_wave_hz(1e-6, 40e-12, 16, 20.0, 20.0) == pytest.approx(33.62e9, rel=1e-3, abs=0)


def test_unloaded_bragg_against_lumped_ladder():
    # 1 / (pi sqrt(L d C d)) of an L-C ladder with the same cell values
    assert loaded.bragg_hz(1e-6, 40e-12, 20.0, 0.0) == pytest.approx(2.516e12, rel=1e-3, abs=0)


def test_lightly_loaded_cascade_against_closed_form():
    cascade = loaded.Cascade(6.0, 30.0, 64, 20.0, 0.05)
    found = loaded.resonance_hz(cascade)
    figures = cascade.parameters(found)
    closed = loaded.quarter_wave_hz(figures.l, figures.c, 64, 20.0, 0.05)
    assert found == pytest.approx(closed, rel=0.005, abs=0)


def test_end_load_against_uniform_line():
    # unloaded cells are a uniform line, so -cot(beta l)/Z0 + omega Cend/2 = 0
    cascade = loaded.Cascade(6.0, 30.0, 64, 20.0, 0.0)
    end_ff = 20.0
    found = loaded.resonance_hz(cascade, [end_ff])

    def balance(freq):
        figures = cps.line(6.0, 30.0, freq)
        z0 = math.sqrt(figures.l / figures.c)
        beta_l = 2 * math.pi * freq * math.sqrt(figures.l * figures.c) * 1280e-6
        return -1 / (math.tan(beta_l) * z0) + 2 * math.pi * freq * end_ff * 1e-15 / 2

    expected = brentq(balance, 10e9, 28e9)
    assert found == pytest.approx(expected, rel=0.003, abs=0)
    assert found < loaded.resonance_hz(cascade)


def test_more_load_lowers_resonance_and_order_does_not_matter():
    light = loaded.resonance_hz(loaded.Cascade(6.0, 30.0, 16, 20.0, 5.0), [10.0, 30.0])
    heavy = loaded.resonance_hz(loaded.Cascade(6.0, 30.0, 16, 20.0, 12.0), [30.0, 10.0])
    assert heavy < light
    assert loaded.resonance_hz(loaded.Cascade(6.0, 30.0, 16, 20.0, 5.0), [30.0, 10.0]) == pytest.approx(light, rel=1e-6, abs=0)


def test_unloaded_cascade_q_against_line_q():
    # A shorted quarter-wave line without loads has the Q of the line itself.
    # Unloaded, the 240 um line of lo24 resonates above the model's 100 GHz,
    # so its cross-section is taken 1.28 mm long.
    design = load(LO24)
    line = design["line"]
    bar_fill = design["shield"]["bar_width_um"] / design["shield"]["bar_pitch_um"]
    cascade = loaded.Cascade(line["width_um"], line["spacing_um"], 64, 20.0, 0.0, bar_fill=bar_fill)
    found = loaded.resonance_hz(cascade)
    figures = cps.line(line["width_um"], line["spacing_um"], found, bar_fill=bar_fill)
    assert loaded.resonator_q(cascade, (), found) == pytest.approx(figures.q, rel=0.02, abs=0)


def test_lossy_varactor_lowers_q():
    ideal = loaded.Cascade(6.0, 30.0, 16, 20.0, 12.0)
    lossy = loaded.Cascade(6.0, 30.0, 16, 20.0, 12.0, cell_q=10.0)
    f_ideal, f_lossy = loaded.resonance_hz(ideal), loaded.resonance_hz(lossy)
    assert loaded.resonator_q(lossy, (), f_lossy) < loaded.resonator_q(ideal, (), f_ideal)


# ---------------------------------------------------------------------------
#  Limits and bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cells", [1, 1000])
def test_cells_at_limit_pass(cells):
    assert loaded.Cascade(6.0, 30.0, cells, 20.0, 1.0).cells == cells


@pytest.mark.parametrize("cells", [0, 1001, 16.0, True, "16"])
def test_cells_past_limit_or_garbled_fail(cells):
    with pytest.raises(LineError, match="cells"):
        loaded.Cascade(6.0, 30.0, cells, 20.0, 1.0)


@pytest.mark.parametrize("changes", [
    {"pitch_um": 0.0}, {"cell_ff": -0.001}, {"cell_q": 0.0}, {"width_um": 1.999},
    {"cell_ff": "12"}, {"pitch_um": float("nan")},
])
def test_bad_cascade_fails(changes):
    values = dict(width_um=6.0, spacing_um=30.0, cells=16, pitch_um=20.0, cell_ff=12.0)
    values.update(changes)
    with pytest.raises(LineError):
        loaded.Cascade(**values)


@pytest.mark.parametrize("args", [(0.0, 40e-12, 20.0, 1.0), (1e-6, -1e-12, 20.0, 1.0),
                                  (1e-6, 40e-12, 0.0, 1.0), (1e-6, 40e-12, 20.0, -1.0),
                                  (None, 40e-12, 20.0, 1.0)])
def test_bad_closed_form_input_fails(args):
    with pytest.raises(LineError):
        loaded.bragg_hz(*args)


def test_bad_end_load_fails():
    cascade = loaded.Cascade(6.0, 30.0, 16, 20.0, 12.0)
    for end in ([-1.0], ["10"], [None]):
        with pytest.raises(LineError, match="end load"):
            loaded.resonance_hz(cascade, end)


def test_no_resonance_in_scan_fails():
    with pytest.raises(LineError, match="no resonance"):
        loaded.resonance_hz(loaded.Cascade(6.0, 30.0, 16, 20.0, 0.0))


def test_empty_scan_fails():
    with pytest.raises(LineError, match="empty"):
        loaded.resonance_hz(loaded.Cascade(6.0, 30.0, 16, 20.0, 12.0), low_hz=40e9, high_hz=40e9)


def test_scan_starting_past_resonance_fails():
    with pytest.raises(LineError, match="not inductive"):
        loaded.resonance_hz(loaded.Cascade(6.0, 30.0, 16, 20.0, 12.0), low_hz=40e9)


# ---------------------------------------------------------------------------
#  Tuning ends
# ---------------------------------------------------------------------------

def rows(*points):
    return [{"corner": "tt", "vctrl_v": v, "c_ff": c, "c_eff_ff": c * 0.98, "q_rf": q}
            for v, c, q in points]


@pytest.mark.parametrize("order", [1, -1])
def test_tuning_ends_either_order(order):
    table = rows((0.0, 3.2, 22.0), (0.6, 2.8, 10.0), (1.2, 1.1, 100.0))[::order]
    table.append({"corner": "ss", "vctrl_v": 2.0, "c_ff": 9.0, "c_eff_ff": 9.0, "q_rf": 1.0})
    low, high = loaded.tuning_ends(table, 4)
    assert (low.vctrl_v, high.vctrl_v) == (0.0, 1.2)
    assert low.small_ff == pytest.approx(12.8, rel=1e-6, abs=0)
    assert high.cell_ff == pytest.approx(4 * 1.1 * 0.98, rel=1e-6, abs=0)


@pytest.mark.parametrize("table, match", [
    (rows((0.0, 3.2, 22.0)), "at least 2"),
    ([{"corner": "tt", "vctrl_v": 0.0, "c_ff": 3.2}, {"corner": "tt", "vctrl_v": 1.2, "c_ff": 1.1}], "lack a column"),
    (rows((0.0, 3.2, 22.0), (1.2, -1.1, 100.0)), "non-positive"),
    (rows((0.6, 3.2, 22.0), (0.6, 1.1, 100.0)), "every row"),
    ([{"corner": "tt", "vctrl_v": "0", "c_ff": 3.2, "c_eff_ff": 3.2, "q_rf": 1.0},
      {"corner": "tt", "vctrl_v": 1.2, "c_ff": 1.1, "c_eff_ff": 1.1, "q_rf": 1.0}], "non-number"),
])
def test_bad_varactor_rows_fail(table, match):
    with pytest.raises(LineError, match=match):
        loaded.tuning_ends(table, 4)


def test_bad_finger_count_fails():
    with pytest.raises(LineError, match="fingers"):
        loaded.tuning_ends(rows((0.0, 3.2, 22.0), (1.2, 1.1, 100.0)), 0)


# ---------------------------------------------------------------------------
#  Report and command line
# ---------------------------------------------------------------------------

def test_ends_come_from_the_committed_table():
    source, ends = loaded.varactor_ends(4)
    assert source == loaded.TABLE_SOURCE
    rows = [row for row in varactor.table() if row["corner"] == "tt"]
    assert ends[0].small_ff == pytest.approx(4 * rows[0]["c_ff"], rel=1e-9, abs=0)
    assert ends[1].cell_ff == pytest.approx(4 * rows[-1]["c_eff_ff"], rel=1e-9, abs=0)


def test_missing_varactor_table_fails(tmp_path):
    with pytest.raises(varactor.VaractorError, match="not found"):
        loaded.varactor_ends(4, tmp_path / "absent.csv")


def test_report_prints_assumption_and_ends():
    text = loaded.report(load(LO24), "designs/lo24.toml", pair_ff=35.8)
    assert cps.ASSUMPTION in text
    assert "fmin" in text and "fmax" in text
    assert loaded.TABLE_SOURCE in text


def test_report_frequency_order():
    text = loaded.report(load(LO24), "designs/lo24.toml")
    rows_out = [line.split() for line in text.splitlines() if line.strip().startswith(("fmin", "fmax"))]
    assert float(rows_out[0][-2]) < float(rows_out[1][-2])


def test_report_negative_pair_load_fails():
    with pytest.raises(LineError, match="pair load"):
        loaded.report(load(LO24), "designs/lo24.toml", pair_ff=-1.0)


def test_cli_line_prints_assumption(capsys):
    assert cli.main(["line", str(LO24), "--pair-ff", "35.8"]) == 0
    out = capsys.readouterr().out
    assert cps.ASSUMPTION in out
    assert "Z0" in out and "eps_eff" in out and "fB" in out


@pytest.mark.parametrize("case", ["bad_garbled.toml", "bad_missing_key.toml", "bad_kit.toml"])
def test_cli_line_bad_design_fails(capsys, case):
    assert cli.main(["line", str(CASES / case)]) == cli.FAILURE
    assert "imptune line:" in capsys.readouterr().err


def test_cli_line_geometry_outside_model_fails(capsys):
    assert cli.main(["line", str(LO24), "--freq-ghz", "150"]) == cli.FAILURE
    assert "frequency" in capsys.readouterr().err


def test_cli_line_writes_the_model_line(tmp_path, capsys):
    out = tmp_path / "cps_line.spice"
    assert cli.main(["line", str(LO24), "--model", str(out)]) == cli.SUCCESS
    assert out.read_text().splitlines()[1] == "*  cps_line.spice : RLGC model of the shorted coplanar stripline"


def test_fixed_cell_load_is_lossless_and_adds_to_the_cell():
    lossless = loaded.Cascade(8.0, 40.0, 15, 21.0, 25.0)
    split = loaded.Cascade(8.0, 40.0, 15, 21.0, 10.0, fixed_ff=15.0)
    assert split.admittance(24e9) == pytest.approx(lossless.admittance(24e9), rel=1e-9)

    # the Q on 10 of the 25 fF loses less than the same Q on all of it
    whole = loaded.Cascade(8.0, 40.0, 15, 21.0, 25.0, 20.0)
    part = loaded.Cascade(8.0, 40.0, 15, 21.0, 10.0, 20.0, fixed_ff=15.0)
    f_whole, f_part = loaded.resonance_hz(whole), loaded.resonance_hz(part)
    assert 0 < part.admittance(f_part).real < whole.admittance(f_whole).real


@pytest.mark.parametrize("fixed", [-1.0, float("nan"), "x"])
def test_garbled_fixed_cell_load_fails(fixed):
    with pytest.raises(LineError):
        loaded.Cascade(8.0, 40.0, 15, 21.0, 10.0, fixed_ff=fixed)
