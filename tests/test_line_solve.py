# ---------------------------------------------------------------------------
#  test_line_solve.py : closed-form line held to a cross-section solve
# ---------------------------------------------------------------------------
import dataclasses
import functools

import pytest

import line_solve as solver
from imptune import line as cps
from imptune.line import EPS0, SG13G2

GEOMETRIES = [(6.0, 30.0), (10.0, 30.0), (6.0, 20.0)]
THICKNESS  = SG13G2.tm2_thickness_um


@functools.cache
def solved(width, spacing):
    return solver.figures(width, spacing, SG13G2)


# ---------------------------------------------------------------------------
#  Solve against exact results
# ---------------------------------------------------------------------------

def test_zero_thickness_against_elliptic_integral():
    result = solver.solve(solver.Section(6.0, 30.0, 0.0))
    exact = 2 * EPS0 * cps.half_space_factor(6.0, 30.0)
    assert result.capacitance == pytest.approx(exact, rel=2e-3, abs=0)


def test_zero_thickness_on_dielectric_half_space():
    # strips on the face of a half space see the mean of the two permittivities exactly
    result = solver.solve(solver.Section(6.0, 30.0, 0.0, layers=((0.0, 4.1),)))
    exact = EPS0 * (1 + 4.1) * cps.half_space_factor(6.0, 30.0)
    assert result.capacitance == pytest.approx(exact, rel=2e-3, abs=0)


# ---------------------------------------------------------------------------
#  Box and grid
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vacuum, shielded", [(True, False), (False, True)])
def test_doubled_box_moves_c_little(vacuum, shielded):
    normal = solver.stack_section(6.0, 30.0, SG13G2, vacuum, shielded)
    wide = dataclasses.replace(normal, box_um=2 * normal.box_um)
    assert solver.solve(wide).capacitance == pytest.approx(solver.solve(normal).capacitance, rel=1e-3, abs=0)


def test_finer_grid_moves_c_little():
    normal = solver.stack_section(6.0, 30.0, SG13G2)
    fine = dataclasses.replace(normal, fine_um=normal.fine_um / 2, growth=normal.growth * 2 / 3)
    assert solver.solve(fine).capacitance == pytest.approx(solver.solve(normal).capacitance, rel=1e-3, abs=0)


@pytest.mark.parametrize("changes", [
    {"width_um": 0.0}, {"spacing_um": -30.0}, {"thickness_um": -0.1}, {"shield_um": 0.0},
    {"box_um": 400.0}, {"fine_um": 0.0}, {"growth": 0.5}, {"width_um": float("nan")},
    {"spacing_um": "30"},
])
def test_bad_section_fails(changes):
    section = dataclasses.replace(solver.Section(6.0, 30.0, 3.0, shield_um=9.73), **changes)
    with pytest.raises(solver.SolveError):
        solver.solve(section)


# ---------------------------------------------------------------------------
#  Closed form against the solve
# ---------------------------------------------------------------------------

def test_half_space_coupling_against_solve():
    # thin strips in vacuum over the shield, where only the coupling term is added to the maps
    depth = SG13G2.shield_height_um
    result = solver.solve(solver.Section(6.0, 30.0, 0.0, shield_um=depth))
    closed = EPS0 * (cps.half_space_factor(6.0, 30.0) + cps.shield_factor(6.0, 30.0, depth)
                     + cps.coupling_factor(6.0, 30.0, depth))
    assert closed == pytest.approx(result.capacitance, rel=5e-3, abs=0)


CLOSED = {
    "C0": lambda width, spacing: cps.capacitance_air(width, spacing, THICKNESS),
    "C":  lambda width, spacing: cps.capacitance(width, spacing).differential,
    "L":  lambda width, spacing: cps.inductance_external(width, spacing, THICKNESS),
}
SOLVED = {
    "C0": lambda figures: figures.c0,
    "C":  lambda figures: figures.c,
    "L":  lambda figures: figures.l_external,
}


