# ---------------------------------------------------------------------------
#  line_solve.py : finite-difference Laplace solve of the CPS cross-section
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np
from scipy.sparse import coo_matrix, diags
from scipy.sparse.linalg import spsolve

EPS0 = 8.8541878128e-12
MU0  = 4e-7 * math.pi

# ---------------------------------------------------------------------------
#  Grid
# ---------------------------------------------------------------------------
# Only the right half is meshed, with the symmetry plane held at 0 V as in
# the odd mode. Grid lines fall on every strip edge and dielectric
# interface. The step is FINE_UM at the strip corners and grows by GROWTH
# per micron of distance from them, so the edge fields are resolved while
# the box reaches BOX_UM with under 400 lines per axis. The box walls are
# grounded, which raises C slightly, and at 4 mm that rise stays far below
# 0.1 %. The tests double the box and refine the grid to show both.

FINE_UM = 0.005
GROWTH  = 0.06
BOX_UM  = 4000.0


class SolveError(Exception):
    pass


def axis(start, stop, fixed, corners, fine=FINE_UM, growth=GROWTH):
    """Graded grid from start to stop with a line on every fixed point."""
    corners = np.asarray(corners, dtype=float)
    points = sorted({start, stop, *[p for p in fixed if start < p < stop]})
    grid = [start]
    for low, high in zip(points[:-1], points[1:]):
        length = high - low
        offsets = np.geomspace(1e-9 * length, length, 4000)
        sample = np.unique(np.concatenate(([low, high], low + offsets, high - offsets)))
        sample = sample[(sample >= low) & (sample <= high)]
        distance = np.min(np.abs(sample[:, None] - corners[None, :]), axis=1)
        density = 1 / (fine + growth * distance)
        steps = np.concatenate(([0.0], np.cumsum(np.diff(sample) * (density[1:] + density[:-1]) / 2)))
        count = max(2, math.ceil(steps[-1]))
        grid.extend(np.interp(np.linspace(0, steps[-1], count + 1)[1:], steps, sample))
        grid[-1] = high
    return np.array(grid)


# ---------------------------------------------------------------------------
#  Cross-section
# ---------------------------------------------------------------------------
# Heights are in um from the strip bottom. layers holds (top, eps) from the
# bottom up, and vacuum lies above the last top. under holds the gap and
# thickness of a second strip of the same width below the first, at the
# same potential and with the same drop along the line, as TopMetal1
# stitched to TopMetal2 by TopVia2. The cuts themselves are not meshed.

@dataclass(frozen=True)
class Section:
    width_um:     float
    spacing_um:   float
    thickness_um: float
    layers:       tuple = ()
    shield_um:    float = None
    box_um:       float = BOX_UM
    fine_um:      float = FINE_UM
    growth:       float = GROWTH
    under:        tuple = None

    def metal(self):
        """(bottom, top) of every strip, in um."""
        parts = [(0.0, self.thickness_um)]
        if self.under is not None:
            gap, thickness = self.under
            parts.append((-gap - thickness, -gap))
        return parts

    def permittivity(self, height_um):
        for top, eps in self.layers:
            if height_um < top:
                return eps
        return 1.0


def stack_section(width_um, spacing_um, stack, vacuum=False, shielded=True, shunt=False, **grid):
    """TopMetal2, alone or on TopMetal1, in the oxide, nitride and shield of an imptune.line.Stack."""
    layers = () if vacuum else ((stack.oxide_cover_um, stack.eps_oxide),
                                (stack.oxide_cover_um + stack.nitride_cover_um, stack.eps_nitride))
    shield = stack.shield_height_um if shielded else None
    under = (stack.tm1_gap_um, stack.tm1_thickness_um) if shunt else None
    return Section(width_um, spacing_um, stack.tm2_thickness_um, layers, shield, under=under, **grid)


def check(section):
    values = [section.width_um, section.spacing_um, section.thickness_um, section.box_um,
              section.fine_um, section.growth]
    if section.shield_um is not None:
        values.append(section.shield_um)
    if section.under is not None:
        if not isinstance(section.under, tuple) or len(section.under) != 2:
            raise SolveError(f"under must be a (gap, thickness) pair, not {section.under!r}")
        values.extend(section.under)
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in values):
        raise SolveError(f"section holds a value that is not a finite number: {section}")
    span = section.spacing_um / 2 + section.width_um
    if section.width_um <= 0 or section.spacing_um <= 0 or section.thickness_um < 0:
        raise SolveError(f"width and spacing must be positive and thickness not negative: {section}")
    if section.shield_um is not None and section.shield_um <= 0:
        raise SolveError(f"shield depth {section.shield_um} um must be positive")
    if section.under is not None:
        gap, thickness = section.under
        if gap <= 0 or thickness <= 0:
            raise SolveError(f"the lower strip needs a positive gap and thickness, not {section.under}")
        if section.shield_um is not None and gap + thickness >= section.shield_um:
            raise SolveError(f"the lower strip reaches {gap + thickness} um down, past the shield")
    if section.box_um < 20 * span:
        raise SolveError(f"box of {section.box_um} um is under twenty times the {span} um half span")
    if not 0 < section.fine_um < section.width_um / 10 or not 0 < section.growth < 0.5:
        raise SolveError(f"grid step {section.fine_um} um or growth {section.growth} is out of range")


