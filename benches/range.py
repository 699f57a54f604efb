"""Forced-code range: codes 0 and 63 through TM, read back on CODE, then the corner of each by ac."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402


def main():
    values = deck.run("range_tran", deck.compose("range_tran.cir"))
    vdd = float(deck.environment()["vdd"])
    found = {}
    for side, forced in (("low", 0), ("high", 63)):
        found[side] = sum(1 << k for k in range(6) if deck.need(values, f"{side}{k}") > vdd / 2)
        if found[side] != forced:
            raise deck.BenchError(f"TM with CODE_IN = {forced} read back code {found[side]}")
    print(f"low_khz = {deck.corner_khz(found['low'], 'low_ac'):.3f}")
    print(f"high_khz = {deck.corner_khz(found['high'], 'high_ac'):.3f}")
    return 0


if __name__ == "__main__":
    deck.bench(main)