@pytest.mark.parametrize("width, spacing", GEOMETRIES)
@pytest.mark.parametrize("quantity", ["C0", "C", "L"])
def test_closed_form_within_3_percent_of_solve(quantity, width, spacing):
    closed = CLOSED[quantity](width, spacing)
    numeric = SOLVED[quantity](solved(width, spacing))
    ratio = closed / numeric
    assert 0.97 <= ratio <= 1.03, (f"{quantity} at W = {width:g} um, S = {spacing:g} um: closed form "
                                   f"{closed:.5g}, solve {numeric:.5g}, ratio {ratio:.4f}")


# ---------------------------------------------------------------------------
#  TopMetal1 shunt
# ---------------------------------------------------------------------------
# The client line (W = 7 um, S = 40 um) at 24 GHz. The solve meshes TopMetal1
# as its own strip 2.8 um under TopMetal2, while the closed form fills the
# gap with metal. Both the eddy-current solve and the closed form put the
# shunt's loop R at about 0.70 of TopMetal2 alone, and its C at 1.5 to 1.66
# times as high.

CLIENT  = (7.0, 40.0)
FREQ_HZ = 24e9


@functools.cache
def eddy(shunt, freq_hz=FREQ_HZ):
    section = solver.stack_section(*CLIENT, SG13G2, vacuum=True, shielded=False, shunt=shunt)
    return solver.impedance(section, freq_hz, solver.resistivities(SG13G2, shunt))


@functools.cache
def shunt_capacitance(shunt):
    return solver.solve(solver.stack_section(*CLIENT, SG13G2, shunt=shunt)).capacitance


@pytest.mark.parametrize("shunt", [False, True])
def test_eddy_solve_at_low_frequency_is_the_sheet_resistance(shunt):
    assert eddy(shunt, 1e3).r == pytest.approx(cps.resistance_dc(*CLIENT, shunt=shunt), rel=1e-3, abs=0)


def test_eddy_solve_splits_the_current_between_the_metals():
    share = eddy(True).share
    assert len(share) == 2 and sum(share) == pytest.approx(1.0, abs=0.02)
    assert 0.4 < share[1] < share[0] < 0.6


def test_eddy_solve_inductance_above_the_static_one():
    static = solver.MU0 * EPS0 / solver.solve(
        solver.stack_section(*CLIENT, SG13G2, vacuum=True, shielded=False)).capacitance
    assert 1.0 < eddy(False).l / static < 1.06


@pytest.mark.parametrize("shunt, low, high", [(False, 1.0, 1.08), (True, 1.0, 1.06)])
def test_closed_form_r_against_eddy_solve(shunt, low, high):
    ratio = cps.resistance(*CLIENT, FREQ_HZ, shunt=shunt) / eddy(shunt).r
    assert low <= ratio <= high, f"closed-form R over the solve: {ratio:.4f}"


def test_closed_form_shunt_c_within_3_percent_of_solve():
    ratio = cps.capacitance(*CLIENT, shunt=True).differential / shunt_capacitance(True)
    assert 0.97 <= ratio <= 1.03, f"closed-form shunt C over the solve: {ratio:.4f}"


def test_shunt_lowers_r_and_raises_c_in_both():
    closed_r = cps.resistance(*CLIENT, FREQ_HZ, shunt=True) / cps.resistance(*CLIENT, FREQ_HZ)
    closed_c = cps.capacitance(*CLIENT, shunt=True).differential / cps.capacitance(*CLIENT).differential
    solved_r = eddy(True).r / eddy(False).r
    solved_c = shunt_capacitance(True) / shunt_capacitance(False)
    assert closed_r == pytest.approx(0.69, abs=0.02) and solved_r == pytest.approx(0.705, abs=0.02)
    assert closed_c == pytest.approx(1.51, abs=0.03) and solved_c == pytest.approx(1.66, abs=0.03)


@pytest.mark.parametrize("under", [(0.0, 2.0), (2.8, -1.0), (9.0, 2.0), (2.8,)])
def test_bad_lower_strip_fails(under):
    with pytest.raises(solver.SolveError):
        solver.solve(solver.Section(6.0, 30.0, 3.0, shield_um=9.73, under=under))


def test_eddy_solve_needs_one_resistivity_a_strip():
    section = solver.stack_section(*CLIENT, SG13G2, vacuum=True, shielded=False, shunt=True)
    with pytest.raises(solver.SolveError, match="resistivities"):
        solver.impedance(section, FREQ_HZ, solver.resistivities(SG13G2))
