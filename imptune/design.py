# ---------------------------------------------------------------------------
#  design.py : sized design file reader and derived sizes
# ---------------------------------------------------------------------------
import math
import tomllib
from pathlib import Path
from typing import NamedTuple

from .errors import ImptuneError

KIT = "ihp-sg13g2"

# cap_cmim, from the kit's capacitor model (fF/um2 and fF/um)
CMIM_AREA_FF = 1.5
CMIM_EDGE_FF = 0.04
CMIM_MIN_UM  = 2.0
CMIM_MAX_UM  = 30.0

GRID_UM = 0.005

# buffer load per side that the open end can draw (fF)
BUFFER_RANGE_FF = (0.0, 30.0)

# Largest buffer cap, twice the smallest cap_cmim, so that a load just above
# it splits into caps that can still be drawn. Up to 2.85 um a side the caps
# keep the open end of the client design within the core width.
BUFFER_CAP_MAX_FF = 12.64

# The kit generators draw finger widths and lengths on a 10 nm grid, and
# finger columns off that grid break the Via1 enclosures.
DEVICE_GRID_UM = 0.01

# core box of the specification
CORE_WIDTH_MAX_UM  = 400.0
CORE_HEIGHT_MAX_UM = 150.0


class DesignError(ImptuneError):
    pass


# required keys and their types
SCHEMA = {
    "name":   str,
    "kit":    str,
    "origin": str,
    "line": {
        "cells": int, "pitch_um": float, "width_um": float,
        "spacing_um": float,
    },
    "shield": {
        "bar_width_um": float, "bar_pitch_um": float, "row_gap_um": float,
    },
    "varactor": {
        "fingers": int, "finger_width_um": float, "length_um": float,
    },
    "load": {"fixed_ff": float, "buffer_ff": float},
    "pair": {
        "fingers": int, "finger_width_um": float, "length_um": float,
    },
    "mirror": {
        "reference_ua": float, "stage_ua": float, "tail_ma": float,
        "pmos_finger_width_um": float, "pmos_length_um": float,
        "pmos_input_fingers": int, "pmos_output_fingers": int,
        "nmos_finger_width_um": float, "nmos_length_um": float,
        "nmos_input_fingers": int, "nmos_tail_fingers": int,
    },
    "bypass": {"count": int, "side_um": float},
}

# Drawing options, each false where left out. shunt puts TopMetal1 under
# both conductors, stitched to them by TopVia2, and the model line follows.
# wide_taps draws the la and lb routes of the active cell with wider straps
# and more cuts.
OPTIONS = {
    "line": {"shunt": bool, "wide_taps": bool},
}


def cmim_ff(side_um):
    return CMIM_AREA_FF * side_um * side_um + CMIM_EDGE_FF * 4 * side_um


# smallest cap_cmim, a 2 um square
CMIM_MIN_FF = round(cmim_ff(CMIM_MIN_UM), 3)

# ---------------------------------------------------------------------------
#  Size range
# ---------------------------------------------------------------------------
# Inclusive bounds of the sizes that the templates draw clean. The line
# length has no fixed bound: it is held to the core width by the floor plan.
# A fixed load is either 0 (none) or within its bounds.
BOUNDS = {
    "line.cells":                  (8,           24),
    "line.pitch_um":               (10.0,        25.0),
    "line.width_um":               (4.0,         14.0),
    "line.spacing_um":             (20.0,        60.0),
    "varactor.fingers":            (2,           12),
    "varactor.finger_width_um":    (0.5,         2.0),
    "varactor.length_um":          (0.13,        0.5),
    "load.fixed_ff":               (CMIM_MIN_FF, 40.0),
    "load.buffer_ff":              BUFFER_RANGE_FF,
    "pair.fingers":                (4,           40),
    "pair.finger_width_um":        (0.5,         2.0),
    "pair.length_um":              (0.13,        0.2),
    "mirror.pmos_finger_width_um": (0.5,         5.0),
    "mirror.pmos_length_um":       (0.13,        1.0),
    "mirror.pmos_input_fingers":   (1,           10),
    "mirror.pmos_output_fingers":  (2,           60),
    "mirror.nmos_finger_width_um": (0.5,         5.0),
    "mirror.nmos_length_um":       (0.13,        1.0),
    "mirror.nmos_input_fingers":   (1,           10),
    "mirror.nmos_tail_fingers":    (10,          100),
    "bypass.count":                (1,           8),
    "bypass.side_um":              (5.0,         25.0),
}

