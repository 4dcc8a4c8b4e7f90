# ---------------------------------------------------------------------------
#  spec.py : specification file of a sizing run
# ---------------------------------------------------------------------------
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .design import BUFFER_RANGE_FF, KIT, buffer_caps
from .errors import ImptuneError

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "swvco.limits.toml"


class SpecError(ImptuneError):
    pass


# ---------------------------------------------------------------------------
#  Range of the tool
# ---------------------------------------------------------------------------
# Every key with its type and the range that the sizing serves. A band
# edge may lie a little outside the range of the band centre, which is
# held on its own. The buffer load is the design reader's range, so that a
# load it would refuse is refused here, before any characterisation.
CENTRE_GHZ = (20.0, 28.0)

KEYS = {
    "name":                   (str,   None),
    "kit":                    (str,   None),
    "band.low_ghz":           (float, (19.0, 29.0)),
    "band.high_ghz":          (float, (19.0, 29.0)),
    "band.margin_pct":        (float, (0.0, 5.0)),
    "tuning.min_pct":         (float, (6.0, 12.0)),
    "tuning.target_low_pct":  (float, (6.0, 12.0)),
    "tuning.target_high_pct": (float, (6.0, 12.0)),
    "current.core_max_ma":    (float, (1.5, 3.0)),
    "current.budget_ma":      (float, (1.2, 3.0)),
    "current.tail_min_ma":    (float, (0.5, 2.5)),
    "current.tail_max_ma":    (float, (0.5, 2.5)),
    "current.bias_low_pct":   (float, (-40.0, 0.0)),
    "current.bias_high_pct":  (float, (0.0, 40.0)),
    "current.mirror_pct":     (float, (0.0, 15.0)),
    "load.buffer_ff":         (float, BUFFER_RANGE_FF),
    "supply.vdd":             (float, (0.9, 1.5)),
    "supply.low":             (float, (0.9, 1.5)),
    "supply.high":            (float, (0.9, 1.5)),
    "startup.loop_gain":      (float, (1.0, 3.0)),
}


def table_supplies(path=LIMITS):
    """Low, nominal and high supply of the specification table."""
    try:
        limits = tomllib.loads(Path(path).read_text())
        nominal = {float(corner["vdd"]) for corner in limits["corner"]}
        startup = next(row for row in limits["spec"] if row.get("name") == "startup")
        swept = sorted(float(value) for value in startup["at"]["vdd"])
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError, KeyError, TypeError, ValueError,
            StopIteration) as error:
        raise SpecError(f"cannot read the supplies from {path}: {error!r}") from None
    if len(nominal) != 1 or len(swept) < 2:
        raise SpecError(f"{path} must give one corner supply and a low and high start-up supply")
    return swept[0], nominal.pop(), swept[-1]

# The name becomes the design file and build folder, so it is a plain file name.
NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.-]*")


@dataclass(frozen=True)
class Spec:
    path:       str
    name:       str
    band:       tuple
    margin:     float
    tuning_min: float
    target:     tuple
    core_max:   float
    budget:     float
    tail:       tuple
    bias:       tuple
    mirror:     float
    buffer_ff:  float
    supply:     tuple
    loop_gain:  float

    @property
    def center_ghz(self):
        return (self.band[0] + self.band[1]) / 2

    @property
    def fmin_goal_ghz(self):
        """Highest low tuning end that keeps the margin below the band."""
        return self.band[0] * (1 - self.margin / 100)

    @property
    def fmax_goal_ghz(self):
        """Lowest high tuning end that keeps the margin above the band."""
        return self.band[1] * (1 + self.margin / 100)

    @property
    def highest_current_factor(self):
        return (1 + self.bias[1] / 100) * (1 + self.mirror / 100)

    @property
    def lowest_current_factor(self):
        return (1 + self.bias[0] / 100) * (1 - self.mirror / 100)


