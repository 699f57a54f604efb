#!/usr/bin/env python3
"""make crossings: the stab_codes bench at every crossing of process, passives, supply and
temperature, too long for CI, recorded in doc/records/stab_crossings.rst with the run that made it.

The crossings are typical transistors with nominal passives, slow and fast transistors with R and C
both high and both low (the kit ties them), at 1.62 and 1.98 V and at -40 and 125 C: 20 in all.
Each runs through signoff sim from a configuration written under build/crossings, which is
signoff/pontune.toml with the crossings added as corners and its own rows and faults left out,
several at a time and one ngspice thread each.

usage: tools/crossings.py [-j 8]
"""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from model_records import run_name  # noqa: E402

CONFIG = ROOT / "signoff" / "pontune.toml"
OUT = ROOT / "build" / "crossings"
RECORD = ROOT / "doc" / "records" / "stab_crossings.rst"
PROCESSES = [("tt", None), ("ss", "high"), ("ss", "low"), ("ff", "high"), ("ff", "low")]
SUPPLIES = [1.62, 1.98]
TEMPERATURES = [-40, 125]
LIMITS = {"dm": 55.0, "cm": 50.0}
MINUTES = 90


def crossings():
    found = {}
    for process, passives in PROCESSES:
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                supply = f"{vdd:g}".replace(".", "v")
                heat = f"{'m' if temp < 0 else ''}{abs(temp)}c"
                name = f"{process}{'_rc_' + passives if passives else ''}_{supply}_{heat}"
                found[name] = (process, passives, vdd, temp)
    return found


def configuration(found):
    text = CONFIG.read_text()
    corners = []
    for name, (process, passives, vdd, temp) in found.items():
        corners += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            corners += [f'res = "{passives}"', f'cap = "{passives}"']
        corners.append("")
    if not text.startswith("include = "):
        sys.exit(f"{CONFIG} does not start with its include")
    first, rest = text.split("\n", 1)
    # The own rows and faults stay out: signoff sim runs a row's at values at any corner asked for,
    # which would run stab_codes three times at each crossing.
    blocks = re.split(r"(?m)^(?=\[)", rest)
    kept = []
    for block in blocks:
        if block.startswith(("[[spec]]", "[[fault]]")):
            continue
        if block.startswith("[[bench]]") and 'name = "stab_codes"' in block:
            # With fast transistors at -40 C the selectors' inner nodes, which the bench's nodeset
            # leaves out, send each code's operating point into gmin stepping: 85 and 107 s at ff, R and C low, 1.98 V.
            block, found = re.subn(r"(?m)^minutes = \d+$", f"minutes = {MINUTES}", block)
            if found != 1:
                sys.exit(f"{CONFIG}: the stab_codes bench has no minutes to raise")
        kept.append(block)
    rest = "".join(kept)
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "crossings.toml"
    path.write_text(first + '\nname = "pontune"\n\n' + "\n".join(corners) + "\n" + rest)
    return path


def margins(name):
    """{(mode, loop, state, code): (margin, crossover)} from the bench's own table of a crossing."""
    tables = list((OUT / name / "spec" / "stab_codes").glob("*/stab_margins.txt"))
    if len(tables) != 1:
        sys.exit(f"the run at {name} left {len(tables)} margin tables under {OUT / name}")
    rows = tables[0].read_text().splitlines()
    if not rows or rows[0].split() != ["mode", "loop", "state", "code", "margin_deg", "crossover_hz"]:
        sys.exit(f"{tables[0]} has no header")
    found = {}
    for row in rows[1:]:
        words = row.split()
        if len(words) != 6:
            sys.exit(f"{tables[0]}: not a row: {row!r}")
        found[words[0], words[1], words[2], int(words[3])] = (float(words[4]), float(words[5]))
    if not found:
        sys.exit(f"{tables[0]} holds no margins")
    return found


def run(config, name):
    # a folder left by an earlier run must not stand in for this one
    shutil.rmtree(OUT / name, ignore_errors=True)
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "stab_codes", "--corner", name, "--samples", "0",
                           "-j", "1", "--out", str(OUT / name)], cwd=ROOT, capture_output=True, text=True)
    return name, done


def where(key):
    mode, loop, state, code = key
    return f"{loop} ({state}, code {code})"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("-j", type=int, default=8)
    jobs = parser.parse_args().j
    name = run_name("``make crossings``")
    found = crossings()
    config = configuration(found)
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(pool.map(lambda crossing: run(config, crossing), found))
    rows = []
    misses = []
    for crossing, (process, passives, vdd, temp) in found.items():
        done = results[crossing]
        if done.returncode != 0 and not (OUT / crossing / "spec" / "stab_codes").is_dir():
            sys.exit(f"signoff sim at {crossing} failed:\n{done.stdout[-2000:]}{done.stderr[-1000:]}")
        taken = margins(crossing)
        cells = [process, {"high": "high", "low": "low", None: "nominal"}[passives], f"{vdd:g}", f"{temp:g}"]
        for mode in ("dm", "cm"):
            least = min((key for key in taken if key[0] == mode), key=lambda key: taken[key][0])
            cells += [f"{taken[least][0]:.2f}", where(least), f"{taken[least][1] / 1e6:.1f}"]
            if taken[least][0] < LIMITS[mode]:
                misses.append(f"{crossing} {mode} {taken[least][0]:.2f} deg at {where(least)}")
        rows.append(cells)
    header = ["process", "R and C", "VDD (V)", "T (C)", "worst differential (deg)", "where", "crossover (MHz)",
              "worst common-mode (deg)", "where", "crossover (MHz)"]
    lines = [
        "..  Generated by tools/crossings.py (make crossings); do not edit.",
        "",
        "Phase margins at every crossing",
        "===============================",
        "",
        f"The stab_codes bench (benches/stab.py at codes 36, 0, 32 and 63) on the schematic, integrator 1",
        f"extracted, at each crossing; the worst loop, state and code of each mode. Run: {name}.",
        f"Limits: 55 deg differential, 50 deg common mode. Misses: {len(misses)}" + (f" ({'; '.join(misses)})." if misses else "."),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD.relative_to(ROOT)}: {len(rows)} crossings, {len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
