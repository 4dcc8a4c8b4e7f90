# ---------------------------------------------------------------------------
#  test_spec_range.py : sizing range of the specification reader
# ---------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

import pytest

from imptune import spec as spec_file
from imptune.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
LO24 = ROOT / "specs" / "lo24.toml"
LIMITS = ROOT / "signoff" / "swvco.limits.toml"


def written(tmp_path, changes):
    """lo24 with the given dotted keys changed."""
    table = tomllib.loads(LO24.read_text())
    for key, value in changes.items():
        section, name = key.split(".")
        table[section][name] = value
    lines = [f'{key} = "{value}"' for key, value in table.items() if not isinstance(value, dict)]
    for section, values in table.items():
        if isinstance(values, dict):
            lines += ["", f"[{section}]"] + [f"{name} = {value!r}" for name, value in values.items()]
    path = tmp_path / "spec.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def naming(key):
    return re.escape(f"'{key}'")


# ---------------------------------------------------------------------------
#  Bounds of each key
# ---------------------------------------------------------------------------
# Each bound with the other keys that the orders between keys need there.
AT_BOUND = [
    ("band.low_ghz",           19.0,  {"band.high_ghz": 21.0}),
    ("band.high_ghz",          29.0,  {"band.low_ghz": 27.0}),
    ("band.margin_pct",        0.0,   {}),
    ("band.margin_pct",        5.0,   {}),
    ("tuning.min_pct",         6.0,   {}),
    ("tuning.target_low_pct",  6.0,   {}),
    ("tuning.target_high_pct", 12.0,  {}),
    ("current.core_max_ma",    1.5,   {"current.budget_ma": 1.2}),
    ("current.core_max_ma",    3.0,   {}),
    ("current.budget_ma",      1.2,   {}),
    ("current.budget_ma",      3.0,   {}),
    ("current.tail_min_ma",    0.5,   {}),
    ("current.tail_min_ma",    2.5,   {"current.tail_max_ma": 2.5}),
    ("current.tail_max_ma",    0.5,   {"current.tail_min_ma": 0.5}),
    ("current.tail_max_ma",    2.5,   {}),
    ("current.bias_low_pct",   -40.0, {}),
    ("current.bias_low_pct",   0.0,   {}),
    ("current.bias_high_pct",  0.0,   {}),
    ("current.bias_high_pct",  40.0,  {}),
    ("current.mirror_pct",     0.0,   {}),
    ("current.mirror_pct",     15.0,  {}),
    ("load.buffer_ff",         0.0,   {}),
    ("load.buffer_ff",         30.0,  {}),
    ("startup.loop_gain",      1.0,   {}),
    ("startup.loop_gain",      3.0,   {}),
]


@pytest.mark.parametrize("key, value, others", AT_BOUND)
def test_value_at_a_bound_reads(tmp_path, key, value, others):
    found = spec_file.read(written(tmp_path, {key: value, **others}))
    assert found.name == "lo24"


# These bounds cannot be met together with the orders between keys (a
# band edge below the other, tuning.min_pct <= target_low_pct <
# target_high_pct), so only the range check itself is held to them.
@pytest.mark.parametrize("key, value, others", [
    ("band.low_ghz",          29.0, {"band.high_ghz": 29.0}),
    ("band.high_ghz",         19.0, {"band.low_ghz": 19.0}),
    ("tuning.min_pct",        12.0, {"tuning.target_low_pct": 12.0, "tuning.target_high_pct": 12.0}),
    ("tuning.target_low_pct", 12.0, {"tuning.target_high_pct": 12.0}),
    ("tuning.target_high_pct", 6.0, {"tuning.min_pct": 6.0, "tuning.target_low_pct": 6.0}),
])
def test_bound_that_the_orders_exclude_passes_the_range_check(tmp_path, key, value, others):
    with pytest.raises(SpecError) as error:
        spec_file.read(written(tmp_path, {key: value, **others}))
    assert "lies outside" not in str(error.value)
    assert "must be below" in str(error.value) or "centre the band" in str(error.value)


PAST_BOUND = [(key, bounds[0] - 0.01, bounds[1] + 0.01) for key, (kind, bounds) in spec_file.KEYS.items() if bounds]


@pytest.mark.parametrize("key, under, over", PAST_BOUND, ids=[row[0] for row in PAST_BOUND])
@pytest.mark.parametrize("side", ["under", "over"])
def test_value_just_past_a_bound_fails_naming_the_key(tmp_path, key, under, over, side):
    value = under if side == "under" else over
    with pytest.raises(SpecError, match=naming(key) + " = .* lies outside"):
        spec_file.read(written(tmp_path, {key: round(value, 6)}))


