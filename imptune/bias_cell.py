# ---------------------------------------------------------------------------
#  bias_cell.py : device sizes of the bias cell bmr_bias
# ---------------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

from .design import DEVICE_GRID_UM, KIT
from .errors import ImptuneError

ROOT    = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "designs" / "bmr_bias.toml"
CELL    = "bmr_bias"

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RPPD = "rppd"


class BiasCellError(ImptuneError):
    pass


# Devices that the sheet and the layout template draw, with the kind that
# each row of the layout holds. A new device needs both of them changed.
DEVICES = {
    "M1":   NMOS, "M1C":  NMOS, "M2":   NMOS, "M2C":  NMOS, "R1": RPPD,
    "M3":   PMOS, "M4":   PMOS,
    "M5":   NMOS, "M6":   PMOS, "M7":   NMOS, "M8":   PMOS, "R2": RPPD,
    "M9":   PMOS, "M10":  PMOS,
    "MS":   NMOS, "MSC":  NMOS, "MO":   NMOS, "MOC":  NMOS,
    "MSU1": NMOS, "MSU2": NMOS, "MSU3": PMOS, "MSU4": PMOS,
}

MOS_KEYS = {"kind": str, "width_um": float, "length_um": float, "fingers": int}
KEYS = {
    NMOS: MOS_KEYS,
    PMOS: MOS_KEYS,
    RPPD: {"kind": str, "width_um": float, "length_um": float, "bends": int},
}

# Inclusive bounds of the sizes that the strip holds within 20 um. The NMOS
# row takes fingers up to 5 um and the PMOS row up to 2 um, and the
# resistors lie across the strip, (bends + 1) stripes high.
BOUNDS = {
    (NMOS, "finger_width_um"): (0.15, 5.0),
    (PMOS, "finger_width_um"): (0.15, 2.0),
    (NMOS, "length_um"):       (0.13, 10.0),
    (PMOS, "length_um"):       (0.13, 10.0),
    (NMOS, "fingers"):         (1,    32),
    (PMOS, "fingers"):         (1,    32),
    (RPPD, "width_um"):        (0.5,  1.0),
    (RPPD, "length_um"):       (1.0,  60.0),
    (RPPD, "bends"):           (1,    20),
}

# stripe space of the drawn rppd (the kit's ps) and the tallest resistor
RPPD_SPACE_UM      = 0.18
RPPD_HEIGHT_MAX_UM = 16.0


def _on_grid(value):
    steps = value / DEVICE_GRID_UM
    return abs(steps - round(steps)) < 1e-6


def _check_keys(name, table):
    if not isinstance(table, dict):
        raise BiasCellError(f"'{name}' must be a table of sizes")
    kind = table.get("kind")
    expected = DEVICES[name]
    if kind is None:
        raise BiasCellError(f"missing key '{name}.kind'")
    if kind != expected:
        raise BiasCellError(f"'{name}.kind' is {kind!r}, but the cell draws {name} as {expected}")
    schema = KEYS[kind]
    for key, type_ in schema.items():
        path = f"{name}.{key}"
        if key not in table:
            raise BiasCellError(f"missing key '{path}'")
        value = table[key]
        if type_ is float and isinstance(value, int) and not isinstance(value, bool):
            value = table[key] = float(value)
        if not isinstance(value, type_) or isinstance(value, bool):
            raise BiasCellError(f"'{path}' must be of type {type_.__name__}, not {type(value).__name__}")
        if type_ is float and not (math.isfinite(value) and value > 0):
            raise BiasCellError(f"'{path}' must be a positive number, not {value!r}")
    extra = set(table) - set(schema)
    if extra:
        raise BiasCellError(f"unknown key '{name}.{sorted(extra)[0]}' for a {kind}")


def _check_bounds(name, device):
    kind = device["kind"]
    for (bounded, key), (low, high) in BOUNDS.items():
        if bounded != kind:
            continue
        value = device[key]
        if not low - 1e-9 <= value <= high + 1e-9:
            unit = "" if isinstance(low, int) else " um"
            raise BiasCellError(f"'{name}.{key}' is {value:g}{unit}, outside the range {low:g} to {high:g}{unit}")
    for key in ("finger_width_um", "length_um", "width_um"):
        if key in device and not _on_grid(device[key]):
            raise BiasCellError(f"'{name}.{key}' is {device[key]:g} um, off the {DEVICE_GRID_UM} um grid"
                                + (f" ({device['width_um']:g} um over {device['fingers']} fingers)"
                                   if key == "finger_width_um" else ""))
    if kind == RPPD:
        height = (device["bends"] + 1) * (device["width_um"] + RPPD_SPACE_UM) - RPPD_SPACE_UM
        if height > RPPD_HEIGHT_MAX_UM + 1e-9:
            raise BiasCellError(f"'{name}' is {height:.2f} um high with {device['bends']} bends, "
                                f"above the {RPPD_HEIGHT_MAX_UM:g} um that the strip holds")


def load(path=DEFAULT):
    """Sizes of every device of the cell, each MOS also with its finger width."""
    path = Path(path)
    if not path.is_file():
        raise BiasCellError(f"bias cell file not found: {path}")
    try:
        text = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, OSError) as error:
        raise BiasCellError(f"bias cell file {path} cannot be read: {error}") from None

    for key, type_ in (("name", str), ("kit", str)):
        if key not in text:
            raise BiasCellError(f"{path}: missing key '{key}'")
        if not isinstance(text[key], type_):
            raise BiasCellError(f"{path}: '{key}' must be of type {type_.__name__}")
    if text["name"] != CELL:
        raise BiasCellError(f"{path}: 'name' is {text['name']!r}, not {CELL!r}")
    if text["kit"] != KIT:
        raise BiasCellError(f"{path}: unknown kit '{text['kit']}': this project designs on {KIT} only")

    unknown = sorted(set(text) - {"name", "kit"} - set(DEVICES))
    if unknown:
        raise BiasCellError(f"{path}: unknown device '{unknown[0]}', which the schematic and layout do not hold")
    devices = {}
    try:
        for name in DEVICES:
            if name not in text:
                raise BiasCellError(f"missing device '{name}'")
            table = text[name]
            _check_keys(name, table)
            device = dict(table)
            if "fingers" in device:
                device["finger_width_um"] = round(device["width_um"] / device["fingers"], 6)
            _check_bounds(name, device)
            devices[name] = device
    except BiasCellError as error:
        raise BiasCellError(f"{path}: {error}") from None
    return {"name": text["name"], "kit": text["kit"], "devices": devices}