EVEN = ("pair.fingers",)
ZERO_ALLOWED = ("load.fixed_ff",)

# device sizes, on the generators' grid
ON_GRID = (
    "varactor.finger_width_um", "varactor.length_um",
    "pair.finger_width_um", "pair.length_um",
    "mirror.pmos_finger_width_um", "mirror.pmos_length_um",
    "mirror.nmos_finger_width_um", "mirror.nmos_length_um",
)

# ---------------------------------------------------------------------------
#  Floor plan constants (um), shared with the layout templates
# ---------------------------------------------------------------------------
# finger pitch beyond the gate length, as the kit generator draws it
FINGER_EXTRA_UM = 0.38

Y_CENTRE      = 75.0
CELL_LEFT     = 5.0
CELL_RIGHT_IN = 1.0
CELL_BOTTOM   = 8.0
CELL_TOP      = 136.0

# tail mirror, rows stacked up from the PMOS rows
MIRROR_X0        = 14.0
PMOS_ROW0_Y      = 27.0
ROW_LENGTH_UM    = 24.0
ROW_LENGTH_STEP  = 0.5
INPUT_X_MIN      = 40.0
INPUT_GAP        = 4.0
TAB_OFFSET       = 0.65
TAP_GAP          = 2.5
NWELL_BEYOND_TAP = 1.1
WELL_GAP         = 3.5
MIRROR_ABOVE_ROW = 1.89
MIRROR_TOP_MAX   = 64.0
TIE_REACH        = 19.5
LEFT_TIE_EDGE    = 12.0

# pair, open-end riser, buffer loads and first tap
PAIR_X0_MIN     = 40.0
TAIL_OFFSET     = 2.0
TAIL_CLEARANCE  = 0.97
PAIR_TAP_OFFSET = 5.5
PAIR_CLEARANCE  = 1.0
RISER_OFFSET    = 2.8
LOAD_OFFSET     = 4.5
LOAD_CLEARANCE  = 2.63
TAP0_OFFSET     = 7.0
TAP0_CLEARANCE  = 5.13
TAP0_RISER_GAP  = 7.0
TAP0_X_MIN      = 60.0

# buffer caps in a column toward the centre line
MIM_GAP          = 1.2
PLATE_OFFSET     = 1.0
PLATE_STACK      = 0.45
PLATE_REACH      = 0.87
SERIES_PLATE_GAP = 0.5
TOP_METAL1_SPACE = 1.64
CENTRE_CLEARANCE = 0.5

# varactor row: straps either side of the gate stack, reach of its Metal1
STRAP_OFFSET   = 2.26
STRAP_LANDING  = 0.37
BUS_REACH      = 0.13
METAL1_SPACE   = 0.22
PAD_SPACE      = 2.0
SHIELD_MARGIN  = 4.0

# bypass columns right of the short
BYPASS_OFFSET     = 10.0
BYPASS_CLEARANCE  = 2.4
BYPASS_GAP        = 2.5
BYPASS_COLUMN_GAP = 4.5
BYPASS_SPAN       = 118.0


# ---------------------------------------------------------------------------
#  Reading
# ---------------------------------------------------------------------------

# Tables that the sizing tool adds, of plain values, which nothing drawn reads.
OPTIONAL = ("sizing",)


def _check_optional(design):
    for name in OPTIONAL:
        table = design.get(name)
        if table is None:
            continue
        if not isinstance(table, dict):
            raise DesignError(f"'{name}' must be a table")
        for key, value in table.items():
            if isinstance(value, (dict, list)):
                raise DesignError(f"'{name}.{key}' must be a plain value")