@pytest.mark.parametrize("key, value", [
    ("tuning.min_pct", 5.99), ("tuning.target_high_pct", 12.01), ("current.core_max_ma", 1.49),
    ("current.core_max_ma", 3.01), ("load.buffer_ff", -0.01), ("load.buffer_ff", 30.01),
])
def test_listed_values_past_a_bound_fail(tmp_path, key, value):
    with pytest.raises(SpecError, match=naming(key)):
        spec_file.read(written(tmp_path, {key: value}))


def test_every_float_key_has_a_range():
    for key, (kind, bounds) in spec_file.KEYS.items():
        assert (bounds is not None) is (kind is float), key


# ---------------------------------------------------------------------------
#  Band centre
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("centre, passes", [(20.0, True), (28.0, True), (19.99, False), (28.01, False)])
def test_band_centre_at_and_past_its_range(tmp_path, centre, passes):
    path = written(tmp_path, {"band.low_ghz": round(centre - 0.25, 6), "band.high_ghz": round(centre + 0.25, 6)})
    if passes:
        assert spec_file.read(path).center_ghz == pytest.approx(centre)
    else:
        with pytest.raises(SpecError, match=naming("band.low_ghz") + " and " + naming("band.high_ghz")):
            spec_file.read(path)


# ---------------------------------------------------------------------------
#  Supplies of the specification table
# ---------------------------------------------------------------------------

def test_supplies_of_the_table_read():
    assert spec_file.table_supplies() == (1.08, 1.2, 1.32)
    assert spec_file.read(LO24).supply == (1.08, 1.2, 1.32)


@pytest.mark.parametrize("key, value", [("supply.low", 1.07), ("supply.vdd", 1.21), ("supply.high", 1.33),
                                        ("supply.low", 1.09), ("supply.vdd", 1.19), ("supply.high", 1.31)])
def test_supply_off_the_table_fails_naming_the_key(tmp_path, key, value):
    with pytest.raises(SpecError, match=naming(key) + f" = {value:g} V, but the specification table"):
        spec_file.read(written(tmp_path, {key: value}))


GARBLED = 'kind = "analog"\n[[corner]\nvdd = 1.2\n'
NO_STARTUP = """
[[corner]]
vdd = 1.2

[[spec]]
name = "swing"
"""
TWO_SUPPLIES = """
[[corner]]
vdd = 1.2

[[corner]]
vdd = 1.32

[[spec]]
name = "startup"
at   = {vdd = [1.08, 1.2, 1.32]}
"""
ONE_SWEPT = """
[[corner]]
vdd = 1.2

[[spec]]
name = "startup"
at   = {vdd = [1.2]}
"""


@pytest.mark.parametrize("text", [None, GARBLED, NO_STARTUP, TWO_SUPPLIES, ONE_SWEPT, "\xff\xfe"],
                         ids=["missing", "garbled", "no_startup_row", "two_corner_supplies", "one_swept_supply",
                              "not_text"])
def test_unusable_limits_file_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_bytes(text.encode("latin-1"))
    with pytest.raises(SpecError, match=re.escape(str(path))):
        spec_file.table_supplies(path)


def test_limits_file_with_a_changed_supply_moves_the_supplies(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace("at     = {vdd = [1.08, 1.2, 1.32]}", "at = {vdd = [1.32, 1.1, 1.2]}"))
    assert spec_file.table_supplies(path) == (1.1, 1.2, 1.32)


# ---------------------------------------------------------------------------
#  Committed specifications
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("path", [LO24, *sorted((ROOT / "tests" / "cases").glob("spec_*.toml"))],
                         ids=lambda path: path.stem)
def test_committed_specification_reads(path):
    found = spec_file.read(path)
    assert found.supply == spec_file.table_supplies()
    assert spec_file.CENTRE_GHZ[0] <= found.center_ghz <= spec_file.CENTRE_GHZ[1]


@pytest.mark.parametrize("load, refused", [(3.15, True), (0.01, True), (3.16, False), (0.0, False)])
def test_buffer_load_that_no_cap_can_draw_is_refused_before_any_simulation(tmp_path, load, refused):
    path = tmp_path / "spec.toml"
    path.write_text((ROOT / "specs" / "lo24.toml").read_text().replace("buffer_ff = 10.0", f"buffer_ff = {load}"))
    if refused:
        with pytest.raises(SpecError, match=r"'load\.buffer_ff'.*no cap_cmim"):
            spec_file.read(path)
    else:
        assert spec_file.read(path).buffer_ff == load
