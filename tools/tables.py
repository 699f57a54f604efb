#!/usr/bin/env python3
"""Rewrite the README's tables of results from the last whole signoff runs.

Each run is named by the commit of the checkout it ran in, after checking that every input which
signoff recorded for it is unchanged there. The configuration of a report is the one of its run's
name, build/signoff/NAME/report.json coming from signoff/NAME.toml.

usage: tools/tables.py README.md build/signoff/pontune/report.json [build/signoff/integrator1/report.json ...]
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
PENDING = Path("signoff/pending")
SOURCES = {
    "pontune": "Every analog figure comes from the schematic netlists but for integrator 1, which is "
               "simulated from its extracted layout. model_agreement sets the Python model's trimmed corner "
               "against those transistors'; the logic rows come from the RTL in Icarus, and the flow rows from "
               "pontune_cal routed by the stock OpenROAD flow.",
    "integrator1": "Integrator 1 is simulated from its extracted layout, with sources and passive loads "
                   "standing for its neighbours.",
}


def row_names(config):
    """{the text that signoff's table shows for a [[spec]] row (its about, else its name): the row's name}."""
    own = tomllib.loads(config.read_text())
    included = tomllib.loads(Path(own["include"]).read_text())
    return {row.get("about") or row["name"]: row["name"] for row in included.get("spec", []) + own.get("spec", [])}


def pending_rows(name):
    keys = [line.split()[0] for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {key.split(":", 2)[2] for key in keys if key.startswith(f"{name}:spec:")}


def whole_report(report_path):
    if not report_path.is_file():
        sys.exit(f"{report_path} does not exist: run make signoff first")
    report = json.loads(report_path.read_text())
    if report.get("not_run") or report.get("verdict") == "PARTIAL":
        sys.exit(f"{report_path} is from a partial run; the table needs a whole signoff run")
    return report


def provenance(report_path):
    """Commit and end time (UTC) of a whole run, after checking that its inputs are this commit's."""
    report = whole_report(report_path)
    # The run is named by the commit of its checkout, which only holds if no input changed since.
    root = report_path.resolve().parents[3]
    for source_name, digest in report["inputs"].items():
        source = root / source_name
        if not source.is_file() or hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            sys.exit(f"{source_name} changed after the run of {report_path}, so the run is not of this commit")
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    done = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        sys.exit(f"{root} is not a git checkout, so the run of {report_path} has no commit")
    return done.stdout.strip(), stamp


def table(report_path, name):
    report = whole_report(report_path)
    lines = (report_path.parent / "spec" / "table.md").read_text().strip().splitlines()[2:]
    names = row_names(Path(f"signoff/{name}.toml"))
    if len(lines) != len(names):
        sys.exit(f"table.md has {len(lines)} rows and the configuration {len(names)}")
    open_rows = pending_rows(name)
    out = ["| row | limit | worst | unit | where | least | greatest | status |", "|---|---|---|---|---|---|---|---|"]
    for line in lines:
        cells = [cell.strip() for cell in line.strip("|").split(" | ")]
        name = names.get(cells[0].replace(r"\|", "|"))
        if name is None:
            sys.exit(f"table.md row {cells[0]!r} is no row of the configuration")
        status = cells[7] + " (pending)" * (name in open_rows)
        out.append("| " + " | ".join([name, *cells[1:7], status]) + " |")
    return report["verdict"], "\n".join(out)


def section(report_path):
    """The heading sentence and table of one run, after checking that its inputs are this commit's."""
    name = report_path.parent.name
    verdict, rows = table(report_path, name)
    commit, stamp = provenance(report_path)
    head = (f"From the whole `signoff run signoff/{name}.toml` that ended {stamp} UTC on commit {commit}, "
            f"verdict SIGNOFF {verdict}. {SOURCES.get(name, '')} A row marked pending is open, with its "
            "reason and best figure in signoff/pending.")
    return f"{head}\n\n{rows}", len(rows.splitlines()) - 2


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__.strip())
    readme = Path(argv[0])
    sections = [section(Path(path)) for path in argv[1:]]
    text = readme.read_text()
    if START not in text or END not in text:
        sys.exit(f"{readme} has no results markers")
    before, rest = text.split(START, 1)
    _, after = rest.split(END, 1)
    body = "\n\n".join(part for part, _ in sections)
    readme.write_text(f"{before}{START}\n{body}\n{END}{after}")
    print(f"{readme}: tables of {', '.join(str(count) for _, count in sections)} rows")


if __name__ == "__main__":
    main(sys.argv[1:])
