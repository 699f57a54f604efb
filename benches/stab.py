"""Loop stability bench: Tian's loop gain at the break of each op-amp loop on the core itself, then
the phase margins, worst over every state and code.

usage: stab.py [CODE ...], the codes to run (default 36, the typical trim); the first is the code
at which each state's operating point is found.

Three states: idle (BUSY low, master, comparator and ladder asleep, as in normal operation), and a
calibration's two master phases (BUSY high, master integrating or resetting). The filter's two
loops are taken idle and with the master integrating, since the master and the ladder draw on the
bias that the filter's op-amps share; the master's loop in both its phases. Filter and master run
at the same code.

Each break is four ports of an sp analysis, so one sweep gives the port admittances of the
linearised core with that break open, and measure.port_loop_gain applies Tian's voltage and
current injections to them. At slow_cold, 125 C, 1.98 V, code 0, this gave integrator 2's loop
gain within 2e-6 of separate injection sweeps, for one operating point where those take four.
ngspice's sp analysis slows steeply beyond eight ports (one frequency: 8 ports 1 s, 10 ports 19 s,
12 ports over 200 s), so each deck makes ports of one break and the others are wires.

Each state's operating point is found first at the first code, in a deck of its own, from
ngspice's own start or, in reset, from a transient from rest, and written with wrnodev. Each sp
deck takes it as a nodeset and moves through the codes with alter. The nodeset leaves out the
code lines, their drivers, the selectors and the selected taps: a nodeset there that disagrees
with the code sources sent Newton's method into gmin stepping (2089 iterations at tt, code 0)
where without them it took 10.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from benches import stab_post  # noqa: E402
from model import measure  # noqa: E402

# Each break joins an op-amp's outputs (drv) to their loads (out) on both sides, P and N, and the
# sweep's first frequency: the filter's loop gains are flat below 10 kHz, and the master, which
# has no DC feedback while it integrates, can cross 1 at a few tens of Hz as well.
BREAKS = {"filter1": ("drv1", "out1", "10k"), "filter2": ("drv2", "out2", "10k"), "master": ("drvm", "mo", "10")}
# loop: its break
LOOPS = {"filter1": "filter1", "filter2": "filter2", "integrate": "master", "reset": "master"}
# state: BUSY, the master's phase (0 integrates, 1 resets, as the logic also holds it while idle),
# and the loops taken in it
STATES = {
    "idle": (0, 1, ("filter1", "filter2")),
    "busy": (1, 0, ("filter1", "filter2", "integrate")),
    "reset": (1, 1, ("reset",)),
}
# In reset the master also has a DC solution with its op-amp dead (outputs at VDD, inputs too high
# for the pair), which Newton's method can find from its own start. Its operating point is taken
# from 20 us of transient from rest instead, as the circuit reaches it after wake.
FROM_REST = {"idle": "", "busy": "", "reset": "optran 0 0 0 100n 20u 0\n"}
MODES = ("dm", "cm")
# nodes that follow the code: code lines, their drivers, the selectors' lines and switches, the taps
CODE_NODES = re.compile(r"^\.nodeset v\(([fm]c\d|xdut\.xd[fm]c\d\..*|xdut\.s[fm]b?\d|xdut\.xsel[fm]\..*|xdut\.vc1[fm])\)")


def codes():
    try:
        chosen = [int(word) for word in sys.argv[1:]] or [36]
    except ValueError:
        raise deck.BenchError(f"codes are whole numbers: {' '.join(sys.argv[1:])}") from None
    for code in chosen:
        deck.bits(code)
    if len(set(chosen)) != len(chosen):
        raise deck.BenchError(f"a code is named twice: {chosen}")
    return chosen


def with_control(text, control, nodeset=None):
    """The composed deck with a control section, and an include of the nodeset ahead of it."""
    lines = ([f".include {nodeset}"] if nodeset else []) + [".control", "set num_threads=1", control.rstrip(), "quit", ".endc"]
    return text[: -len(".end\n")] + "\n".join(lines) + "\n.end\n"


def with_breaks(text, ported=None):
    """The deck with its breaks: ports at the break named, wires at the others. Each side of a
    ported break is two ports, in the order of measure.PORTS_PER_BREAK: one across it, from drv to
    out, whose 1 Ohm holds the operating point as a wire would, and one from out to ground, whose
    1 GOhm leaves it alone."""
    if not text.endswith("\n.end\n"):
        raise deck.BenchError("the composed stab deck does not end in .end")
    lines, number = [], 1
    for name, (drv, out, _) in BREAKS.items():
        for side in "pn":
            if name == ported:
                lines.append(f"vp{name}a{side} {drv}{side} {out}{side} dc 0 ac 1 portnum {number} z0 1")
                lines.append(f"vp{name}o{side} {out}{side} 0 dc 0 ac 1 portnum {number + 1} z0 1e9")
                number += 2
            else:
                lines.append(f"vw{name}{side} {drv}{side} {out}{side} dc 0")
    return text[: -len(".end\n")] + "\n".join(lines) + "\n.end\n"


def admittances(state, ported, code):
    return f"stab_{state}_{ported}_c{code}.txt"


def sweeps(state, ported, chosen, vdd):
    """ngspice lines that put each code on the code sources and write the sp sweep's admittances."""
    ports = measure.PORTS_PER_BREAK
    names = " ".join(f"y_{i}_{j}" for i in range(1, ports + 1) for j in range(1, ports + 1))
    lines = []
    for code in chosen:
        for name, bit in (deck.bits(code, "fc") | deck.bits(code, "mc")).items():
            lines.append(f"alter @v{name}[dc] = {vdd * bit:g}")
        lines += [f"sp dec 20 {BREAKS[ported][2]} 1g", f"wrdata {admittances(state, ported, code)} {names}"]
    return "\n".join(lines)


