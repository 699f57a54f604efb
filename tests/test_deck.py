import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from benches.deck import BenchError  # noqa: E402


def code_map(at_zero, step=1.02):
    return lambda code: at_zero * step ** code


@pytest.mark.parametrize("at_zero, expected", [(100.0, 35), (90.0, 40), (150.0, 15), (60.0, 61)])
def test_nearest_search_finds_the_nearest_code(at_zero, expected):
    corner_of = code_map(at_zero)
    code, corner, swept = deck.nearest_search(corner_of)
    assert code == expected
    assert corner == pytest.approx(corner_of(expected))
    best = min(range(64), key=lambda one: abs(corner_of(one) - 200.0))
    assert code == best
    # a start, a guess and its neighbour, and the two around the target are always swept
    assert code - 1 in swept or code + 1 in swept
    assert len(swept) <= 5


def test_nearest_search_walks_when_the_step_is_not_two_percent():
    corner_of = code_map(150.0, step=1.01)
    code, _, swept = deck.nearest_search(corner_of)
    assert code == min(range(64), key=lambda one: abs(corner_of(one) - 200.0))
    assert len(swept) > 3


@pytest.mark.parametrize("at_zero, expected", [(250.0, 0), (30.0, 63)])
def test_nearest_search_stops_at_the_ends(at_zero, expected):
    assert deck.nearest_search(code_map(at_zero))[0] == expected


def test_nearest_search_refuses_a_falling_or_broken_map():
    with pytest.raises(BenchError):
        deck.nearest_search(lambda code: 400.0 / 1.02 ** code)
    with pytest.raises(BenchError):
        deck.nearest_search(lambda code: float("nan"))


@pytest.mark.parametrize("order, refused", [(None, False), ("0", False), ("1", True), ("one", True)])
def test_second_order_refuses_modes_not_built(monkeypatch, order, refused):
    if order is None:
        monkeypatch.delenv("SIGNOFF_ORDER", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_ORDER", order)
    if refused:
        with pytest.raises(BenchError):
            deck.second_order()
    else:
        deck.second_order()


def test_run_trials_runs_again_at_the_sign_off_tolerance_only_on_a_wrong_decision(monkeypatch):
    texts = []
    outcomes = {True: [(0.05, False), (-0.2, False)], False: [(0.05, True), (-0.2, False)]}

    def run(name, text, minutes=20):
        texts.append(text)
        return {"coarse": float(deck.COARSE in text)}

    monkeypatch.setattr(deck, "run", run)
    body = "* deck\n" + deck.COARSE + "run\n"
    values, fine = deck.run_trials("cal", body, lambda: outcomes[deck.COARSE in texts[-1]])
    assert (values, fine) == ({"coarse": 0.0}, 1)
    assert len(texts) == 2 and deck.COARSE in texts[0] and deck.COARSE not in texts[1]

    texts.clear()
    values, fine = deck.run_trials("cal", body, lambda: outcomes[False])
    assert (values, fine, len(texts)) == ({"coarse": 1.0}, 0, 1)


def test_run_trials_refuses_a_deck_without_the_coarse_tolerance():
    with pytest.raises(BenchError):
        deck.run_trials("cal", "* deck\nrun\n", lambda: [])