def _check(table, schema, where):
    for key, kind in schema.items():
        path = f"{where}.{key}" if where else key
        if key not in table:
            raise DesignError(f"missing key '{path}'")
        value = table[key]
        if isinstance(kind, dict):
            if not isinstance(value, dict):
                raise DesignError(f"'{path}' must be a table")
            _check(value, kind, path)
            continue
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
            table[key] = value
        if not isinstance(value, kind) or isinstance(value, bool):
            raise DesignError(f"'{path}' must be of type {kind.__name__}, not {type(value).__name__}")
        if kind is float and not math.isfinite(value):
            raise DesignError(f"'{path}' must be a finite number")
        if kind in (int, float) and value < 0:
            raise DesignError(f"'{path}' must not be negative")
    options = OPTIONS.get(where, {})
    for key, kind in options.items():
        if key in table and not isinstance(table[key], kind):
            raise DesignError(f"'{where}.{key}' must be true or false, not {table[key]!r}")
    extra = set(table) - set(schema) - set(options) - (set(OPTIONAL) if not where else set())
    if extra:
        raise DesignError(f"unknown key '{where + '.' if where else ''}{sorted(extra)[0]}'")


def option(design, path):
    """A drawing option of OPTIONS, false where the file leaves it out."""
    section, key = path.split(".")
    if key not in OPTIONS.get(section, {}):
        raise DesignError(f"'{path}' is no drawing option")
    return bool(design[section].get(key, False))


def _value(design, path):
    table = design
    for part in path.split("."):
        table = table[part]
    return table


def _positive(design, *paths):
    for path in paths:
        if _value(design, path) <= 0:
            raise DesignError(f"'{path}' must be greater than zero")


def check_bounds(design):
    """Every key of BOUNDS within its range, even where asked, on the grid where drawn."""
    for path, (low, high) in BOUNDS.items():
        value = _value(design, path)
        if path in ZERO_ALLOWED and value == 0:
            continue
        if not low - 1e-9 <= value <= high + 1e-9:
            unit = "" if isinstance(low, int) else " um" if path.endswith("_um") else " fF"
            zero = "0 or " if path in ZERO_ALLOWED else ""
            raise DesignError(f"'{path}' is {value:g}{unit}, outside the range {zero}{low:g} to {high:g}{unit}")
    for path in EVEN:
        if _value(design, path) % 2:
            raise DesignError(f"'{path}' must be even, not {_value(design, path)}")
    for path in ON_GRID:
        steps = _value(design, path) / DEVICE_GRID_UM
        if abs(steps - round(steps)) > 1e-6:
            raise DesignError(f"'{path}' is {_value(design, path):g} um, off the {DEVICE_GRID_UM} um grid")


