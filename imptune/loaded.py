# ---------------------------------------------------------------------------
#  loaded.py : varactor-loaded line and its resonance
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import line as line_model
from . import model_line
from . import varactor
from .fom import tuning_range_pct
from .line import LineError, SG13G2

# Every lumped capacitance here is per conductor, from one strip to AC
# ground, as a device or cap_cmim sits in the layout. Between the strips
# it appears as half that value.

CELLS_MAX   = 1000
SCAN_POINTS = 400
SCAN_LOW_HZ = 0.5e9


def _number(name, value, low=None, strict=True):
    value = line_model._number(name, value)
    if low is not None and (value <= low if strict else value < low):
        raise LineError(f"{name} must be {'greater than' if strict else 'at least'} {low:g}, not {value:g}")
    return value


def _cells(cells):
    if isinstance(cells, bool) or not isinstance(cells, int):
        raise LineError(f"cells must be an integer, not {cells!r}")
    if not 1 <= cells <= CELLS_MAX:
        raise LineError(f"cells = {cells} lies outside 1 to {CELLS_MAX}")
    return cells


def _per_length(l_per_m, c_per_m, pitch_um, cell_ff):
    l_per_m = _number("L", l_per_m, 0)
    c_per_m = _number("C", c_per_m, 0)
    pitch_um = _number("pitch", pitch_um, 0)
    cell_ff = _number("cell capacitance", cell_ff, 0, strict=False)
    return l_per_m, c_per_m + cell_ff * 1e-15 / 2 / (pitch_um * 1e-6)


# ---------------------------------------------------------------------------
#  Closed forms
# ---------------------------------------------------------------------------

def quarter_wave_hz(l_per_m, c_per_m, cells, pitch_um, cell_ff):
    """f = 1 / (4 l sqrt(L (C + Cvar/d))), with Cvar the differential cell capacitance."""
    cells = _cells(cells)
    l_per_m, loaded = _per_length(l_per_m, c_per_m, pitch_um, cell_ff)
    length = cells * pitch_um * 1e-6
    return 1 / (4 * length * math.sqrt(l_per_m * loaded))


def loaded_impedance(l_per_m, c_per_m, pitch_um, cell_ff):
    l_per_m, loaded = _per_length(l_per_m, c_per_m, pitch_um, cell_ff)
    return math.sqrt(l_per_m / loaded)


def bragg_hz(l_per_m, c_per_m, pitch_um, cell_ff):
    l_per_m, loaded = _per_length(l_per_m, c_per_m, pitch_um, cell_ff)
    return 1 / (math.pi * pitch_um * 1e-6 * math.sqrt(l_per_m * loaded))


# ---------------------------------------------------------------------------
#  ABCD cascade
# ---------------------------------------------------------------------------

def shunt_admittance(freq_hz, capacitance_ff, q=None):
    """Differential admittance of one capacitor per conductor, with an optional series-R Q."""
    capacitance_ff = _number("capacitance", capacitance_ff, 0, strict=False)
    y = 2j * math.pi * freq_hz * capacitance_ff * 1e-15 / 2
    if q is not None:
        q = _number("Q", q, 0)
        y = y / (1 + 1j / q)
    return y


def section_abcd(parameters, pitch_um):
    """ABCD matrix of one line section of the pitch length."""
    omega = 2 * math.pi * parameters.freq_hz
    series = complex(parameters.r, omega * parameters.l)
    shunt = complex(parameters.g, omega * parameters.c)
    gamma = np.sqrt(series * shunt)
    z0 = np.sqrt(series / shunt)
    length = pitch_um * 1e-6
    ch, sh = np.cosh(gamma * length), np.sinh(gamma * length)
    return np.array([[ch, z0 * sh], [sh / z0, ch]])


