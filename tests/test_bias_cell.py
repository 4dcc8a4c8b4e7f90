# ---------------------------------------------------------------------------
#  test_bias_cell.py : bias cell sizes, reader and rendering
# ---------------------------------------------------------------------------
import json
import re
import tomllib
from pathlib import Path

import pytest

from imptune import bias_cell, cli, render
from imptune.bias_cell import DEVICES, BiasCellError, load

ROOT  = Path(__file__).resolve().parent.parent
LO24  = ROOT / "designs" / "lo24.toml"
BIAS  = ROOT / "designs" / "bmr_bias.toml"
SHEET = ROOT / "xschem" / "bmr_bias.sch"


def write_bias(path, text):
    lines = [f"{key} = {json.dumps(value)}" for key, value in text.items() if not isinstance(value, dict)]
    for name, table in text.items():
        if isinstance(table, dict):
            lines.append(f"\n[{name}]")
            lines += [f"{key} = {json.dumps(value)}" for key, value in table.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def variant(tmp_path):
    """Write the committed sizes with DEVICE__key values changed, None to drop one."""
    def make(**changes):
        text = tomllib.loads(BIAS.read_text())
        for dotted, value in changes.items():
            table = text
            *tables, key = dotted.split("__")
            for name in tables:
                table = table[name]
            if value is None:
                del table[key]
            else:
                table[key] = value
        return write_bias(tmp_path / "bias.toml", text)
    return make


def rendered(out_dir, name):
    return (out_dir / name).read_text()


# ---------------------------------------------------------------------------
#  Reading
# ---------------------------------------------------------------------------

def test_committed_sizes_load():
    bias = load(BIAS)
    assert set(bias["devices"]) == set(DEVICES)
    assert bias["devices"]["M2"]["finger_width_um"] == pytest.approx(5.0)
    assert bias["devices"]["R2"]["bends"] == 15


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "bias.toml"
    garbled.write_text('name = "bmr_bias"\n[M1\nkind = "sg13_lv_nmos"\n')
    with pytest.raises(BiasCellError, match="cannot be read") as error:
        load(garbled)
    assert str(garbled) in str(error.value)


def test_missing_file_names_path(tmp_path):
    with pytest.raises(BiasCellError, match="not found"):
        load(tmp_path / "absent.toml")


@pytest.mark.parametrize("changes, message", [
    ({"M5": None},                     r"missing device 'M5'"),
    ({"MO__fingers": None},            r"missing key 'MO\.fingers'"),
    ({"R1__bends": "11"},              r"'R1\.bends' must be of type int"),
    ({"M3__length_um": -4.0},          r"'M3\.length_um' must be a positive number"),
    ({"MS__gate_um": 6.0},             r"unknown key 'MS\.gate_um'"),
    ({"MX": {"kind": "sg13_lv_nmos"}}, r"unknown device 'MX'"),
    ({"M9__kind": "sg13_lv_nmos"},     r"'M9\.kind' is 'sg13_lv_nmos'"),
    ({"MOC__width_um": 30.0},          r"'MOC\.finger_width_um' is 7\.5 um, outside"),
    ({"M10__width_um": 5.0,
      "M10__fingers": 3},              r"'M10\.finger_width_um' is 1\.66667 um, off the"),
    ({"R2__bends": 25},                r"'R2\.bends' is 25, outside"),
    ({"kit": "nokit"},                 r"unknown kit 'nokit'"),
    ({"M2__width_um": 80.16},          r"'M2\.finger_width_um' is 5\.01 um, outside"),
    ({"R2__bends": 21},                r"'R2\.bends' is 21, outside"),
])
def test_bad_entry_is_named(variant, changes, message):
    with pytest.raises(BiasCellError, match=message):
        load(variant(**changes))


# ---------------------------------------------------------------------------
#  Rendering
# ---------------------------------------------------------------------------

def test_render_writes_bias_sizes_and_layout(tmp_path):
    render.render_all(LO24, tmp_path, BIAS)
    sizes = rendered(tmp_path, "xschem/sizes.tcl")
    assert re.search(r"^set bmr_m2_width +80u$", sizes, re.M)
    assert re.search(r"^set bmr_r1_length +10\.23u$", sizes, re.M)
    assert re.search(r"^set bmr_r1_bends +11$", sizes, re.M)
    layout = rendered(tmp_path, "layout/bmr_bias.tcl")
    assert re.search(r"^set size\(M2\) +\{sg13_lv_nmos +5 +2 +16\}$", layout, re.M)
    assert re.search(r"^set size\(R2\) +\{rppd +0\.5 +29\.3 +15\}$", layout, re.M)


def test_size_change_reaches_sheet_and_layout(tmp_path, variant):
    bias = variant(MO__width_um=16.0, MSU1__length_um=0.8)
    render.render_all(LO24, tmp_path, bias)
    sizes = rendered(tmp_path, "xschem/sizes.tcl")
    assert re.search(r"^set bmr_mo_width +16u$", sizes, re.M)
    assert re.search(r"^set bmr_msu1_length +0\.8u$", sizes, re.M)
    layout = rendered(tmp_path, "layout/bmr_bias.tcl")
    assert re.search(r"^set size\(MO\) +\{sg13_lv_nmos +4 +6 +4\}$", layout, re.M)
    assert re.search(r"^set size\(MSU1\) +\{sg13_lv_nmos +1 +0\.8 +1\}$", layout, re.M)


def test_render_refuses_garbled_sizes(tmp_path, capsys):
    garbled = tmp_path / "bias.toml"
    garbled.write_text("[M1]\nwidth_um = = 10\n")
    assert cli.main(["render", str(LO24), "--bias", str(garbled), "--out", str(tmp_path / "out")]) == 1
    assert "cannot be read" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# ---------------------------------------------------------------------------
#  Sheet and layout hold every device
# ---------------------------------------------------------------------------

def test_sheet_and_layout_rows_hold_every_device(tmp_path):
    sheet = set(re.findall(r"^C \{sg13g2_pr/\w+\.sym\} \S+ \S+ \S+ \S+ \{name=(\w+)", SHEET.read_text(), re.M))
    assert sheet == set(DEVICES)
    render.render_all(LO24, tmp_path, bias_cell.DEFAULT)
    layout = rendered(tmp_path, "layout/bmr_bias.tcl")
    rows = re.findall(r"^\s+(M\w+)\s+\w+\s+\w+\s+\w+\s+(?:plain|diode|tied)$", layout, re.M)
    assert sorted(rows) == sorted(name for name, kind in DEVICES.items() if kind != bias_cell.RPPD)


def test_sizes_at_the_limits_load(variant):
    # 5 um NMOS fingers and 20 bends are the largest that the strip holds
    bias = load(variant(M2__width_um=80.0, R2__bends=20))
    assert bias["devices"]["M2"]["finger_width_um"] == pytest.approx(5.0)
    assert bias["devices"]["R2"]["bends"] == 20

