"""Supply shift of the filter corner at the code nearest 200 kHz, from ac sweeps at 1.62 and 1.98 V."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402

LOW_VDD = 1.62
HIGH_VDD = 1.98


def main():
    code, corner = deck.nearest_code()
    low = deck.corner_khz(code, "supply_low", vdd=LOW_VDD)
    high = deck.corner_khz(code, "supply_high", vdd=HIGH_VDD)
    print(f"code = {code}")
    print(f"corner_khz = {corner:.3f}")
    print(f"low_supply_khz = {low:.3f}")
    print(f"high_supply_khz = {high:.3f}")
    print(f"shift_pct = {100 * (high / low - 1):.4f}")
    return 0


if __name__ == "__main__":
    deck.bench(main)