def scaled_reference(design, scale):
    """The design with its reference current scaled, as a low or high bias cell would give."""
    if not (isinstance(scale, (int, float)) and math.isfinite(scale) and scale > 0):
        raise DesignError(f"the reference scale must be a positive number, not {scale}")
    mirror = design["mirror"]
    return dict(design, mirror=dict(mirror, reference_ua=mirror["reference_ua"] * scale))


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file not found: {path}")
    try:
        design = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, OSError) as error:
        raise DesignError(f"design file {path} cannot be read: {error}") from None
    _check(design, SCHEMA, "")
    _check_optional(design)
    if design["kit"] != KIT:
        raise DesignError(f"unknown kit '{design['kit']}': this project designs on {KIT} only")
    _positive(design, "line.cells", "line.pitch_um", "line.width_um", "line.spacing_um",
              "shield.bar_width_um", "shield.bar_pitch_um", "shield.row_gap_um",
              "varactor.fingers", "varactor.finger_width_um", "varactor.length_um",
              "pair.fingers", "pair.finger_width_um", "pair.length_um",
              "mirror.reference_ua", "mirror.stage_ua", "mirror.tail_ma",
              "mirror.pmos_input_fingers", "mirror.pmos_output_fingers",
              "mirror.nmos_input_fingers", "mirror.nmos_tail_fingers",
              "bypass.count", "bypass.side_um")
    check_bounds(design)

    # mirror ratios follow the finger counts
    mirror = design["mirror"]
    checks = [
        ("PMOS stage", mirror["pmos_output_fingers"] / mirror["pmos_input_fingers"],
         mirror["stage_ua"] / mirror["reference_ua"]),
        ("NMOS stage", mirror["nmos_tail_fingers"] / mirror["nmos_input_fingers"],
         1e3 * mirror["tail_ma"] / mirror["stage_ua"]),
    ]
    for label, by_fingers, by_current in checks:
        if abs(by_fingers / by_current - 1) > 1e-6:
            raise DesignError(f"{label} finger ratio {by_fingers:g} does not give the current ratio {by_current:g}")

    shield = design["shield"]
    if shield["bar_width_um"] >= shield["bar_pitch_um"]:
        raise DesignError("'shield.bar_width_um' must be less than 'shield.bar_pitch_um'")
    if shield["row_gap_um"] >= design["line"]["pitch_um"]:
        raise DesignError("'shield.row_gap_um' must be less than 'line.pitch_um'")
    design["derived"] = derive(design)
    return design


# ---------------------------------------------------------------------------
#  cap_cmim sizing
# ---------------------------------------------------------------------------

def cmim_side_um(capacitance_ff, key="cap_cmim", grid=GRID_UM):
    """Side of a square cap_cmim of the given value, on the manufacturing grid or a coarser one."""
    if not math.isfinite(capacitance_ff) or capacitance_ff <= 0:
        raise DesignError("a cap_cmim must have a positive value")
    a, b = CMIM_AREA_FF, 4 * CMIM_EDGE_FF
    side = (-b + math.sqrt(b * b + 4 * a * capacitance_ff)) / (2 * a)
    side = round(side / grid) * grid
    if not CMIM_MIN_UM <= side <= CMIM_MAX_UM:
        raise DesignError(f"'{key}': a {capacitance_ff:g} fF cap_cmim needs a side of {side:.3f} um, "
                          f"outside {CMIM_MIN_UM} to {CMIM_MAX_UM} um")
    return round(side, 3)


def cmim_outline_um(side_um):
    """Half of the bottom plate of a cap_cmim, 0.6 um beyond the MIM."""
    return side_um / 2.0 + 0.6


class BufferCaps(NamedTuple):
    """Caps of one open end: form is none, parallel or series."""
    count:   int
    form:    str
    side_um: float
    cap_ff:  float

    @property
    def total_ff(self):
        if self.form == "series":
            return self.cap_ff / self.count
        return self.cap_ff * self.count


def buffer_caps(buffer_ff):
    """Caps that draw a buffer load of one side, within BUFFER_RANGE_FF."""
    key = "load.buffer_ff"
    if isinstance(buffer_ff, bool) or not isinstance(buffer_ff, (int, float)) or not math.isfinite(buffer_ff):
        raise DesignError(f"'{key}' must be a finite number of fF, not {buffer_ff!r}")
    low, high = BUFFER_RANGE_FF
    if not low <= buffer_ff <= high + 1e-9:
        raise DesignError(f"'{key}' is {buffer_ff:g} fF, outside the range {low:g} to {high:g} fF")
    if buffer_ff == 0:
        return BufferCaps(0, "none", 0.0, 0.0)

    # Below the smallest cap_cmim, two caps of twice the load go in series.
    if buffer_ff >= CMIM_MIN_FF - 1e-9:
        count = math.ceil(buffer_ff / BUFFER_CAP_MAX_FF - 1e-9)
        form, each = "parallel", buffer_ff / count
    elif 2 * buffer_ff >= CMIM_MIN_FF - 1e-9:
        count, form, each = 2, "series", 2 * buffer_ff
    else:
        raise DesignError(
            f"'{key}' is {buffer_ff:g} fF, but no cap_cmim is that small: the smallest is {CMIM_MIN_FF:g} fF "
            f"(a {CMIM_MIN_UM:g} um square), so the least load that two in series give is {CMIM_MIN_FF / 2:g} fF")
    # Magic's cap_cmim generator draws the MIM on the 10 nm grid, so the
    # side is taken on that grid for LVS to see the drawn value.
    side = cmim_side_um(each, key, DEVICE_GRID_UM)
    return BufferCaps(count, form, side, round(cmim_ff(side), 4))


