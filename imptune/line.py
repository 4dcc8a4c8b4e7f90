# ---------------------------------------------------------------------------
#  line.py : closed-form coplanar stripline model
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass, replace

from scipy.special import ellipk

from .errors import ImptuneError

ASSUMPTION = ("Line L, C, R and G are closed-form estimates: quasi-static conformal mapping "
              "of a coplanar stripline in the oxide stack with published corrections for the "
              "strip thickness and for the field between the half spaces, skin-effect conductor "
              "loss, and an ideal floating shield that removes substrate loss. The unit tests "
              "compare the closed form with a finite-difference solve of the cross-section. "
              "No field solver was run for these figures.")

MU0  = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
C0   = 1 / math.sqrt(MU0 * EPS0)
ETA0 = MU0 * C0

# ---------------------------------------------------------------------------
#  SG13G2 stack
# ---------------------------------------------------------------------------
# Thicknesses, sheet resistances and permittivities come from the kit's
# interconnect technology file (SG13G2 ITF, typical). Heights are taken from
# the bottom of TopMetal2. The kit's KLayout cross-section script for EM
# simulation puts Metal1 top 9.77 um below TopMetal2, against 9.73 um in the
# ITF. The ITF holds no loss tangent, so G stays zero unless one is given.


class LineError(ImptuneError):
    pass


@dataclass(frozen=True)
class Stack:
    eps_oxide:          float = 4.1
    eps_nitride:        float = 6.6
    tm2_thickness_um:   float = 3.0
    tm2_sheet_ohm:      float = 0.011
    tm1_thickness_um:   float = 2.0
    tm1_sheet_ohm:      float = 0.018
    tm1_gap_um:         float = 2.8      # TopMetal1 top to TopMetal2 bottom
    shield_height_um:   float = 9.73     # Metal1 top to TopMetal2 bottom
    oxide_cover_um:     float = 3.0      # above TopMetal2 bottom
    nitride_cover_um:   float = 0.4
    shield_to_sub_um:   float = 1.08     # Metal1 bottom to substrate
    loss_tangent:       float = 0.0
    shielded:           bool  = True


SG13G2 = Stack()

# Metal corners of the line. The SG13G2 process specification gives ranges
# for the sheet resistances (section 2.13: TopMetal2 7.5 to 14.5 mohm,
# TopMetal1 15 to 21 mohm) and for the permittivities (section 1.1, figure
# 1.1.1: oxide 4.1 +- 0.1, nitride 6.6 +- 0.1), and typical values only for
# every metal and dielectric thickness (section 2.16), which stay typical.
# The slow line takes the most resistive metal and the highest permittivity,
# so it has the most loss and the lowest frequency, and the fast line the
# opposite.
METAL_CORNERS = {
    "typical": SG13G2,
    "slow": replace(SG13G2, tm2_sheet_ohm=0.0145, tm1_sheet_ohm=0.021, eps_oxide=4.2, eps_nitride=6.7),
    "fast": replace(SG13G2, tm2_sheet_ohm=0.0075, tm1_sheet_ohm=0.015, eps_oxide=4.0, eps_nitride=6.5),
}


def metal_corner(name):
    try:
        return METAL_CORNERS[name]
    except KeyError:
        raise LineError(f"metal corner {name!r} is none of {', '.join(METAL_CORNERS)}") from None

# Geometry limits. The gap must be at least twice the conductor thickness
# and wider than the thickness correction step, which would otherwise close
# it. The upper limit keeps 2W + S under a twentieth of the wavelength in
# oxide at the highest frequency below, so the quasi-static map still
# holds. The coupled-line fit behind the half-space coupling covers W/h and
# S/h from 0.1 to 10, with h the depth of the shield under the strips.
WIDTH_MIN_UM   = 2.0
SPACING_MIN_UM = 2.0
SPAN_MAX_UM    = 75.0
FREQ_MAX_HZ    = 100e9
FIT_MIN        = 0.1
FIT_MAX        = 10.0
RECEDE_UM      = 1e-3


@dataclass(frozen=True)
class Conductor:
    thickness_um: float
    sheet_ohm:    float
    resistivity:  float
    bottom_um:    float


