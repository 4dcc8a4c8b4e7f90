# ---------------------------------------------------------------------------
#  test_spec.py : specification files of the sizing tool
# ---------------------------------------------------------------------------
import json
import tomllib
from pathlib import Path

import pytest

from imptune import design, spec
from imptune.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
LO24 = (ROOT / "specs" / "lo24.toml").read_text()


def variant(tmp_path, old, new):
    assert old in LO24
    path = tmp_path / "spec.toml"
    path.write_text(LO24.replace(old, new, 1))
    return path


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def changed(tmp_path, **values):
    """lo24 with the given section__key values."""
    table = tomllib.loads(LO24)
    for dotted, value in values.items():
        *sections, key = dotted.split("__")
        node = table
        for section in sections:
            node = node[section]
        node[key] = value
    lines = [f"{key} = {toml_value(value)}" for key, value in table.items() if not isinstance(value, dict)]
    for section, node in table.items():
        if isinstance(node, dict):
            lines += ["", f"[{section}]"] + [f"{key} = {toml_value(value)}" for key, value in node.items()]
    path = tmp_path / "spec.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def named(key):
    return "'" + key.replace(".", r"\.") + "'"


# range of every numeric key
RANGES = {
    "band.low_ghz":           (19.0, 29.0),
    "band.high_ghz":          (19.0, 29.0),
    "band.margin_pct":        (0.0, 5.0),
    "tuning.min_pct":         (6.0, 12.0),
    "tuning.target_low_pct":  (6.0, 12.0),
    "tuning.target_high_pct": (6.0, 12.0),
    "current.core_max_ma":    (1.5, 3.0),
    "current.budget_ma":      (1.2, 3.0),
    "current.tail_min_ma":    (0.5, 2.5),
    "current.tail_max_ma":    (0.5, 2.5),
    "current.bias_low_pct":   (-40.0, 0.0),
    "current.bias_high_pct":  (0.0, 40.0),
    "current.mirror_pct":     (0.0, 15.0),
    "load.buffer_ff":         (0.0, 30.0),
    "supply.vdd":             (0.9, 1.5),
    "supply.low":             (0.9, 1.5),
    "supply.high":            (0.9, 1.5),
    "startup.loop_gain":      (1.0, 3.0),
}


def test_client_case_reads():
    found = spec.read(ROOT / "specs" / "lo24.toml")
    assert found.band == (24.0, 24.25)
    assert found.fmin_goal_ghz == pytest.approx(23.28)
    assert found.fmax_goal_ghz == pytest.approx(24.9775)
    assert found.highest_current_factor == pytest.approx(1.26 * 1.08)
    assert found.lowest_current_factor == pytest.approx(0.74 * 0.92)


@pytest.mark.parametrize("path", sorted((ROOT / "tests" / "cases").glob("spec_*.toml")))
def test_every_case_reads(path):
    assert spec.read(path).name


@pytest.mark.parametrize("old, new, key", [
    ("low_ghz    = 24.00", "low_ghz    = 18.99", "band.low_ghz"),
    ("high_ghz   = 24.25", "high_ghz   = 29.01", "band.high_ghz"),
    ("margin_pct = 3.0", "margin_pct = 5.01", "band.margin_pct"),
    ("buffer_ff = 10.0", "buffer_ff = -0.01", "load.buffer_ff"),
    ("buffer_ff = 10.0", "buffer_ff = 30.01", "load.buffer_ff"),
    ("loop_gain = 1.5", "loop_gain = 0.99", "startup.loop_gain"),
    ("bias_high_pct = 26.0", "bias_high_pct = -0.01", "current.bias_high_pct"),
])
def test_value_just_past_its_bound_fails(tmp_path, old, new, key):
    with pytest.raises(SpecError, match=key.replace(".", r"\.")):
        spec.read(variant(tmp_path, old, new))


def test_buffer_load_range_is_the_design_readers():
    assert spec.KEYS["load.buffer_ff"][1] == design.BUFFER_RANGE_FF


def test_every_numeric_key_has_its_range_here():
    assert RANGES == {key: bounds for key, (kind, bounds) in spec.KEYS.items() if kind is float}


@pytest.mark.parametrize("key", sorted(RANGES))
@pytest.mark.parametrize("end", ["low", "high"])
def test_every_key_just_past_either_bound_fails(tmp_path, key, end):
    low, high = RANGES[key]
    past = round(low - 0.01, 6) if end == "low" else round(high + 0.01, 6)
    with pytest.raises(SpecError, match=named(key) + ".*outside"):
        spec.read(changed(tmp_path, **{key.replace(".", "__"): past}))


@pytest.mark.parametrize("key", ["band.low_ghz", "current.budget_ma", "supply.vdd", "startup.loop_gain"])
@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")], ids=["nan", "inf", "-inf"])
def test_value_not_finite_fails(tmp_path, key, value):
    with pytest.raises(SpecError, match=named(key) + " must be finite"):
        spec.read(changed(tmp_path, **{key.replace(".", "__"): value}))


