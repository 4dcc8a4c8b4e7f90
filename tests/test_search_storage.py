# ---------------------------------------------------------------------------
#  test_search_storage.py : search study kept in its SQLite storage
# ---------------------------------------------------------------------------
import shutil
from dataclasses import replace
from pathlib import Path

import optuna
import pytest

from imptune import cli, design as design_file, search, size, spec as spec_file, trial
from imptune.search import Figures

ROOT = Path(__file__).resolve().parent.parent
SPEC_PATH = ROOT / "specs" / "lo24.toml"
SPEC = spec_file.read(SPEC_PATH)
GOOD = Figures(fmin_ghz=22.9, fmax_ghz=25.1, range_tt_pct=9.2, range_weak_pct=8.8, swing_vpp=1.05,
               idd_ma=1.9, loop_gain_low=1.6, loop_gain_ss=1.8, ss_corner="ss, 85 C, 1.08 V", start_ns=12.0)
ROWS = [{"vctrl_v": v, "c_eff_ff": c, "q_rf": q}
        for v, c, q in [(0.0, 2.0, 20.0), (0.6, 1.5, 13.6), (1.2, 1.0, 38.0)]]


def figures_of(design):
    """Figures that follow the searched parameters, so the sampler has something to model."""
    pair, cells = design["pair"]["fingers"], design["line"]["cells"]
    return replace(GOOD, loop_gain_low=1.5 + 0.01 * pair - 0.02 * (cells - 16) + 0.01 * design["line"]["width_um"],
                   range_weak_pct=7.0 + 0.25 * design["varactor"]["fingers"])


class Stand:
    """Search on stand-in trials: places run in calls, and a trial at stop_at interrupts the search."""

    def __init__(self, monkeypatch, tmp_path):
        self.calls = []
        self.stop_at = None
        self.lines = []
        base = size.skeleton(SPEC, 8.0, 40.0, 18.0, 6, 8.0, 24, 48)
        sizing = {"predicted_loop_gain_ss_nominal_tail": 1.7, "settled_tail_tt_ma": 1.882,
                  "startup_corner": "ss_hot, 1.08 V", "tail_for_unit_loop_gain_ma": 1.2,
                  "predicted_weakest_range_pct": 8.5}
        context = size.Context(tmp_path, {"tt": ROWS}, 48, 1.882, 24, {}, 60.0, size.NO_REFERENCE)
        monkeypatch.setattr(size, "size", lambda spec_path, out, folder, refuse=True:
                            (out, dict(base, sizing=dict(sizing)), context))
        monkeypatch.setattr(search, "place", lambda design, spec, context, shift:
                            size._with(design, line__pitch_um=size.longest_pitch(design)))
        monkeypatch.setattr(size, "report", lambda spec, design, context: {"predicted_fmin_ghz": 23.0})
        monkeypatch.setattr(search, "own_context", lambda spec, design, context, folder: context)
        monkeypatch.setattr(trial, "run", self.run)
        monkeypatch.setattr(search, "figures", figures_of)

    def run(self, path, folder, corners):
        place = int(Path(folder).name.split("_")[1])
        if place == self.stop_at:
            raise KeyboardInterrupt
        self.calls.append(place)
        return design_file.load(path)

    def search(self, folder, trials=4, spec_path=SPEC_PATH, storage=None):
        out = Path(folder) / "lo24.toml"
        search.search(spec_path, out, folder, trials, log=self.lines.append, storage=storage)
        return out


def study_of(folder, storage=None):
    url = storage or search.storage_url(folder)
    name, = optuna.get_all_study_names(url)
    return optuna.load_study(study_name=name, storage=url)


def params_by_place(folder):
    return {place: one.params for place, one in search.counted(study_of(folder)).items()}


def small_startup(monkeypatch):
    """TPE whose model takes over after two trials, so that places 2 and 3 are drawn by it."""
    def sampler_for(sampler, seed, place):
        return optuna.samplers.TPESampler(seed=seed + place, n_startup_trials=2)
    monkeypatch.setattr(search, "sampler_for", sampler_for)


