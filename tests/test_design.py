# ---------------------------------------------------------------------------
#  test_design.py : design file reader, cap_cmim sizing and CLI
# ---------------------------------------------------------------------------
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from imptune import cli
from imptune.design import (BOUNDS, BUFFER_CAP_MAX_FF, BUFFER_RANGE_FF, CMIM_MIN_FF, CORE_WIDTH_MAX_UM,
                            DEVICE_GRID_UM, OPTIONS, TAP0_RISER_GAP, TAP0_X_MIN, BufferCaps, DesignError,
                            buffer_caps, cmim_ff, cmim_side_um, load, option, scaled_reference)

ROOT = Path(__file__).resolve().parent.parent
LO24 = ROOT / "designs" / "lo24.toml"
# a design file that sets no drawing option
PLAIN = ROOT / "tests" / "cases" / "size_buffer_none.toml"
CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------------------
#  Variants of the committed design
# ---------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def write_design(path, design):
    lines = [f"{key} = {toml_value(value)}"
             for key, value in design.items() if not isinstance(value, dict)]
    for section, table in design.items():
        if isinstance(table, dict):
            lines.append(f"\n[{section}]")
            lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def variant(tmp_path):
    """Write lo24 with the given section__key values changed."""
    def make(**changes):
        design = tomllib.loads(LO24.read_text())
        for dotted, value in changes.items():
            *sections, key = dotted.split("__")
            table = design
            for section in sections:
                table = table[section]
            table[key] = value
        return write_design(tmp_path / "variant.toml", design)
    return make


# ---------------------------------------------------------------------------
#  Reading
# ---------------------------------------------------------------------------

def test_committed_design_loads():
    design = load(LO24)
    assert design["kit"] == "ihp-sg13g2"
    assert design["line"]["cells"] == 13
    line = design["line"]
    assert design["derived"]["line_length_um"] == pytest.approx(line["cells"] * line["pitch_um"])


def test_unchanged_variant_loads(variant):
    assert load(variant())["name"] == "lo24"


def test_missing_file_names_path(tmp_path):
    missing = tmp_path / "absent.toml"
    with pytest.raises(DesignError, match="not found") as error:
        load(missing)
    assert str(missing) in str(error.value)


def test_garbled_file_fails():
    with pytest.raises(DesignError, match="cannot be read"):
        load(CASES / "bad_garbled.toml")


def test_missing_key_is_named():
    with pytest.raises(DesignError, match=r"missing key 'line\.cells'"):
        load(CASES / "bad_missing_key.toml")


def test_wrong_kit_fails():
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        load(CASES / "bad_kit.toml")


def test_wrong_type_fails(variant):
    with pytest.raises(DesignError, match=r"'line\.cells' must be of type int"):
        load(variant(line__cells="16"))


def test_unknown_key_fails(variant):
    with pytest.raises(DesignError, match=r"unknown key 'pair\.gate_um'"):
        load(variant(pair__gate_um=0.13))


# ---------------------------------------------------------------------------
#  Drawing options
# ---------------------------------------------------------------------------

DRAWING_OPTIONS = [f"line.{key}" for key in OPTIONS["line"]]


@pytest.mark.parametrize("path", DRAWING_OPTIONS)
def test_option_left_out_is_false(path):
    design = load(PLAIN)
    assert option(design, path) is False
    assert design["derived"][path.split(".")[1]] is False
    assert path.split(".")[1] not in design["line"]


@pytest.mark.parametrize("path", DRAWING_OPTIONS)
@pytest.mark.parametrize("value", [True, False])
def test_option_set_loads(variant, path, value):
    design = load(variant(**{path.replace(".", "__"): value}))
    assert option(design, path) is value
    assert design["derived"][path.split(".")[1]] is value


@pytest.mark.parametrize("path", DRAWING_OPTIONS)
@pytest.mark.parametrize("value", ["true", "yes", 1, 0, 1.0])
def test_option_that_is_no_boolean_fails(variant, path, value):
    with pytest.raises(DesignError, match=rf"'{path}' must be true or false"):
        load(variant(**{path.replace(".", "__"): value}))


