from pathlib import Path

import numpy as np
import pytest

from benches import deck, model_search
from model.pontune import STORAGE_TIME

CASES = Path(__file__).parent / "cases"


def measures(corner):
    values = {}
    for line in (CASES / f"model_search_{corner}.log").read_text().splitlines():
        if match := deck.VALUE.match(line):
            values[match[1].lower()] = float(match[2])
    return values


# cases from the corners

def test_typical():
    found = model_search.read(measures("tt"), 1.8)
    assert found.code == 37
    assert found.cycles == 30
    assert [trial.code for trial in found.trials] == [32, 48, 40, 36, 38, 37]
    assert [trial.above for trial in found.trials] == [False, True, True, False, True, False]
    assert found.trials[4].vo == pytest.approx(0.1391149)
    assert found.trials[4].vb == pytest.approx(0.1380774)


def test_fast_hot():
    found = model_search.read(measures("fast_hot"), 1.98)
    assert found.code == 44
    assert [trial.code for trial in found.trials] == [32, 48, 40, 44, 46, 45]
    assert [trial.above for trial in found.trials] == [False, True, False, False, True, True]
    assert found.trials[0].vo - found.trials[0].vb == pytest.approx(-0.032818, abs=1e-6)


def test_cycles_round_up():
    values = measures("tt")
    values["busy_cycles"] = 31.2
    assert model_search.read(values, 1.8).cycles == 32


# faults

def test_read_back_disagrees():
    values = measures("tt")
    values["c0"] = 0.0
    with pytest.raises(deck.BenchError, match="read back 36"):
        model_search.read(values, 1.8)


@pytest.mark.parametrize("trial, level", [(5, 1.8), (0, 1.8), (1, 0.0)])
def test_decision_disagrees(trial, level):
    values = measures("tt")
    values[f"d{trial}"] = level
    with pytest.raises(deck.BenchError):
        model_search.read(values, 1.8)


def test_trial_code_disagrees():
    values = measures("tt")
    values["m3"] = 44.0
    with pytest.raises(deck.BenchError, match="trial 3"):
        model_search.read(values, 1.8)


@pytest.mark.parametrize("name", ["vo2", "vb5", "d3", "m0", "c5", "busy_cycles"])
def test_missing_figure(name):
    values = measures("tt")
    del values[name]
    with pytest.raises(deck.BenchError, match=name):
        model_search.read(values, 1.8)


def test_unresolved_decision():
    values = measures("tt")
    values["d4"] = 0.9
    with pytest.raises(deck.BenchError, match="no logic level"):
        model_search.read(values, 1.8)


def test_wrong_supply():
    with pytest.raises(deck.BenchError):
        model_search.read(measures("fast_hot"), 3.6)


# Vo and Vb at the decision

def write_search(path, vdd, strobes, vo, vb):
    """A model_search.txt with a linear Vo and Vb and the strobe rising at the given times."""
    time = np.arange(0, 40e-6, 10e-9)
    strobe = np.zeros(len(time))
    for rise in strobes:
        strobe[(time >= rise) & (time < rise + 1e-6)] = vdd
    columns = []
    for vector in (np.zeros(len(time)), vo(time), vb(time), strobe, np.zeros(len(time))):
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def test_decision_takes_vo_and_vb_after_the_storage(tmp_path):
    found = model_search.read(measures("tt"), 1.8)
    strobes = [18.755e-6 + 4e-6 * k for k in range(6)]
    write_search(tmp_path / "search.txt", 1.8, strobes, lambda t: 1e3 * t, lambda t: 0.137 + 1e2 * t)
    decided = model_search.at_decision(tmp_path / "search.txt", 1.8, found)
    assert [trial.code for trial in decided.trials] == [trial.code for trial in found.trials]
    # the strobe steps between two samples 10 ns apart, and its crossing lies halfway, at the rise
    for trial, rise in zip(decided.trials, strobes):
        taken = rise + STORAGE_TIME
        assert trial.vo == pytest.approx(1e3 * taken, rel=1e-9)
        assert trial.vb == pytest.approx(0.137 + 1e2 * taken, rel=1e-9)


def test_decision_without_every_strobe_fails(tmp_path):
    found = model_search.read(measures("tt"), 1.8)
    write_search(tmp_path / "search.txt", 1.8, [18.755e-6], lambda t: t, lambda t: t)
    with pytest.raises(deck.BenchError, match="1 strobes for 6 trials"):
        model_search.at_decision(tmp_path / "search.txt", 1.8, found)
