"""Supply shift of the filter corner at the code nearest 200 kHz, from ac sweeps at 1.62 and 1.98 V."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402

LOW_VDD = 1.62
HIGH_VDD = 1.98


def main():
    code, corner = deck.nearest_code()
    vdd = float(deck.environment()["vdd"])

    # the search has already swept the code at the corner's own supply
    def at(supply, name):
        return corner if abs(supply - vdd) < 1e-6 else deck.corner_khz(code, name, vdd=supply)

    low = at(LOW_VDD, "supply_low")
    high = at(HIGH_VDD, "supply_high")
    print(f"code = {code}")
    print(f"corner_khz = {corner:.3f}")
    print(f"low_supply_khz = {low:.3f}")
    print(f"high_supply_khz = {high:.3f}")
    print(f"shift_pct = {100 * (high / low - 1):.4f}")
    return 0


if __name__ == "__main__":
    deck.bench(main)