@pytest.mark.parametrize("text", ["shunt = tru", "shunt =", "shunt = [true]"])
def test_garbled_option_fails(tmp_path, text):
    source = PLAIN.read_text().replace("spacing_um = 40.0\n", f"spacing_um = 40.0\n{text}\n", 1)
    assert text in source
    path = tmp_path / "garbled.toml"
    path.write_text(source)
    with pytest.raises(DesignError, match="cannot be read|must be true or false"):
        load(path)


def test_option_in_another_table_fails(variant):
    with pytest.raises(DesignError, match=r"unknown key 'pair\.shunt'"):
        load(variant(pair__shunt=True))


def test_unknown_option_name_fails():
    with pytest.raises(DesignError, match="no drawing option"):
        option(load(LO24), "line.taper")


@pytest.mark.parametrize("name, shunt, wide_taps", [
    ("size_shunt.toml", True, False),
    ("size_wide_taps.toml", False, True),
])
def test_lever_cases_differ_from_the_client_design_by_their_option(name, shunt, wide_taps):
    # both cases are the 15-cell client design of commit 7248234, each with one option
    case, other = load(CASES / name), load(CASES / ("size_wide_taps.toml" if shunt else "size_shunt.toml"))
    assert (case["derived"]["shunt"], case["derived"]["wide_taps"]) == (shunt, wide_taps)
    for section in ("line", "shield", "varactor", "load", "pair", "mirror", "bypass"):
        table = {key: value for key, value in case[section].items() if key not in OPTIONS.get(section, {})}
        assert table == {key: value for key, value in other[section].items()
                         if key not in OPTIONS.get(section, {})}, section
    assert (case["line"]["cells"], case["line"]["width_um"], case["pair"]["fingers"]) == (15, 7.0, 16)


# ---------------------------------------------------------------------------
#  Sizing record
# ---------------------------------------------------------------------------

def with_text(tmp_path, top="", tail=""):
    text = LO24.read_text().split("\n[sizing]\n")[0]
    assert "\norigin" in text
    path = tmp_path / "sized.toml"
    path.write_text(text.replace("\norigin", "\n" + top + "origin", 1) + tail)
    return path


def test_sizing_of_plain_values_loads(tmp_path):
    design = load(with_text(tmp_path, tail='\n[sizing]\nspec = "specs/lo24.toml"\nseed = 24\nobjective = 0.1\n'))
    assert design["sizing"] == {"spec": "specs/lo24.toml", "seed": 24, "objective": 0.1}


@pytest.mark.parametrize("top", ['sizing = "equations"\n', "sizing = 24\n", "sizing = [1, 2]\n"])
def test_sizing_that_is_no_table_fails(tmp_path, top):
    with pytest.raises(DesignError, match="'sizing' must be a table"):
        load(with_text(tmp_path, top=top))


@pytest.mark.parametrize("tail", [
    '\n[sizing]\nspec = "specs/lo24.toml"\n\n[sizing.trial]\nseed = 24\n',
    '\n[sizing]\nspec = "specs/lo24.toml"\ntrial = [24, 40]\n',
], ids=["table", "list"])
def test_sizing_with_a_nested_value_fails(tmp_path, tail):
    with pytest.raises(DesignError, match=r"'sizing\.trial' must be a plain value"):
        load(with_text(tmp_path, tail=tail))


# ---------------------------------------------------------------------------
#  Sizes and limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("key", [
    "line__cells", "line__pitch_um", "shield__bar_width_um", "varactor__fingers",
    "pair__finger_width_um", "mirror__tail_ma", "bypass__count",
])
@pytest.mark.parametrize("value", [0, -1])
def test_zero_or_negative_size_fails(variant, key, value):
    with pytest.raises(DesignError, match=key.replace("__", r"\.")):
        load(variant(**{key: value}))


def test_no_buffer_load_loads(variant):
    design = load(variant(load__buffer_ff=0.0))
    assert design["derived"]["buffer"].count == 0


def test_negative_buffer_load_fails(variant):
    with pytest.raises(DesignError, match=r"'load\.buffer_ff' must not be negative"):
        load(variant(load__buffer_ff=-1.0))


