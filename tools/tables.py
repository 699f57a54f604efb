#!/usr/bin/env python3
"""Rewrite the README's table of results from the last whole signoff run.

The run is named by the commit of the checkout it ran in, after checking that every input which
signoff recorded for it is unchanged there.

usage: tools/tables.py build/signoff/pontune/report.json README.md
"""

import datetime
import hashlib
import json
import subprocess
import sys
import tomllib
from pathlib import Path

START = "<!-- results table: written by tools/tables.py from the last whole signoff run -->"
END = "<!-- end of results table -->"
CONFIG = Path("signoff/pontune.toml")
PENDING = Path("signoff/pending")


def row_names():
    """{the text that signoff's table shows for a [[spec]] row (its about, else its name): the row's name}."""
    own = tomllib.loads(CONFIG.read_text())
    included = tomllib.loads(Path(own["include"]).read_text())
    return {row.get("about") or row["name"]: row["name"] for row in included.get("spec", []) + own.get("spec", [])}


def pending_rows():
    keys = [line.split()[0] for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {key.split(":", 2)[2] for key in keys if key.startswith("pontune:spec:")}


def table(report_path):
    report = json.loads(report_path.read_text())
    if report.get("not_run") or report.get("verdict") == "PARTIAL":
        sys.exit(f"{report_path} is from a partial run; the table needs a whole signoff run")
    lines = (report_path.parent / "spec" / "table.md").read_text().strip().splitlines()[2:]
    names = row_names()
    if len(lines) != len(names):
        sys.exit(f"table.md has {len(lines)} rows and the configuration {len(names)}")
    open_rows = pending_rows()
    out = ["| row | limit | worst | unit | where | least | greatest | status |", "|---|---|---|---|---|---|---|---|"]
    for line in lines:
        cells = [cell.strip() for cell in line.strip("|").split(" | ")]
        name = names.get(cells[0].replace(r"\|", "|"))
        if name is None:
            sys.exit(f"table.md row {cells[0]!r} is no row of the configuration")
        status = cells[7] + " (pending)" * (name in open_rows)
        out.append("| " + " | ".join([name, *cells[1:7], status]) + " |")
    return report["verdict"], "\n".join(out)


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__.strip())
    report_path, readme = Path(argv[0]), Path(argv[1])
    if not report_path.is_file():
        sys.exit(f"{report_path} does not exist: run make signoff first")
    verdict, rows = table(report_path)
    # The run is named by the commit of its checkout, which only holds if no input changed since.
    root = report_path.resolve().parents[3]
    for name, digest in json.loads(report_path.read_text())["inputs"].items():
        source = root / name
        if not source.is_file() or hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            sys.exit(f"{name} changed after the run of {report_path}, so the run is not of this commit")
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    head = (f"From the whole `signoff run signoff/pontune.toml` that ended {stamp} UTC on commit {commit}, "
            f"verdict SIGNOFF {verdict}. Every analog figure comes from the schematic netlists, since no block is "
            "drawn yet, and the logic rows from the RTL in Icarus. A row marked pending is open, with its "
            "reason and best figure in signoff/pending.")
    text = readme.read_text()
    if START not in text or END not in text:
        sys.exit(f"{readme} has no results markers")
    before, rest = text.split(START, 1)
    _, after = rest.split(END, 1)
    readme.write_text(f"{before}{START}\n{head}\n\n{rows}\n{END}{after}")
    print(f"{readme}: table of {len(rows.splitlines()) - 2} rows from {report_path}")


if __name__ == "__main__":
    main(sys.argv[1:])
