# ---------------------------------------------------------------------------
#  test_tune.py : figures of the tune testbench
# ---------------------------------------------------------------------------
import tomllib
from pathlib import Path

import numpy as np
import pytest

from imptune import cli, traces, tune
from imptune.tune import Point, TuneError

HEADER = ("time",) + tune.COLUMNS


def waves(frequency=24e9, swing=1.0, vctrl=0.0, idd_ma=2.0, tail=0.3, vdd=1.2,
          periods=80, points=40, envelope=None):
    """Columns of one tuning point: la0 and lb0 in antiphase around vdd."""
    time = np.arange(periods * points) / (points * frequency)
    scale = np.ones_like(time) if envelope is None else envelope(time)
    half = 0.25 * swing * scale * np.sin(2 * np.pi * frequency * time + 0.2)
    return {"time": time, "v(la0)": vdd + half, "v(lb0)": vdd - half,
            "v(vctrl)": np.full_like(time, vctrl), "v(xcore.tail)": np.full_like(time, tail),
            "i(vdd)": np.full_like(time, -idd_ma * 1e-3)}


def write(path, columns):
    rows = np.column_stack([columns[name] for name in HEADER])
    lines = ["  ".join(HEADER)] + ["  ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
#  one point
# ---------------------------------------------------------------------------

def test_known_sine_gives_frequency_swing_and_current():
    found = tune.point(waves(frequency=24.3e9, swing=0.8, idd_ma=2.4))
    assert found.settled
    assert found.freq_ghz == pytest.approx(24.3, rel=1e-4)
    # peak to peak of la0 - lb0, not of one side and not the peak
    assert found.swing_vpp == pytest.approx(0.8, rel=2e-3)
    assert found.idd_ma == pytest.approx(2.4, rel=1e-6)


def test_oxide_and_drain_peaks():
    found = tune.point(waves(swing=1.0, vctrl=0.0, tail=0.3, vdd=1.2))
    assert found.vox_peak_v == pytest.approx(1.2 + 0.25, rel=2e-3)
    assert found.vds_peak_v == pytest.approx(1.2 + 0.25 - 0.3, rel=2e-3)


def test_decaying_point_is_unsettled():
    found = tune.point(waves(envelope=lambda time: np.exp(-time / 1e-9)))
    assert not found.settled


def test_dead_point_is_unsettled():
    columns = waves()
    columns["v(la0)"] = np.full_like(columns["time"], 1.2)
    columns["v(lb0)"] = np.full_like(columns["time"], 1.2)
    assert not tune.point(columns).settled


@pytest.mark.parametrize("change, settled", [(0.019, True), (0.021, False)])
def test_settling_limit_on_growth(change, settled):
    # the last 20 periods larger than the 20 before by the given share
    edge = 60 / 24e9

    def envelope(time):
        return np.where(time < edge, 1.0, 1.0 + change)
    assert tune.point(waves(envelope=envelope)).settled is settled


# ---------------------------------------------------------------------------
#  over the tuning points
# ---------------------------------------------------------------------------

def make(freq, swing, idd, settled=True):
    return Point(0.0, freq, swing, idd, 1.0, 1.0, settled)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_least_and_greatest_in_any_order(order):
    points = [make(23.0, 0.9, 2.1), make(24.5, 0.7, 2.3), make(25.5, 1.1, 1.9)]
    found = tune.figures([points[index] for index in order])
    assert found["fmin_ghz"] == 23.0
    assert found["fmax_ghz"] == 25.5
    assert found["swing_vpp"] == 0.7
    assert found["idd_ma"] == 2.3
    assert found["range_pct"] == pytest.approx(200 * 2.5 / 48.5)


def test_one_unsettled_point_gives_no_figures():
    points = [make(23.0, 0.9, 2.1), make(24.5, 0.7, 2.3, settled=False), make(25.5, 1.1, 1.9)]
    assert tune.figures(points) is None
    assert "fmin_ghz" not in tune.report(points)
    assert "unsettled_points = 1" in tune.report(points)


def test_no_points_fails():
    with pytest.raises(TuneError):
        tune.figures([])


# ---------------------------------------------------------------------------
#  files
# ---------------------------------------------------------------------------

def test_run_folder_prints_figures(tmp_path, capsys):
    for index, freq in enumerate((23.0e9, 24.0e9, 25.0e9)):
        write(tmp_path / f"tune_{index}.txt", waves(frequency=freq, vctrl=0.6 * index))
    assert cli.main(["tune-figures", str(tmp_path)]) == cli.SUCCESS
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fmin_ghz"]) == pytest.approx(23.0, rel=1e-4)
    assert float(printed["fmax_ghz"]) == pytest.approx(25.0, rel=1e-4)


def test_missing_file_fails(tmp_path):
    write(tmp_path / "tune_0.txt", waves())
    write(tmp_path / "tune_1.txt", waves())
    assert cli.main(["tune-figures", str(tmp_path)]) == cli.FAILURE


def test_garbled_file_fails(tmp_path):
    for index in range(3):
        write(tmp_path / f"tune_{index}.txt", waves())
    path = tmp_path / "tune_1.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    assert cli.main(["tune-figures", str(tmp_path)]) == cli.FAILURE


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(la0)\n0 1\n1e-12 1\n2e-12 1\n")
    with pytest.raises(traces.TraceError, match="no column"):
        traces.read(path, tune.COLUMNS)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    with pytest.raises(traces.TraceError):
        traces.read(path, tune.COLUMNS)


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cli.main(["tune-figures"]) == cli.FAILURE


def test_least_swing_is_the_swing_row_of_the_limits():
    limits = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "swvco.limits.toml").read_text())
    row, = [spec for spec in limits["spec"] if spec["name"] == "swing"]
    assert row["figure"] == "tune.swing_vpp" and row["min"] == tune.SWING_MIN_VPP


# ---------------------------------------------------------------------------
#  Samples printed at one time
# ---------------------------------------------------------------------------

REPEATED = "time v(la0)\n0 1\n1e-12 2\n1e-12 3\n1e-12 4\n2e-12 5\n3e-12 6\n"


def test_repeated_time_fails_by_default(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(REPEATED)
    with pytest.raises(traces.TraceError, match="does not rise strictly"):
        traces.read(path, ["v(la0)"])


def test_repeated_time_keeps_the_last_sample(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(REPEATED)
    columns = traces.read(path, ["v(la0)"], merge_equal=True)
    assert list(columns["time"]) == [0, 1e-12, 2e-12, 3e-12]
    assert list(columns["v(la0)"]) == [1, 4, 5, 6]


def test_falling_time_fails_when_merging(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(la0)\n0 1\n2e-12 2\n1e-12 3\n3e-12 4\n")
    with pytest.raises(traces.TraceError, match="time falls"):
        traces.read(path, ["v(la0)"], merge_equal=True)


def test_too_few_distinct_times_fail_when_merging(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(la0)\n0 1\n1e-12 2\n1e-12 3\n")
    with pytest.raises(traces.TraceError, match="2 distinct times"):
        traces.read(path, ["v(la0)"], merge_equal=True)