def test_shield_bar_just_under_pitch_loads(variant):
    width = load(LO24)["shield"]["bar_pitch_um"] - 0.005
    assert load(variant(shield__bar_width_um=width))["shield"]["bar_width_um"] == width


def test_shield_bar_equal_to_pitch_fails(variant):
    pitch = load(LO24)["shield"]["bar_pitch_um"]
    with pytest.raises(DesignError, match=r"'shield\.bar_width_um'"):
        load(variant(shield__bar_width_um=pitch))


def test_shield_gap_just_under_cell_pitch_loads(variant):
    gap = load(LO24)["line"]["pitch_um"] - 0.005
    assert load(variant(shield__row_gap_um=gap))["shield"]["row_gap_um"] == gap


def test_shield_gap_equal_to_cell_pitch_fails(variant):
    pitch = load(LO24)["line"]["pitch_um"]
    with pytest.raises(DesignError, match=r"'shield\.row_gap_um'"):
        load(variant(shield__row_gap_um=pitch))


@pytest.mark.parametrize("changes, stage", [
    ({"mirror__pmos_output_fingers": 24}, "PMOS stage"),
    ({"mirror__stage_ua": 48.0}, "PMOS stage"),
    ({"mirror__nmos_tail_fingers": 49}, "NMOS stage"),
    ({"mirror__tail_ma": 1.2}, "NMOS stage"),
])
def test_mirror_ratio_mismatch_fails(variant, changes, stage):
    with pytest.raises(DesignError, match=stage):
        load(variant(**changes))


# ---------------------------------------------------------------------------
#  cap_cmim sizing
# ---------------------------------------------------------------------------

def test_cmim_side_gives_10ff():
    side = cmim_side_um(10.0)

    # 1.5 fF/um2 on the area and 0.04 fF/um on the perimeter
    capacitance = 1.5 * side * side + 0.04 * 4 * side
    assert capacitance == pytest.approx(10.0, rel=0.005)

    quadratic_root = (-0.16 + math.sqrt(0.16 ** 2 + 4 * 1.5 * 10.0)) / (2 * 1.5)
    assert side == pytest.approx(quadratic_root, abs=0.005)


@pytest.mark.parametrize("capacitance", [0.0, -10.0])
def test_cmim_side_rejects_zero_or_negative(capacitance):
    with pytest.raises(DesignError, match="positive"):
        cmim_side_um(capacitance)


# ---------------------------------------------------------------------------
#  Buffer caps
# ---------------------------------------------------------------------------

def grid_error_ff(plan):
    """Most that the drawn caps can miss the load by, from the 10 nm grid of the side."""
    step = cmim_ff(plan.side_um + DEVICE_GRID_UM / 2) - plan.cap_ff
    return plan.count * step if plan.form == "parallel" else step / plan.count


def test_no_buffer_load_draws_no_cap():
    assert buffer_caps(0.0) == BufferCaps(0, "none", 0.0, 0.0)


@pytest.mark.parametrize("load_ff, count, form, side_um", [
    (CMIM_MIN_FF, 1, "parallel", 2.0),
    (6.31, 2, "series", 2.85),
    (CMIM_MIN_FF / 2, 2, "series", 2.0),
    (BUFFER_CAP_MAX_FF, 1, "parallel", 2.85),
    (BUFFER_CAP_MAX_FF + 0.01, 2, "parallel", 2.0),
    (2 * BUFFER_CAP_MAX_FF, 2, "parallel", 2.85),
    (2 * BUFFER_CAP_MAX_FF + 0.01, 3, "parallel", 2.32),
    (30.0, 3, "parallel", 2.53),
])
def test_buffer_caps_plan(load_ff, count, form, side_um):
    plan = buffer_caps(load_ff)
    assert (plan.count, plan.form) == (count, form)
    assert plan.side_um == pytest.approx(side_um)
    assert round(plan.side_um / DEVICE_GRID_UM, 6).is_integer()
    assert plan.cap_ff >= CMIM_MIN_FF - 1e-9


