"""Phase margins of the stab bench's loop gains, worst over the loops named (default: every loop).

usage: stab_post.py [LOOP ...], with LOOP among filter1 filter2 integrate reset
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402

LOOPS = ("filter1", "filter2", "integrate", "reset")
MODES = ("dm", "cm")


def margin(path):
    frequency, real, imaginary = measure.read_columns(path, 3)
    return loop_margin(frequency, real + 1j * imaginary)


def loop_margin(frequency, gain):
    # The master has no DC feedback while it integrates, so its |T| can cross 1 at a few tens of
    # Hz as well (at ff and 125 C the off reset switches leak). We take the worst margin over
    # every crossing where |T| falls through 1, each measured from the point just before it.
    magnitude = np.abs(gain)
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(falls) == 0:
        raise measure.MeasureError("the loop gain never falls through 1")
    margins = [fold(measure.phase_margin_deg(frequency[index:], gain[index:])) for index in falls]
    return measure.worst(margins)


def fold(value):
    # Seen from integrator 1, the two-integrator loop makes T start near -180 deg, so the
    # reference turn of phase_margin_deg can flip by 360. A margin is only defined modulo 360,
    # so we fold it into (-180, 180].
    return 180.0 - (180.0 - value) % 360.0


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    chosen = sys.argv[1:] or list(LOOPS)
    unknown = [loop for loop in chosen if loop not in LOOPS]
    if unknown:
        raise measure.MeasureError(f"unknown loop {unknown[0]}; loops are {', '.join(LOOPS)}")
    margins = {mode: {} for mode in MODES}
    for loop in chosen:
        for mode in MODES:
            margins[mode][loop] = margin(Path(folder) / f"stab_{mode}_{loop}.txt")

    print(f"pm_dm_deg = {measure.worst(margins['dm'].values()):.2f}")
    print(f"pm_cm_deg = {measure.worst(margins['cm'].values()):.2f}")
    for loop in chosen:
        for mode in MODES:
            print(f"pm_{mode}_{loop}_deg = {margins[mode][loop]:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