# ---------------------------------------------------------------------------
#  Solve
# ---------------------------------------------------------------------------

def _strip(section, x, y):
    """Nodes on or in the metal of the right-hand strip."""
    inner = section.spacing_um / 2
    across = (x >= inner - 1e-9) & (x <= inner + section.width_um + 1e-9)
    inside = np.zeros((len(x), len(y)), dtype=bool)
    for low, high in section.metal():
        inside |= across[:, None] & ((y >= low - 1e-9) & (y <= high + 1e-9))[None, :]
    return inside


def _mesh(section, bottom, material):
    """Graded grid and the five-point Laplacian with cell weights material(height)."""
    inner = section.spacing_um / 2
    outer = inner + section.width_um
    edges = [height for part in section.metal() for height in part]
    interfaces = [height for height, _ in section.layers]
    grid = dict(fine=section.fine_um, growth=section.growth)

    x = axis(0.0, section.box_um, [inner, outer], [inner, outer], **grid)
    y = axis(bottom, section.box_um, [*edges, *interfaces], edges, **grid)
    nx, ny = len(x), len(y)
    dx, dy = np.diff(x), np.diff(y)

    # cell weight, padded with empty cells outside the box
    middle = (y[:-1] + y[1:]) / 2
    cell = np.zeros((nx + 1, ny + 1))
    cell[1:-1, 1:-1] = np.array([material(v) for v in middle])[None, :]
    hx = np.concatenate(([0.0], dx, [0.0]))
    hy = np.concatenate(([0.0], dy, [0.0]))

    # edge conductances, flux per volt in units of the weight
    weight_x = (cell[1:-1, 1:] * hy[1:] + cell[1:-1, :-1] * hy[:-1]) / 2 / dx[:, None]
    weight_y = (cell[1:, 1:-1] * hx[1:, None] + cell[:-1, 1:-1] * hx[:-1, None]) / 2 / dy[None, :]

    # Laplacian
    index = np.arange(nx * ny).reshape(nx, ny)
    first = np.concatenate((index[:-1, :].ravel(), index[:, :-1].ravel()))
    second = np.concatenate((index[1:, :].ravel(), index[:, 1:].ravel()))
    weights = np.concatenate((weight_x.ravel(), weight_y.ravel()))
    size = nx * ny
    off = coo_matrix((-weights, (first, second)), shape=(size, size))
    off = (off + off.T).tocsr()
    matrix = (off + diags(-np.asarray(off.sum(axis=1)).ravel())).tocsr()
    return {"x": x, "y": y, "dx": dx, "dy": dy, "matrix": matrix,
            "first": first, "second": second, "weights": weights}


@dataclass(frozen=True)
class Result:
    capacitance: float      # differential, F/m
    charge:      float      # on the strip at +1 V, C/m
    nodes:       int


def solve(section):
    check(section)
    bottom = -section.shield_um if section.shield_um is not None else -section.box_um
    mesh = _mesh(section, bottom, lambda height: section.permittivity(height))
    x, y, matrix, first, second, weights = (mesh[key] for key in
                                            ("x", "y", "matrix", "first", "second", "weights"))
    nx, ny = len(x), len(y)
    size = nx * ny

    # box walls and symmetry plane at 0 V, strip at 1 V
    fixed = np.zeros((nx, ny), dtype=bool)
    fixed[0, :] = fixed[-1, :] = fixed[:, 0] = fixed[:, -1] = True
    strip = _strip(section, x, y)
    fixed |= strip
    potential = strip.astype(float).ravel()
    free = ~fixed.ravel()
    known = matrix[free][:, ~free] @ potential[~free]
    potential[free] = spsolve(matrix[free][:, free].tocsc(), -known)

    # Gauss charge on the strip, with the field energy as a cross-check
    charge = EPS0 * (matrix @ potential)[strip.ravel()].sum()
    energy = EPS0 * (weights * (potential[first] - potential[second]) ** 2).sum() / 2
    if not math.isclose(charge, 2 * energy, rel_tol=1e-6):
        raise SolveError(f"strip charge {charge:g} C/m and field energy {energy:g} J/m disagree")

    # the two strips at +1 V and -1 V are in series across the symmetry plane
    return Result(float(charge / 2), float(charge), size)