@pytest.mark.parametrize("load_ff", [3.16, 4.0, 6.31, 6.32, 10.0, 12.64, 12.65, 20.0, 25.29, 29.99, 30.0])
def test_buffer_caps_total_is_the_load(load_ff):
    plan = buffer_caps(load_ff)
    assert plan.total_ff == pytest.approx(load_ff, abs=grid_error_ff(plan) + 1e-6)


@pytest.mark.parametrize("load_ff, message", [
    (3.15, "no cap_cmim is that small"),
    (0.01, "no cap_cmim is that small"),
    (30.01, "outside the range 0 to 30 fF"),
    (-0.01, "outside the range"),
    (math.nan, "finite number"),
    (math.inf, "finite number"),
    ("10", "finite number"),
    (None, "finite number"),
    (True, "finite number"),
])
def test_buffer_load_that_cannot_be_drawn_fails(load_ff, message):
    with pytest.raises(DesignError, match=r"'load\.buffer_ff'.*" + message):
        buffer_caps(load_ff)


def test_buffer_range_is_the_bound():
    assert BUFFER_RANGE_FF == (0.0, 30.0)
    assert BOUNDS["load.buffer_ff"] == BUFFER_RANGE_FF


def test_buffer_load_below_two_caps_in_series_fails_on_reading(variant):
    with pytest.raises(DesignError, match=r"'load\.buffer_ff' is 3\.15 fF.*no cap_cmim"):
        load(variant(load__buffer_ff=3.15))


@pytest.mark.parametrize("load_ff", [0.0, 4.0, 10.0, 30.0])
def test_buffer_column_keeps_the_first_tap_of_the_client_design(variant, load_ff):
    plan = load(variant(load__buffer_ff=load_ff))["derived"]["floorplan"]
    assert plan["core_width"] <= CORE_WIDTH_MAX_UM
    if load_ff:
        assert plan["x_tap0"] == load(LO24)["derived"]["floorplan"]["x_tap0"]


def test_no_buffer_load_keeps_no_room(variant):
    none = load(variant(load__buffer_ff=0.0))["derived"]["floorplan"]
    assert none["x_tap0"] == max(TAP0_X_MIN, none["riser_x"] + TAP0_RISER_GAP)


# ---------------------------------------------------------------------------
#  Command line
# ---------------------------------------------------------------------------

def test_cli_check_good_file(capsys):
    assert cli.main(["check", str(LO24)]) == 0
    assert "13 cells" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["bad_garbled.toml", "bad_missing_key.toml", "bad_kit.toml"])
def test_cli_check_bad_file(capsys, name):
    assert cli.main(["check", str(CASES / name)]) == cli.FAILURE
    assert capsys.readouterr().err.startswith("imptune check: ")


@pytest.mark.parametrize("argv", [["nocommand"], ["check"], ["line", str(LO24), "--freq-ghz", "x"]])
def test_cli_usage_error_gives_the_failure_code(capsys, argv):
    assert cli.main(argv) == cli.FAILURE


def test_cli_help_passes(capsys):
    assert cli.main(["--help"]) == cli.SUCCESS


def test_cli_module_exit_codes():
    command = [sys.executable, "-m", "imptune.cli", "check"]
    good = subprocess.run(command + [str(LO24)], cwd=ROOT, capture_output=True, text=True)
    bad = subprocess.run(command + [str(CASES / "bad_kit.toml")], cwd=ROOT,
                         capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert bad.returncode == 1
    assert "nokit" in bad.stderr


@pytest.mark.parametrize("scale", [0.74, 1e-6, 1.26])
def test_scaled_reference(scale):
    design = load(Path(__file__).resolve().parent.parent / "designs" / "lo24.toml")
    scaled = scaled_reference(design, scale)
    assert scaled["mirror"]["reference_ua"] == pytest.approx(scale * design["mirror"]["reference_ua"])
    assert design["mirror"]["reference_ua"] == 2.0


@pytest.mark.parametrize("scale", [0.0, -1e-6, math.nan, math.inf, "0.74", None])
def test_scaled_reference_that_is_no_positive_number_fails(scale):
    design = load(Path(__file__).resolve().parent.parent / "designs" / "lo24.toml")
    with pytest.raises(DesignError, match="reference scale"):
        scaled_reference(design, scale)