def operating_point(folder, state, text):
    """Find the state's operating point, write it with wrnodev and return a nodeset file of it
    without the nodes that follow the code."""
    written = folder / f"stab_{state}.ic"
    written.unlink(missing_ok=True)
    deck.run(f"stab_{state}_op", with_control(text, FROM_REST[state] + f"op\nwrnodev {written.name}"))
    if not written.is_file():
        raise deck.BenchError(f"the operating point of {state} was not written to {written}")
    nodes = [line.replace(".ic ", ".nodeset ", 1) for line in written.read_text().splitlines() if line.startswith(".ic ")]
    kept = [line for line in nodes if not CODE_NODES.match(line)]
    if not kept or len(kept) == len(nodes):
        raise deck.BenchError(f"{written} holds no node voltages, or none of the code's nodes")
    nodeset = folder / f"stab_{state}.ns"
    nodeset.write_text("\n".join(kept) + "\n")
    return nodeset


def crossover_hz(frequency, gain):
    """Where |T| last falls through 1, interpolated on log scales."""
    magnitude = abs(gain)
    falls = [k for k in range(len(gain) - 1) if magnitude[k] > 1 >= magnitude[k + 1]]
    if not falls:
        raise measure.MeasureError("the loop gain never falls through 1")
    k = falls[-1]
    share = (0 - math.log10(magnitude[k])) / math.log10(magnitude[k + 1] / magnitude[k])
    return float(frequency[k] * (frequency[k + 1] / frequency[k]) ** share)


def main():
    chosen = codes()
    settings = deck.environment()
    folder = Path(settings["dir"])
    vdd = float(settings["vdd"])
    for state, (busy, phase, labels) in STATES.items():
        params = {"busy": busy, "phase": phase} | deck.bits(chosen[0], "fc") | deck.bits(chosen[0], "mc")
        text = deck.compose("stab.cir", levels=deck.LEVELS[:-1], params=params)
        nodeset = operating_point(folder, state, with_breaks(text))
        for ported in dict.fromkeys(LOOPS[label] for label in labels):
            deck.run(f"stab_{state}_{ported}", with_control(with_breaks(text, ported), sweeps(state, ported, chosen, vdd), nodeset.name))

    margins, crossovers = {}, {}
    for state, (_, _, labels) in STATES.items():
        for label in labels:
            for code in chosen:
                frequency, admittance = measure.read_port_admittance(folder / admittances(state, LOOPS[label], code), measure.PORTS_PER_BREAK)
                for mode in MODES:
                    gain = measure.port_loop_gain(admittance, 0, mode)
                    margins[mode, label, state, code] = stab_post.loop_margin(frequency, gain)
                    crossovers[mode, label, state, code] = crossover_hz(frequency, gain)
    with open(folder / "stab_margins.txt", "w") as table:
        table.write("mode loop state code margin_deg crossover_hz\n")
        for key, value in margins.items():
            table.write(" ".join(str(part) for part in key) + f" {value:.2f} {crossovers[key]:.6e}\n")

    for mode in MODES:
        print(f"pm_{mode}_deg = {measure.worst(value for key, value in margins.items() if key[0] == mode):.2f}")
    for label in LOOPS:
        for mode in MODES:
            taken = {key: value for key, value in margins.items() if key[:2] == (mode, label)}
            least = min(taken, key=taken.get)
            print(f"pm_{mode}_{label}_deg = {taken[least]:.2f}")
            print(f"ugf_{mode}_{label}_hz = {crossovers[least]:.6e}")
            if len(chosen) > 1:
                for code in chosen:
                    print(f"pm_{mode}_{label}_c{code}_deg = {measure.worst(v for k, v in taken.items() if k[3] == code):.2f}")
    return 0


if __name__ == "__main__":
    deck.bench(main)
