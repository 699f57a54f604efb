"""Calibration bench: the whole circuit from power-up with the logic acting, then the corner at the found code.

The logic runs in Icarus through d_cosim, which keeps no state into a later analysis, so the ac
sweeps run in a second deck with the found code put on the core's code lines, where the logic's
output drivers would hold it.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402

PERIOD = 1e-6
STOP = 70e-6
HOT = 125.0


def calibrate():
    values = deck.run("cal_tran", deck.compose("cal_tran.cir", params={"tstop": f"{STOP:g}"}))
    vdd = float(deck.environment()["vdd"])
    code = sum(1 << k for k in range(6) if deck.need(values, f"c{k}") > vdd / 2)
    elapsed = deck.need(values, "t_busy") - deck.need(values, "t_release")
    cycles = math.ceil(elapsed / PERIOD - 0.05)
    supply = -deck.need(values, "idd_avg")
    return code, cycles, supply


def main():
    code, cycles, supply = calibrate()
    print(f"code = {code}")
    print(f"cycles = {cycles}")
    print(f"idd_ua = {supply * 1e6:.2f}")
    corner = deck.corner_khz(code, "corner_ac")
    print(f"corner_khz = {corner:.3f}")
    print(f"untrimmed_khz = {deck.corner_khz(32, 'untrimmed_ac'):.3f}")
    hot = deck.corner_khz(code, "drift_ac", HOT)
    print(f"drift_pct = {100 * (hot / corner - 1):.3f}")
    return 0


if __name__ == "__main__":
    deck.bench(main)
