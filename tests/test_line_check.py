# ---------------------------------------------------------------------------
#  test_line_check.py : line check on small drawn lines and the built core
# ---------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from line_fixture import LAYERS, TEXT, Line, draw, pdk_root

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "line_check.py"
CORE   = ROOT / "build" / "gds" / "swvco_core.gds"
LO24   = ROOT / "designs" / "lo24.toml"

spec = importlib.util.spec_from_file_location("line_check", SCRIPT)
line_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(line_check)


def check(line, folder):
    gds, design = draw(line, folder)
    out = Path(folder) / "geometry.toml"
    report, failures = line_check.run(gds, design, out, pdk_root=pdk_root())
    return report, failures, out


def failed(line, folder):
    report, failures, out = check(line, folder)
    assert failures
    assert not out.exists()
    return "\n".join(failures)


# ---------------------------------------------------------------------------
#  Clean lines
# ---------------------------------------------------------------------------

def test_clean_line_passes_with_the_drawn_bar_count(tmp_path):
    line = Line()
    report, failures, out = check(line, tmp_path)
    assert failures == []
    geometry = tomllib.loads(out.read_text())
    assert line.bars_drawn == 24
    assert geometry["shield"]["bars"] == line.bars_drawn
    assert geometry["shield"]["bars_per_cell"] == [8, 8, 8]
    assert geometry["line"]["cells"] == 3
    assert geometry["line"]["width_um"] == pytest.approx(8.0, abs=1e-4)
    assert geometry["line"]["spacing_um"] == pytest.approx(49.0, abs=1e-4)
    assert geometry["line"]["pitch_um"] == pytest.approx(24.1, abs=1e-4)
    assert geometry["line"]["length_um"] == pytest.approx(72.3, abs=1e-4)
    assert geometry["line"]["shunt"] is False
    assert geometry["shield"]["bar_width_um"] == pytest.approx(1.0)
    assert geometry["shield"]["bar_pitch_um"] == pytest.approx(2.0)
    assert geometry["taps"]["la_x_um"] == pytest.approx([20.0, 44.1, 68.2])
    assert any("24 whole on Metal1, 8 in each of 3 cells" in row for row in report)


def test_clean_shunt_line_passes(tmp_path):
    report, failures, out = check(Line(shunt=True), tmp_path)
    assert failures == []
    assert tomllib.loads(out.read_text())["line"]["shunt"] is True


def test_one_bar_a_cell_writes_the_design_pitch(tmp_path):
    report, failures, out = check(Line(pitch_um=10.0, width_um=4.0, spacing_um=20.0), tmp_path)
    assert failures == []
    shield = tomllib.loads(out.read_text())["shield"]
    assert shield["bars_per_cell"] == [1, 1, 1]
    assert shield["bar_pitch_um"] == pytest.approx(2.0)
    assert shield["bar_pitch_measured"] is False
    assert any("one bar a cell, so the design's pitch is written unmeasured" in row for row in report)


def test_vdd_label_on_the_short_is_cut_with_it(tmp_path):
    report, failures, out = check(Line(vdd_on_short=True), tmp_path)
    assert failures == []


def test_bar_count_follows_the_drawing_rule():
    # 16.1 um between the row gaps holds bars at 0, 2, ..., 14 um
    assert line_check.bars_per_cell({"pitch_um": 24.1, "row_gap_um": 8.0, "bar_width_um": 1.0,
                                     "bar_pitch_um": 2.0}) == 8
    assert line_check.bars_per_cell({"pitch_um": 24.0, "row_gap_um": 8.0, "bar_width_um": 1.0,
                                     "bar_pitch_um": 2.0}) == 8
    assert line_check.bars_per_cell({"pitch_um": 22.9, "row_gap_um": 8.0, "bar_width_um": 1.0,
                                     "bar_pitch_um": 2.0}) == 7


def test_fixture_layers_are_the_kits():
    layers = line_check.kit_layers(pdk_root())
    for name, pair in LAYERS.items():
        assert layers[f"{name}.drawing"] == pair
    for name, pair in TEXT.items():
        assert layers[f"{name}.text"] == pair


# ---------------------------------------------------------------------------
#  Planted faults
# ---------------------------------------------------------------------------

def test_missing_bar_fails(tmp_path):
    text = failed(Line(drop_bars=[(1, 3)]), tmp_path)
    assert "missing shield bars: cell 1 has 7 of 8" in text


def test_missing_row_of_bars_fails(tmp_path):
    text = failed(Line(drop_row=2), tmp_path)
    assert "missing shield bars: cell 2 has 0 of 8" in text


def test_bar_cut_in_the_gap_fails(tmp_path):
    text = failed(Line(cut_bar=(0, 2)), tmp_path)
    assert "cell 0: the shield bar at x = 28.000 um is cut in the gap" in text
    assert "missing shield bars: cell 0 has 7 of 8" in text


def test_bar_touching_the_open_end_stack_fails(tmp_path):
    text = failed(Line(touch_la0=True), tmp_path)
    # the bar merges with the stack's Metal1, so its outline starts at the stack
    assert "the shield bar at x = 19.000 um is joined to strip A" in text


def test_tap_on_the_wrong_conductor_fails(tmp_path):
    text = failed(Line(wrong_tap=1), tmp_path)
    assert "the tap la[1] is on strip B, not strip A" in text
    assert "strip A has no tap in cell 1" in text


