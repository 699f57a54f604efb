"""Code-step bench: time from an edge of CODE_IN, with TM high, to CODE and to the settled filter
control voltage VC1 - VC2, which sets the corner at once."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from model import measure  # noqa: E402

# (time, code): full scale up and down, then one code up and one down as the production test does
# The run starts from the operating point at code 0, the start-up having its own row. A full-scale
# step takes up to about 11 us at slow_cold, a one-code step about 2 us.
STEPS = [(0.0, 0), (2e-6, 63), (17e-6, 0), (32e-6, 36), (38e-6, 37), (44e-6, 36)]
STOP = 50e-6
EDGE = 2e-9
# a tenth of a code step, the taps being 2% apart
BAND = 0.002


def sources():
    lines = []
    for bit in range(6):
        points = [f"0 {{vdd*{STEPS[0][1] >> bit & 1}}}"]
        for (_, before), (time, after) in zip(STEPS, STEPS[1:]):
            points += [f"{time:g} {{vdd*{before >> bit & 1}}}", f"{time + EDGE:g} {{vdd*{after >> bit & 1}}}"]
        lines.append(f"vci{bit} CODE_IN{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def main():
    text = deck.compose("codestep_tran.cir", params={"tstop": f"{STOP:g}", "tlsb": f"{STEPS[4][0]:g}"})
    text = text.replace("* CODE_IN sources\n", sources() + "\n")
    values = deck.run("codestep_tran", text)
    time, control = measure.read_columns(Path(deck.environment()["dir"]) / "codestep_tran.txt", 2)
    ends = [start for start, _ in STEPS[2:]] + [STOP]
    settle = []
    for (start, _), end in zip(STEPS[1:], ends):
        inside = (time >= start) & (time <= end)
        settle.append(measure.settle_time(time[inside], control[inside], start, BAND))
    full = max(settle[:2])
    step = max(settle[3:])
    print(f"settle_full_scale_us = {full * 1e6:.3f}")
    print(f"settle_one_code_us = {step * 1e6:.3f}")
    print(f"code_delay_ns = {deck.need(values, 'code_delay') * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    deck.bench(main)
