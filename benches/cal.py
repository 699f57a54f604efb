"""Calibration bench: the whole circuit from power-up with the logic acting, a second calibration on
RECAL after the master has slept, then the corner at each found code.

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
STOP = 104e-6
HOT = 125.0
TARGET_KHZ = 200.0


def read_code(values, prefix, vdd):
    return sum(1 << k for k in range(6) if deck.need(values, f"{prefix}{k}") > vdd / 2)


def calibrate():
    values = deck.run("cal_tran", deck.compose("cal_tran.cir", params={"tstop": f"{STOP:g}"}))
    vdd = float(deck.environment()["vdd"])
    codes = read_code(values, "c", vdd), read_code(values, "r", vdd)
    spans = (deck.need(values, "t_busy") - deck.need(values, "t_release"),
             deck.need(values, "t_busy_recal") - deck.need(values, "t_recal"))
    cycles = [math.ceil(span / PERIOD - 0.05) for span in spans]
    supply = -deck.need(values, "idd_avg")
    return codes, cycles, supply


def main():
    (code, recal_code), cycles, supply = calibrate()
    print(f"code = {code}")
    print(f"code_recal = {recal_code}")
    print(f"recal_code_step = {abs(recal_code - code)}")
    print(f"cycles_powerup = {cycles[0]}")
    print(f"cycles_recal = {cycles[1]}")
    print(f"cycles = {max(cycles)}")
    print(f"idd_ua = {supply * 1e6:.2f}")
    corner = deck.corner_khz(code, "corner_ac")
    recal_corner = corner if recal_code == code else deck.corner_khz(recal_code, "corner_recal_ac")
    print(f"corner_powerup_khz = {corner:.3f}")
    print(f"corner_recal_khz = {recal_corner:.3f}")
    # The row takes the calibration that lands farther from 200 kHz.
    print(f"corner_khz = {max(corner, recal_corner, key=lambda one: abs(one - TARGET_KHZ)):.3f}")
    print(f"untrimmed_khz = {deck.corner_khz(32, 'untrimmed_ac'):.3f}")
    hot = deck.corner_khz(code, "drift_ac", HOT)
    print(f"drift_pct = {100 * (hot / corner - 1):.3f}")
    return 0


if __name__ == "__main__":
    deck.bench(main)