# ---------------------------------------------------------------------------
#  Line figures
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    c0:         float
    c:          float
    l_external: float

    @property
    def z0(self):
        return math.sqrt(self.l_external / self.c)

    @property
    def eps_eff(self):
        return self.c / self.c0


def figures(width_um, spacing_um, stack, **grid):
    """C in the stack over the shield, C0 and L in vacuum without the shield."""
    c0 = solve(stack_section(width_um, spacing_um, stack, vacuum=True, shielded=False, **grid)).capacitance
    c = solve(stack_section(width_um, spacing_um, stack, **grid)).capacitance
    return Figures(c0, c, MU0 * EPS0 / c0)


# ---------------------------------------------------------------------------
#  Eddy-current solve
# ---------------------------------------------------------------------------
# The longitudinal vector potential A obeys lap A = jw mu0 sigma A - mu0
# sigma E inside the metal, where E is the drop along the line per metre,
# the same in every strip of one conductor. The odd mode puts A = 0 on the
# symmetry plane. The shield bars run across the line and carry no current
# along it, so they are left out, as in the closed form.

@dataclass(frozen=True)
class Impedance:
    r:          float       # loop, ohm/m
    l:          float       # loop, H/m, external and internal
    share:      tuple       # current of each strip over the total


def impedance(section, freq_hz, resistivity):
    """Loop R and L per metre at freq_hz, resistivity (ohm m) given for each strip of section.metal()."""
    check(section)
    parts = section.metal()
    if len(resistivity) != len(parts) or not all(value > 0 for value in resistivity):
        raise SolveError(f"{len(parts)} positive resistivities are needed, not {resistivity!r}")
    if not freq_hz > 0:
        raise SolveError(f"frequency {freq_hz} Hz must be positive")
    mesh = _mesh(section, -section.box_um, lambda height: 1.0)
    x, y, dx, dy, matrix = (mesh[key] for key in ("x", "y", "dx", "dy", "matrix"))
    nx, ny = len(x), len(y)

    # conductivity of each cell, then of each node's quarter cells (S)
    inner = section.spacing_um / 2
    middle_x = (x[:-1] + x[1:]) / 2
    middle_y = (y[:-1] + y[1:]) / 2
    across = (middle_x > inner) & (middle_x < inner + section.width_um)
    sigma = np.zeros((nx - 1, ny - 1))
    which = np.full((nx - 1, ny - 1), -1)
    for number, ((low, high), rho) in enumerate(zip(parts, resistivity)):
        rows = across[:, None] & ((middle_y > low) & (middle_y < high))[None, :]
        sigma[rows] = 1 / rho
        which[rows] = number
    area = np.outer(dx, dy) * 1e-12
    quarter = sigma * area / 4
    node = np.zeros((nx, ny))
    for shift_x in (0, 1):
        for shift_y in (0, 1):
            node[shift_x:nx - 1 + shift_x, shift_y:ny - 1 + shift_y] += quarter

    # walls and symmetry plane at A = 0
    free = np.ones((nx, ny), dtype=bool)
    free[0, :] = free[-1, :] = free[:, 0] = free[:, -1] = False
    free = free.ravel()
    omega = 2 * math.pi * freq_hz
    system = (matrix + diags(1j * omega * MU0 * node.ravel())).tocsr()
    potential = np.zeros(nx * ny, dtype=complex)
    potential[free] = spsolve(system[free][:, free].tocsc(), MU0 * node.ravel()[free])

    # current of each strip from the cell density, with E = 1 V/m
    field = potential.reshape(nx, ny)
    cell_a = (field[:-1, :-1] + field[1:, :-1] + field[:-1, 1:] + field[1:, 1:]) / 4
    density = sigma * (1 - 1j * omega * cell_a) * area
    currents = [density[which == number].sum() for number in range(len(parts))]
    total = sum(currents)
    loop = 2 / total
    return Impedance(float(loop.real), float(loop.imag / omega),
                     tuple(float(abs(current / total)) for current in currents))


def resistivities(stack, shunt=False):
    """TopMetal2, and TopMetal1 where shunt, from the sheet values of the stack."""
    values = [stack.tm2_sheet_ohm * stack.tm2_thickness_um * 1e-6]
    if shunt:
        values.append(stack.tm1_sheet_ohm * stack.tm1_thickness_um * 1e-6)
    return tuple(values)
