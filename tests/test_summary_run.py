# ---------------------------------------------------------------------------
#  test_summary_run.py : corner summary against signoff's own table
# ---------------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

from imptune import summary

ROOT   = Path(__file__).resolve().parent.parent
RUN    = ROOT / "build" / "signoff" / "swvco"
LIMITS = ROOT / "signoff" / "swvco.limits.toml"

# run by make test after signoff run, never before it
pytestmark = pytest.mark.after_signoff


def table_rows(path):
    """Rows of signoff's spec/table.md, by their first column."""
    rows = {}
    for text in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in text.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise AssertionError(f"{path}: unparsed row {text!r}")
        rows[cells[0]] = dict(zip(("limit", "worst", "unit", "where", "least", "greatest", "status"), cells[1:]))
    return rows


def test_worse_end_is_signoffs_worst(tmp_path):
    table = RUN / "spec" / "table.md"
    assert table.is_file(), f"no {table}: run signoff run signoff/swvco.toml first"
    out, lines = summary.write(RUN, LIMITS, tmp_path / "corners.rst", "the last signoff run")
    about = {entry["name"]: entry.get("about", entry["name"])
             for entry in tomllib.loads(LIMITS.read_text())["spec"]}
    rows = table_rows(table)
    assert len(rows) == len(lines)
    for line in lines:
        row = rows[about[line.row.name]]
        if not line.measured:
            assert row["status"].startswith("not measured"), line.row.name
            continue
        margin, end = line.worse()
        assert end.where == row["where"], line.row.name
        assert end.value == pytest.approx(float(row["worst"]), rel=1e-4), line.row.name
        assert line.least.value == pytest.approx(float(row["least"]), rel=1e-4), line.row.name
        assert line.greatest.value == pytest.approx(float(row["greatest"]), rel=1e-4), line.row.name
