# ---------------------------------------------------------------------------
#  test_size_range.py : bounds of the size range and floor plan limits
# ---------------------------------------------------------------------------
import copy
import math
import tomllib
from pathlib import Path

import pytest

from imptune import design as design_file
from imptune import size, spec as spec_file
from imptune.design import BOUNDS, DesignError

CASES    = Path(__file__).resolve().parent / "cases"
SMALLEST = CASES / "size_smallest.toml"
LARGEST  = CASES / "size_largest.toml"
LO24     = Path(__file__).resolve().parent.parent / "designs" / "lo24.toml"

# size_largest keeps nine cells, so the top of line.cells is tried on a
# case with 24 cells of the smallest pitch
LINE_CELLS_BASE = CASES / "size_short_varactor.toml"

MIRROR_FINGERS = {"mirror.pmos_input_fingers", "mirror.pmos_output_fingers",
                  "mirror.nmos_input_fingers", "mirror.nmos_tail_fingers"}


# ---------------------------------------------------------------------------
#  Variants
# ---------------------------------------------------------------------------

def write(path, design):
    path.write_text(size.dumps(design))
    return path


def follow_mirror_ratios(design):
    """Currents that the mirror finger counts give, from a 2 uA reference."""
    mirror = design["mirror"]
    if not mirror["pmos_input_fingers"] or not mirror["nmos_input_fingers"]:
        return
    mirror["stage_ua"] = mirror["reference_ua"] * mirror["pmos_output_fingers"] / mirror["pmos_input_fingers"]
    mirror["tail_ma"] = mirror["stage_ua"] * mirror["nmos_tail_fingers"] / mirror["nmos_input_fingers"] / 1e3


def variant(tmp_path, base, changes):
    design = tomllib.loads(Path(base).read_text())
    for path, value in changes.items():
        section, key = path.split(".")
        design[section][key] = value
    if MIRROR_FINGERS & set(changes):
        follow_mirror_ratios(design)
    return write(tmp_path / "variant.toml", design)


def step(path):
    if path == "pair.fingers":
        return 2
    low, _ = BOUNDS[path]
    return 1 if isinstance(low, int) else 0.01


def base_for(path, end):
    if path == "line.cells" and end == "high":
        return LINE_CELLS_BASE
    return SMALLEST if end == "low" else LARGEST


# Above 0 a buffer load is drawn from two of the smallest caps in series at least.
INSIDE = {("load.buffer_ff", "low"): design_file.CMIM_MIN_FF / 2}


def pattern(path):
    return "'" + path.replace(".", r"\.") + "'"


# ---------------------------------------------------------------------------
#  Bounds, one key at a time
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("path", sorted(BOUNDS))
@pytest.mark.parametrize("end", ["low", "high"])
def test_bound_and_just_inside_load(tmp_path, path, end):
    low, high = BOUNDS[path]
    bound = low if end == "low" else high
    inside = bound + step(path) if end == "low" else bound - step(path)
    inside = INSIDE.get((path, end), inside)
    for value in (bound, inside):
        value = round(value, 3) if isinstance(value, float) else value
        design = design_file.load(variant(tmp_path, base_for(path, end), {path: value}))
        section, key = path.split(".")
        assert design[section][key] == value


@pytest.mark.parametrize("path", sorted(BOUNDS))
@pytest.mark.parametrize("end", ["low", "high"])
def test_just_past_bound_fails_naming_the_key(tmp_path, path, end):
    low, high = BOUNDS[path]
    past = low - step(path) if end == "low" else high + step(path)
    past = round(past, 3) if isinstance(past, float) else past
    with pytest.raises(DesignError, match=pattern(path)):
        design_file.load(variant(tmp_path, base_for(path, end), {path: past}))


