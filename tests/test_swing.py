# ---------------------------------------------------------------------------
#  test_swing.py : swing prediction and per-tap varactor C
# ---------------------------------------------------------------------------
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from imptune import line as line_model
from imptune import design as design_file
from imptune import loaded, size, spec as spec_file, tune, varactor
from imptune.line import LineError
from imptune.size import SizeError
from imptune.varactor import VaractorError

ROOT   = Path(__file__).resolve().parent.parent
SPEC   = spec_file.read(ROOT / "specs" / "lo24.toml")
WIRING = size.Reference("test", 5.0, 20.0, 0.1)
VDD    = 1.2

# gate sweep of vdd +- 0.7 V on the 0.05 V grid
GATE_V = tuple(np.round(np.arange(0.5, 1.9 + 1e-9, 0.05), 6))


def bowl(floor_ff, curve):
    """C(v) = floor + curve (v - vdd)^2, whose average over a sine of peak A is floor + curve A^2 / 2."""
    return tuple(floor_ff + curve * (v - VDD) ** 2 for v in GATE_V)


def swept_rows(curve=0.0):
    rows = []
    for vctrl, c_ff, q in [(0.0, 2.0, 20.0), (0.6, 1.5, 13.6), (1.2, 1.0, 38.0)]:
        rows.append({"vctrl_v": vctrl, "c_ff": c_ff, "c_eff_ff": c_ff + curve * varactor.AMPLITUDE_V ** 2 / 2,
                     "q_rf": q, "gate_v": GATE_V, "gate_ff": bowl(c_ff, curve)})
    return rows


def design_of(pitch=18.0, fingers=6):
    return size.skeleton(SPEC, 8.0, 40.0, pitch, fingers, 0.0, 24, 52)


# ---------------------------------------------------------------------------
#  Open-end swing
# ---------------------------------------------------------------------------
def test_swing_of_a_tail_limited_pair_by_hand():
    # 1.882 mA into 2 mS: 2/pi x 1.882 / 2 = 0.599 V peak, 1.198 Vpp
    assert size.open_end_swing(1.882, 2.0, VDD) == pytest.approx(0.5991, abs=1e-4)


@pytest.mark.parametrize("tail, limited", [(2.199, False), (2.2, True)])
def test_swing_is_held_by_the_headroom(tail, limited):
    # 2 (1.2 - 0.5) = 1.4 V differential, reached by 1.4 pi / 2 = 2.199 mA into 1 mS
    found = size.open_end_swing(tail, 1.0, VDD)
    if limited:
        assert found == pytest.approx(2 * (VDD - size.TAIL_NODE_V), rel=1e-12)
    else:
        assert found == pytest.approx(2 / math.pi * tail, rel=1e-12)
        assert found < 1.4


@pytest.mark.parametrize("tail, loss, vdd", [
    (0.0, 2.0, VDD), (1.9, -1.0, VDD), (1.9, 0.0, VDD), (float("nan"), 2.0, VDD), ("1.9", 2.0, VDD),
    (1.9, 2.0, None), (1.9, float("inf"), VDD), (True, 2.0, VDD), (1.9, 2.0, size.TAIL_NODE_V)])
def test_swing_of_missing_or_garbled_input_fails(tail, loss, vdd):
    with pytest.raises(SizeError):
        size.open_end_swing(tail, loss, vdd)


# ---------------------------------------------------------------------------
#  Standing wave
# ---------------------------------------------------------------------------
def test_standing_wave_is_one_at_the_open_end_and_zero_at_the_short():
    cascade = loaded.Cascade(6.0, 30.0, 16, 20.0, 10.0)
    shape = cascade.standing_wave(24e9)
    assert len(shape) == 17
    assert shape[0] == 1.0
    assert shape[-1] == 0.0
    assert np.all(np.diff(shape) < 0)


def test_standing_wave_of_an_unloaded_line_is_a_sine():
    # V_k / V_0 = sin(beta (N - k) d) / sin(beta N d) on a uniform line
    cells, pitch, freq = 32, 20.0, 24e9
    cascade = loaded.Cascade(6.0, 30.0, cells, pitch, 0.0)
    figures = line_model.line(6.0, 30.0, freq)
    beta = 2 * math.pi * freq * math.sqrt(figures.l * figures.c)
    distance = (cells - np.arange(cells + 1)) * pitch * 1e-6
    expected = np.sin(beta * distance) / math.sin(beta * cells * pitch * 1e-6)
    assert cascade.standing_wave(freq) == pytest.approx(expected, abs=2e-3)


