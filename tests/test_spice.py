# ------------------------------------------------------------------------------
# test_spice.py   solver choice and the rerun after a stop under KLU
# ------------------------------------------------------------------------------

import subprocess

import pytest

from benches import spice
from benches.spice import SimulationError

FINISHED = "Total analysis time (seconds) = 1\n"
STOPPED  = "doAnalyses: TRAN:  Timestep too small; time = 1.4e-07\ntran simulation(s) aborted\n"


def fake_ngspice(logs, seen):
    """ngspice under Sparse that answers each run with the next log."""
    def run(command, cwd, **options):
        seen.append("klu" if "option klu" in (cwd / ".spiceinit").read_text() else "sparse")
        return subprocess.CompletedProcess(command, 0, logs[len(seen) - 1], "")
    return run


class FakeProcess:
    """ngspice under KLU: stdout to its file, stderr line by line."""

    def __init__(self, log, seen, command, cwd, stdout, stderr, **options):
        seen.append("klu" if "option klu" in (cwd / ".spiceinit").read_text() else "sparse")
        self.lines = log.splitlines(keepends=True)
        self.stderr = self.errors()
        self.killed = False
        stdout.write("stdout\n")

    def errors(self):
        for line in self.lines:
            if self.killed:
                return
            yield line

    def kill(self):
        self.killed = True

    def wait(self):
        return -9 if self.killed else 0


def fake_popen(logs, seen, made):
    def popen(*args, **options):
        made.append(FakeProcess(logs[len(seen)], seen, *args, **options))
        return made[-1]
    return popen


@pytest.fixture
def kit(monkeypatch, tmp_path):
    model = tmp_path / "bsimcmg.osdi"
    model.write_text("")
    monkeypatch.setattr(spice, "OSDI", model)


def test_spiceinit_names_klu_only_when_asked(kit, tmp_path):
    spice.write_spiceinit(tmp_path)
    assert "option klu" not in (tmp_path / ".spiceinit").read_text().splitlines()
    spice.write_spiceinit(tmp_path, "klu")
    assert "option klu" in (tmp_path / ".spiceinit").read_text().splitlines()


def test_unknown_solver_fails(kit, tmp_path):
    with pytest.raises(SimulationError, match="no solver"):
        spice.write_spiceinit(tmp_path, "nosolver")


def test_stop_under_klu_runs_again_under_sparse(kit, tmp_path, monkeypatch, capsys):
    seen, made = [], []
    monkeypatch.setattr(spice.subprocess, "Popen", fake_popen([STOPPED], seen, made))
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice([None, FINISHED], seen))
    log = spice.run("* deck\n.end\n", tmp_path / "run", "deck", solver="klu")
    assert seen == ["klu", "sparse"]
    assert log == FINISHED
    assert "aborted" in (tmp_path / "run" / "deck_klu.log").read_text()
    assert "run again under Sparse" in capsys.readouterr().out


def test_failed_stepping_under_klu_is_cut_short(kit, tmp_path, monkeypatch):
    refused = ("Note: Starting source stepping\nWarning: source stepping failed\n"
               "Note: Transient op started\n" + FINISHED)
    seen, made = [], []
    monkeypatch.setattr(spice.subprocess, "Popen", fake_popen([refused], seen, made))
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice([None, FINISHED], seen))
    log = spice.run("* deck\n.end\n", tmp_path / "run", "deck", solver="klu")
    assert made[0].killed
    assert seen == ["klu", "sparse"] and log == FINISHED
    first = (tmp_path / "run" / "deck_klu.log").read_text()
    assert "source stepping failed" in first and "Transient op" not in first


def test_klu_run_that_finishes_is_kept(kit, tmp_path, monkeypatch):
    passed = "Note: Starting source stepping\nNote: Source stepping completed\n" + FINISHED
    seen, made = [], []
    monkeypatch.setattr(spice.subprocess, "Popen", fake_popen([passed], seen, made))
    log = spice.run("* deck\n.end\n", tmp_path / "run", "deck", solver="klu")
    assert seen == ["klu"] and not made[0].killed
    assert log.startswith("stdout") and "completed" in log


def test_stop_under_sparse_is_not_run_again(kit, tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice([STOPPED, FINISHED], seen))
    with pytest.raises(SimulationError, match="timestep too small"):
        spice.run("* deck\n.end\n", tmp_path / "run", "deck")
    assert seen == ["sparse"]


def test_stop_under_both_solvers_fails(kit, tmp_path, monkeypatch):
    seen, made = [], []
    monkeypatch.setattr(spice.subprocess, "Popen", fake_popen([STOPPED], seen, made))
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice([None, STOPPED], seen))
    with pytest.raises(SimulationError, match="aborted|timestep"):
        spice.run("* deck\n.end\n", tmp_path / "run", "deck", solver="klu")
    assert seen == ["klu", "sparse"]


def test_missing_ngspice_under_klu_is_not_run_again(kit, tmp_path, monkeypatch):
    def popen(*args, **options):
        raise FileNotFoundError("ngspice")
    monkeypatch.setattr(spice.subprocess, "Popen", popen)
    with pytest.raises(SimulationError, match="not installed"):
        spice.run("* deck\n.end\n", tmp_path / "run", "deck", solver="klu")
