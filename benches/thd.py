"""Distortion bench: trim search by ac, then a 20 kHz tone set to 400 mVpp differential at the output."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from model import measure  # noqa: E402

TONE = 20e3
OUTPUT_PEAK = 0.2
# one whole period after 20 us, 18 time constants of the filter's poles: the same THD to 0.01 dB
# as two periods after 50 us at tt
PERIODS = 1
TRIES = 3


def main():
    deck.second_order()
    folder = Path(deck.environment()["dir"])
    # A corner may set input_cm_offset to move the input common mode off VCM (its range is +-50 mV).
    offset = float(os.environ.get("SIGNOFF_INPUT_CM_OFFSET", "0"))
    # make model sets output_mvpp for its amplitude sweep; the rows take the 400 mVpp default
    output_peak = float(os.environ.get("SIGNOFF_OUTPUT_MVPP", str(2e3 * OUTPUT_PEAK))) / 2e3
    # the search runs at the run's own input common mode, where the source's drive is set from its gain
    code, corner = deck.nearest_code(cm_offset=offset)
    frequency, gain = measure.read_columns(folder / f"search_{code}.txt", 2)
    source_peak = output_peak / float(np.interp(math.log10(TONE), np.log10(frequency), gain))
    for attempt in range(TRIES):
        text = deck.compose("thd_tran.cir", levels=deck.LEVELS[:-1], params=deck.bits(code) | {"amp": f"{source_peak:.6g}", "cm_offset": f"{offset:g}"})
        deck.run(f"thd_tran{attempt}", text.replace("thd_tran.txt", f"thd_tran{attempt}.txt"))
        time, value = measure.read_columns(folder / f"thd_tran{attempt}.txt", 2)
        amplitudes = measure.harmonics(time, value, TONE, PERIODS)
        # The source sees the quads' r*G load, so the drive is set from the output itself.
        if abs(amplitudes[0] / output_peak - 1) < 0.005:
            break
        source_peak *= output_peak / amplitudes[0]
    if amplitudes[0] < 0.99 * output_peak:
        raise deck.BenchError(f"the output fundamental stayed at {2 * amplitudes[0] * 1e3:.1f} mVpp, "
                              f"more than 1% below {2e3 * output_peak:.0f}")
    print(f"input_cm_offset_mv = {1e3 * offset:.1f}")
    print(f"code = {code}")
    print(f"corner_khz = {corner:.3f}")
    print(f"output_mvpp = {2e3 * amplitudes[0]:.2f}")
    print(f"source_mvpp = {2e3 * source_peak:.2f}")
    print(f"thd_db = {measure.thd_db(amplitudes):.2f}")
    for order in (2, 3, 5):
        print(f"hd{order}_db = {20 * math.log10(max(amplitudes[order - 1], 1e-30) / amplitudes[0]):.2f}")
    return 0


if __name__ == "__main__":
    deck.bench(main)
