"""Noise bench: trim search by ac, then .noise of the differential output from 1 kHz to 1 MHz."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402


# Integrator 1 is simulated from its extraction, whose devices are numbered, not named, so its
# quads, op-amp and CMFB are counted together.
GROUPS = [
    ("integrator1", r"\.xbiquad\.xint1\.x\d+\."),
    ("quads", r"\.xbiquad\.(xint1\.)?xg\w*\."),
    ("opamp_integrator1", r"\.xint1\.xop\."),
    ("opamp_integrator2", r"\.xint2\.xop\."),
    ("opamp_master", r"\.xmaster\.xop\."),
    ("cmfb", r"\.xcmfb\."),
    ("poly_resistors", r"^r\..*\.r(body|head)$"),
    ("source_resistors", r"^rin[pn]$"),
]


def whole_device(name):
    """ngspice lists each device and then its parts: a MOS's ends on its model instance, a resistor's on _thermal."""
    if name.startswith("m."):
        return name.split(".")[-1].startswith("msky130")
    return not name.endswith(("_1overf", "_thermal"))


def shares(path):
    """Share of the output noise power of each group of devices, from ngspice's per-device rms figures."""
    power = {name: 0.0 for name, _ in GROUPS} | {"other": 0.0}
    total = None
    for line in Path(path).read_text().splitlines():
        if found := re.match(r"onoise_total\s*=\s*(\S+)", line):
            total = float(found[1])
        elif (found := re.match(r"onoise_total[._](\S+)\s*=\s*(\S+)", line)) and whole_device(found[1]):
            group = next((name for name, pattern in GROUPS if re.search(pattern, found[1])), "other")
            power[group] += float(found[2]) ** 2
    summed = sum(power.values())
    # The devices must add up to the total, so that none is left out by its name.
    if not total or abs(summed / total**2 - 1) > 0.01:
        raise deck.BenchError(f"{path}: the devices' noise ({summed:.4g} V2) does not add up to the total ({total})")
    return {name: 100 * value / summed for name, value in power.items()}


def main():
    deck.second_order()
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