def _value(table, key):
    node = table
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SpecError(f"missing key '{key}'")
        node = node[part]
    kind, bounds = KEYS[key]
    if kind is float and isinstance(node, int) and not isinstance(node, bool):
        node = float(node)
    if not isinstance(node, kind) or isinstance(node, bool):
        raise SpecError(f"'{key}' must be a {kind.__name__}, not {node!r}")
    if kind is float:
        if not math.isfinite(node):
            raise SpecError(f"'{key}' must be finite")
        low, high = bounds
        if not low <= node <= high:
            raise SpecError(f"'{key}' = {node:g} lies outside {low:g} to {high:g}")
    return node


def _unknown(table, prefix=""):
    for key, value in table.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            yield from _unknown(value, name + ".")
        elif name not in KEYS:
            yield name


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"specification file not found: {path}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, OSError) as error:
        raise SpecError(f"specification file {path} cannot be read: {error}") from None
    extra = sorted(_unknown(table))
    if extra:
        raise SpecError(f"unknown key '{extra[0]}'")
    values = {key: _value(table, key) for key in KEYS}
    if not NAME.fullmatch(values["name"]):
        raise SpecError(f"'name' = {values['name']!r} is no plain file name: use letters, digits, "
                        f"'_', '-' and '.', beginning with a letter or digit")
    if values["kit"] != KIT:
        raise SpecError(f"'kit' = '{values['kit']}': this tool sizes on {KIT} only")

    # orders between keys
    checks = [
        ("band.low_ghz", "band.high_ghz", "below"),
        ("tuning.min_pct", "tuning.target_low_pct", "at most"),
        ("tuning.target_low_pct", "tuning.target_high_pct", "below"),
        ("current.tail_min_ma", "current.tail_max_ma", "at most"),
        ("current.budget_ma", "current.core_max_ma", "at most"),
        ("supply.low", "supply.vdd", "below"),
        ("supply.vdd", "supply.high", "below"),
    ]
    for first, second, order in checks:
        a, b = values[first], values[second]
        if (order == "below" and not a < b) or (order == "at most" and not a <= b):
            raise SpecError(f"'{first}' = {a:g} must be {order} '{second}' = {b:g}")

    # buffer load that the open end can draw
    try:
        buffer_caps(values["load.buffer_ff"])
    except ImptuneError as error:
        raise SpecError(str(error)) from None

    # band centre
    centre = (values["band.low_ghz"] + values["band.high_ghz"]) / 2
    if not CENTRE_GHZ[0] <= centre <= CENTRE_GHZ[1]:
        raise SpecError(f"'band.low_ghz' and 'band.high_ghz' centre the band at {centre:g} GHz, outside "
                        f"the {CENTRE_GHZ[0]:g} to {CENTRE_GHZ[1]:g} GHz that the tool sizes")

    # supplies of the specification table
    for key, wanted in zip(("supply.low", "supply.vdd", "supply.high"), table_supplies()):
        if abs(values[key] - wanted) > 1e-9:
            raise SpecError(f"'{key}' = {values[key]:g} V, but the specification table runs the core at "
                            f"{wanted:g} V there")

    return Spec(
        path=str(path), name=values["name"],
        band=(values["band.low_ghz"], values["band.high_ghz"]), margin=values["band.margin_pct"],
        tuning_min=values["tuning.min_pct"],
        target=(values["tuning.target_low_pct"], values["tuning.target_high_pct"]),
        core_max=values["current.core_max_ma"], budget=values["current.budget_ma"],
        tail=(values["current.tail_min_ma"], values["current.tail_max_ma"]),
        bias=(values["current.bias_low_pct"], values["current.bias_high_pct"]),
        mirror=values["current.mirror_pct"], buffer_ff=values["load.buffer_ff"],
        supply=(values["supply.low"], values["supply.vdd"], values["supply.high"]),
        loop_gain=values["startup.loop_gain"])
