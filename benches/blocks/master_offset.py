"""Master trial with 5 mV in series with one op-amp input, against none (design review R2).

Runs master_tb.sp twice at tt on a copy of the master with the offset source put in front of the
op-amp's INP, and prints Vo of each and the change. The copy lives in a temporary folder only.
"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELLS = HERE.parent.parent / "cells"


def run(folder, offset):
    master = (CELLS / "master.spice").read_text()
    master = master.replace("xop AP AN ", "vos AP APO {vos}\nxop APO AN ", 1)
    (folder / "master.spice").write_text(master)
    deck = (HERE / "master_tb.sp").read_text().replace("../../cells/master.spice", str(folder / "master.spice"))
    deck = deck.replace("../../cells/", f"{CELLS}/").replace(".param vos=0", f".param vos={offset}")
    (folder / "tb.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "tb.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    found = re.search(r"^vo\s*=\s*(\S+)", done.stdout, re.M)
    if done.returncode or not found:
        sys.exit(f"ngspice failed with vos = {offset}")
    return float(found[1])


def main():
    with tempfile.TemporaryDirectory() as name:
        plain = run(Path(name), 0)
        shifted = run(Path(name), 5e-3)
    print(f"vo_plain = {plain:.6f}")
    print(f"vo_offset = {shifted:.6f}")
    print(f"change_pct = {100 * (shifted / plain - 1):.3f}")


if __name__ == "__main__":
    main()