@pytest.mark.parametrize("end", ["low", "high"])
def test_specification_buffer_range_loads_at_either_end(tmp_path, end):
    low, high = spec_file.KEYS["load.buffer_ff"][1]
    value = low if end == "low" else high
    assert design_file.load(variant(tmp_path, base_for("load.buffer_ff", end),
                                    {"load.buffer_ff": value}))["load"]["buffer_ff"] == value


def test_no_fixed_load_is_allowed(tmp_path):
    assert design_file.load(variant(tmp_path, SMALLEST, {"load.fixed_ff": 0.0}))["derived"]["fixed_side_um"] == 0


def test_smallest_fixed_load_is_a_2um_cap(tmp_path):
    design = design_file.load(variant(tmp_path, SMALLEST, {"load.fixed_ff": design_file.CMIM_MIN_FF}))
    assert design["derived"]["fixed_side_um"] == 2.0


@pytest.mark.parametrize("fingers", [9, 39])
def test_odd_pair_fails(tmp_path, fingers):
    with pytest.raises(DesignError, match=r"'pair\.fingers' must be even"):
        design_file.load(variant(tmp_path, LO24, {"pair.fingers": fingers}))


# ---------------------------------------------------------------------------
#  Garbled values
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("path, value, message", [
    ("varactor.length_um", "0.13", "must be of type float"),
    ("varactor.length_um", math.nan, "finite"),
    ("varactor.length_um", 0.135, "off the 0.01 um grid"),
    ("mirror.nmos_finger_width_um", 2.505, "off the 0.01 um grid"),
    ("line.cells", 16.5, "must be of type int"),
    ("load.fixed_ff", -1.0, "must not be negative"),
    ("bypass.count", True, "must be of type int"),
])
def test_garbled_value_fails(tmp_path, path, value, message):
    with pytest.raises(DesignError, match=pattern(path) + ".*" + message):
        design_file.load(variant(tmp_path, LO24, {path: value}))


# ---------------------------------------------------------------------------
#  Varactor row against the shield row gap
# ---------------------------------------------------------------------------

def needed_gap(path):
    design = tomllib.loads(Path(path).read_text())
    reach = design_file.varactor_reach_um(design["varactor"])
    return math.ceil(2 * (reach + design_file.METAL1_SPACE) / 0.005 - 1e-6) * 0.005


@pytest.mark.parametrize("base", [LARGEST, CASES / "size_short_varactor.toml"], ids=["largest", "short"])
def test_row_gap_just_wide_enough_loads(tmp_path, base):
    gap = round(needed_gap(base), 3)
    assert design_file.load(variant(tmp_path, base, {"shield.row_gap_um": gap}))["shield"]["row_gap_um"] == gap


@pytest.mark.parametrize("base", [LARGEST, CASES / "size_short_varactor.toml"], ids=["largest", "short"])
def test_row_gap_under_the_varactor_row_fails(tmp_path, base):
    gap = round(needed_gap(base) - 0.01, 3)
    with pytest.raises(DesignError, match=r"'shield\.row_gap_um'.*varactor row"):
        design_file.load(variant(tmp_path, base, {"shield.row_gap_um": gap}))


def test_wider_varactor_row_needs_the_wider_gap():
    narrow = {"fingers": 2, "finger_width_um": 1.0, "length_um": 0.13}
    wide = {"fingers": 12, "finger_width_um": 1.0, "length_um": 0.5}
    assert design_file.varactor_reach_um(narrow) == pytest.approx(2.26 + 0.37)
    assert design_file.varactor_reach_um(wide) == pytest.approx(12 * 0.88 / 2 + 0.13)


# ---------------------------------------------------------------------------
#  Core width
# ---------------------------------------------------------------------------

def widest_pitch(path, cells):
    """Pitch of the given number of cells that makes swvco_core exactly 400 um wide."""
    design = design_file.load(path)
    plan, line = design["derived"]["floorplan"], design["line"]
    rest = plan["core_width"] - line["cells"] * line["pitch_um"]
    return math.floor((design_file.CORE_WIDTH_MAX_UM - rest) / cells * 100) / 100


