"""Runs the project's ngspice decks for the command benches, with the sign-off header and netlist."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["integrator", "biquad", "master", "pontune_core", "pontune"]
LOGIC = ROOT / "build" / "rtl" / "pontune_cal_cosim.vvp"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s.*)?$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Unable to open|^Undefined parameter|Cannot open|already run and can not be reused", re.M)


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "temp", "corner")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None


def compose(body, levels=LEVELS, params=None):
    """A whole deck: header, leaf cells, the levels above them, then the bench body with its parameters."""
    settings = environment()
    folder = Path(settings["dir"])
    lines = [f"* {Path(body).stem} at {settings['corner']}",
             f'.include "{settings["header"]}"',
             f'.include "{settings["netlist"]}"']
    for level in levels:
        lines.append(link_logic((ROOT / "cells" / f"{level}.spice").read_text(), folder))
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    body_text = (ROOT / "benches" / body).read_text().split("\n", 1)[1]
    lines.append(link_logic(body_text, folder))
    return "\n".join(lines) + "\n.end\n"


def link_logic(text, folder):
    """The text with the logic's path pointing at a link in the run folder, where the text uses the logic."""
    if "$ROOT/build/rtl/pontune_cal_cosim.vvp" not in text:
        return text
    # ngspice lowers the case of sim_args paths, so the logic is linked into the run folder.
    link = folder / "logic.vvp"
    if not LOGIC.is_file():
        raise BenchError(f"{LOGIC} is missing: run make rtl first")
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC)
    return text.replace("$ROOT/build/rtl/pontune_cal_cosim.vvp", "./logic.vvp")


def run(name, text, minutes=20):
    """Run one deck in the run folder and return {name: value} of its printed figures."""
    folder = Path(environment()["dir"])
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck} ran out of its {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0 or (found := ERROR.search(output)):
        reason = found.group(0) if done.returncode == 0 else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck}: {reason}; see {log}")
    values = {}
    for line in output.splitlines():
        if match := VALUE.match(line):
            values[match[1].lower()] = float(match[2])
    return values


COARSE = "option reltol=1e-3\n"


def run_trials(name, text, margins, minutes=20):
    """Run a deck whose comparator decides trials, at the relative tolerance of 1e-3 that it sets.

    margins() reads the run's trials as (margin, decision high). Where a decision goes against a
    margin of over 1%, the deck runs again at the sign-off's own tolerance, whose decisions stand.
    Returns the printed figures and the number of runs at the sign-off's tolerance (0 or 1).
    """
    from model import measure

    if COARSE not in text:
        raise BenchError(f"{name} sets no relative tolerance of 1e-3 to fall back from")
    values = run(name, text, minutes)
    if not measure.against_margin(margins()):
        return values, 0
    return run(name, text.replace(COARSE, ""), minutes), 1


def bench(main):
    """Run a bench's main and exit with its code; a bench or measure error becomes one line and exit 1."""
    from model import measure

    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)


def second_order():
    """Refuse a run in a mode that the circuit does not have yet: only ORDER 0 is built."""
    order = os.environ.get("SIGNOFF_ORDER", "0")
    try:
        value = float(order)
    except ValueError:
        raise BenchError(f"SIGNOFF_ORDER is {order!r}, not a number") from None
    if value != 0:
        raise BenchError(f"ORDER {order} asked for, and the third-order mode is not built")


def need(values, name):
    value = values.get(name.lower())
    if value is None or not math.isfinite(value):
        raise BenchError(f"the deck printed no value for {name}")
    return value


def bits(code, prefix="fc"):
    """The parameters that put a 6-bit code on the bench's code sources, one 0 or 1 for each bit."""
    if not 0 <= code <= 63:
        raise BenchError(f"code {code} is outside 0 to 63")
    return {f"{prefix}{k}": code >> k & 1 for k in range(6)}


