# ---------------------------------------------------------------------------
#  summary.py : corner table of a signoff run for the datasheet
# ---------------------------------------------------------------------------
import csv
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import ImptuneError

GENERATOR = "imptune summary"
COLUMNS   = ("row", "where", "value", "unit")
DIGITS    = 5

# figures of a cell's layout rather than of a bench
CELL_FIGURES = ("width_um", "height_um", "area_um2")


class SummaryError(ImptuneError):
    pass


@dataclass(frozen=True)
class Row:
    name:    str
    minimum: float | None
    maximum: float | None
    unit:    str
    stretch: bool
    bench:   bool


@dataclass(frozen=True)
class Value:
    value: float
    where: str


@dataclass
class Line:
    row:      Row
    cells:    dict = field(default_factory=dict)     # corner -> (least, greatest)
    least:    Value | None = None
    greatest: Value | None = None

    @property
    def measured(self):
        return self.least is not None

    def margins(self):
        """(margin, end) for each bound, positive inside the limit."""
        found = []
        if self.row.minimum is not None:
            found.append((self.least.value - self.row.minimum, self.least))
        if self.row.maximum is not None:
            found.append((self.row.maximum - self.greatest.value, self.greatest))
        return found

    def worse(self):
        """Margin and value of the end nearer its bound."""
        return min(self.margins(), key=lambda pair: pair[0])


# ---------------------------------------------------------------------------
#  Inputs
# ---------------------------------------------------------------------------

