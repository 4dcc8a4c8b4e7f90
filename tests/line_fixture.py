# ---------------------------------------------------------------------------
#  line_fixture.py : small drawn lines for the line check's tests
# ---------------------------------------------------------------------------
import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# drawing and text layers of SG13G2, as the kit's layer table gives them
LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {"TopMetal1": (126, 25), "TopMetal2": (134, 25)}
STACK_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
STACK_CUTS   = ["Via1", "Via2", "Via3", "Via4"]

Y_CENTRE   = 75.0
X_TAP0     = 20.0
BAR_MARGIN = 4.0
PAD_SPACE  = 2.0


@dataclass
class Line:
    cells:        int   = 3
    pitch_um:     float = 24.1
    width_um:     float = 8.0
    spacing_um:   float = 49.0
    bar_width_um: float = 1.0
    bar_pitch_um: float = 2.0
    row_gap_um:   float = 8.0
    shunt:        bool  = False

    # planted faults
    drop_bars:     list  = field(default_factory=list)   # (cell, index)
    drop_row:      int   = -1
    cut_bar:       tuple = ()                            # (cell, index)
    touch_la0:     bool  = False
    wrong_tap:     int   = -1
    wide_a_nm:     int   = 0
    tap_shift_nm:  int   = 0                             # tap 1 of strip A
    skip_layers:   tuple = ()
    vdd_on_short:  bool  = False
    bars_drawn:    int   = 0

    @property
    def y_a(self):
        return Y_CENTRE + (self.spacing_um + self.width_um) / 2

    @property
    def y_b(self):
        return Y_CENTRE - (self.spacing_um + self.width_um) / 2

    def tap_x(self, k):
        return X_TAP0 + k * self.pitch_um


class Canvas:
    def __init__(self, skip):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("swvco_core")
        self.skip = skip

    def rect(self, layer, x1, y1, x2, y2):
        if layer in self.skip:
            return
        index = self.layout.layer(*LAYERS[layer])
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(index).insert(box)

    def text(self, layer, string, x, y):
        index = self.layout.layer(*TEXT[layer])
        self.cell.shapes(index).insert(db.DText(string, db.DTrans(db.DVector(x, y))))


def stack(canvas, x, y):
    """Metal1 to TopMetal1 at one tap, as the varactor's gate stack."""
    for metal in STACK_METALS:
        canvas.rect(metal, x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    for cut in STACK_CUTS:
        canvas.rect(cut, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for dx in (-0.6, 0.6):
        canvas.rect("TopVia1", x + dx - 0.21, y - 0.21, x + dx + 0.21, y + 0.21)


def draw(line, folder):
    """Write swvco_core.gds and line.toml into folder; returns their paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    canvas = Canvas(line.skip_layers)
    half = line.width_um / 2
    x_open = line.tap_x(0) - half
    x_short = line.tap_x(0) + line.cells * line.pitch_um
    wide = line.wide_a_nm * 1e-3

    # strips, short and vdd feed
    canvas.rect("TopMetal2", x_open, line.y_a - half, x_short, line.y_a + half + wide)
    canvas.rect("TopMetal2", x_open, line.y_b - half, x_short, line.y_b + half)
    canvas.rect("TopMetal2", x_short, line.y_b - half, x_short + line.width_um, line.y_a + half + wide)
    canvas.rect("TopMetal2", x_short + line.width_um, Y_CENTRE - half, x_short + line.width_um + 20.0, Y_CENTRE + half)
    canvas.text("TopMetal2", "vdd", x_short + line.width_um + 10.0, Y_CENTRE)
    if line.vdd_on_short:
        canvas.text("TopMetal2", "vdd", x_short + half, Y_CENTRE)
    if line.shunt:
        for y in (line.y_a, line.y_b):
            canvas.rect("TopMetal1", x_open, y - half, x_short, y + half)
            x = x_open + 0.5
            while x + 0.9 <= x_short - 0.5:
                canvas.rect("TopVia2", x, y - half + 0.5, x + 0.9, y + half - 0.5)
                x += 1.8

    # taps
    pad = min(half, (line.pitch_um - PAD_SPACE) / 2)
    for k in range(line.cells):
        x = line.tap_x(k)
        for side, y in (("a", line.y_a), ("b", line.y_b)):
            at = x + (line.tap_shift_nm * 1e-3 if side == "a" and k == 1 else 0.0)
            if side == "a" and k == line.wrong_tap:
                y = line.y_b
            stack(canvas, at, y)
            canvas.rect("TopMetal1", at - pad, y - half, at + pad, y + half)
            canvas.rect("TopVia2", at - pad + 1.0, y - half + 1.0, at + pad - 1.0, y + half - 1.0)
            canvas.text("TopMetal1", f"l{side}[{k}]", at + pad / 2, y)

    # shield bars
    low, high = line.y_b - half - BAR_MARGIN, line.y_a + half + BAR_MARGIN
    line.bars_drawn = 0
    for k in range(line.cells):
        x = line.tap_x(k) + line.row_gap_um / 2
        end = line.tap_x(k) + line.pitch_um - line.row_gap_um / 2
        index = 0
        while x + line.bar_width_um <= end + 1e-6:
            if k != line.drop_row and (k, index) not in line.drop_bars:
                if (k, index) == tuple(line.cut_bar):
                    canvas.rect("Metal1", x, low, x + line.bar_width_um, Y_CENTRE - 0.5)
                    canvas.rect("Metal1", x, Y_CENTRE + 0.5, x + line.bar_width_um, high)
                else:
                    canvas.rect("Metal1", x, low, x + line.bar_width_um, high)
                line.bars_drawn += 1
            if line.touch_la0 and k == 0 and index == 0:
                canvas.rect("Metal1", line.tap_x(0) + 0.5, line.y_a - 0.5, x + 0.5, line.y_a + 0.5)
            x += line.bar_pitch_um
            index += 1

    gds = folder / "swvco_core.gds"
    canvas.layout.write(str(gds))
    design = folder / "line.toml"
    design.write_text("\n".join([
        "[line]",
        f"cells      = {line.cells}",
        f"pitch_um   = {line.pitch_um}",
        f"width_um   = {line.width_um}",
        f"spacing_um = {line.spacing_um}",
        f"shunt      = {'true' if line.shunt else 'false'}",
        "",
        "[shield]",
        f"bar_width_um = {line.bar_width_um}",
        f"bar_pitch_um = {line.bar_pitch_um}",
        f"row_gap_um   = {line.row_gap_um}",
        "",
    ]))
    return gds, design


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the line check reads the kit's layer table")
    return root
