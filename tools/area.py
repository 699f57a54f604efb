#!/usr/bin/env python3
"""Area of pontune: integrator 1 as drawn, and the rest estimated from its devices.

Only integrator 1 is drawn. The other blocks are estimated from the sum of their devices' own
areas (MOS channel and diffusion, resistor body, MIM plate), scaled by the ratio of integrator 1's
drawn area to the same sum over its own devices.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DIFFUSION_UM = 0.29      # source and drain length of every MOS, as the netlists' ad = 0.29 W
TOP = "pontune_core"
DRAWN = "integrator1"


class AreaError(ValueError):
    pass


def read_cells(folder=ROOT / "cells"):
    """{subcircuit: (default parameters, instance lines)} of every cell file."""
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        name = None
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                defaults = dict(word.lower().split("=") for word in words[2:] if "=" in word)
                cells[name] = ({key: float(value) for key, value in defaults.items()}, [])
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "xX":
                cells[name][1].append(words)
    if not cells:
        raise AreaError(f"{folder} holds no subcircuit")
    return cells


def value(text, parameters):
    """A number, or a brace expression of the subcircuit's parameters."""
    text = text.strip("{}'")
    try:
        return float(eval(text, {"__builtins__": {}}, dict(parameters)))
    except Exception:
        raise AreaError(f"cannot read the size {text!r}") from None


def device_area(model, sizes):
    """Area in um2 of one kit device from its w and l."""
    if "w" not in sizes or "l" not in sizes:
        raise AreaError(f"{model} has no w and l")
    w, l = sizes["w"], sizes["l"]
    if w <= 0 or l <= 0:
        raise AreaError(f"{model} has w = {w:g}, l = {l:g}")
    if "fet" in model:
        return w * (l + 2 * DIFFUSION_UM)
    if model.startswith(("res_", "cap_mim")):
        return w * l
    raise AreaError(f"no area rule for {model}")


def block_area(cells, name, parameters=None, skip=()):
    """Sum of the device areas of a subcircuit and everything it places, in um2."""
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    defaults, lines = cells[name]
    parameters = {**defaults, **(parameters or {})}
    total = 0.0
    for words in lines:
        assigned = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        sizes = {key: value(text, parameters) for key, text in assigned.items()}
        nodes = [word for word in words[1:] if "=" not in word]
        target = nodes[-1].lower()
        if target.startswith("sky130_fd_pr__"):
            total += device_area(target[len("sky130_fd_pr__"):], sizes)
        elif target not in skip:
            total += block_area(cells, target, sizes, skip)
    return total


def drawn_area(gds):
    import klayout.db as db

    if not Path(gds).is_file():
        raise AreaError(f"{gds} does not exist: run make layout first")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    return box.width() * box.height()


def estimate(cells, drawn_um2):
    """(drawn, estimate for the rest, ratio) in um2."""
    own = block_area(cells, DRAWN)
    ratio = drawn_um2 / own
    rest = block_area(cells, TOP, skip={DRAWN}) * ratio
    return drawn_um2, rest, ratio


def main(argv):
    gds = Path(argv[0]) if argv else ROOT / "build" / "gds" / "integrator1.gds"
    drawn, rest, ratio = estimate(read_cells(), drawn_area(gds))
    print(f"integrator1_drawn_um2 = {drawn:.0f}")
    print(f"drawn_to_device_ratio = {ratio:.3f}")
    print(f"rest_estimate_um2 = {rest:.0f}")
    print(f"total_estimate_mm2 = {(drawn + rest) / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
