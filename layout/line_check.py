#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  line_check.py : geometry and nets of the drawn coplanar stripline
# ---------------------------------------------------------------------------
# Reads the GDS of swvco_core and the design file, measures the line, counts
# its shield bars, traces its nets with the far-end short cut away, and
# writes the measured geometry for the model line. Exit status 1 on any
# failure, including an input that cannot be read.
import argparse
import math
import os
import re
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

GRID_UM   = 0.005
CELL      = "swvco_core"
LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# conductors and cuts, bottom to top
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
METALS = STACK[0::2]

# Taps are grouped from their cut arrays, whose cuts lie closer than this.
CLUSTER_UM = 1.0

LABEL = re.compile(r"^(la|lb)\[(\d+)\]$")


class CheckError(Exception):
    """An input that cannot be read or measured."""


# ---------------------------------------------------------------------------
#  Inputs
# ---------------------------------------------------------------------------

def kit_layers(pdk_root=None):
    """(layer, datatype) of each drawing and text layer, from the kit's layer table."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set, so the kit's layer table cannot be read")
    path = Path(pdk_root) / LAYER_MAP
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the kit's layer table {path}: {error}") from None
    table = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.fullmatch(r"(\d+)/(\d+)", (source or "").strip())
        if name and match:
            table[name.strip()] = (int(match[1]), int(match[2]))
    wanted = [f"{name}.drawing" for name in STACK] + [f"{name}.text" for name in METALS]
    missing = [name for name in wanted if name not in table]
    if missing:
        raise CheckError(f"the kit's layer table {path} has no {', '.join(missing)}")
    return {name: table[name] for name in wanted}


def _positive(table, section, key, kind=float):
    try:
        value = table[section][key]
    except (KeyError, TypeError):
        raise CheckError(f"the design file has no '{section}.{key}'") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
        raise CheckError(f"'{section}.{key}' in the design file must be a number, not {value!r}")
    if not value > 0:
        raise CheckError(f"'{section}.{key}' in the design file must be positive, not {value!r}")
    return value


def read_design(path):
    """The line and shield figures of a design file."""
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except OSError as error:
        raise CheckError(f"cannot read the design file {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"cannot parse the design file {path}: {error}") from None
    shunt = table.get("line", {}).get("shunt", False) if isinstance(table.get("line"), dict) else False
    if not isinstance(shunt, bool):
        raise CheckError(f"'line.shunt' in the design file must be true or false, not {shunt!r}")
    return {
        "cells":        _positive(table, "line", "cells", int),
        "pitch_um":     _positive(table, "line", "pitch_um"),
        "width_um":     _positive(table, "line", "width_um"),
        "spacing_um":   _positive(table, "line", "spacing_um"),
        "shunt":        shunt,
        "bar_width_um": _positive(table, "shield", "bar_width_um"),
        "bar_pitch_um": _positive(table, "shield", "bar_pitch_um"),
        "row_gap_um":   _positive(table, "shield", "row_gap_um"),
    }


def bars_per_cell(design):
    """Bars that fill a cell at the bar pitch, with the row gap clear around its tap."""
    room = design["pitch_um"] - design["row_gap_um"] - design["bar_width_um"]
    if room < -1e-9:
        return 0
    return int(math.floor(room / design["bar_pitch_um"] + 1e-6)) + 1


class Drawing:
    """Flat merged shapes and labels of one cell of a GDS."""

    def __init__(self, gds, cell, layers):
        path = Path(gds)
        if not path.is_file():
            raise CheckError(f"no GDS {gds}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"cannot read the GDS {gds}: {str(error).splitlines()[0]}") from None
        if not self.layout.has_cell(cell):
            raise CheckError(f"the GDS {gds} holds no cell {cell}")
        self.top = self.layout.cell(cell)
        self.dbu = self.layout.dbu
        self.regions, self.labels = {}, []
        for name in STACK:
            index = self.layout.find_layer(*layers[f"{name}.drawing"])
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            if region.is_empty():
                raise CheckError(f"the GDS {gds} has no {name} ({'/'.join(map(str, layers[name + '.drawing']))}) "
                                 f"in {cell}")
            self.regions[name] = region.merged()
        for name in METALS:
            index = self.layout.find_layer(*layers[f"{name}.text"])
            if index is None:
                continue
            shapes = self.top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    text = shape.text.transformed(shapes.trans())
                    self.labels.append((text.string, name, text.trans.disp))
                shapes.next()

    def um(self, value):
        return value * self.dbu

    def dbu_of(self, value_um):
        return int(round(value_um / self.dbu))


# ---------------------------------------------------------------------------
#  Measurements
# ---------------------------------------------------------------------------

def intervals(region, vertical):
    """Merged pieces of a thin slice, as (low, high) along the slice."""
    pieces = []
    for polygon in region.merged().each():
        box = polygon.bbox()
        pieces.append((box.bottom, box.top) if vertical else (box.left, box.right))
    return sorted(pieces)


class Check:
    def __init__(self, drawing, design):
        self.drawing, self.design = drawing, design
        self.tolerance = max(1, drawing.dbu_of(GRID_UM))
        self.failures = []
        self.report = []
        self.geometry = {}

    def fail(self, text):
        self.failures.append(text)

    def off(self, measured, wanted_um):
        return abs(measured - self.drawing.dbu_of(wanted_um)) > self.tolerance

    def um(self, value):
        return self.drawing.um(value)

    # ---- strips and short ----------------------------------------------------
    def strips(self):
        top_metal = self.drawing.regions["TopMetal2"]
        frame = top_metal.bbox()
        self.frame = frame
        x_open = frame.left
        slice_ = top_metal & db.Region(db.Box(x_open, frame.bottom, x_open + self.tolerance, frame.top))
        pieces = intervals(slice_, vertical=True)
        if len(pieces) != 2:
            raise CheckError(f"the open end of TopMetal2 at x = {self.um(x_open):.3f} um holds {len(pieces)} "
                             f"strips, not two")
        (b_low, b_high), (a_low, a_high) = pieces

        gap = top_metal & db.Region(db.Box(x_open, b_high, frame.right, a_low))
        if gap.is_empty():
            raise CheckError("no TopMetal2 joins the strips, so the far-end short is missing")
        x_short = gap.bbox().left

        # edges of both strips from the open end to the short
        strips = top_metal & db.Region(db.Box(x_open, frame.bottom, x_short, frame.top))
        levels = sorted({edge.p1.y for edge in strips.edges() if edge.dy() == 0})
        wanted = [b_low, b_high, a_low, a_high]
        area = (a_high - a_low + b_high - b_low) * (x_short - x_open)
        if levels != wanted or strips.area() != area:
            extra = [self.um(level) for level in levels if level not in wanted]
            self.fail(f"the strips are not two straight bands from the open end to the short: TopMetal2 has "
                      f"edges at y = {', '.join(f'{value:.3f}' for value in extra) or 'none besides the bands'} um "
                      f"and {self.um(self.um(area - strips.area())):.3f} um2 less than two full bands")

        self.x_open, self.x_short = x_open, x_short
        self.band = {"a": (a_low, a_high), "b": (b_low, b_high)}
        width = {side: high - low for side, (low, high) in self.band.items()}
        spacing = a_low - b_high
        for side in "ab":
            if self.off(width[side], self.design["width_um"]):
                self.fail(f"strip {side.upper()} is {self.um(width[side]):.3f} um wide, the design "
                          f"{self.design['width_um']:g} um")
        if self.off(spacing, self.design["spacing_um"]):
            self.fail(f"the gap between the strips is {self.um(spacing):.3f} um, the design "
                      f"{self.design['spacing_um']:g} um")

        # short, measured just inside the gap next to strip B
        probe = top_metal & db.Region(db.Box(x_short, b_high, frame.right, b_high + self.tolerance))
        short = intervals(probe, vertical=False)[0]
        short_width = short[1] - short[0]
        cover = top_metal & db.Region(db.Box(x_short, b_low, x_short + short_width, a_high))
        if cover.area() != short_width * (a_high - b_low):
            self.fail(f"the far-end short at x = {self.um(x_short):.3f} um does not run whole from the outer "
                      f"edge of strip B to that of strip A")
        if self.off(short_width, self.design["width_um"]):
            self.fail(f"the far-end short is {self.um(short_width):.3f} um wide, the design "
                      f"{self.design['width_um']:g} um")
        self.short_width = short_width

        self.width = width
        self.spacing = spacing
        self.report += [
            f"strip width A       {self.um(width['a']):9.3f} um   design {self.design['width_um']:g} um",
            f"strip width B       {self.um(width['b']):9.3f} um   design {self.design['width_um']:g} um",
            f"gap                 {self.um(spacing):9.3f} um   design {self.design['spacing_um']:g} um",
            f"far-end short       {self.um(short_width):9.3f} um wide at x = {self.um(x_short):.3f} um",
        ]

    # ---- taps --------------------------------------------------------------
    def cell_x(self, k):
        """Design position of tap k, half a strip width in from the open end."""
        return self.x_open + self.drawing.dbu_of(self.design["width_um"] / 2 + k * self.design["pitch_um"])

    def taps(self):
        cells, pitch = self.design["cells"], self.drawing.dbu_of(self.design["pitch_um"])
        reach = self.drawing.dbu_of(CLUSTER_UM)
        regions = self.drawing.regions
        self.tap_x = {}
        worst = 0
        shunt_cover = {}
        for side in "ab":
            low, high = self.band[side]
            name = side.upper()
            footprint = db.Region(db.Box(self.x_open, low, self.x_short, high))
            cuts = regions["TopVia1"] & footprint
            stacks = sorted((cluster for cluster in cuts.sized(reach).merged().each()),
                            key=lambda polygon: polygon.bbox().left)
            found = {}
            for cluster in stacks:
                box = (cuts & db.Region(cluster)).bbox()
                centre = (box.left + box.right) / 2
                k = int(round((centre - self.cell_x(0)) / pitch))
                found.setdefault(k, []).append((centre, box))
            for k in sorted(found):
                if not 0 <= k < cells:
                    self.fail(f"a TopVia1 stack under strip {name} at x = {self.um(found[k][0][0]):.3f} um "
                              f"lies in no cell")
                elif len(found[k]) > 1:
                    self.fail(f"strip {name} has {len(found[k])} tap stacks in cell {k}")
            positions = []
            for k in range(cells):
                if k not in found:
                    self.fail(f"strip {name} has no tap in cell {k}")
                    continue
                centre, box = found[k][0]
                positions.append(centre)
                offset = centre - self.cell_x(k)
                worst = max(worst, abs(offset))
                if abs(offset) > self.tolerance:
                    self.fail(f"the tap of strip {name} in cell {k} is at x = {self.um(centre):.3f} um, "
                              f"{self.um(offset) * 1e3:+.0f} nm off its cell position "
                              f"{self.um(self.cell_x(k)):.3f} um")
                self.landing(name, k, box)
            self.tap_x[side] = positions

            # TopMetal1 under the whole strip
            covered = (regions["TopMetal1"] & footprint).area()
            shunt_cover[side] = covered / footprint.area()

        shunt = all(cover > 1 - 1e-9 for cover in shunt_cover.values())
        if shunt != self.design["shunt"]:
            self.fail(f"the design {'draws' if self.design['shunt'] else 'leaves out'} the TopMetal1 shunt, but "
                      f"TopMetal1 covers {100 * shunt_cover['a']:.1f} % of strip A and "
                      f"{100 * shunt_cover['b']:.1f} % of strip B")
        self.shunt = shunt
        steps = [b - a for side in "ab" for a, b in zip(self.tap_x[side], self.tap_x[side][1:])]
        self.pitch = sum(steps) / len(steps) if steps else None
        if self.pitch is not None and self.off(self.pitch, self.design["pitch_um"]):
            self.fail(f"the mean tap step is {self.um(self.pitch):.4f} um, the design pitch "
                      f"{self.design['pitch_um']:g} um")
        length = self.x_short - self.cell_x(0)
        if self.off(length, cells * self.design["pitch_um"]):
            self.fail(f"the line is {self.um(length):.3f} um from its first tap to the short, the design "
                      f"{cells * self.design['pitch_um']:g} um")
        self.length = length
        counts = ", ".join(f"{len(self.tap_x[side])} under {side.upper()}" for side in "ab")
        self.report += [
            f"cell pitch          {self.um(self.pitch or 0):9.4f} um   design {self.design['pitch_um']:g} um "
            f"(mean tap step)",
            f"length              {self.um(length):9.3f} um   design {cells * self.design['pitch_um']:g} um "
            f"(first tap to the short)",
            f"open-end stub       {self.um(self.cell_x(0) - self.x_open):9.3f} um   (half a design width)",
            f"taps                {counts}, largest offset {self.um(worst) * 1e3:.0f} nm",
            f"TopMetal1 shunt     {'under both strips' if shunt else 'none'}"
            f"   design {'shunt' if self.design['shunt'] else 'none'}",
        ]

    def landing(self, name, k, stack):
        """TopMetal1 pad over a tap's TopVia1 and TopVia2 from the pad to the strip."""
        regions = self.drawing.regions
        low, high = self.band[name.lower()]
        pad = regions["TopMetal1"].interacting(db.Region(stack))
        if pad.is_empty():
            self.fail(f"the tap of strip {name} in cell {k} has no TopMetal1 over its TopVia1")
            return
        cuts = (regions["TopVia2"] & pad) & db.Region(db.Box(self.x_open, low, self.x_short, high))
        if cuts.is_empty():
            self.fail(f"the tap of strip {name} in cell {k} has no TopVia2 from its pad to the strip")
            return
        if self.design["shunt"]:
            return
        box = cuts.bbox()
        centre = (box.left + box.right) / 2
        if abs(centre - self.cell_x(k)) > self.tolerance:
            self.fail(f"the TopVia2 of strip {name} in cell {k} is centred at x = {self.um(centre):.3f} um, "
                      f"off its cell position {self.um(self.cell_x(k)):.3f} um")

    # ---- shield bars ---------------------------------------------------------
    def bars(self):
        cells = self.design["cells"]
        a_low, a_high = self.band["a"]
        b_low, b_high = self.band["b"]
        metal = self.drawing.regions["Metal1"]
        expected = bars_per_cell(self.design)
        self.bar_boxes, self.bar_pieces = [], []
        self.per_cell = []
        widths, steps = [], []
        edges = [self.cell_x(k) for k in range(cells)] + [self.x_short]
        for k in range(cells):
            window = db.Region(db.Box(edges[k], b_low, edges[k + 1], a_high))
            pieces = [polygon for polygon in metal.interacting(window).each()
                      if edges[k] <= (polygon.bbox().left + polygon.bbox().right) / 2 < edges[k + 1]]
            under = {"a": [], "b": [], "gap": []}
            whole = []
            for polygon in pieces:
                box = polygon.bbox()
                spans = {"a": (a_low, a_high), "b": (b_low, b_high), "gap": (b_high, a_low)}
                covered = [part for part, (low, high) in spans.items() if box.bottom <= low and box.top >= high]
                for part in covered:
                    under[part].append(polygon)
                if not covered:
                    continue
                self.bar_pieces.append(polygon)
                if len(covered) < 3:
                    if "gap" not in covered:
                        self.fail(f"cell {k}: the shield bar at x = {self.um(box.left):.3f} um is cut in the gap "
                                  f"and reaches only strip {covered[0].upper()}")
                    continue
                if not polygon.is_box():
                    self.fail(f"cell {k}: the shield bar at x = {self.um(box.left):.3f} um is not one rectangle "
                              f"(Metal1 is joined to it)")
                    continue
                whole.append(box)
            whole.sort(key=lambda box: box.left)
            self.per_cell.append(len(whole))
            if len(whole) < expected:
                self.fail(f"missing shield bars: cell {k} has {len(whole)} of {expected} whole bars from the outer "
                          f"edge of strip A to that of strip B")
            elif len(whole) > expected:
                self.fail(f"cell {k} has {len(whole)} shield bars, {expected} expected")
            widths += [box.width() for box in whole]
            steps += [b.left - a.left for a, b in zip(whole, whole[1:])]
            self.bar_boxes += whole
            for box in whole:
                if self.off(box.width(), self.design["bar_width_um"]):
                    self.fail(f"cell {k}: the shield bar at x = {self.um(box.left):.3f} um is "
                              f"{self.um(box.width()):.3f} um wide, the design {self.design['bar_width_um']:g} um")
            for a, b in zip(whole, whole[1:]):
                if self.off(b.left - a.left, self.design["bar_pitch_um"]):
                    self.fail(f"cell {k}: shield bars at x = {self.um(a.left):.3f} and {self.um(b.left):.3f} um "
                              f"are {self.um(b.left - a.left):.3f} um apart, the design pitch "
                              f"{self.design['bar_pitch_um']:g} um")
        # One bar a cell leaves no step to measure, so the design's pitch is
        # written and the report says so.
        self.bar_width = sum(widths) / len(widths) if widths else None
        self.bar_pitch = sum(steps) / len(steps) if steps else None
        self.bar_pitch_measured = self.bar_pitch is not None
        if not steps and expected == 1 and self.bar_width is not None:
            self.bar_pitch = self.drawing.dbu_of(self.design["bar_pitch_um"])
        counts = sorted(set(self.per_cell))
        spread = (f"{counts[0]} in each of {cells} cells" if len(counts) == 1
                  else f"{min(counts)} to {max(counts)} a cell")
        self.report += [
            f"shield bars         {sum(self.per_cell)} whole on Metal1, {spread}, {expected} a cell by the design",
            f"bar width           {self.um(self.bar_width or 0):9.3f} um   design {self.design['bar_width_um']:g} um",
            f"bar pitch           {self.um(self.bar_pitch or 0):9.3f} um   design {self.design['bar_pitch_um']:g} um"
            + ("" if self.bar_pitch_measured else " (one bar a cell, so the design's pitch is written unmeasured)"),
        ]

    # ---- nets ---------------------------------------------------------------
    def nets(self, layers):
        """Nets through every metal and via with the far-end short cut away."""
        layout = db.Layout()
        layout.dbu = self.drawing.dbu
        cell = layout.create_cell("line")
        cut = db.Region(db.Box(self.x_short, self.frame.bottom, self.x_short + self.short_width, self.frame.top))
        handles = {}
        for name in STACK:
            region = self.drawing.regions[name]
            if name == "TopMetal2":
                region = region - cut
            index = layout.layer(*layers[f"{name}.drawing"])
            cell.shapes(index).insert(region)
            handles[name] = index

        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        conductors = {name: l2n.make_layer(handles[name], name) for name in STACK}
        for lower, cut_layer, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
            l2n.connect(conductors[lower])
            l2n.connect(conductors[lower], conductors[cut_layer])
            l2n.connect(conductors[cut_layer], conductors[upper])
        l2n.connect(conductors["TopMetal2"])
        l2n.extract_netlist()

        def probe(name, point):
            net = l2n.probe_net(conductors[name], point)
            return None if net is None else net.cluster_id

        def label(net):
            return {nets["a"]: "strip A", nets["b"]: "strip B"}.get(net) or (
                "vdd" if net is not None and net == vdd_net else "a net of its own")

        a_low, a_high = self.band["a"]
        b_low, b_high = self.band["b"]
        middle = (self.x_open + self.x_short) // 2
        nets = {"a": probe("TopMetal2", db.Point(middle, (a_low + a_high) // 2)),
                "b": probe("TopMetal2", db.Point(middle, (b_low + b_high) // 2))}
        # a vdd label on the short goes with it
        vdd = {probe(metal, position) for string, metal, position in self.drawing.labels
               if string == "vdd" and not (metal == "TopMetal2" and cut.bbox().contains(position))}
        if not vdd:
            self.fail("no vdd label lies beside the far-end short")
        elif None in vdd or len(vdd) > 1:
            self.fail("the vdd labels do not lie on one net")
        vdd_net = next(iter(vdd)) if len(vdd) == 1 else None
        if nets["a"] == nets["b"]:
            self.fail("strips A and B are one net with the far-end short cut away")
        for side in "ab":
            if vdd_net is not None and nets[side] == vdd_net:
                self.fail(f"strip {side.upper()} is on vdd with the far-end short cut away")

        # tap labels
        seen = {"a": set(), "b": set()}
        for string, metal, position in self.drawing.labels:
            match = LABEL.match(string)
            if not match:
                continue
            side, k = match[1][1], int(match[2])
            net = probe(metal, position)
            if net == nets[side]:
                seen[side].add(k)
            elif net is None:
                self.fail(f"the label {string} lies on no {metal}")
            else:
                self.fail(f"the tap {string} is on {label(net)}, not strip {side.upper()}")
        for side in "ab":
            missing = [k for k in range(self.design["cells"]) if k not in seen[side]]
            if missing:
                self.fail(f"strip {side.upper()} does not reach the tap label l{side}[{missing[0]}]"
                          + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))

        # every bar piece alone on its net
        circuit = l2n.netlist().top_circuit()
        known = {nets["a"], nets["b"], vdd_net} - {None}
        joined = 0
        for polygon in self.bar_pieces:
            box = polygon.bbox()
            point = polygon.decompose_trapezoids()[0].bbox().center()
            net = probe("Metal1", point)
            if net is None:
                raise CheckError(f"the shield bar at x = {self.um(box.left):.3f} um is on no net of the trace")
            shapes = sum(l2n.shapes_of_net(circuit.net_by_cluster_id(net), conductors[name], True).count()
                         for name in STACK)
            if net in known:
                self.fail(f"the shield bar at x = {self.um(box.left):.3f} um is joined to {label(net)}")
                joined += 1
            elif shapes > 1:
                self.fail(f"the shield bar at x = {self.um(box.left):.3f} um is joined to {shapes - 1} other shapes")
                joined += 1
        self.report.append(
            f"nets                strip A with {len(seen['a'])} la taps, strip B with {len(seen['b'])} lb taps, "
            f"vdd and {len(self.bar_pieces) - joined} floating bars apart, with the far-end short cut away")

    # ---- geometry file ---------------------------------------------------------
    def write(self, out, gds, design_path):
        um = self.um
        width = (self.width["a"] + self.width["b"]) / 2
        per_cell = ", ".join(str(count) for count in self.per_cell)
        rows = [
            "# ---------------------------------------------------------------------------",
            "#  geometry.toml : line geometry measured on the drawn core",
            "# ---------------------------------------------------------------------------",
            f"# generated by layout/line_check.py from {gds} and {design_path}, do not edit",
            f'gds    = "{gds}"',
            f'design = "{design_path}"',
            "",
            "[line]",
            f"cells        = {self.design['cells']}",
            f"pitch_um     = {um(self.pitch):.4f}",
            f"width_um     = {um(width):.4f}",
            f"width_a_um   = {um(self.width['a']):.4f}",
            f"width_b_um   = {um(self.width['b']):.4f}",
            f"spacing_um   = {um(self.spacing):.4f}",
            f"length_um    = {um(self.length):.4f}",
            f"open_stub_um = {um(self.cell_x(0) - self.x_open):.4f}",
            f"shunt        = {'true' if self.shunt else 'false'}",
            "",
            "[shield]",
            f"bar_width_um       = {um(self.bar_width):.4f}",
            f"bar_pitch_um       = {um(self.bar_pitch):.4f}",
            f"bar_pitch_measured = {'true' if self.bar_pitch_measured else 'false'}",
            f"bars               = {sum(self.per_cell)}",
            f"bars_per_cell      = [{per_cell}]",
            "",
            "[taps]",
            f"la_x_um = [{', '.join(f'{um(x):.4f}' for x in self.tap_x['a'])}]",
            f"lb_x_um = [{', '.join(f'{um(x):.4f}' for x in self.tap_x['b'])}]",
            "",
        ]
        out = Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join(rows))


# ---------------------------------------------------------------------------
#  Command
# ---------------------------------------------------------------------------

def run(gds, design_path, out=None, cell=CELL, pdk_root=None):
    """Report lines and failures of one check; raises CheckError on unreadable input."""
    layers = kit_layers(pdk_root)
    design = read_design(design_path)
    drawing = Drawing(gds, cell, layers)
    check = Check(drawing, design)
    check.strips()
    check.taps()
    check.bars()
    check.nets(layers)
    complete = check.pitch is not None and check.bar_width is not None and check.bar_pitch is not None
    if not complete:
        check.fail("the line has too few taps or bars to measure its pitch and bar pitch")
    if out and not check.failures:
        check.write(out, gds, design_path)
    return check.report, check.failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="line_check.py", description="check the drawn line of swvco_core")
    parser.add_argument("gds")
    parser.add_argument("design")
    parser.add_argument("--out", help="write the measured geometry here")
    parser.add_argument("--cell", default=CELL)
    args = parser.parse_args(argv)
    if args.out:
        Path(args.out).unlink(missing_ok=True)

    print(f"line check: {args.gds} ({args.cell}) against {args.design}")
    try:
        report, failures = run(args.gds, args.design, args.out, args.cell)
    except CheckError as error:
        print(f"line check: FAIL: {error}")
        return 1
    for row in report:
        print(f"line check: {row}")
    for failure in failures:
        print(f"line check: FAIL: {failure}")
    if failures:
        print(f"line check: {len(failures)} failures")
        return 1
    if args.out:
        print(f"line check: wrote {args.out}")
    print("line check: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