def test_tap_swings_halve_the_differential_peak_on_the_wave():
    assert size.tap_swings(1.2, [1.0, 0.5, 0.0]) == pytest.approx([0.6, 0.3, 0.0], abs=1e-12)


@pytest.mark.parametrize("swing, shape", [
    (-0.1, [1.0]), (float("nan"), [1.0]), (1.0, []), (1.0, [1.0, float("nan")]), (1.0, [1.0, -0.1])])
def test_tap_swings_of_garbled_input_fail(swing, shape):
    with pytest.raises(SizeError):
        size.tap_swings(swing, shape)


# ---------------------------------------------------------------------------
#  Per-tap C
# ---------------------------------------------------------------------------
def test_swing_average_of_a_bowl_by_hand():
    row = swept_rows(curve=1.0)[0]
    for amplitude in (0.0, 0.3, 0.7):
        assert varactor.swing_capacitance(row, VDD, amplitude) == pytest.approx(2.0 + amplitude ** 2 / 2, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_per_tap_average_follows_each_tap_in_either_order(order):
    rows = swept_rows(curve=1.0)
    amplitudes = [0.6, 0.1, 0.4][::order]
    found = [size.swing_at(rows, 0.0, VDD, amplitude) for amplitude in amplitudes]
    assert found == pytest.approx([2.0 + amplitude ** 2 / 2 for amplitude in amplitudes], abs=1e-3)
    assert found[0] != found[1] != found[2]


def test_swing_between_rows_is_interpolated():
    rows = swept_rows(curve=1.0)
    assert size.swing_at(rows, 0.3, VDD, 0.4) == pytest.approx((2.0 + 1.5) / 2 + 0.08, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_more_c_at_the_open_end_tunes_lower_than_at_the_short(order):
    # a tap's C weighs by its V^2, so the open end counts most
    loads = [14.0] * 4 + [10.0] * 12
    cascade = loaded.Cascade(6.0, 30.0, 16, 20.0, loads[::order])
    uniform = loaded.Cascade(6.0, 30.0, 16, 20.0, sum(loads) / len(loads))
    found, middle = loaded.resonance_hz(cascade), loaded.resonance_hz(uniform)
    assert (found < middle) if order == 1 else (found > middle)


def test_equal_loads_per_cell_give_the_uniform_cascade():
    per_cell = loaded.Cascade(6.0, 30.0, 16, 20.0, [12.0] * 16, 20.0)
    uniform = loaded.Cascade(6.0, 30.0, 16, 20.0, 12.0, 20.0)
    assert per_cell.admittance(24e9) == pytest.approx(uniform.admittance(24e9), rel=1e-9)


def test_amplitude_past_the_gate_sweep_fails():
    row = swept_rows()[0]
    with pytest.raises(VaractorError, match="leaves the gate sweep"):
        varactor.swing_capacitance(row, VDD, 0.71)


def test_prediction_past_the_gate_sweep_fails_instead_of_clamping():
    # a narrower sweep than the 0.7 V headroom, and a tail that reaches it
    narrow = [dict(row, gate_v=GATE_V[2:-2], gate_ff=row["gate_ff"][2:-2]) for row in swept_rows()]
    with pytest.raises(VaractorError, match="leaves the gate sweep"):
        size.predict(design_of(), narrow, WIRING, 60.0, VDD, tail_ma=20.0)


@pytest.mark.parametrize("row, match", [
    ({"vctrl_v": 0.0, "c_eff_ff": 2.0}, "no gate sweep"),
    ({"vctrl_v": 0.0, "gate_v": GATE_V, "gate_ff": GATE_V[:-1]}, "one finite C"),
    ({"vctrl_v": 0.0, "gate_v": GATE_V, "gate_ff": ("2.0x",) * len(GATE_V)}, "no number"),
    ({"vctrl_v": 0.0, "gate_v": GATE_V, "gate_ff": (float("nan"),) * len(GATE_V)}, "one finite C"),
    ({"vctrl_v": 0.0, "gate_v": GATE_V[::-1], "gate_ff": GATE_V}, "rise strictly"),
    (None, "no gate sweep")])
def test_missing_or_garbled_gate_sweep_fails(row, match):
    with pytest.raises(VaractorError, match=match):
        varactor.swing_capacitance(row, VDD, 0.3)


@pytest.mark.parametrize("amplitude", [float("nan"), "0.3", None])
def test_garbled_amplitude_fails(amplitude):
    with pytest.raises(VaractorError):
        varactor.swing_capacitance(swept_rows()[0], VDD, amplitude)


@pytest.mark.parametrize("loads", [[12.0] * 15, [12.0] * 17, [12.0] * 15 + ["12"], [12.0] * 15 + [-1.0],
                                   [12.0] * 15 + [float("nan")]])
def test_wrong_count_or_garbled_cell_loads_fail(loads):
    with pytest.raises(LineError):
        loaded.Cascade(6.0, 30.0, 16, 20.0, loads)


def test_vctrl_outside_the_rows_fails():
    with pytest.raises(SizeError, match="outside the rows"):
        size.swing_at(swept_rows(), 1.3, VDD, 0.3)


# ---------------------------------------------------------------------------
#  Prediction with the swing
# ---------------------------------------------------------------------------
def test_flat_c_gives_the_fixed_swing_prediction():
    # with C flat over the gate, every swing gives the same C
    rows = swept_rows()
    fixed = size.predict(design_of(), rows, WIRING, 60.0, VDD)
    swung = size.predict(design_of(), rows, WIRING, 60.0, VDD, tail_ma=1.882)
    assert swung.fmin_ghz == pytest.approx(fixed.fmin_ghz, rel=1e-6)
    assert swung.fmax_ghz == pytest.approx(fixed.fmax_ghz, rel=1e-6)
    assert math.isnan(fixed.swing_low_v) and math.isnan(fixed.swing_high_v)


def test_predicted_swing_is_the_tail_over_the_loss_at_each_end():
    rows, design = swept_rows(), design_of()
    found = size.predict(design, rows, WIRING, 60.0, VDD, tail_ma=1.882)
    line = design["line"]
    for vctrl, freq_ghz, swing in ((0.0, found.fmin_ghz, found.swing_low_v), (VDD, found.fmax_ghz, found.swing_high_v)):
        row = next(row for row in rows if row["vctrl_v"] == vctrl)
        lossy = loaded.Cascade(line["width_um"], line["spacing_um"], line["cells"], line["pitch_um"],
                               6 * row["c_ff"], row["q_rf"], bar_fill=0.5, fixed_ff=WIRING.tap_ff)
        loss_ms = lossy.admittance(freq_ghz * 1e9).real * 1e3 + WIRING.routing_ms
        assert swing == pytest.approx(2 / math.pi * 1.882 / loss_ms, rel=1e-3)


def test_larger_swing_on_a_bowl_lowers_both_ends():
    rows, design = swept_rows(curve=1.0), design_of()
    small = size.predict(design, rows, WIRING, 60.0, VDD, tail_ma=0.5)
    large = size.predict(design, rows, WIRING, 60.0, VDD, tail_ma=1.5)
    assert large.swing_low_v > small.swing_low_v
    assert large.fmin_ghz < small.fmin_ghz and large.fmax_ghz < small.fmax_ghz


def test_headroom_of_lo24_stays_inside_the_gate_sweep_of_the_characterisation():
    assert SPEC.supply[1] - size.TAIL_NODE_V <= varactor.SWING_MAX_V + 1e-12


# ---------------------------------------------------------------------------
#  Client design against its search trial
# ---------------------------------------------------------------------------
def test_client_swing_against_its_search_trial(tmp_path):
    # The search recorded the trial's least tune swing as margin_swing over
    # the 0.6 Vpp row, so the tune testbench need not run here.
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice and PDK_ROOT are needed for the varactor and pair runs")
    design = design_file.load(ROOT / "designs" / "lo24.toml")
    sizing = design["sizing"]
    reference = size.Reference(sizing["reference_source"], sizing["reference_tap_ff"], sizing["reference_end_ff"],
                               sizing["reference_routing_ms"])
    tail = sizing["settled_tail_tt_ma"]
    corner = next(corner for corner in varactor.corners() if corner["name"] == "tt")
    rows = varactor.characterise(corner, {"fingers": 4, **size.VARACTOR}, tmp_path / "varactor", vdd=VDD)
    pair_ff = size.pair_admittance(design["pair"]["fingers"], tail, tmp_path / "pair", "tt", 27, VDD)[0]

    # the inputs of the file's own prediction
    fixed = size.predict(design, rows, reference, pair_ff, VDD)
    assert (fixed.fmin_ghz, fixed.fmax_ghz) == pytest.approx(
        (sizing["predicted_fmin_ghz"], sizing["predicted_fmax_ghz"]), abs=1e-3)

    found = size.predict(design, rows, reference, pair_ff, VDD, tail_ma=tail)
    trial_vpp = tune.SWING_MIN_VPP * (1 + sizing["margin_swing"])
    predicted_vpp = 2 * min(found.swing_low_v, found.swing_high_v)
    assert 0.8 < predicted_vpp / trial_vpp < 1.25, f"predicted {predicted_vpp:.3f} Vpp against {trial_vpp:.3f} Vpp"