def _cell_loads(cell_ff, cells):
    """One load per cell, from a single value or a sequence of exactly that many."""
    if isinstance(cell_ff, (list, tuple, np.ndarray)):
        if len(cell_ff) != cells:
            raise LineError(f"{len(cell_ff)} cell capacitances given for {cells} cells")
        return tuple(_number("cell capacitance", value, 0, strict=False) for value in cell_ff)
    return (_number("cell capacitance", cell_ff, 0, strict=False),) * cells


@dataclass(frozen=True)
class Cascade:
    """Shorted line of cells, tap 0 at the open end.

    cell_ff is one load for every cell or a sequence with one per cell,
    tap 0 first.
    """
    width_um:   float
    spacing_um: float
    cells:      int
    pitch_um:   float
    cell_ff:    object
    cell_q:     float = None
    shunt:      bool  = False
    bar_fill:   float = 0.5
    stack:      line_model.Stack = SG13G2
    fixed_ff:   float = 0.0

    def __post_init__(self):
        line_model.check_geometry(self.width_um, self.spacing_um, self.shunt, self.stack)
        _cells(self.cells)
        _number("pitch", self.pitch_um, 0)
        if isinstance(self.cell_ff, (list, tuple, np.ndarray)):
            object.__setattr__(self, "cell_ff", _cell_loads(self.cell_ff, self.cells))
        else:
            _cell_loads(self.cell_ff, self.cells)
        if self.cell_q is not None:
            _number("cell Q", self.cell_q, 0)
        _number("fixed cell capacitance", self.fixed_ff, 0, strict=False)

    def _tap(self, freq_hz, load):
        # cell_q loads cell_ff alone; fixed_ff is lossless
        y = shunt_admittance(freq_hz, load, self.cell_q) + shunt_admittance(freq_hz, self.fixed_ff)
        return np.array([[1, 0], [y, 1]])

    def parameters(self, freq_hz):
        return line_model.line(self.width_um, self.spacing_um, freq_hz, self.shunt, self.stack, self.bar_fill)

    def _products(self, freq_hz, every=False):
        """ABCD products from each tap to the short, tap 0 first, or the whole line's alone."""
        freq_hz = line_model.check_frequency(freq_hz)
        section = section_abcd(self.parameters(freq_hz), self.pitch_um)
        loads = _cell_loads(self.cell_ff, self.cells)
        if not every and len(set(loads)) == 1:
            return [np.linalg.matrix_power(self._tap(freq_hz, loads[0]) @ section, self.cells)]
        total = np.eye(2, dtype=complex)
        products = []
        for load in reversed(loads):
            total = self._tap(freq_hz, load) @ section @ total
            products.append(total)
        return products[::-1]

    def admittance(self, freq_hz):
        """Differential input admittance at tap 0, the far end shorted."""
        total = self._products(freq_hz)[0]
        # with the output shorted, I1/V1 = D/B
        return complex(total[1, 1] / total[0, 1])

    def standing_wave(self, freq_hz):
        """|V_k / V_0| at every tap, tap 0 first, and at the short as the last entry."""
        # with the output shorted, V_k = B_k I_N, and the short's own product is the identity
        products = self._products(freq_hz, every=True) + [np.eye(2)]
        open_end = products[0][0, 1]
        return np.array([abs(product[0, 1] / open_end) for product in products])


def end_admittance(freq_hz, end_ff):
    """Differential admittance of the lumped loads at the open end, each given per conductor."""
    if isinstance(end_ff, (int, float)) and not isinstance(end_ff, bool):
        end_ff = [end_ff]
    total = 0.0
    for value in end_ff:
        total += _number("end load", value, 0, strict=False)
    return shunt_admittance(freq_hz, total)


def _susceptance(cascade, end_ff, freq_hz):
    return (cascade.admittance(freq_hz) + end_admittance(freq_hz, end_ff)).imag


