# ---------------------------------------------------------------------------
#  test_layout.py : drawn geometry of swvco_core
# ---------------------------------------------------------------------------
import math
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from imptune import design as design_file

ROOT    = Path(__file__).resolve().parent.parent
LO24    = ROOT / "designs" / "lo24.toml"
LO24_N8 = ROOT / "tests" / "cases" / "lo24_n8.toml"
SHUNT   = ROOT / "tests" / "cases" / "size_shunt.toml"
WIDE    = ROOT / "tests" / "cases" / "size_wide_taps.toml"

METAL1    = (8, 0)
VIA1      = (19, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2   = (133, 0)
TOPMETAL2 = (134, 0)


def build_layout(design_path, build_dir):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so the layout cannot be drawn")
    result = subprocess.run(
        ["make", "--no-print-directory", f"DESIGN={design_path}", f"BUILD={build_dir}",
         f"{build_dir}/gds/swvco_core.gds"],
        cwd=ROOT, capture_output=True, text=True)
    gds = Path(build_dir) / "gds" / "swvco_core.gds"
    if result.returncode != 0 or not gds.is_file():
        pytest.fail(f"drawing {design_path} failed:\n{result.stdout}\n{result.stderr}")
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def top_shapes(layout, cell_name, layer):
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"no cell {cell_name} in the layout")
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [shape.dbox for shape in cell.shapes(index).each() if shape.is_box() or shape.is_polygon()]


def count_bars(boxes, width, length):
    """Floating bars of the given width and length, drawn in the top cell."""
    return sum(1 for box in boxes
               if math.isclose(box.width(), width, abs_tol=0.006)
               and math.isclose(box.height(), length, abs_tol=0.006))


def expected_bars(design):
    line, shield = design["line"], design["shield"]
    room = line["pitch_um"] - shield["row_gap_um"] - shield["bar_width_um"]
    per_cell = math.floor(room / shield["bar_pitch_um"] + 1e-6) + 1
    return line["cells"] * per_cell


def bar_length(design):
    line = design["line"]
    return line["spacing_um"] + 2 * line["width_um"] + 2 * 4.0


@pytest.mark.parametrize("design_path", [LO24, LO24_N8], ids=["lo24", "lo24_n8"])
def test_shield_bar_count(design_path, tmp_path):
    design = design_file.load(design_path)
    build = tmp_path / "build"
    layout = build_layout(design_path.relative_to(ROOT), build)
    boxes = top_shapes(layout, "swvco_core", METAL1)
    bars = count_bars(boxes, design["shield"]["bar_width_um"], bar_length(design))
    assert bars == expected_bars(design)
    assert len(boxes) == bars, "Metal1 in the top cell other than the shield bars"


def test_counter_sees_a_missing_bar():
    bars = [db.DBox(x, 0, x + 1, 50) for x in range(0, 12, 2)]
    assert count_bars(bars, 1.0, 50.0) == 6
    assert count_bars(bars[:-1], 1.0, 50.0) == 5
    assert count_bars([db.DBox(0, 0, 1.2, 50)], 1.0, 50.0) == 0


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        top_shapes(db.Layout(), "swvco_core", METAL1)


# ---------------------------------------------------------------------------
#  Tank loss levers
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Layout of a design file, drawn once for the module."""
    layouts = {}

    def get(design_path):
        if design_path not in layouts:
            build = tmp_path_factory.mktemp(design_path.stem) / "build"
            layouts[design_path] = build_layout(design_path.relative_to(ROOT), build)
        return layouts[design_path]
    return get


def region(layout, cell_name, layer):
    found = db.Region()
    for box in top_shapes(layout, cell_name, layer):
        found.insert(box.to_itype(layout.dbu))
    return found


def window(layout, x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))


def cuts_in(layout, cell_name, layer, area):
    """Cuts of the top cell that lie wholly inside area."""
    return sum(1 for box in top_shapes(layout, cell_name, layer)
               if (window(layout, box.left, box.bottom, box.right, box.top) - area).is_empty())


def strips(design):
    plan, half = design["derived"]["floorplan"], design["line"]["width_um"] / 2
    x_open = plan["x_tap0"] - half
    return [(x_open, y - half, plan["x_short"], y + half) for y in (plan["y_a"], plan["y_b"])]


def test_shunt_puts_topmetal1_under_both_conductors(drawn):
    design = design_file.load(SHUNT)
    layout = drawn(SHUNT)
    metal = region(layout, "swvco_core", TOPMETAL1)
    for x1, y1, x2, y2 in strips(design):
        strip = window(layout, x1, y1, x2, y2)
        assert (strip - metal).is_empty(), f"TopMetal1 missing under the conductor at y = {(y1 + y2) / 2:g} um"
        stitched = cuts_in(layout, "swvco_core", TOPVIA2, strip)
        assert stitched >= 3 * math.floor((x2 - x1 - 1.0) / 1.96), f"{stitched} TopVia2 cuts along the strip"


def test_design_without_the_key_draws_no_shunt(drawn):
    # The TopVia2 at each tap brings its own TopMetal1, so only the strip
    # between the taps must stay empty.
    design = design_file.load(WIDE)
    layout = drawn(WIDE)
    metal = region(layout, "swvco_core", TOPMETAL1)
    plan, pitch = design["derived"]["floorplan"], design["line"]["pitch_um"]
    for x1, y1, x2, y2 in strips(design):
        for k in range(design["line"]["cells"]):
            middle = plan["x_tap0"] + (k + 0.5) * pitch
            assert (metal & window(layout, middle - 1.0, y1, middle + 1.0, y2)).is_empty()
    assert region(layout, "swvco_core", TOPVIA2).area() < region(drawn(SHUNT), "swvco_core", TOPVIA2).area() / 4


@pytest.mark.parametrize("layer, least", [(VIA1, 1.5), (TOPVIA1, 2.0)], ids=["via1", "topvia1"])
def test_wide_taps_add_cuts_at_every_tap(drawn, layer, least):
    design = design_file.load(WIDE)
    plan, half = design["derived"]["floorplan"], design["line"]["width_um"] / 2
    for k in range(design["line"]["cells"]):
        x = plan["x_tap0"] + k * design["line"]["pitch_um"]
        for y in (plan["y_a"], plan["y_b"]):
            counts = []
            for path in (SHUNT, WIDE):
                layout = drawn(path)
                pad = window(layout, x - plan["pad_half_x"], y - 0.3, x + plan["pad_half_x"], y + half)
                counts.append(cuts_in(layout, "swvco_active", layer, pad))
            plain, wide = counts
            assert plain > 0 and wide >= least * plain, f"tap {k} at y = {y:g} um: {plain} cuts, wide {wide}"
