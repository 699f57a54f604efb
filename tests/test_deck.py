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


def model_steps(step):
    return lambda code: step


@pytest.mark.parametrize("at_zero, start", [(100.0, 35), (100.0, 33), (100.0, 38), (90.0, 40), (60.0, 61), (250.0, 2)])
def test_nearest_search_on_the_model_steps_finds_the_nearest_code(at_zero, start):
    corner_of = code_map(at_zero, step=1.0194)
    best = min(range(64), key=lambda one: abs(corner_of(one) - 200.0))
    code, corner, swept = deck.nearest_search(corner_of, start=start, step_of=model_steps(1.0193))
    assert code == best
    assert corner == pytest.approx(corner_of(best))
    assert len(swept) <= 4


def test_nearest_search_on_the_model_steps_takes_one_sweep_at_a_decisive_start():
    # code 35 lies 0.1 step under 200 kHz, so its neighbour needs no sweep
    corner_of = lambda code: 200.0 * 1.02 ** (code - 35.1)  # noqa: E731
    code, _, swept = deck.nearest_search(corner_of, start=35, step_of=model_steps(1.02))
    assert (code, sorted(swept)) == (35, [35])
    # two codes off, one jump and no neighbour
    code, _, swept = deck.nearest_search(corner_of, start=33, step_of=model_steps(1.02))
    assert (code, sorted(swept)) == (35, [33, 35])


@pytest.mark.parametrize("offset, expected", [(0.45, 35), (0.55, 36), (-0.45, 35), (-0.55, 34)])
def test_nearest_search_on_the_model_steps_sweeps_the_neighbour_near_half_a_step(offset, expected):
    # the target lies 0.45 or 0.55 of a step above or below code 35: both neighbours' sides are swept
    corner_of = lambda code: 200.0 * 1.02 ** (code - 35 - offset)  # noqa: E731
    code, _, swept = deck.nearest_search(corner_of, start=35, step_of=model_steps(1.02))
    assert code == expected
    assert len(swept) >= 2


def test_nearest_search_refuses_a_model_map_that_does_not_rise():
    with pytest.raises(BenchError):
        deck.nearest_search(code_map(100.0), start=35, step_of=model_steps(0.99))
