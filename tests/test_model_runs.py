"""The slow-fallback rerun of a deck that finds no operating point"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from inspilo import model_runs  # noqa: E402

DECK = "title\n.control\nset noaskquit\nop\n.endc\n.end\n"


def fake_ngspice(fail_names):
    calls = []

    def run(folder, name, text):
        calls.append((name, text))
        if name in fail_names:
            raise model_runs.RunError(f"ngspice failed on {name}")
        return "log"
    return calls, run


def test_a_deck_that_runs_is_run_once(tmp_path, monkeypatch):
    calls, run = fake_ngspice(set())
    monkeypatch.setattr(model_runs, "ngspice", run)
    model_runs.simulate(tmp_path, "deck", DECK, log=lambda text: None)
    assert [name for name, _ in calls] == ["deck"]


def test_a_failed_deck_is_rerun_with_the_fallback_first(tmp_path, monkeypatch):
    calls, run = fake_ngspice({"deck"})
    said = []
    monkeypatch.setattr(model_runs, "ngspice", run)
    model_runs.simulate(tmp_path, "deck", DECK, log=said.append)
    assert [name for name, _ in calls] == ["deck", "deck_slow"]
    assert f"set noaskquit\n{model_runs.SLOW_FALLBACK}\nop\n" in calls[1][1]
    assert said and "no operating point" in said[0]


def test_a_deck_that_fails_twice_raises(tmp_path, monkeypatch):
    calls, run = fake_ngspice({"deck", "deck_slow"})
    monkeypatch.setattr(model_runs, "ngspice", run)
    with pytest.raises(model_runs.RunError, match="deck_slow"):
        model_runs.simulate(tmp_path, "deck", DECK, log=lambda text: None)


def test_a_deck_without_a_control_block_is_refused(tmp_path, monkeypatch):
    calls, run = fake_ngspice({"deck"})
    monkeypatch.setattr(model_runs, "ngspice", run)
    with pytest.raises(model_runs.RunError, match="no control block"):
        model_runs.simulate(tmp_path, "deck", "title\nr1 1 0 1k\n.end\n", log=lambda text: None)
