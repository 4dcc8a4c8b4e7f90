# ---------------------------------------------------------------------------
#  test_line.py : closed-form coplanar stripline model
# ---------------------------------------------------------------------------
import math

import pytest

from imptune import line as cps
from imptune.line import LineError, SG13G2, Stack

MU0  = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
ETA0 = math.sqrt(MU0 / EPS0)

# homogeneous oxide, no shield, so that textbook free-space forms apply
OXIDE = Stack(eps_nitride=4.1, oxide_cover_um=1e4, nitride_cover_um=1.0, shielded=False)


# ---------------------------------------------------------------------------
#  Second formula for C and Z0
# ---------------------------------------------------------------------------
# Two-wire line of Pozar, "Microwave Engineering", section 2.1, table 2.1:
# C = pi eps / acosh(D / 2a) and Z0 = (eta / pi) acosh(D / 2a). A thin strip
# of width W has the logarithmic capacity W/4, which serves as the wire
# radius, and D = S + W is the distance between the strip centres.

def two_wire(width_um, spacing_um, eps):
    x = math.acosh((spacing_um + width_um) / (2 * width_um / 4))
    return math.pi * EPS0 * eps / x, ETA0 / math.sqrt(eps) / math.pi * x


@pytest.mark.parametrize("width, spacing", [(6.0, 30.0), (4.0, 60.0)])
def test_thin_strip_capacitance_against_two_wire(width, spacing):
    c_wire, _ = two_wire(width, spacing, 1.0)
    assert cps.capacitance_air(width, spacing, 0.0) == pytest.approx(c_wire, rel=0.03, abs=0)


def test_homogeneous_line_against_two_wire():
    thin = Stack(eps_nitride=4.1, oxide_cover_um=1e4, nitride_cover_um=1.0, shielded=False,
                 tm2_thickness_um=1e-3)
    caps = cps.capacitance(6.0, 30.0, stack=thin)
    c_wire, z_wire = two_wire(6.0, 30.0, 4.1)
    assert caps.differential == pytest.approx(c_wire, rel=0.03, abs=0)
    z0 = math.sqrt(cps.inductance_external(6.0, 30.0, 1e-3) / caps.differential)
    assert z0 == pytest.approx(z_wire, rel=0.03, abs=0)


def test_homogeneous_line_has_oxide_permittivity():
    figures = cps.line(6.0, 30.0, 24e9, stack=OXIDE)
    assert figures.eps_eff == pytest.approx(4.1, rel=1e-3, abs=0)


def test_shield_far_away_is_open_half_space():
    far = cps.shield_factor(6.0, 30.0, 1e5)
    assert far == pytest.approx(cps.half_space_factor(6.0, 30.0), rel=1e-6, abs=0)


def test_shield_close_is_parallel_plate():
    # two strip-to-shield plates W/h in series, plus fringing
    factor = cps.shield_factor(6.0, 30.0, 0.3)
    assert 1.0 < factor / (6.0 / (2 * 0.3)) < 1.3


def test_shield_raises_c_and_leaves_l():
    shielded = cps.line(6.0, 30.0, 24e9)
    open_line = cps.line(6.0, 30.0, 24e9, stack=Stack(shielded=False))
    assert shielded.c > 1.3 * open_line.c
    assert shielded.l == pytest.approx(open_line.l, rel=1e-6, abs=0)
    assert shielded.z0 < open_line.z0


def test_thin_layer_adds_nothing_and_thick_layer_everything():
    assert cps.layer_factor(6.0, 30.0, 1e-3) < 1e-6
    assert cps.layer_factor(6.0, 30.0, 1e5) == pytest.approx(cps.half_space_factor(6.0, 30.0), rel=1e-6, abs=0)


def test_lo24_figures_are_in_range():
    # The cross-section solve of test_line_solve.py gives C = 44.5 pF/m and
    # L = 1.043 nH/mm outside the metal, so Z0 = 157 ohm with the model's
    # own internal L at 24 GHz, and eps_eff = 4.17. The bounds are 3 % on Z0
    # and 6 % on eps_eff, the ratio of two values each held to 3 %.
    figures = cps.line(6.0, 30.0, 24e9)
    assert 152 < figures.z0 < 162
    assert 3.92 < figures.eps_eff < 4.42
    assert 10 < figures.q < 30
    assert figures.beta == pytest.approx(2 * math.pi * 24e9 * math.sqrt(figures.l * figures.c), rel=1e-3, abs=0)


# ---------------------------------------------------------------------------
#  Resistance
# ---------------------------------------------------------------------------

def test_low_frequency_r_is_sheet_resistance():
    # two strips of 0.011 ohm/sq, 6 um wide: 3667 ohm/m
    assert cps.resistance(6.0, 30.0, 1e3) == pytest.approx(2 * 0.011 / 6e-6, rel=1e-3, abs=0)


def test_shunted_dc_r_is_parallel_sheets():
    sheet = 1 / (1 / 0.011 + 1 / 0.018)
    assert cps.resistance_dc(6.0, 30.0, shunt=True) == pytest.approx(2 * sheet / 6e-6, rel=1e-6, abs=0)


def test_skin_r_at_24ghz_against_perimeter_estimate():
    # rho = 0.011 ohm/sq x 3 um = 3.3e-8 ohm m, delta = 0.590 um at 24 GHz,
    # Rs = 0.0559 ohm. Current spread evenly over the 2 (6 + 3) um perimeter
    # of each strip gives 6.21 ohm/mm for the loop. Crowding at the facing
    # edges raises the loss, never lowers it.
    delta = math.sqrt(3.3e-8 / (math.pi * 24e9 * MU0))
    assert delta == pytest.approx(0.590e-6, rel=2e-3, abs=0)
    even = 2 * (3.3e-8 / delta) / (2 * (6e-6 + 3e-6))
    ratio = cps.resistance_skin(6.0, 30.0, 24e9) / even
    assert 1.0 < ratio < 1.6


