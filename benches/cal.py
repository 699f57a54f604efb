"""Calibration bench: the whole circuit from power-up with the logic acting, a second calibration on
RECAL after the master has slept, then the corner at each found code.

The logic runs in Icarus through d_cosim, which keeps no state into a later analysis, so the ac
sweeps run in a second deck with the found code put on the core's code lines, where the logic's
output drivers would hold it.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from model import measure  # noqa: E402

PERIOD = 1e-6
RAMP = 20e-6
SAMPLE_RAMP = 5e-6
STOP = 97e-6
# the power-up calibration ends 41 us after the ramp; the codes are read 2 us later
POWER_UP_SPAN = 43.5e-6
HOT = 125.0
TARGET_KHZ = 200.0
RECAL_MEASURE = re.compile(r"^\.meas tran (t_recal|t_busy_recal|r[0-5]) ")


def read_code(values, prefix, vdd):
    return sum(1 << k for k in range(6) if deck.need(values, f"{prefix}{k}") > vdd / 2)


def mismatch_sample():
    """A mismatch sample runs with the kit's mismatch switch on in the header that signoff writes."""
    return ".param MC_MM_SWITCH=1" in Path(deck.environment()["header"]).read_text()


def calibrate(recal, ramp):
    stop = STOP if recal else ramp + POWER_UP_SPAN
    text = deck.compose("cal_tran.cir", params={"tstop": f"{stop:g}", "tramp": f"{ramp:g}"})
    if not recal:
        text = "\n".join(line for line in text.splitlines() if not RECAL_MEASURE.match(line)) + "\n"
    vdd = float(deck.environment()["vdd"])
    values, fine = deck.run_trials("cal_tran", text, lambda: every_trial(12 if recal else 6, vdd))
    print(f"fine_step_runs = {fine}")
    codes = [read_code(values, "c", vdd)]
    spans = [deck.need(values, "t_busy") - deck.need(values, "t_release")]
    if recal:
        codes.append(read_code(values, "r", vdd))
        spans.append(deck.need(values, "t_busy_recal") - deck.need(values, "t_recal"))
    cycles = [math.ceil(span / PERIOD - 0.05) for span in spans]
    supply = -deck.need(values, "idd_avg"), -deck.need(values, "idd_busy")
    return codes, cycles, supply


def every_trial(count, vdd):
    """(margin, decision high) of the run's first count trials, power-up and RECAL."""
    columns = measure.read_columns(Path(deck.environment()["dir"]) / "cal_tran.txt", 10)
    return measure.trial_margins(columns[0], columns[3], columns[5], columns[7], columns[9], vdd, count)


def power_up_trials(code):
    """(trial code, margin) of the power-up calibration's six trials, read from the transient."""
    trials = every_trial(6, float(deck.environment()["vdd"]))
    codes, found = measure.search_codes([high for _, high in trials])
    if found != code:
        raise deck.BenchError(f"the trials' decisions give code {found}, the CODE pins read {code}")
    return [(trial_code, margin) for trial_code, (margin, _) in zip(codes, trials)]


def threshold_khz(code, corner):
    """Corner at which the search's decision flips, from the two trials nearest to it."""
    trials = sorted(power_up_trials(code), key=lambda trial: abs(trial[1]))[:2]
    points = []
    for rank, (trial_code, margin) in enumerate(trials, 1):
        trial_corner = corner if trial_code == code else deck.corner_khz(trial_code, f"trial_{trial_code}_ac")
        print(f"near_trial{rank}_code = {trial_code}")
        print(f"near_trial{rank}_margin_pct = {100 * margin:.3f}")
        print(f"near_trial{rank}_corner_khz = {trial_corner:.3f}")
        points.append((trial_corner, margin))
    return measure.threshold_hz(*points)


def main():
    # The RECAL calibration is a property of the sequence, shown at every corner, as are the 20 us
    # supply ramp and the corners before trim and at 125 C. Mismatch samples, which the
    # trimmed corner alone judges, run the power-up calibration from a 5 us ramp, which keeps
    # their CPU time near a half.
    recal = not mismatch_sample()
    codes, cycles, supply = calibrate(recal, RAMP if recal else SAMPLE_RAMP)
    code = codes[0]
    print(f"code = {code}")
    print(f"cycles_powerup = {cycles[0]}")
    if recal:
        print(f"code_recal = {codes[1]}")
        print(f"recal_code_step = {abs(codes[1] - code)}")
        print(f"cycles_recal = {cycles[1]}")
    print(f"cycles = {max(cycles)}")
    print(f"idd_ua = {supply[0] * 1e6:.2f}")
    print(f"idd_busy_ua = {supply[1] * 1e6:.2f}")
    sweep = {}
    corner = deck.corner_khz(code, "corner_ac", printed=sweep)
    corners = [corner]
    print(f"corner_powerup_khz = {corner:.3f}")
    print(f"rin_kohm = {deck.need(sweep, 'rin_ohm') / 1e3:.3f}")
    if recal:
        recal_corner = corner if codes[1] == code else deck.corner_khz(codes[1], "corner_recal_ac")
        corners.append(recal_corner)
        print(f"corner_recal_khz = {recal_corner:.3f}")
    # The row takes the calibration that lands farther from 200 kHz.
    print(f"corner_khz = {max(corners, key=lambda one: abs(one - TARGET_KHZ)):.3f}")
    if recal:
        print(f"threshold_khz = {threshold_khz(code, corner):.3f}")
        print(f"untrimmed_khz = {deck.corner_khz(32, 'untrimmed_ac'):.3f}")
        hot = deck.corner_khz(code, "drift_ac", HOT)
        print(f"drift_pct = {100 * (hot / corner - 1):.3f}")
    return 0


if __name__ == "__main__":
    deck.bench(main)