@pytest.mark.parametrize("text", ["true", "[24.0]", '"24"', "{ ghz = 24.0 }"])
def test_value_of_the_wrong_kind_fails(tmp_path, text):
    with pytest.raises(SpecError, match=r"band\.low_ghz"):
        spec.read(variant(tmp_path, "low_ghz    = 24.00", f"low_ghz    = {text}"))


@pytest.mark.parametrize("old, new", [
    ("low_ghz    = 24.00", "low_ghz    = 19.0"),
    ("buffer_ff = 10.0", "buffer_ff = 0.0"),
    ("buffer_ff = 10.0", "buffer_ff = 30.0"),
    ("loop_gain = 1.5", "loop_gain = 1.0"),
])
def test_value_at_its_bound_reads(tmp_path, old, new):
    spec.read(variant(tmp_path, old, new))


@pytest.mark.parametrize("old, new, first", [
    ("low_ghz    = 24.00", "low_ghz    = 24.25", "band.low_ghz"),
    ("target_high_pct = 10.0", "target_high_pct = 8.0", "tuning.target_low_pct"),
    ("min_pct         = 6.0", "min_pct         = 8.01", "tuning.min_pct"),
    ("tail_min_ma   = 1.25", "tail_min_ma   = 2.01", "current.tail_min_ma"),
    ("budget_ma     = 2.7", "budget_ma     = 3.01", "current.budget_ma"),
    ("low  = 1.08", "low  = 1.2", "supply.low"),
    ("high = 1.32", "high = 1.2", "supply.vdd"),
    ("high = 1.32", "high = 1.19", "supply.vdd"),
])
def test_keys_out_of_order_fail(tmp_path, old, new, first):
    with pytest.raises(SpecError, match=first.replace(".", r"\.")):
        spec.read(variant(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("min_pct         = 6.0", "min_pct         = 8.0"),
    ("tail_min_ma   = 1.25", "tail_min_ma   = 2.0"),
    ("budget_ma     = 2.7", "budget_ma     = 3.0"),
    ("low_ghz    = 24.00", "low_ghz    = 24.24"),
    ("tail_max_ma   = 2.0", "tail_max_ma   = 1.25"),
])
def test_keys_at_their_order_read(tmp_path, old, new):
    spec.read(variant(tmp_path, old, new))


@pytest.mark.parametrize("value", [24, 1.5, True, ["lo24"]])
def test_name_that_is_no_string_fails(tmp_path, value):
    with pytest.raises(SpecError, match="'name' must be a str"):
        spec.read(changed(tmp_path, name=value))


@pytest.mark.parametrize("value", ["", "   ", "../lo24", "lo 24", ".lo24"])
def test_name_that_is_no_file_name_fails(tmp_path, value):
    with pytest.raises(SpecError, match="'name'"):
        spec.read(changed(tmp_path, name=value))


@pytest.mark.parametrize("value", ["lo24", "lo24_heavy-load.b"])
def test_plain_name_reads(tmp_path, value):
    assert spec.read(changed(tmp_path, name=value)).name == value


def test_missing_key_is_named(tmp_path):
    with pytest.raises(SpecError, match="missing key 'load.buffer_ff'"):
        spec.read(variant(tmp_path, "buffer_ff = 10.0\n", ""))


def test_unknown_key_is_named(tmp_path):
    with pytest.raises(SpecError, match="unknown key 'load.pad_ff'"):
        spec.read(variant(tmp_path, "buffer_ff = 10.0\n", "buffer_ff = 10.0\npad_ff = 5.0\n"))


def test_wrong_type_fails(tmp_path):
    with pytest.raises(SpecError, match="band.low_ghz"):
        spec.read(variant(tmp_path, "low_ghz    = 24.00", 'low_ghz    = "24"'))


def test_other_kit_fails(tmp_path):
    with pytest.raises(SpecError, match="nokit"):
        spec.read(variant(tmp_path, 'kit  = "ihp-sg13g2"', 'kit  = "nokit"'))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(LO24[:200] + "[[[")
    with pytest.raises(SpecError):
        spec.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpecError, match="not found"):
        spec.read(tmp_path / "absent.toml")


def test_unreadable_file_fails_naming_it(tmp_path, monkeypatch):
    path = tmp_path / "spec.toml"
    path.write_text(LO24)

    def refused(self, *args, **kwargs):
        raise PermissionError(13, "Permission denied")
    monkeypatch.setattr(Path, "read_text", refused)
    with pytest.raises(SpecError, match="cannot be read.*Permission denied") as error:
        spec.read(path)
    assert str(path) in str(error.value)


def test_file_not_in_utf8_fails(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_bytes(b'name = "lo24\xff"\n')
    with pytest.raises(SpecError, match="cannot be read"):
        spec.read(path)
