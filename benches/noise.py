"""Noise bench: trim search by ac, then .noise of the differential output from 1 kHz to 1 MHz."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402


GROUPS = [
    ("quads", r"\.xbiquad\.xg\w*\."),
    ("opamps", r"\.xop\."),
    ("cmfb", r"\.xcmfb\."),
    ("poly_resistors", r"^r\..*\.r(body|head)$"),
    ("source_resistors", r"^r\.rin[pn]$"),
]


def shares(path):
    """Share of the output noise power of each group of devices, from ngspice's per-device rms figures."""
    power = {name: 0.0 for name, _ in GROUPS} | {"other": 0.0}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"onoise_total[._](\S+)\s*=\s*(\S+)", line)
        if not found:
            continue
        device, value = found[1], float(found[2])
        # only whole devices: MOS entries end on the model instance, resistor entries on rbody or rhead
        if not (device.startswith("m.") and device.split(".")[-1].startswith("msky130") or
                device.startswith("r.") and not device.endswith(("_1overf", "_thermal"))):
            continue
        group = next((name for name, pattern in GROUPS if re.search(pattern, device)), "other")
        power[group] += value * value
    total = sum(power.values())
    if total <= 0:
        raise deck.BenchError(f"{path} lists no device noise")
    return {name: 100 * value / total for name, value in power.items()}


def main():
    code, corner = deck.nearest_code()
    values = deck.run("noise", deck.compose("noise.cir", levels=deck.LEVELS[:-1], params=deck.bits(code)))
    print(f"code = {code}")
    print(f"corner_khz = {corner:.3f}")
    print(f"vn_uvrms = {deck.need(values, 'vn_uvrms'):.3f}")
    for name, share in shares(Path(deck.environment()["dir"]) / "noise_shares.txt").items():
        print(f"share_{name}_pct = {share:.2f}")
    return 0


if __name__ == "__main__":
    deck.bench(main)
