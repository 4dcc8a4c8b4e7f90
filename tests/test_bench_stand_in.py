# ---------------------------------------------------------------------------
#  test_bench_stand_in.py : tune and start-up benches on a known tank
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from imptune import cli, openend, render, spice, startup, traces, tune, waveform
from imptune import design as design_file

ROOT = Path(__file__).resolve().parent.parent
LO24 = ROOT / "designs" / "lo24.toml"

TANK_OHM = 2000.0
TANK_F   = 150e-15
TANK_GHZ = 24.0
GAIN_MS  = 1.0
LIMIT_MA = 0.3

# clamped tank, gains from fixed-seed runs of this deck
CLAMP_V   = 0.32
CLAMP_MS  = 20.0
INSIDE_MS = 0.615
PAST_MS   = 0.61
DEAD_MS   = 0.3


def tank():
    """Parallel tank with a negative conductance that saturates at LIMIT_MA and
    follows the current drawn out of ibias (the core's own 100 kohm and rref
    share the reference, so rref carries half of it)."""
    inductance = 1.0 / ((2 * math.pi * TANK_GHZ * 1e9) ** 2 * TANK_F)
    return "\n".join([
        f"rtank  la0  lb0  {TANK_OHM}",
        f"ctank  la0  lb0  {TANK_F}",
        f"ltank  la0  lb0  {inductance}",
        "rtail  tail 0    1k",
        "vsense nref ibias 0",
        "rref   vdd  nref  100k",
        f"bneg   la0  lb0  i = -{LIMIT_MA}m * tanh({GAIN_MS / LIMIT_MA} * v(la0, lb0))"
        " * min(abs(i(vsense)) / 1u, 1)",
    ])


def clamped_tank(gain_ms, slow_supply=False):
    """Parallel tank whose envelope grows at (gain - 1/TANK_OHM) / 2C from the
    noise until a steep conductance holds it near 2 CLAMP_V peak to peak. The
    slow supply adds 1 mA of load and an RC of 2 ns on vdd."""
    inductance = 1.0 / ((2 * math.pi * TANK_GHZ * 1e9) ** 2 * TANK_F)
    lines = [
        f"rtank  la0  lb0  {TANK_OHM}",
        f"ctank  la0  lb0  {TANK_F}",
        f"ltank  la0  lb0  {inductance}",
        "vsense nref ibias 0",
        "rref   vdd  nref  100k",
        f"bneg   la0  lb0  i = -{gain_ms}m * v(la0, lb0) * min(abs(i(vsense)) / 1u, 1)",
        f"bclamp la0  lb0  i = {CLAMP_MS}m * (max(v(la0, lb0) - {CLAMP_V}, 0) + min(v(la0, lb0) + {CLAMP_V}, 0))",
    ]
    if slow_supply:
        lines += ["rload  vdd  0     1.2k", "rslow  vdd  slow  1k", "cslow  slow 0     2p"]
    return "\n".join(lines)


def stand_in(tmp_path, stand_in_core, stand_in_line, body):
    cells = design_file.load(LO24)["line"]["cells"]
    core = stand_in_core(body, cells)
    line = stand_in_line(cells)
    header = tmp_path / "header.spice"
    header.write_text(f".temp 27\n.param vdd=1.2\n.option seed=11\n.include {line}\n")
    return header, core


@pytest.fixture
def bench(tmp_path, stand_in_core, stand_in_line):
    design = design_file.load(LO24)
    cells = design["line"]["cells"]
    core = stand_in_core(tank(), cells)
    line = stand_in_line(cells)
    header = tmp_path / "header.spice"
    header.write_text(f".temp 27\n.param vdd=1.2\n.option seed=11\n.include {line}\n")
    return design, core, line, header


def command(capsys, folder, header, core, *options):
    status = cli.main(["startup", "--design", str(LO24), "--folder", str(folder), "--header", str(header),
                       "--netlist", str(core), "--vdd", "1.2", *options])
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return status, values


def waveform_of(folder):
    columns = traces.read(folder / "startup.txt", startup.COLUMNS + ("i(vdd)",))
    return columns["time"], columns["v(la0)"] - columns["v(lb0)"], columns["i(vdd)"]


def envelope(time, differential, at, window=20 / (TANK_GHZ * 1e9)):
    keep = (time > at - window) & (time <= at)
    return float(np.ptp(differential[keep]))


def ninety_percent_ns(time, differential):
    """End of the first period that reaches 90 % of the last window's swing, settled or not."""
    final = waveform.swing(time, differential, startup.PERIODS)
    period = 1.0 / waveform.frequency(time, differential, startup.PERIODS)
    edges = np.arange(time[0], time[-1], period)
    for start, stop in zip(edges[:-1], edges[1:]):
        keep = (time >= start) & (time <= stop)
        if np.ptp(differential[keep]) >= startup.THRESHOLD * final:
            return stop * 1e9
    return math.inf


def test_tune_frequency_against_open_end(tmp_path, bench):
    design, core, line, header = bench
    small = openend.sweep(design, tmp_path / "sweep", [f".include {header}"], core, None, 1.2, (0.0,))[0]
    assert small.loop_gain == pytest.approx(GAIN_MS * TANK_OHM / 1000, rel=1e-2)

    text = render.template("templates/benches/tune.sp.j2", design=design, design_path="lo24",
                           generator="test")
    text = text.replace("* swvco tune bench", f"* swvco tune bench\n.include {header}\n.include {core}", 1)
    spice.run(tmp_path / "tune", "tune.sp", text.replace(".control", ".control\nset num_threads=1", 1))
    points = tune.read_points(tmp_path / "tune")
    assert all(point.settled for point in points)
    for point in points:
        assert point.freq_ghz == pytest.approx(small.freq_ghz, rel=5e-3)