def conductor(shunt, stack=SG13G2):
    """Cross-section of one strip: TopMetal2 alone, or TopMetal2 on TopMetal1."""
    tm2_rho = stack.tm2_sheet_ohm * stack.tm2_thickness_um * 1e-6
    if not shunt:
        return Conductor(stack.tm2_thickness_um, stack.tm2_sheet_ohm, tm2_rho, 0.0)
    tm1_rho = stack.tm1_sheet_ohm * stack.tm1_thickness_um * 1e-6
    thickness = stack.tm2_thickness_um + stack.tm1_gap_um + stack.tm1_thickness_um
    sheet = 1 / (1 / stack.tm2_sheet_ohm + 1 / stack.tm1_sheet_ohm)
    metal = stack.tm2_thickness_um + stack.tm1_thickness_um
    rho = (tm2_rho * stack.tm2_thickness_um + tm1_rho * stack.tm1_thickness_um) / metal
    return Conductor(thickness, sheet, rho, -(stack.tm1_gap_um + stack.tm1_thickness_um))


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LineError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise LineError(f"{name} must be finite, not {value!r}")
    return float(value)


def check_geometry(width_um, spacing_um, shunt=False, stack=SG13G2):
    width_um = _number("width", width_um)
    spacing_um = _number("spacing", spacing_um)
    if width_um <= 0 or spacing_um <= 0:
        raise LineError(f"width and spacing must be positive (W = {width_um:g} um, S = {spacing_um:g} um)")
    strip = conductor(shunt, stack)
    if width_um < WIDTH_MIN_UM:
        raise LineError(f"W = {width_um:g} um is below the {WIDTH_MIN_UM:g} um minimum width")
    spacing_min = max(SPACING_MIN_UM, 2 * strip.thickness_um)
    if spacing_um < spacing_min:
        raise LineError(f"S = {spacing_um:g} um is below {spacing_min:g} um, twice the conductor "
                        f"thickness")
    if 2 * width_um + spacing_um > SPAN_MAX_UM:
        raise LineError(f"2W + S = {2 * width_um + spacing_um:g} um exceeds {SPAN_MAX_UM:g} um, "
                        f"beyond the quasi-static range of the model")
    # The skin-effect rule grows every wall by RECEDE_UM, so the grown strip is checked.
    grow = 2 * RECEDE_UM
    limit = thickness_step(width_um + grow, strip.thickness_um + grow) + grow
    if spacing_um <= limit:
        raise LineError(f"S = {spacing_um:g} um is not wider than {limit:.4g} um, the thickness "
                        f"correction of a {width_um:g} um strip")
    if stack.shielded:
        depth = stack.shield_height_um + strip.bottom_um
        for name, value in (("W/h", width_um / depth), ("S/h", spacing_um / depth)):
            if not FIT_MIN <= value <= FIT_MAX:
                raise LineError(f"{name} = {value:.3g} over the {depth:g} um shield depth lies outside "
                                f"{FIT_MIN:g} to {FIT_MAX:g}, the range of the coupled-line fit")
    return width_um, spacing_um


def widest_spacing(width_um, shunt=False, stack=SG13G2):
    """Widest gap that the model holds for a strip of this width, on the 0.5 um grid."""
    widest = SPAN_MAX_UM - 2 * width_um
    if stack.shielded:
        widest = min(widest, FIT_MAX * (stack.shield_height_um + conductor(shunt, stack).bottom_um))
    return math.floor(widest * 2 + 1e-9) / 2


def check_frequency(freq_hz):
    freq_hz = _number("frequency", freq_hz)
    if not 0 < freq_hz <= FREQ_MAX_HZ:
        raise LineError(f"frequency {freq_hz:g} Hz lies outside 0 to {FREQ_MAX_HZ:g} Hz")
    return freq_hz


# ---------------------------------------------------------------------------
#  Conformal maps
# ---------------------------------------------------------------------------
# Each region is the right half of the cross-section, with the symmetry
# plane as an electric wall. Its edge points map onto a half plane where
# the strip and the grounded boundary become two plates, and the modulus
# follows from the square root of their cross ratio.

def plate_ratio(root):
    """K(k)/K'(k) of two plates whose cross ratio has the square root root."""
    if not root >= 1:
        raise LineError(f"cross-ratio root {root!r} must not be below 1")
    k = (root - 1) / (root + 1)
    return float(ellipk(k * k) / ellipk(1 - k * k))