# ---------------------------------------------------------------------------
#  Stopped and resumed search
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("model", [False, True], ids=["random_start", "tpe_model"])
def test_stopped_search_resumes_as_if_it_had_run_straight_through(monkeypatch, tmp_path, model):
    if model:
        small_startup(monkeypatch)
    straight = Stand(monkeypatch, tmp_path)
    straight_out = straight.search(tmp_path / "straight")
    assert straight.calls == [0, 1, 2, 3]

    stopped = Stand(monkeypatch, tmp_path)
    stopped.stop_at = 2
    with pytest.raises(KeyboardInterrupt):
        stopped.search(tmp_path / "stopped")
    left = study_of(tmp_path / "stopped").get_trials(states=(optuna.trial.TrialState.RUNNING,))
    assert [one.user_attrs[search.PLACE] for one in left] == [2]

    stopped.stop_at = None
    stopped_out = stopped.search(tmp_path / "stopped")
    assert stopped.calls == [0, 1, 2, 3]
    assert any("2 of 4 trials finished" in line for line in stopped.lines)
    assert stopped_out.read_text() == straight_out.read_text()
    params = params_by_place(tmp_path / "straight")
    assert len({tuple(sorted(drawn.items())) for drawn in params.values()}) == 4
    assert params_by_place(tmp_path / "stopped") == params

    # the interrupted trial is closed as failed and its place drawn again alike
    closed = [one for one in study_of(tmp_path / "stopped").trials if one.state == optuna.trial.TrialState.FAIL]
    assert len(closed) == 1 and search.FAILURE not in closed[0].user_attrs
    assert closed[0].params == params_by_place(tmp_path / "stopped")[2]


def test_default_sampler_is_tpe_seeded_by_place():
    sampler = search.sampler_for("tpe", search.SEED, 3)
    assert isinstance(sampler, optuna.samplers.TPESampler)
    with pytest.raises(search.SearchError, match="unknown sampler 'nokit'"):
        search.sampler_for("nokit", search.SEED, 0)


def test_finished_search_run_again_runs_no_trial(monkeypatch, tmp_path):
    stand = Stand(monkeypatch, tmp_path)
    first = stand.search(tmp_path / "build").read_text()
    stand.calls.clear()
    assert stand.search(tmp_path / "build").read_text() == first
    assert stand.calls == []
    assert len(study_of(tmp_path / "build").trials) == 4


def test_longer_search_runs_only_the_new_places(monkeypatch, tmp_path):
    stand = Stand(monkeypatch, tmp_path)
    stand.search(tmp_path / "build", trials=2)
    stand.search(tmp_path / "build", trials=4)
    assert stand.calls == [0, 1, 2, 3]


# ---------------------------------------------------------------------------
#  Studies in one storage
# ---------------------------------------------------------------------------

def test_changed_specification_starts_a_new_study_in_the_same_storage(monkeypatch, tmp_path):
    spec_path = tmp_path / "lo24.toml"
    shutil.copy(SPEC_PATH, spec_path)
    stand = Stand(monkeypatch, tmp_path)
    stand.search(tmp_path / "build", spec_path=spec_path)
    spec_path.write_text(SPEC_PATH.read_text().replace("loop_gain = 1.5", "loop_gain = 1.6"))
    stand.search(tmp_path / "build", spec_path=spec_path)
    assert stand.calls == [0, 1, 2, 3] * 2
    names = optuna.get_all_study_names(search.storage_url(tmp_path / "build"))
    assert len(names) == 2 and all(name.startswith("lo24-tpe-24-") for name in names)


def test_storage_option_writes_where_it_says(monkeypatch, tmp_path, capsys):
    Stand(monkeypatch, tmp_path)
    url = f"sqlite:///{tmp_path / 'shared' / 'studies.db'}"
    (tmp_path / "shared").mkdir()
    status = cli.main(["search", str(SPEC_PATH), "--out", str(tmp_path / "lo24.toml"),
                       "--build", str(tmp_path / "build"), "--trials", "2", "--storage", url])
    assert status == cli.SUCCESS, capsys.readouterr().err
    assert (tmp_path / "shared" / "studies.db").is_file()
    assert not (tmp_path / "build" / "lo24" / "study.db").exists()
    assert len(study_of(None, url).trials) == 2


def test_named_storage_leaves_a_running_trial_to_its_search(monkeypatch, tmp_path):
    url = f"sqlite:///{tmp_path / 'shared.db'}"
    stand = Stand(monkeypatch, tmp_path)
    stand.stop_at = 2
    with pytest.raises(KeyboardInterrupt):
        stand.search(tmp_path / "build", storage=url)
    stand.stop_at = None
    stand.search(tmp_path / "build", storage=url)
    assert stand.calls == [0, 1, 3]
    running = study_of(None, url).get_trials(states=(optuna.trial.TrialState.RUNNING,))
    assert [one.user_attrs[search.PLACE] for one in running] == [2]


def test_default_storage_is_the_build_folders_study_file(monkeypatch, tmp_path):
    Stand(monkeypatch, tmp_path).search(tmp_path / "build", trials=1)
    assert (tmp_path / "build" / "study.db").is_file()
    assert search.storage_url(tmp_path / "build") == f"sqlite:///{(tmp_path / 'build' / 'study.db').resolve()}"
