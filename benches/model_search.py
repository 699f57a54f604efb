"""Trim search on transistors: the six trials of the power-up calibration, for the model bench."""

import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from model import measure  # noqa: E402
from model.pontune import STORAGE_TIME  # noqa: E402

BITS = 6


class Trial(NamedTuple):
    code: int
    vo: float
    vb: float
    above: bool


class Search(NamedTuple):
    code: int
    trials: list
    cycles: int


def logic_level(value, vdd, name):
    if value > 0.9 * vdd:
        return True
    if value < 0.1 * vdd:
        return False
    raise deck.BenchError(f"{name} = {value:.3f} V is no logic level at VDD = {vdd:g} V")


def read(values, vdd):
    code = sum(1 << k for k in range(BITS) if logic_level(deck.need(values, f"c{k}"), vdd, f"c{k}"))

    # replay the search from the decisions and hold each trial code against the master's code lines
    trials = []
    kept = 0
    for k in range(BITS):
        trial = kept | 1 << (BITS - 1 - k)
        lines = deck.need(values, f"m{k}")
        if abs(lines - trial) > 0.01:
            raise deck.BenchError(f"trial {k} ran on master code {lines:g}, where the decisions before it give {trial}")
        above = logic_level(deck.need(values, f"d{k}"), vdd, f"d{k}")
        trials.append(Trial(trial, deck.need(values, f"vo{k}"), deck.need(values, f"vb{k}"), above))
        if not above:
            kept = trial
    if kept != code:
        raise deck.BenchError(f"the decisions give code {kept}, and the code lines read back {code}")

    cycles = math.ceil(deck.need(values, "busy_cycles") - 0.05)
    return Search(code, trials, cycles)


def at_decision(path, vdd, found):
    """The trials with Vo and Vb taken where the comparator takes them, STORAGE_TIME after each strobe rises.

    The comparator holds Vb on its plates until then, and the kick of its storage phase moves the
    ladder's Vb by about 0.1% from its value at the strobe.
    """
    try:
        time, _, _, vo, _, vb, _, strobe, _, decision = measure.read_columns(path, 10)
        edges = measure.rising_edges(time, strobe, 0.5 * vdd)
        if len(edges) != len(found.trials):
            raise deck.BenchError(f"{path}: {len(edges)} strobes for {len(found.trials)} trials")
        values = measure.trial_values(time, vo, vb, strobe, decision, vdd, count=len(found.trials), taken=STORAGE_TIME)
    except measure.MeasureError as error:
        raise deck.BenchError(f"{path}: {error}") from None
    trials = [trial._replace(vo=output, vb=reference) for trial, (output, reference, _) in zip(found.trials, values)]
    return found._replace(trials=trials)


def search():
    """Code found from power-up, each trial as (code, Vo, Vb, Vo above Vb), and the cycles that BUSY was high.

    Vo and Vb are those at the comparator's decision.
    """
    vdd = float(deck.environment()["vdd"])
    path = Path(deck.environment()["dir"]) / "model_search.txt"

    def margins():
        time, _, _, vo, _, vb, _, strobe, _, decision = measure.read_columns(path, 10)
        return measure.trial_margins(time, vo, vb, strobe, decision, vdd, count=BITS, taken=STORAGE_TIME)

    values, fine = deck.run_trials("model_search", deck.compose("model_search.cir", levels=["master"]), margins, minutes=10)
    print(f"fine_step_runs = {fine}")
    return at_decision(path, vdd, read(values, vdd))