# ---------------------------------------------------------------------------
#  Floor plan
# ---------------------------------------------------------------------------

def finger_pitch(length_um):
    return length_um + FINGER_EXTRA_UM


def split_rows(fingers, pitch, row_um, least):
    """Fingers of each row, as even as the count allows, the longer rows first."""
    count = max(least, math.ceil(fingers * pitch / row_um - 1e-9))
    count = min(count, fingers)
    base, extra = divmod(fingers, count)
    return [base + 1] * extra + [base] * (count - extra)


def mirror_plan(mirror):
    """PMOS rows from y = 27 up, NMOS rows above them, both below the pair."""
    pmos_pitch = finger_pitch(mirror["pmos_length_um"])
    nmos_pitch = finger_pitch(mirror["nmos_length_um"])
    pmos_width = mirror["pmos_finger_width_um"]
    nmos_width = mirror["nmos_finger_width_um"]
    nmos_step = nmos_width + 2.0

    # The tail leaves the top NMOS row over the diode MN, so the tail takes
    # at least two rows.
    row_um = ROW_LENGTH_UM
    while True:
        pmos_rows = split_rows(mirror["pmos_output_fingers"], pmos_pitch, row_um, 1)
        nmos_rows = split_rows(mirror["nmos_tail_fingers"], nmos_pitch, row_um, 2)

        # Every P+ diffusion must lie within 20 um of an NWell tie (LU.a).
        # Where the ties left of the rows and right of MPR leave a gap, each
        # row gets a tie under its source bus and one more micron of step.
        pmos_row_end = MIRROR_X0 + max(pmos_rows) * pmos_pitch
        pmos_input_x = max(INPUT_X_MIN, pmos_row_end + INPUT_GAP)
        pmos_tap_x = pmos_input_x + mirror["pmos_input_fingers"] * pmos_pitch + TAP_GAP
        left_reach = LEFT_TIE_EDGE + TIE_REACH
        strips = pmos_row_end + 0.5 > left_reach and pmos_tap_x - TIE_REACH > left_reach
        pmos_step = max(4.0, pmos_width + (2.5 if strips else 2.0))
        pmos_y = [PMOS_ROW0_Y + index * pmos_step for index in range(len(pmos_rows))]
        nmos_row0 = pmos_y[-1] + pmos_width + WELL_GAP
        nmos_y = [nmos_row0 + index * nmos_step for index in range(len(nmos_rows))]
        top = nmos_y[-1] + nmos_width + MIRROR_ABOVE_ROW
        if top <= MIRROR_TOP_MAX + 1e-9:
            break
        if len(pmos_rows) == 1 and len(nmos_rows) == 2:
            raise DesignError(
                f"the tail mirror is {top - PMOS_ROW0_Y:.1f} um high in its fewest rows and does not fit "
                f"the {MIRROR_TOP_MAX - PMOS_ROW0_Y:.1f} um below the pair "
                f"('mirror.pmos_finger_width_um', 'mirror.nmos_finger_width_um')")
        row_um += ROW_LENGTH_STEP

    nmos_row_end = MIRROR_X0 + max(nmos_rows) * nmos_pitch
    nmos_input_x = max(INPUT_X_MIN, nmos_row_end + INPUT_GAP)
    nmos_tap_x = nmos_input_x + mirror["nmos_input_fingers"] * nmos_pitch + TAP_GAP
    return {
        "pmos_rows": pmos_rows, "pmos_row_y": pmos_y, "pmos_strips": strips,
        "nmos_rows": nmos_rows, "nmos_row_y": nmos_y,
        "pmos_gate_x": pmos_row_end + TAB_OFFSET, "nmos_gate_x": nmos_row_end + TAB_OFFSET,
        "pmos_input_x": pmos_input_x, "nmos_input_x": nmos_input_x,
        "pmos_tap_x": pmos_tap_x, "nmos_tap_x": nmos_tap_x,
        "mirror_right": max(pmos_tap_x + NWELL_BEYOND_TAP, nmos_tap_x + 0.5 + 0.15),
        "mirror_top": top,
    }