WIDTH_BASES = pytest.mark.parametrize("base, cells", [(LO24, 16), (LARGEST, 10)], ids=["lo24", "largest"])


@WIDTH_BASES
def test_line_that_fills_the_width_loads(tmp_path, base, cells):
    pitch = widest_pitch(base, cells)
    design = design_file.load(variant(tmp_path, base, {"line.cells": cells, "line.pitch_um": pitch}))
    assert design["derived"]["floorplan"]["core_width"] <= design_file.CORE_WIDTH_MAX_UM


@WIDTH_BASES
def test_line_past_the_width_fails(tmp_path, base, cells):
    pitch = round(widest_pitch(base, cells) + 0.01, 2)
    with pytest.raises(DesignError, match=r"'line\.cells \* line\.pitch_um'.*at most"):
        design_file.load(variant(tmp_path, base, {"line.cells": cells, "line.pitch_um": pitch}))


def test_larger_bypass_leaves_less_line():
    small = design_file.bypass_plan({"count": 1, "side_um": 5.0}, 300.0)
    large = design_file.bypass_plan({"count": 8, "side_um": 25.0}, 300.0)
    assert large["x_right"] > small["x_right"]
    assert len(large["bypass_x"]) == 2 and large["bypass_counts"] == [4, 4]
    assert len(small["bypass_x"]) == 1 and small["bypass_counts"] == [1]


def test_core_width_follows_the_line():
    design = design_file.load(LO24)
    plan = design["derived"]["floorplan"]
    line = design["line"]
    assert plan["x_short"] - plan["x_tap0"] == pytest.approx(line["cells"] * line["pitch_um"])
    assert plan["core_width"] == pytest.approx(plan["x_right"] - 6.0)


# ---------------------------------------------------------------------------
#  Core height and mirror, past the range
# ---------------------------------------------------------------------------
# No design within the bounds reaches these limits, so they are tried on the
# floor plan alone with sizes outside the range.

def largest_design():
    design = tomllib.loads(LARGEST.read_text())
    design["line"]["cells"] = 8
    return design


def height(spacing):
    design = largest_design()
    design["line"]["spacing_um"] = spacing
    fixed = design_file.cmim_side_um(design["load"]["fixed_ff"])
    return design_file.floorplan(design, design_file.buffer_caps(10.0), fixed)["core_height"]


@pytest.mark.parametrize("margin, fits", [(-0.01, True), (0.01, False)])
def test_core_height_limit(margin, fits):
    # past the buses the height grows one for one with the spacing
    spacing = 150.0 - (height(100.0) - 100.0) + margin
    if fits:
        assert height(spacing) <= design_file.CORE_HEIGHT_MAX_UM
    else:
        with pytest.raises(DesignError, match="high, over 150"):
            height(spacing)


# one PMOS row and two tail rows, whose top lies at 3 w + 34.39 um
@pytest.mark.parametrize("width, fits", [(9.87, True), (9.88, False)])
def test_mirror_height_limit(width, fits):
    mirror = copy.deepcopy(largest_design()["mirror"])
    mirror["pmos_finger_width_um"] = width
    mirror["nmos_finger_width_um"] = width
    if fits:
        assert design_file.mirror_plan(mirror)["mirror_top"] <= design_file.MIRROR_TOP_MAX
    else:
        with pytest.raises(DesignError, match="tail mirror"):
            design_file.mirror_plan(mirror)


def test_tail_takes_two_rows_at_least():
    mirror = design_file.load(SMALLEST)["derived"]["floorplan"]
    assert len(mirror["nmos_rows"]) == 2 and sum(mirror["nmos_rows"]) == 10


@pytest.mark.parametrize("fingers, rows", [(10, [4, 3, 3]), (9, [3, 3, 3]), (2, [1, 1])])
def test_split_rows_evenly(fingers, rows):
    assert design_file.split_rows(fingers, 1.0, fingers / len(rows), 1) == rows