def test_strip_one_grid_wide_passes(tmp_path):
    report, failures, out = check(Line(wide_a_nm=5), tmp_path)
    assert failures == []
    assert tomllib.loads(out.read_text())["line"]["width_a_um"] == pytest.approx(8.005, abs=1e-4)


def test_strip_two_grids_wide_fails(tmp_path):
    text = failed(Line(wide_a_nm=10), tmp_path)
    assert "strip A is 8.010 um wide, the design 8 um" in text


def test_tap_one_grid_off_passes(tmp_path):
    report, failures, out = check(Line(tap_shift_nm=5), tmp_path)
    assert failures == []


def test_tap_off_its_cell_fails(tmp_path):
    text = failed(Line(tap_shift_nm=20), tmp_path)
    assert "the tap of strip A in cell 1 is at x = 44.120 um, +20 nm off its cell position 44.100 um" in text


def test_shunt_in_the_design_but_not_drawn_fails(tmp_path):
    gds, design = draw(Line(), tmp_path)
    design.write_text(design.read_text().replace("shunt      = false", "shunt      = true"))
    report, failures = line_check.run(gds, design, pdk_root=pdk_root())
    assert any("the design draws the TopMetal1 shunt" in failure for failure in failures)


def test_pitch_other_than_the_design_fails(tmp_path):
    gds, design = draw(Line(), tmp_path)
    design.write_text(design.read_text().replace("pitch_um   = 24.1", "pitch_um   = 24.11"))
    report, failures = line_check.run(gds, design, pdk_root=pdk_root())
    assert any("the mean tap step is 24.1000 um, the design pitch 24.11 um" in failure for failure in failures)


# ---------------------------------------------------------------------------
#  Inputs that cannot be read
# ---------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    gds, design = draw(Line(), tmp_path)
    with pytest.raises(line_check.CheckError, match="no GDS"):
        line_check.run(tmp_path / "none.gds", design, pdk_root=pdk_root())


def test_gds_without_the_strip_layer_fails(tmp_path):
    gds, design = draw(Line(skip_layers=("TopMetal2",)), tmp_path)
    with pytest.raises(line_check.CheckError, match=r"has no TopMetal2 \(134/0\)"):
        line_check.run(gds, design, pdk_root=pdk_root())


def test_garbled_gds_fails(tmp_path):
    gds, design = draw(Line(), tmp_path)
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 200)))
    with pytest.raises(line_check.CheckError, match="cannot read the GDS"):
        line_check.run(gds, design, pdk_root=pdk_root())


def test_garbled_design_fails(tmp_path):
    gds, design = draw(Line(), tmp_path)
    design.write_text("[line\ncells = 3\n")
    with pytest.raises(line_check.CheckError, match="cannot parse the design file"):
        line_check.run(gds, design, pdk_root=pdk_root())


def test_design_without_a_key_fails(tmp_path):
    gds, design = draw(Line(), tmp_path)
    design.write_text(design.read_text().replace("row_gap_um   = 8.0\n", ""))
    with pytest.raises(line_check.CheckError, match="no 'shield.row_gap_um'"):
        line_check.run(gds, design, pdk_root=pdk_root())


def test_design_with_a_text_width_fails(tmp_path):
    gds, design = draw(Line(), tmp_path)
    design.write_text(design.read_text().replace("width_um   = 8.0", 'width_um   = "8"'))
    with pytest.raises(line_check.CheckError, match="'line.width_um' in the design file must be a number"):
        line_check.run(gds, design, pdk_root=pdk_root())


def test_missing_layer_table_fails(tmp_path):
    gds, design = draw(Line(), tmp_path)
    with pytest.raises(line_check.CheckError, match="cannot read the kit's layer table"):
        line_check.run(gds, design, pdk_root=str(tmp_path / "nokit"))


# ---------------------------------------------------------------------------
#  Command
# ---------------------------------------------------------------------------

def test_command_exit_status(tmp_path):
    gds, design = draw(Line(drop_row=0), tmp_path / "row")
    done = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(design), "--out", str(tmp_path / "g.toml")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "line check: FAIL: missing shield bars: cell 0 has 0 of 8" in done.stdout
    assert not (tmp_path / "g.toml").exists()

    gds, design = draw(Line(), tmp_path / "clean")
    assert line_check.main([str(gds), str(design), "--out", str(tmp_path / "g.toml")]) == 0
    assert (tmp_path / "g.toml").is_file()


def test_unreadable_input_exit_status(tmp_path, capsys):
    gds, design = draw(Line(), tmp_path)
    assert line_check.main([str(tmp_path / "none.gds"), str(design)]) == 1
    assert "line check: FAIL: no GDS" in capsys.readouterr().out


# ---------------------------------------------------------------------------
#  Built core
# ---------------------------------------------------------------------------

def test_built_core_passes(tmp_path):
    assert CORE.is_file(), f"no {CORE}: run make views first"
    report, failures = line_check.run(CORE, LO24, tmp_path / "geometry.toml", pdk_root=pdk_root())
    assert failures == []
    geometry = tomllib.loads((tmp_path / "geometry.toml").read_text())
    design = tomllib.loads(LO24.read_text())
    assert geometry["line"]["cells"] == design["line"]["cells"]
    assert geometry["shield"]["bars"] == design["line"]["cells"] * line_check.bars_per_cell(
        {**design["line"], **design["shield"]})