def varactor_reach_um(varactor):
    """Half width of the Metal1 of a varactor row, around its tap."""
    span = varactor["fingers"] * finger_pitch(varactor["length_um"])
    return max(span / 2.0 + BUS_REACH, STRAP_OFFSET + STRAP_LANDING)


def bypass_plan(bypass, x_short):
    side = bypass["side_um"]
    half = cmim_outline_um(side)
    step = side + BYPASS_GAP
    per_column = math.floor((BYPASS_SPAN - 2 * half) / step + 1e-9) + 1
    columns = math.ceil(bypass["count"] / per_column)
    base, extra = divmod(bypass["count"], columns)
    counts = [base + 1] * extra + [base] * (columns - extra)
    first = x_short + max(BYPASS_OFFSET, half + BYPASS_CLEARANCE)
    xs = [first + index * (2 * half + BYPASS_COLUMN_GAP) for index in range(columns)]
    return {
        "bypass_x": xs, "bypass_counts": counts, "bypass_step": step,
        "bypass_half_height": (max(counts) - 1) * step / 2.0 + half,
        "x_right": xs[-1] + half + BYPASS_CLEARANCE,
    }


def buffer_column(buffer, line_width):
    """Pitch of the column and offsets toward the centre line of the lower series cap and the vss stack."""
    if not buffer.count:
        return {"buffer_pitch": 0.0, "buffer_series_dy": 0.0, "buffer_plate_dy": 0.0}
    half = cmim_outline_um(buffer.side_um)
    pitch = buffer.side_um + MIM_GAP
    if buffer.form == "parallel":
        return {"buffer_pitch": pitch, "buffer_series_dy": 0.0,
                "buffer_plate_dy": (buffer.count - 1) * pitch + half + PLATE_OFFSET}

    # The lower cap's top plate is vss on TopMetal1, so it keeps the
    # TopMetal1 space from the conductor.
    series = max(line_width / 2.0, half) + TOP_METAL1_SPACE + half
    return {"buffer_pitch": pitch, "buffer_series_dy": series,
            "buffer_plate_dy": series + half + SERIES_PLATE_GAP + PLATE_REACH}


