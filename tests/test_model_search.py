from pathlib import Path

import pytest

from benches import deck, model_search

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