def resonance_hz(cascade, end_ff=(), low_hz=SCAN_LOW_HZ, high_hz=None, points=SCAN_POINTS):
    """Lowest frequency where Y_line + Y_end has no imaginary part.

    The shorted line is inductive below its first parallel resonance, so
    the root is the first rise of the susceptance through zero. A fall
    through zero is a pole of the admittance and is passed over.
    """
    high_hz = line_model.FREQ_MAX_HZ if high_hz is None else line_model.check_frequency(high_hz)
    low_hz = line_model.check_frequency(low_hz)
    if not low_hz < high_hz:
        raise LineError(f"the scan runs from {low_hz:g} to {high_hz:g} Hz, which is empty")
    grid = np.geomspace(low_hz, high_hz, points)
    values = [_susceptance(cascade, end_ff, f) for f in grid]
    if values[0] >= 0:
        raise LineError(f"the line is not inductive at {low_hz:g} Hz; lower the scan start")
    for lower, upper, b_lower, b_upper in zip(grid, grid[1:], values, values[1:]):
        if b_lower < 0 <= b_upper:
            return brentq(lambda f: _susceptance(cascade, end_ff, f), lower, upper, xtol=1.0, rtol=1e-12)
    raise LineError(f"no resonance between {low_hz:g} and {high_hz:g} Hz")


def resonator_q(cascade, end_ff, freq_hz):
    """Q = f0/(2G) dB/df of the loaded line at its resonance."""
    step = freq_hz * 1e-5
    slope = (_susceptance(cascade, end_ff, freq_hz + step)
             - _susceptance(cascade, end_ff, freq_hz - step)) / (2 * step)
    conductance = (cascade.admittance(freq_hz) + end_admittance(freq_hz, end_ff)).real
    if conductance <= 0:
        return math.inf
    return freq_hz * slope / (2 * conductance)


# ---------------------------------------------------------------------------
#  Tuning ends
# ---------------------------------------------------------------------------
TABLE_SOURCE = ("varactor table (imptune.varactor.table()) at tt: C averaged over the swing "
                "(c_eff_ff) for the frequencies, small-signal C (c_ff) in brackets, RF-form Q (q_rf)")


@dataclass(frozen=True)
class TuningEnd:
    vctrl_v:  float
    cell_ff:  float
    small_ff: float
    q:        float