def floorplan(design, buffer, fixed_side):
    line, varactor, pair = design["line"], design["varactor"], design["pair"]
    shield = design["shield"]
    plan = mirror_plan(design["mirror"])

    # open end
    pair_span = pair["fingers"] * finger_pitch(pair["length_um"])
    pair_x0 = max(PAIR_X0_MIN,
                  plan["nmos_gate_x"] + TAIL_CLEARANCE + TAIL_OFFSET,
                  plan["mirror_right"] + PAIR_CLEARANCE - pair_span)
    pair_end = pair_x0 + pair_span
    riser_x = pair_end + RISER_OFFSET

    # buffer column, with no room kept where there is none
    if buffer.count:
        buffer_half = cmim_outline_um(buffer.side_um)
        load_x = riser_x + max(LOAD_OFFSET, LOAD_CLEARANCE + buffer_half)
        x_tap0 = max(TAP0_X_MIN, load_x + max(TAP0_OFFSET, buffer_half + TAP0_CLEARANCE))
    else:
        load_x = riser_x
        x_tap0 = max(TAP0_X_MIN, riser_x + TAP0_RISER_GAP)
    length = line["cells"] * line["pitch_um"]
    x_short = x_tap0 + length
    plan.update({
        "finger_extra": FINGER_EXTRA_UM, "strap_offset": STRAP_OFFSET,
        "pair_x0": pair_x0, "tail_x": pair_x0 - TAIL_OFFSET,
        "pair_tap_x": pair_x0 - PAIR_TAP_OFFSET, "riser_x": riser_x, "load_x": load_x,
        "x_tap0": x_tap0, "x_short": x_short,
    })

    # conductors and varactor rows
    half = line["width_um"] / 2.0
    y_a = Y_CENTRE + (line["spacing_um"] + line["width_um"]) / 2.0
    y_b = Y_CENTRE - (line["spacing_um"] + line["width_um"]) / 2.0
    column = buffer_column(buffer, line["width_um"])
    buffer_reach = column["buffer_plate_dy"] + PLATE_REACH + CENTRE_CLEARANCE
    if buffer.count and buffer_reach > y_a - Y_CENTRE + 1e-9:
        raise DesignError(
            f"'load.buffer_ff': {buffer.count} buffer caps in {buffer.form} reach {buffer_reach:.2f} um toward the "
            f"centre line, past the {y_a - Y_CENTRE:.2f} um that 'line.spacing_um' and 'line.width_um' leave")
    plan.update(column)
    reach = varactor_reach_um(varactor)
    if shield["row_gap_um"] < 2 * (reach + METAL1_SPACE) - 1e-9:
        raise DesignError(
            f"'shield.row_gap_um' is {shield['row_gap_um']:g} um, but the varactor row of "
            f"{varactor['fingers']} fingers at {varactor['length_um']:g} um needs "
            f"{2 * (reach + METAL1_SPACE):.2f} um clear of shield bars")
    plan.update({
        "y_a": y_a, "y_b": y_b, "varactor_reach": reach,
        "pad_half_x": min(half, (line["pitch_um"] - PAD_SPACE) / 2.0),
    })

    # short, feed and bypass
    plan.update(bypass_plan(design["bypass"], x_short))
    width = plan["x_right"] - CELL_RIGHT_IN - CELL_LEFT

    # height from every part that can pass the buses
    fixed_reach = 1.0 + 2 * cmim_outline_um(fixed_side) if fixed_side > 0 else 0.0
    top = max(CELL_TOP, y_a + half + max(fixed_reach, SHIELD_MARGIN),
              Y_CENTRE + plan["bypass_half_height"])
    bottom = min(CELL_BOTTOM, y_b - half - max(fixed_reach, SHIELD_MARGIN),
                 Y_CENTRE - plan["bypass_half_height"])
    height = top - bottom
    plan.update({"core_width": width, "core_height": height})

    if width > CORE_WIDTH_MAX_UM + 1e-9:
        most = length - (width - CORE_WIDTH_MAX_UM)
        raise DesignError(
            f"'line.cells * line.pitch_um' is {length:g} um and makes swvco_core {width:.2f} um wide; "
            f"with this open end and bypass the line may be at most {most:.2f} um long "
            f"in the {CORE_WIDTH_MAX_UM:g} um core")
    if height > CORE_HEIGHT_MAX_UM + 1e-9:
        raise DesignError(
            f"swvco_core is {height:.2f} um high, over {CORE_HEIGHT_MAX_UM:g} um "
            f"('line.width_um', 'line.spacing_um', 'load.fixed_ff')")
    return plan


def derive(design):
    line, load = design["line"], design["load"]
    buffer = buffer_caps(load["buffer_ff"])
    fixed_side = cmim_side_um(load["fixed_ff"], "load.fixed_ff") if load["fixed_ff"] > 0 else 0.0
    return {
        "shunt": option(design, "line.shunt"),
        "wide_taps": option(design, "line.wide_taps"),
        "line_length_um": line["cells"] * line["pitch_um"],
        "buffer": buffer,
        "buffer_side_um": buffer.side_um,
        "fixed_side_um": fixed_side,
        "floorplan": floorplan(design, buffer, fixed_side),
    }