def test_skin_r_rises_as_root_f():
    ratio = cps.resistance_skin(6.0, 30.0, 40e9) / cps.resistance_skin(6.0, 30.0, 10e9)
    assert ratio == pytest.approx(2.0, rel=1e-6, abs=0)


def test_internal_l_below_and_above_onset():
    onset = 3.3e-8 / (math.pi * MU0 * 1.5e-6 ** 2)
    assert 3e9 < onset < 4e9
    at_onset = cps.inductance(6.0, 30.0, onset)
    assert cps.inductance(6.0, 30.0, 1e9) == pytest.approx(at_onset, rel=1e-6, abs=0)
    assert cps.inductance(6.0, 30.0, 50e9) < at_onset
    assert cps.inductance(6.0, 30.0, 50e9) > cps.inductance_external(6.0, 30.0, 3.0)


def test_onset_above_frequency_limit_is_clamped():
    thin = Stack(tm2_thickness_um=0.05)
    assert math.isfinite(cps.inductance(6.0, 30.0, 1e9, stack=thin))


def test_no_loss_tangent_gives_no_g():
    assert cps.conductance(6.0, 30.0, 24e9) == 0.0
    lossy = Stack(loss_tangent=1e-3)
    assert cps.line(6.0, 30.0, 24e9, stack=lossy).q < cps.line(6.0, 30.0, 24e9).q


# ---------------------------------------------------------------------------
#  Limits and bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("width, spacing", [(2.0, 30.0), (6.0, 6.0), (22.5, 30.0), (13.32, 6.0)])
def test_geometry_at_limit_passes(width, spacing):
    assert cps.line(width, spacing, 24e9).z0 > 0


@pytest.mark.parametrize("width, spacing, match", [
    (1.999, 30.0, "minimum width"),
    (6.0, 5.999, "twice the conductor"),
    (22.501, 30.0, "quasi-static"),
    (13.33, 6.0, "thickness correction"),
    (0.0, 30.0, "positive"),
    (6.0, -30.0, "positive"),
])
def test_geometry_past_limit_fails(width, spacing, match):
    with pytest.raises(LineError, match=match):
        cps.line(width, spacing, 24e9)


def test_thickness_step_worked_example():
    # 1.25 x 3 / pi x (1 + ln(8 pi)) = 5.042 um for TopMetal2 at W = 6 um
    assert cps.thickness_step(6.0, 3.0) == pytest.approx(5.042, rel=1e-3, abs=0)
    assert cps.thickness_step(6.0, 0.0) == 0.0
    assert cps.capacitance_air(6.0, 30.0, 0.0) == EPS0 * 2 * cps.half_space_factor(6.0, 30.0)


def test_coupling_fit_range_follows_shield_depth():
    # shunted strips sit 4.93 um over the shield, so S/h = 10 at S = 49.3 um
    cps.check_geometry(6.0, 49.3, shunt=True)
    with pytest.raises(LineError, match="coupled-line fit"):
        cps.check_geometry(6.0, 49.31, shunt=True)
    cases = [(30.0, (3.0, 30.0), (2.99, 30.0)), (100.0, (10.0, 10.0), (10.0, 9.99)),
             (2.0, (20.0, 20.0), (20.01, 20.0))]
    for depth, inside, outside in cases:
        cps.check_geometry(*inside, stack=Stack(shield_height_um=depth))
        with pytest.raises(LineError, match="coupled-line fit"):
            cps.check_geometry(*outside, stack=Stack(shield_height_um=depth))
    cps.check_geometry(2.99, 30.0, stack=Stack(shield_height_um=30.0, shielded=False))


def test_shunted_spacing_limit_follows_stack_height():
    cps.check_geometry(6.0, 15.6, shunt=True)
    with pytest.raises(LineError, match="twice the conductor"):
        cps.check_geometry(6.0, 15.59, shunt=True)


@pytest.mark.parametrize("freq", [100e9, 1.0])
def test_frequency_at_limit_passes(freq):
    assert cps.line(6.0, 30.0, freq).l > 0


@pytest.mark.parametrize("freq", [100.001e9, 0.0, -24e9])
def test_frequency_past_limit_fails(freq):
    with pytest.raises(LineError, match="frequency"):
        cps.line(6.0, 30.0, freq)


@pytest.mark.parametrize("fill", [0.0, 1.0, -0.5])
def test_bar_fill_past_limit_fails(fill):
    with pytest.raises(LineError, match="bar fill"):
        cps.capacitance(6.0, 30.0, bar_fill=fill)


@pytest.mark.parametrize("value", ["6", None, float("nan"), float("inf"), True])
def test_garbled_width_fails(value):
    with pytest.raises(LineError):
        cps.line(value, 30.0, 24e9)


@pytest.mark.parametrize("value", ["24e9", None, float("nan")])
def test_garbled_frequency_fails(value):
    with pytest.raises(LineError):
        cps.resistance(6.0, 30.0, value)


def test_plate_ratio_needs_cross_ratio_of_one_or_more():
    assert cps.plate_ratio(1.0) == 0.0
    with pytest.raises(LineError):
        cps.plate_ratio(0.999)


@pytest.mark.parametrize("width", [5.0, 7.0, 10.0, 12.0])
@pytest.mark.parametrize("shunt", [False, True])
def test_widest_spacing_holds_and_half_a_micron_more_does_not(width, shunt):
    widest = cps.widest_spacing(width, shunt)
    cps.check_geometry(width, widest, shunt)
    with pytest.raises(LineError):
        cps.check_geometry(width, widest + 0.5 + 1e-6, shunt)