def test_start_time_against_exponential_growth(tmp_path, bench):
    design, core, line, header = bench
    chosen, found, ended = startup.run(LO24, tmp_path, header, core, 1.2)
    assert found.started and ended == "settled"

    # The envelope grows as exp(t (G_neg - G_loss) / 2C) from the noise,
    # whose peak-to-peak value is about 2 sqrt(2) times its rms.
    rate = (chosen.loop_gain - 1) * chosen.loss_ms * 1e-3 / (2 * chosen.c_ff * 1e-15)
    noise_vpp = 2 * math.sqrt(2) * startup.NOISE_UV * 1e-6
    predicted = startup.RAMP_NS + math.log(startup.THRESHOLD * found.settled_vpp / noise_vpp) / rate * 1e9
    assert predicted / 1.5 < found.t_start_ns < predicted * 1.5


# ---------------------------------------------------------------------------
#  Early end of the start-up bench
# ---------------------------------------------------------------------------

def test_start_just_inside_the_limit_is_not_cut(tmp_path, capsys, stand_in_core, stand_in_line):
    header, core = stand_in(tmp_path, stand_in_core, stand_in_line, clamped_tank(INSIDE_MS))
    status, values = command(capsys, tmp_path / "run", header, core)
    assert status == cli.SUCCESS
    assert values["started"] == "1" and values["end_code"] in (str(startup.CODES["window"]), str(startup.CODES["settled"]))
    assert startup.LIMIT_NS - 0.5 < float(values["t_start_ns"]) <= startup.LIMIT_NS

    # the envelope grows at the tank's rate, well under the bound of the deck
    time, differential, _ = waveform_of(tmp_path / "run")
    rate = (INSIDE_MS - 1e3 / TANK_OHM) * 1e-3 / (2 * TANK_F)
    measured = math.log(envelope(time, differential, 16e-9) / envelope(time, differential, 12e-9)) / 4e-9
    assert measured == pytest.approx(rate, rel=0.05)
    chosen = openend.worst(openend.parse((tmp_path / "run" / "sweep" / "open_end.log").read_text(),
                                         startup.sweep_points(1.2)))
    assert startup.growth_bound(chosen) > 1.5 * measured


def test_start_just_past_the_limit_ends_there(tmp_path, capsys, stand_in_core, stand_in_line):
    header, core = stand_in(tmp_path, stand_in_core, stand_in_line, clamped_tank(PAST_MS))
    status, values = command(capsys, tmp_path / "full", header, core, "--no-early-end")
    assert status == cli.SUCCESS and values["end_code"] == str(startup.CODES["window"])
    assert "t_start_ns" not in values
    time, differential, _ = waveform_of(tmp_path / "full")
    assert startup.LIMIT_NS < ninety_percent_ns(time, differential) < startup.LIMIT_NS + 0.5

    status, values = command(capsys, tmp_path / "run", header, core)
    assert status == cli.SUCCESS
    assert values["started"] == "0" and values["end_code"] == str(startup.CODES["limit"]) and "t_start_ns" not in values
    assert float(values["end_ns"]) == pytest.approx(startup.LIMIT_NS, abs=0.01)


def test_dead_core_ends_early(tmp_path, capsys, stand_in_core, stand_in_line):
    header, core = stand_in(tmp_path, stand_in_core, stand_in_line, clamped_tank(DEAD_MS))
    status, values = command(capsys, tmp_path / "run", header, core)
    assert status == cli.SUCCESS
    assert values["started"] == "0" and values["end_code"] == str(startup.CODES["growth"]) and "t_start_ns" not in values
    assert float(values["end_ns"]) < 5.0


def test_growth_rule_waits_for_the_supply(tmp_path, capsys, stand_in_core, stand_in_line):
    header, core = stand_in(tmp_path, stand_in_core, stand_in_line, clamped_tank(DEAD_MS, slow_supply=True))
    status, values = command(capsys, tmp_path / "run", header, core)
    assert status == cli.SUCCESS
    assert values["end_code"] == str(startup.CODES["growth"]) and "t_start_ns" not in values
    end_ns = float(values["end_ns"])
    assert 6.0 < end_ns < startup.LIMIT_NS

    # the mean supply current of the two windows moved by more than 1 % a pause earlier
    time, _, supply = waveform_of(tmp_path / "run")
    window = 20 / (TANK_GHZ * 1e9)
    before = end_ns * 1e-9 - startup.CHECK_NS * 1e-9
    early = supply[(time > before - 2 * window) & (time <= before - window)].mean()
    late = supply[(time > before - window) & (time <= before)].mean()
    assert abs(late - early) > startup.SUPPLY_TOLERANCE * abs(late)


@pytest.mark.parametrize("damage", ["trace", "log"])
def test_unreadable_run_fails(tmp_path, stand_in_core, stand_in_line, monkeypatch, damage):
    header, core = stand_in(tmp_path, stand_in_core, stand_in_line, clamped_tank(DEAD_MS))
    real_run = spice.run

    def damaged_run(folder, deck_name, text):
        log = real_run(folder, deck_name, text)
        if deck_name != "startup.sp":
            return log
        if damage == "trace":
            path = folder / "startup.txt"
            path.write_text(path.read_text().splitlines()[0] + "\n")
            return log
        return log.replace("startup_end", "startup_xyz")

    monkeypatch.setattr(spice, "run", damaged_run)
    assert cli.main(["startup", "--design", str(LO24), "--folder", str(tmp_path / "run"), "--header", str(header),
                     "--netlist", str(core), "--vdd", "1.2"]) == cli.FAILURE
