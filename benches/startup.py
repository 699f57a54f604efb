"""Start-up bench: time from the end of the supply ramp until every bias and common mode is within 1%."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from model import measure  # noqa: E402

RAMP_END = 20e-6
SIGNALS = ["vcm", "vb", "dv_code32", "out_cm", "integrator1_cm", "supply_current"]


def main():
    deck.run("startup_tran", deck.compose("startup_tran.cir", levels=deck.LEVELS[:-1]))
    columns = measure.read_columns(Path(deck.environment()["dir"]) / "startup_tran.txt", 2 * len(SIGNALS))
    time = columns[0]
    times = {name: measure.settle_time(time, columns[2 * index + 1], RAMP_END) for index, name in enumerate(SIGNALS)}
    for name, value in times.items():
        print(f"settle_{name}_us = {value * 1e6:.3f}")
    print(f"settle_us = {max(times.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    deck.bench(main)
