# ---------------------------------------------------------------------------
#  test_trial.py : the build of a trial runs with fixed addresses or fails
# ---------------------------------------------------------------------------
import subprocess

import pytest

from imptune import trial


def test_fixed_addresses_runs_setarch_here():
    command = trial.fixed_addresses()
    assert command[0] == "setarch" and command[-1] == "-R"


def test_setarch_refused_fails(monkeypatch):
    refused = subprocess.CompletedProcess([], 1, b"", b"setarch: failed to set personality: Operation not permitted")
    monkeypatch.setattr(trial.subprocess, "run", lambda *args, **kwargs: refused)
    with pytest.raises(trial.TrialError, match="Operation not permitted"):
        trial.fixed_addresses()


def test_setarch_missing_fails(monkeypatch):
    def missing(*args, **kwargs):
        raise FileNotFoundError("setarch")
    monkeypatch.setattr(trial.subprocess, "run", missing)
    with pytest.raises(trial.TrialError, match="cannot run"):
        trial.fixed_addresses()