def corner_khz(code, name, temperature=None, vdd=None, printed=None, cm_offset=0.0):
    """-3 dB corner of the filter with the code put on the core's code lines, from an ac sweep.

    A vdd other than the corner's moves every source of the bench that follows the supply, and
    cm_offset moves the input's common mode off VCM. The sweep's other printed figures (the input
    resistance) go into printed, where given.
    """
    from model import measure

    params = bits(code) | {"cm_offset": f"{cm_offset:g}"}
    if vdd is not None:
        params["supply"] = vdd
    text = compose("corner_ac.cir", levels=LEVELS[:-1], params=params)
    if vdd is not None:
        text = text.replace("{vdd", "{supply")
    text = text.replace("wrdata corner_ac.txt", f"wrdata {name}.txt")
    if temperature is not None:
        text = text.replace("set num_threads=1\n", f"set num_threads=1\noption temp={temperature:g}\n", 1)
    values = run(name, text)
    if printed is not None:
        printed.update(values)
    frequency, gain = measure.read_columns(Path(environment()["dir"]) / f"{name}.txt", 2)
    return measure.corner_hz(frequency, gain) / 1e3


CODE_STEP = 1.02
LAST_CODE = 63


# A swept code lies within this share of a code step of the target: it is the nearest code, since
# its neighbour towards the target lies at least 1 - DECISIVE steps away.
DECISIVE = 0.4


def nearest_search(corner_of, target_khz=200.0, start=32, step_of=None):
    """The code whose corner lies nearest the target, on a code map that rises by about CODE_STEP a
    code: one sweep at start, a guess from that step, then a walk to the two codes around the
    target. Returns the code, its corner and every corner swept.

    step_of(code), where given, is the ratio of the corners of code + 1 and code that the model
    predicts (within 1% of the step of the transistors' at the three corners). The search then
    jumps on those steps, and a swept code within DECISIVE of a step of the target needs no
    sweep of its neighbour.
    """
    corners = {}

    def at(code):
        if code not in corners:
            corners[code] = corner_of(code)
            if not math.isfinite(corners[code]) or corners[code] <= 0:
                raise BenchError(f"code {code} gave a corner of {corners[code]}")
        return corners[code]

    if step_of is not None:
        code = start
        for _ in range(3):
            toward = code + 1 if at(code) < target_khz else code - 1
            if not 0 <= toward <= LAST_CODE:
                break
            ratio = step_of(min(code, toward))
            if not math.isfinite(ratio) or ratio <= 1:
                raise BenchError(f"the model's corner does not rise from code {min(code, toward)} to {min(code, toward) + 1}")
            steps = math.log(target_khz / at(code)) / math.log(ratio)
            if abs(steps) <= DECISIVE:
                return code, corners[code], corners
            following = min(LAST_CODE, max(0, code + round(steps)))
            if following == code:
                break
            code = following
        start = code

    guess = start + round(math.log(target_khz / at(start)) / math.log(CODE_STEP))
    code = min(LAST_CODE, max(0, guess))
    if at(code) < target_khz:
        while code < LAST_CODE and at(code) < target_khz:
            code += 1
        low, high = max(code - 1, 0), code
    else:
        while code > 0 and at(code) >= target_khz:
            code -= 1
        low, high = code, min(code + 1, LAST_CODE)
    if at(low) > at(high):
        raise BenchError(f"the corner falls from code {low} to code {high}")
    code = min((low, high), key=lambda one: abs(at(one) - target_khz))
    return code, corners[code], corners


def model_map():
    """The model's corner at every code at this run's corner, in kHz, from its parameters in
    model/params; None at a corner that has none. The search starts at the model's code nearest
    its target and jumps on the model's steps, which sets how many sweeps it takes, never the
    code that it finds."""
    from model.pontune import CODES, ModelError, Parameters, corner_hz

    path = ROOT / "model" / "params" / f"{environment()['corner']}.json"
    if not path.is_file():
        return None
    try:
        p = Parameters.load(path)
    except ModelError as error:
        raise BenchError(f"the model's parameters: {error}") from None
    return [corner_hz(p, code) / 1e3 for code in range(CODES)]


def nearest_code(target_khz=200.0, cm_offset=0.0):
    """The code whose corner lies nearest the target, from ac sweeps of the filter (one to four),
    with the input's common mode cm_offset off VCM."""
    mapped = model_map()
    if mapped is None:
        start, step_of = 32, None
    else:
        start = min(range(len(mapped)), key=lambda one: abs(mapped[one] - target_khz))
        step_of = lambda one: mapped[one + 1] / mapped[one]  # noqa: E731
    code, corner, _ = nearest_search(lambda one: corner_khz(one, f"search_{one}", cm_offset=cm_offset), target_khz,
                                     start=start, step_of=step_of)
    return code, corner