def tuning_ends(rows, fingers, corner="tt"):
    """Varactor C per conductor at the lowest and highest vctrl of one corner."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers <= 0:
        raise LineError(f"fingers must be a positive integer, not {fingers!r}")
    picked = [row for row in rows if row.get("corner") == corner]
    if len(picked) < 2:
        raise LineError(f"the varactor table has {len(picked)} rows at corner '{corner}', at least 2 are needed")
    try:
        low = min(picked, key=lambda row: row["vctrl_v"])
        high = max(picked, key=lambda row: row["vctrl_v"])
        ends = [TuningEnd(row["vctrl_v"], fingers * row["c_eff_ff"], fingers * row["c_ff"], row["q_rf"])
                for row in (low, high)]
    except (KeyError, TypeError) as error:
        raise LineError(f"the varactor table rows lack a column or hold a non-number: {error}") from None
    if low["vctrl_v"] == high["vctrl_v"]:
        raise LineError(f"every row at corner '{corner}' has vctrl = {low['vctrl_v']:g} V")
    for end in ends:
        if not (end.cell_ff > 0 and end.small_ff > 0 and end.q > 0):
            raise LineError(f"the varactor table holds a non-positive C or Q at vctrl = {end.vctrl_v:g} V")
    return ends


def varactor_ends(fingers, path=varactor.TABLE):
    """Tuning ends from the committed varactor table."""
    return TABLE_SOURCE, tuning_ends(varactor.table(path), fingers)


# ---------------------------------------------------------------------------
#  Report
# ---------------------------------------------------------------------------

def report(design, design_path, freq_hz=24e9, pair_ff=0.0, pad_ff=0.0, shunt=False, ends=None):
    """Text report of a design's line, its loaded line and the predicted tuning ends."""
    line_table, shield = design["line"], design["shield"]
    bar_fill = shield["bar_width_um"] / shield["bar_pitch_um"]
    cells, pitch = line_table["cells"], line_table["pitch_um"]
    width, spacing = line_table["width_um"], line_table["spacing_um"]
    fixed = design["load"]["fixed_ff"]
    buffer = design["load"]["buffer_ff"]
    end_ff = [_number("pair load", pair_ff, 0, strict=False), buffer,
              _number("pad load", pad_ff, 0, strict=False)]
    fingers = design["varactor"]["fingers"]
    source, points = ends if ends is not None else varactor_ends(fingers)

    shunt = model_line.drawn_shunt(design, shunt)
    unloaded = line_model.line(width, spacing, freq_hz, shunt, bar_fill=bar_fill)
    out = [
        f"line of {design_path}: W = {width:g} um, S = {spacing:g} um, "
        f"{'TopMetal2 on TopMetal1' if shunt else 'TopMetal2'}, {cells} cells of {pitch:g} um "
        f"({cells * pitch:g} um), bar fill {bar_fill:g}",
        line_model.ASSUMPTION,
        "",
        f"unloaded line at {freq_hz / 1e9:g} GHz (per unit length, differential):",
        f"  Z0         {unloaded.z0:10.1f} ohm",
        f"  eps_eff    {unloaded.eps_eff:10.3f}",
        f"  L          {unloaded.l * 1e6:10.4f} nH/mm",
        f"  C          {unloaded.c * 1e12:10.2f} fF/mm  ({unloaded.c_direct * 1e12:.2f} direct, "
        f"{unloaded.c_shield * 1e12:.2f} from each strip to the shield)",
        f"  C ground   {unloaded.c_ground * 1e12:10.2f} fF/mm  per strip, common mode through the bars",
        f"  R          {unloaded.r / 1e3:10.3f} ohm/mm  loop ({unloaded.r_dc / 1e3:.3f} at DC)",
        f"  G          {unloaded.g:10.3g} S/m",
        f"  Q          {unloaded.q:10.1f}",
        "",
        f"varactor: {fingers} fingers per conductor per cell, {source}",
        f"cell load per conductor: varactor + {fixed:g} fF fixed; open-end load per conductor: "
        f"pair {end_ff[0]:g} fF + buffer {buffer:g} fF + pad {end_ff[2]:g} fF",
        "",
        "  end    vctrl    Ccell       Zload   fB       f closed  f cascade  Q",
        "         V        fF          ohm     GHz      GHz       GHz",
    ]
    results = []
    for name, end in zip(("fmin", "fmax"), points):
        cell_ff = end.cell_ff + fixed
        cascade = Cascade(width, spacing, cells, pitch, cell_ff, end.q, shunt, bar_fill)
        f_res = resonance_hz(cascade, end_ff)
        at = cascade.parameters(f_res)
        closed = quarter_wave_hz(at.l, at.c, cells, pitch, cell_ff)
        z_load = loaded_impedance(at.l, at.c, pitch, cell_ff)
        f_bragg = bragg_hz(at.l, at.c, pitch, cell_ff)
        q = resonator_q(cascade, end_ff, f_res)
        small = f"({end.small_ff + fixed:.2f})" if end.small_ff != end.cell_ff else ""
        out.append(f"  {name}   {end.vctrl_v:5.2f}  {cell_ff:6.2f} {small:8s} {z_load:6.1f}  "
                   f"{f_bragg / 1e9:7.1f}  {closed / 1e9:8.2f}  {f_res / 1e9:9.2f}  {q:5.1f}")
        results.append(f_res)
    out.append(f"  tuning range {tuning_range_pct(*results):.1f} %")
    out.append("f closed is the quarter-wave closed form without the open-end loads; f cascade solves "
               "Y_line + Y_end = 0 over the cascade of cells.")
    return "\n".join(out) + "\n"
