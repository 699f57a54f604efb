"""Readers of the OpenROAD flow's reports: routing DRC markers, antenna nets, electrical checks and the slack of each corner."""

import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
FINISH_COUNTS = ("max slew", "max fanout", "max cap", "setup", "hold")

ANTENNA_RESULT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
FINISH_COUNT = re.compile(r"(max slew|max fanout|max cap|setup|hold) violation count (\d+)")
SLACK_SECTION = re.compile(r"finish (\S+) report_worst_slack")
SLACK = re.compile(r"worst slack (max|min) (\S+)")

# OpenSTA prints an unconstrained worst slack as about 1e21 ns.
UNCONSTRAINED_NS = 1e6


class ReportError(ValueError):
    """A report is missing, or holds a line or a section that cannot be read."""


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist")
    return path.read_text(errors="replace").splitlines()


# routing DRC

def route_drc_count(path):
    """Markers left by the detailed router. Its report is written empty when the routing is clean."""
    count = 0
    has_box = True
    for number, line in enumerate(_lines(path), 1):
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            if not has_box:
                raise ReportError(f"{path}:{number - 1}: DRC marker without its bbox line")
            count += 1
            has_box = False
        elif line.startswith(("\t", " ")) and count:
            has_box = has_box or line.strip().startswith("bbox = ")
        else:
            raise ReportError(f"{path}:{number}: not a DRC marker line: {line[:60]!r}")
    if not has_box:
        raise ReportError(f"{path}: last DRC marker without its bbox line")
    return count


# antennas

def antenna_count(path):
    """Nets that break the antenna rule at the last check of the route log, the one after detailed routing."""
    found = None
    for number, line in enumerate(_lines(path), 1):
        if "ANT-0002" not in line:
            continue
        match = ANTENNA_RESULT.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: unreadable antenna result: {line[:60]!r}")
        found = int(match.group(1))
    if found is None:
        raise ReportError(f"{path}: no antenna check result")
    return found


# electrical and timing counts of the stock final report

def finish_violation_counts(path):
    """Violation counts of the final report, by check."""
    counts = {}
    for number, line in enumerate(_lines(path), 1):
        if "violation count" not in line:
            continue
        match = FINISH_COUNT.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: unreadable violation count: {line[:60]!r}")
        if match.group(1) in counts:
            raise ReportError(f"{path}:{number}: second {match.group(1)} violation count")
        counts[match.group(1)] = int(match.group(2))
    missing = [name for name in FINISH_COUNTS if name not in counts]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)} violation count")
    return counts


# slack of each corner

def corner_slacks(path, corners=CORNERS):
    """Worst setup (max) and hold (min) slack in ns of each corner, as {corner: {"setup": ns, "hold": ns}}."""
    slacks = {}
    corner = None
    for number, line in enumerate(_lines(path), 1):
        text = line.strip()
        if text.startswith("finish "):
            match = SLACK_SECTION.fullmatch(text)
            corner = match.group(1) if match else None
            if corner is not None:
                if corner in slacks:
                    raise ReportError(f"{path}:{number}: second slack section of corner {corner}")
                slacks[corner] = {}
            continue
        if not text.startswith("worst slack"):
            continue
        match = SLACK.fullmatch(text)
        if not match or corner is None:
            raise ReportError(f"{path}:{number}: unreadable slack line: {text[:60]!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"{path}:{number}: slack is not a number: {text[:60]!r}") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise ReportError(f"{path}:{number}: corner {corner} has no constrained path")
        check = "setup" if match.group(1) == "max" else "hold"
        if check in slacks[corner]:
            raise ReportError(f"{path}:{number}: second {check} slack of corner {corner}")
        slacks[corner][check] = value
    for name in corners:
        if name not in slacks:
            raise ReportError(f"{path}: corner {name} is missing")
        for check in ("setup", "hold"):
            if check not in slacks[name]:
                raise ReportError(f"{path}: corner {name} has no {check} slack")
    return {name: slacks[name] for name in corners}


def worst_slacks(slacks):
    """Least setup and least hold slack over the corners."""
    if not slacks:
        raise ReportError("no corner to take a worst slack from")
    setup = min(values["setup"] for values in slacks.values())
    hold = min(values["hold"] for values in slacks.values())
    return setup, hold