def half_space_factor(width_um, spacing_um):
    """Differential capacitance of one open half space, in units of its permittivity."""
    inner, outer = spacing_um / 2, spacing_um / 2 + width_um
    return plate_ratio(outer / inner)


def layer_factor(width_um, spacing_um, height_um):
    """Partial-capacitance factor of a layer of the given height over the strips."""
    scale = math.pi / (2 * height_um)
    inner, outer = spacing_um / 2, spacing_um / 2 + width_um
    return plate_ratio(math.tanh(scale * outer) / math.tanh(scale * inner))


def shield_factor(width_um, spacing_um, height_um):
    """Differential capacitance towards a shield at the given depth, in units of its permittivity."""
    scale = math.pi / (2 * height_um)
    inner, outer = spacing_um / 2, spacing_um / 2 + width_um
    return plate_ratio(math.sinh(scale * outer) / math.sinh(scale * inner))


# ---------------------------------------------------------------------------
#  Thick strips
# ---------------------------------------------------------------------------
# Coplanar strips of finite thickness after Gupta, Garg, Bahl and Bhartia,
# "Microstrip Lines and Slotlines", 2nd ed., chapter on coplanar lines,
# coplanar strips, effect of conductor thickness. Each strip is widened and
# the gap narrowed by the step below, and the thin-strip map is taken on
# the new widths. TopMetal2 is thick against the strip width, so the unit
# tests compare the result with a finite-difference solve.

def thickness_step(width_um, thickness_um):
    """Widening of each strip (um), 1.25 t / pi (1 + ln(4 pi W / t))."""
    if thickness_um <= 0:
        return 0.0
    return 1.25 * thickness_um / math.pi * (1 + math.log(4 * math.pi * width_um / thickness_um))


def thickness_factor(width_um, spacing_um, thickness_um):
    """Rise of the differential capacitance in vacuum from the thickness, in units of eps0."""
    step = thickness_step(width_um, thickness_um)
    if not spacing_um > step:
        raise LineError(f"S = {spacing_um:g} um is not wider than the {step:.3g} um thickness correction")
    thick = half_space_factor(width_um + step, spacing_um - step)
    return 2 * (thick - half_space_factor(width_um, spacing_um))


# ---------------------------------------------------------------------------
#  Coupling of the half spaces
# ---------------------------------------------------------------------------
# Adding the two half spaces leaves out the field that leaves the upper
# side of the strips and curls round the outer edges down to the shield.
# That part is taken in a homogeneous medium, as the odd-mode capacitance of
# two thin strips over a ground plane less the two half-space maps. The
# single strip is from Hammerstad and Jensen, "Accurate Models for
# Microstrip Computer-Aided Design", homogeneous-medium impedance. The odd
# mode is from Kirschning and Jansen, "Accurate Wide-Range Design Equations
# for the Frequency-Dependent Characteristic of Parallel Coupled Microstrip
# Lines", static odd-mode impedance, with both permittivities at 1.

def microstrip_impedance(u):
    """Z0 (ohm) of a thin strip of width u h at height h over a plane in vacuum."""
    f = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / u) ** 0.7528)
    return ETA0 / (2 * math.pi) * math.log(f / u + math.sqrt(1 + 4 / (u * u)))


def odd_mode_impedance(u, g):
    """Odd-mode Z0 (ohm) of two thin strips of width u h, gap g h, height h, in vacuum."""
    q1 = 0.8695 * u ** 0.194
    q2 = 1 + 0.7519 * g + 0.189 * g ** 2.31
    q3 = 0.1975 + (16.6 + (8.4 / g) ** 6) ** -0.387 + math.log(g ** 10 / (1 + (g / 3.4) ** 10)) / 241
    q4 = 2 * q1 / (q2 * (math.exp(-g) * u ** q3 + (2 - math.exp(-g)) * u ** -q3))
    q5 = 1.794 + 1.14 * math.log(1 + 0.638 / (g + 0.517 * g ** 2.43))
    q6 = 0.2305 + math.log(g ** 10 / (1 + (g / 5.8) ** 10)) / 281.3 + math.log(1 + 0.598 * g ** 1.154) / 5.1
    q7 = (10 + 190 * g * g) / (1 + 82.3 * g ** 3)
    q8 = math.exp(-6.5 - 0.95 * math.log(g) - (g / 0.15) ** 5)
    q9 = math.log(q7) * (q8 + 1 / 16.5)
    q10 = q4 - q5 / q2 * math.exp(q6 * math.log(u) * u ** -q9)
    single = microstrip_impedance(u)
    return single / (1 - q10 * single / ETA0)