def _load_toml(path, what):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise SummaryError(f"cannot read the {what} {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SummaryError(f"cannot parse the {what} {path}: {error}") from None


def _bound(entry, key, path):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SummaryError(f"{path}: '{key}' of row {entry.get('name')!r} is not a number")
    return float(value)


def read_limits(path):
    """Rows and corner names of a limits file, in its order."""
    table = _load_toml(path, "limits file")
    specs, corners = table.get("spec"), table.get("corner")
    if not isinstance(specs, list) or not specs:
        raise SummaryError(f"{path}: no [[spec]] rows")
    if not isinstance(corners, list) or not corners:
        raise SummaryError(f"{path}: no [[corner]] entries")
    return spec_rows(specs, path), corner_names(corners, path)


def spec_rows(specs, path):
    rows = []
    for entry in specs:
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise SummaryError(f"{path}: a [[spec]] row lacks its name or its BENCH.FIGURE")
        minimum, maximum = _bound(entry, "min", path), _bound(entry, "max", path)
        if minimum is None and maximum is None:
            raise SummaryError(f"{path}: row {name} has neither min nor max")
        # area rows take CELL.width_um and run at no corner
        bench = figure.split(".")[-1] not in CELL_FIGURES
        rows.append(Row(name, minimum, maximum, str(entry.get("unit", "")), bool(entry.get("stretch", False)), bench))
    return rows


def corner_names(entries, path):
    names = []
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name:
            raise SummaryError(f"{path}: a [[corner]] entry has no name")
        names.append(name)
    return names


def read_corners(path):
    """Corner names and rows of an added corner file, such as signoff/corners/line_slow.toml."""
    table = _load_toml(path, "corner file")
    entries, specs = table.get("corner", []), table.get("spec", [])
    if not isinstance(entries, list) or not isinstance(specs, list):
        raise SummaryError(f"{path}: [[corner]] and [[spec]] must be lists of tables")
    return corner_names(entries, path), spec_rows(specs, path) if specs else []


def read_values(path, rows):
    """Values of each row, as signoff writes them to spec/values.csv."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SummaryError(f"cannot read the values file {path}: {error.strerror}") from None
    records = list(csv.reader(text.splitlines()))
    if not records:
        raise SummaryError(f"the values file {path} is empty")
    header = records[0]
    if tuple(header[:len(COLUMNS)]) != COLUMNS:
        raise SummaryError(f"{path}: the header is {','.join(header)!r}, not one that starts with {','.join(COLUMNS)}")
    units = {row.name: row.unit for row in rows}
    values = {}
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(header):
            raise SummaryError(f"{path}, line {number}: {len(record)} fields where the header has {len(header)}")
        name, where, text_value, unit = record[:4]
        if name not in units:
            raise SummaryError(f"{path}, line {number}: row {name!r} is not in the limits file")
        try:
            value = float(text_value)
        except ValueError:
            raise SummaryError(f"{path}, line {number}: value {text_value!r} of {name} is not a number") from None
        if not math.isfinite(value):
            raise SummaryError(f"{path}, line {number}: value of {name} is {text_value}")
        if unit != units[name]:
            raise SummaryError(f"{path}, line {number}: {name} is in {unit!r}, the limits file in {units[name]!r}")
        if not where.strip():
            raise SummaryError(f"{path}, line {number}: {name} has no place")
        values.setdefault(name, []).append(Value(value, where.strip()))
    return values


# ---------------------------------------------------------------------------
#  Table
# ---------------------------------------------------------------------------

def corner_of(where, corners):
    """Corner of a place such as 'tt', 'ss_cold vdd=1.08', 'tt sample 4' or 'tt, sigma/mean of 30 samples'."""
    first = re.split(r"[\s,]+", where.strip())[0]
    return first if first in corners else None


def summarise(rows, corners, values):
    lines = []
    for row in rows:
        line = Line(row)
        found = values.get(row.name, [])
        for value in found:
            corner = corner_of(value.where, corners)
            if corner is None and row.bench:
                raise SummaryError(f"row {row.name}: the place {value.where!r} names no corner of the run")
            if corner is not None:
                least, greatest = line.cells.get(corner, (value.value, value.value))
                line.cells[corner] = (min(least, value.value), max(greatest, value.value))
        if found:
            line.least = min(found, key=lambda value: value.value)
            line.greatest = max(found, key=lambda value: value.value)
        lines.append(line)
    return lines


def number(value):
    return f"{value:.{DIGITS}g}"


def cell_text(pair):
    least, greatest = pair
    return number(least) if least == greatest else f"{number(least)} to {number(greatest)}"


def limit_text(row):
    parts = []
    if row.minimum is not None:
        parts.append(f"at least {number(row.minimum)}")
    if row.maximum is not None:
        parts.append(f"at most {number(row.maximum)}")
    return " and ".join(parts)


def render(lines, corners, source, run):
    used = [corner for corner in corners if any(corner in line.cells for line in lines)]
    header = ["Row", "Unit", *used, "Least", "Greatest", "Limit", "Margin", "Worse end at"]
    rows = [
        f".. generated by {GENERATOR} from {source}, {run}, do not edit",
        "",
        ".. list-table:: Figures of every row at every corner",
        "   :header-rows: 1",
        "",
    ]
    table = [header]
    for line in lines:
        name = line.row.name + (" (stretch)" if line.row.stretch else "")
        if not line.measured:
            table.append([name, line.row.unit, *["" for _ in used], "", "", limit_text(line.row),
                          "not measured", ""])
            continue
        margin, end = line.worse()
        table.append([
            name, line.row.unit,
            *[cell_text(line.cells[corner]) if corner in line.cells else "" for corner in used],
            number(line.least.value), number(line.greatest.value), limit_text(line.row),
            f"{margin:+.{DIGITS - 1}g}", end.where,
        ])
    for entry in table:
        rows.append(f"   * - {entry[0]}")
        rows += [f"     - {text}" if text else "     -" for text in entry[1:]]
    return "\n".join(rows) + "\n"


def write(run_dir, limits, out, run, added=()):
    rows, corners = read_limits(limits)
    for path in added:
        names, more = read_corners(path)
        corners += [name for name in names if name not in corners]
        rows += more
    source = Path(run_dir) / "spec" / "values.csv"
    lines = summarise(rows, corners, read_values(source, rows))
    text = render(lines, corners, source, run)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out, lines


# ---------------------------------------------------------------------------
#  Command
# ---------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("run_dir", help="signoff's output folder of the run, such as build/signoff/swvco")
    parser.add_argument("--limits", default="signoff/swvco.limits.toml")
    parser.add_argument("--corners", action="append", default=[], metavar="FILE",
                        help="corner file added to the run, such as signoff/corners/crossings.toml")
    parser.add_argument("--run", required=True, help="the run, as the first line of the table names it")
    parser.add_argument("--out", required=True)


def command(args):
    out, lines = write(args.run_dir, args.limits, args.out, args.run, args.corners)
    measured = sum(line.measured for line in lines)
    print(f"{out}: {len(lines)} rows, {measured} measured")
    return True
