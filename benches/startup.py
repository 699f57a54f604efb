"""Start-up bench: time from the end of the supply ramp until every bias and common mode is within 1%."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from model import measure  # noqa: E402

RAMP_END = 20e-6
SIGNALS = ["vcm", "vb", "dv_code32", "out_cm", "integrator1_cm", "supply_current",
           "is", "ibf1", "ibf2", "ibf3", "ibf4"]

# The master currents IBM1 to IBM4 are gated off while the calibration sleeps, so they are not judged.
# A 0 V source in each current line of the bench's copy of the core measures it.
BIAS = "xbias IREF VCM VB STOP IBF1 IBF2 IBF3 IBF4 IBM1 IBM2 IBM3 IBM4 WAKE WAKEB VDD VSS bias"
PROBED = """xbias IREF VCM VB STOP_PROBE IBF1_PROBE IBF2_PROBE IBF3_PROBE IBF4_PROBE IBM1 IBM2 IBM3 IBM4 WAKE WAKEB VDD VSS bias
vprobe_is STOP_PROBE STOP 0
vprobe_ibf1 IBF1_PROBE IBF1 0
vprobe_ibf2 IBF2_PROBE IBF2 0
vprobe_ibf3 IBF3_PROBE IBF3 0
vprobe_ibf4 IBF4_PROBE IBF4 0"""


def main():
    text = deck.compose("startup_tran.cir", levels=deck.LEVELS[:-1])
    if text.count(BIAS) != 1:
        raise deck.BenchError("the core's bias instance was not found once, so its currents cannot be probed")
    deck.run("startup_tran", text.replace(BIAS, PROBED))
    columns = measure.read_columns(Path(deck.environment()["dir"]) / "startup_tran.txt", 2 * len(SIGNALS))
    time = columns[0]
    times = {name: measure.settle_time(time, columns[2 * index + 1], RAMP_END) for index, name in enumerate(SIGNALS)}
    for name, value in times.items():
        print(f"settle_{name}_us = {value * 1e6:.3f}")
    print(f"settle_us = {max(times.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    deck.bench(main)