def coupling_factor(width_um, spacing_um, height_um):
    """Differential capacitance missed by adding the half spaces, in units of the permittivity."""
    odd = odd_mode_impedance(width_um / height_um, spacing_um / height_um)
    whole = ETA0 / (2 * odd)
    return whole - half_space_factor(width_um, spacing_um) - shield_factor(width_um, spacing_um, height_um)


# ---------------------------------------------------------------------------
#  Per-unit-length values
# ---------------------------------------------------------------------------

def capacitance_air(width_um, spacing_um, thickness_um):
    """Differential capacitance in vacuum, without shield (F/m)."""
    thin = 2 * half_space_factor(width_um, spacing_um)
    return EPS0 * (thin + thickness_factor(width_um, spacing_um, thickness_um))


def inductance_external(width_um, spacing_um, thickness_um):
    """Loop inductance (H/m) outside the metal.

    The floating bars carry no current along the line, so L is that of the
    line without shield, from its capacitance in vacuum.
    """
    return MU0 * EPS0 / capacitance_air(width_um, spacing_um, thickness_um)


@dataclass(frozen=True)
class Capacitance:
    direct:    float
    shield:    float
    bars:      float
    to_ground: float

    @property
    def differential(self):
        return self.direct + self.shield / 2


def capacitance(width_um, spacing_um, shunt=False, stack=SG13G2, bar_fill=0.5):
    """Capacitance per unit length (F/m) in four parts.

    direct lies between the strips, shield from one strip to the bars, bars
    from the bars to the substrate, and to_ground from one strip through the
    floating bars to the substrate in common mode. bar_fill is the bar width
    over the bar pitch.

    The strips are thin plates at the bottom of the metal. The thickness
    correction lies in the oxide around the walls, and the field that curls
    round the outer edges ends on the shield. The bars are taken as a
    continuous shield, also across the rows left open for the varactors, so
    the capacitance there is an upper estimate.
    """
    width_um, spacing_um = check_geometry(width_um, spacing_um, shunt, stack)
    bar_fill = _number("bar fill", bar_fill)
    if not 0 < bar_fill < 1:
        raise LineError(f"bar fill {bar_fill:g} must lie between 0 and 1")
    strip = conductor(shunt, stack)

    # above the strips, oxide then nitride then air
    oxide_top = stack.oxide_cover_um - strip.bottom_um
    nitride_top = oxide_top + stack.nitride_cover_um
    upper = (half_space_factor(width_um, spacing_um)
             + (stack.eps_nitride - 1) * layer_factor(width_um, spacing_um, nitride_top)
             + (stack.eps_oxide - stack.eps_nitride) * layer_factor(width_um, spacing_um, oxide_top))
    walls = stack.eps_oxide * thickness_factor(width_um, spacing_um, strip.thickness_um)
    direct = EPS0 * (upper + walls)

    # below the strips, oxide down to the shield bars
    if stack.shielded:
        depth = stack.shield_height_um + strip.bottom_um
        lower = stack.eps_oxide * (shield_factor(width_um, spacing_um, depth)
                                   + coupling_factor(width_um, spacing_um, depth))
        shield = 2 * EPS0 * lower
        bars = EPS0 * stack.eps_oxide * (2 * width_um + spacing_um) * bar_fill / stack.shield_to_sub_um
        to_ground = 1 / (1 / shield + 2 / bars)
    else:
        direct += EPS0 * stack.eps_oxide * half_space_factor(width_um, spacing_um)
        shield = bars = to_ground = 0.0
    return Capacitance(direct, shield, bars, to_ground)


def skin_depth(freq_hz, resistivity):
    return math.sqrt(resistivity / (math.pi * freq_hz * MU0))


def resistance_dc(width_um, spacing_um, shunt=False, stack=SG13G2):
    """Loop resistance of both strips at DC (ohm/m)."""
    width_um, spacing_um = check_geometry(width_um, spacing_um, shunt, stack)
    return 2 * conductor(shunt, stack).sheet_ohm / (width_um * 1e-6)


def resistance_skin(width_um, spacing_um, freq_hz, shunt=False, stack=SG13G2):
    """Loop resistance in the skin-effect limit (ohm/m), by Wheeler's incremental inductance rule.

    Every wall is receded by a small step into the metal, and the rise of
    the external inductance times Rs/mu0 gives the loss.
    """
    width_um, spacing_um = check_geometry(width_um, spacing_um, shunt, stack)
    freq_hz = check_frequency(freq_hz)
    strip = conductor(shunt, stack)
    surface = strip.resistivity / skin_depth(freq_hz, strip.resistivity)
    step = RECEDE_UM
    receded = inductance_external(width_um - 2 * step, spacing_um + 2 * step, strip.thickness_um - 2 * step)
    grown = inductance_external(width_um + 2 * step, spacing_um - 2 * step, strip.thickness_um + 2 * step)
    slope = (receded - grown) / (2 * step * 1e-6)
    return surface / MU0 * slope


def _onset_hz(strip):
    # skin depth equal to half the conductor thickness
    return strip.resistivity / (math.pi * MU0 * (strip.thickness_um * 1e-6 / 2) ** 2)


def resistance(width_um, spacing_um, freq_hz, shunt=False, stack=SG13G2):
    """Loop resistance (ohm/m), the DC and skin-effect values added in quadrature."""
    dc = resistance_dc(width_um, spacing_um, shunt, stack)
    skin = resistance_skin(width_um, spacing_um, freq_hz, shunt, stack)
    return math.hypot(dc, skin)


def inductance(width_um, spacing_um, freq_hz, shunt=False, stack=SG13G2):
    """Loop inductance (H/m), external plus internal.

    Above the skin onset the internal reactance equals the skin resistance.
    Below it the internal part is held at its value at the onset, so it
    stays finite towards DC.
    """
    width_um, spacing_um = check_geometry(width_um, spacing_um, shunt, stack)
    freq_hz = check_frequency(freq_hz)
    strip = conductor(shunt, stack)
    external = inductance_external(width_um, spacing_um, strip.thickness_um)
    onset = min(_onset_hz(strip), FREQ_MAX_HZ)
    at = max(freq_hz, onset)
    internal = resistance_skin(width_um, spacing_um, at, shunt, stack) / (2 * math.pi * at)
    return external + internal


def conductance(width_um, spacing_um, freq_hz, shunt=False, stack=SG13G2):
    """Differential shunt conductance (S/m) from the oxide loss tangent only."""
    freq_hz = check_frequency(freq_hz)
    return 2 * math.pi * freq_hz * capacitance(width_um, spacing_um, shunt, stack).differential * stack.loss_tangent


# ---------------------------------------------------------------------------
#  Line figures
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Line:
    width_um:   float
    spacing_um: float
    freq_hz:    float
    shunt:      bool
    l:          float
    c:          float
    c_direct:   float
    c_shield:   float
    c_ground:   float
    r:          float
    r_dc:       float
    g:          float
    z0:         float
    eps_eff:    float
    beta:       float
    alpha:      float

    @property
    def q(self):
        return self.beta / (2 * self.alpha) if self.alpha > 0 else math.inf


def line(width_um, spacing_um, freq_hz, shunt=False, stack=SG13G2, bar_fill=0.5):
    width_um, spacing_um = check_geometry(width_um, spacing_um, shunt, stack)
    freq_hz = check_frequency(freq_hz)
    strip = conductor(shunt, stack)
    caps = capacitance(width_um, spacing_um, shunt, stack, bar_fill)
    l = inductance(width_um, spacing_um, freq_hz, shunt, stack)
    c = caps.differential
    r = resistance(width_um, spacing_um, freq_hz, shunt, stack)
    g = conductance(width_um, spacing_um, freq_hz, shunt, stack)

    omega = 2 * math.pi * freq_hz
    gamma = complex(r, omega * l) * complex(g, omega * c)
    gamma = gamma ** 0.5
    z0 = (complex(r, omega * l) / complex(g, omega * c)) ** 0.5
    eps_eff = C0 * C0 * inductance_external(width_um, spacing_um, strip.thickness_um) * c
    return Line(width_um, spacing_um, freq_hz, bool(shunt), l, c, caps.direct, caps.shield,
                caps.to_ground, r, resistance_dc(width_um, spacing_um, shunt, stack), g,
                z0.real, eps_eff, gamma.imag, gamma.real)
