"""Loop stability bench: Tian's injection at the break of each op-amp loop on the core itself, both
filter integrators and the master in both phases, then the phase margins from stab_post.py.

Each of the 16 ac analyses starts from the operating point, which costs ngspice thousands of Newton
iterations from its own start and a few from a nodeset at the answer. So each master phase's
operating point is found once, in a deck of its own, written with wrnodev, and given to that
phase's analyses as a nodeset. In the integrating phase T is the same to nine digits as from each
analysis's own start; in reset, whose operating point comes from a transient from rest either way,
the loop's differential margin moved by 0.06 deg at tt.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from benches import stab_post  # noqa: E402

# loop label, the break's source name, the op-amp's output side (drv) and load side (out) of it
LOOPS = {
    "filter1": ("filter1", "drv1", "out1"),
    "filter2": ("filter2", "drv2", "out2"),
    "integrate": ("master", "drvm", "mo"),
    "reset": ("master", "drvm", "mo"),
}
# master phase 0 integrates, 1 resets; the filter's loops are taken once, in phase 0
PHASES = {0: ("filter1", "filter2", "integrate"), 1: ("reset",)}
# In reset the master also has a DC solution with its op-amp dead (outputs at VDD, inputs too high
# for the pair), which Newton's method can find from its own start. Its operating point is taken
# from 20 us of transient from rest instead, as the circuit reaches it after wake.
FROM_REST = {0: "", 1: "optran 0 0 0 100n 20u 0\n"}
MODES = (("dm", 180, -1), ("cm", 0, 1))


def with_control(text, control, nodeset=None):
    """The composed deck with a control section, and an include of the nodeset ahead of it."""
    lines = ([f".include {nodeset}"] if nodeset else []) + [".control", "set num_threads=1", control.rstrip(), "quit", ".endc"]
    if not text.endswith("\n.end\n"):
        raise deck.BenchError("the composed stab deck does not end in .end")
    return text[: -len(".end\n")] + "\n".join(lines) + "\n.end\n"


def injection(label):
    """ngspice lines for T of one loop in both modes, written to stab_MODE_LABEL.txt."""
    source, drv, out = LOOPS[label]
    lines = []
    for mode, angle, polarity in MODES:
        lines += [
            f"alter @v{source}p[acmag] = 0.5",
            f"alter @v{source}n[acmag] = 0.5",
            f"alter @v{source}n[acphase] = {angle}",
            "ac dec 20 10 1g",
            "set voltage_plot = $curplot",
            f"let tv = -(v({drv}p)+({polarity})*v({drv}n))/(v({out}p)+({polarity})*v({out}n))",
            f"alter @v{source}p[acmag] = 0",
            f"alter @v{source}n[acmag] = 0",
            f"alter @v{source}n[acphase] = 0",
            f"alter @i{source}p[acmag] = 1",
            f"alter @i{source}n[acmag] = 1",
            f"alter @i{source}n[acphase] = {angle}",
            "ac dec 20 10 1g",
            f"let iamp = i(v{source}p)+({polarity})*i(v{source}n)",
            "let ti = iamp/(2-iamp)",
            "let t = ({$voltage_plot}.tv*ti-1)/({$voltage_plot}.tv+ti+2)",
            f"alter @i{source}p[acmag] = 0",
            f"alter @i{source}n[acmag] = 0",
            f"alter @i{source}n[acphase] = 0",
            f"wrdata stab_{mode}_{label}.txt t",
            "let tmag = abs(t)",
            f"meas ac ugf_{mode}_{label}_hz when tmag=1 fall=last",
        ]
    return "\n".join(lines)


def main():
    folder = Path(deck.environment()["dir"])
    printed = {}
    for phase, labels in PHASES.items():
        text = deck.compose("stab.cir", levels=deck.LEVELS[:-1], params={"phase": phase})
        written = folder / f"stab_phase{phase}.ic"
        written.unlink(missing_ok=True)
        deck.run(f"stab_op{phase}", with_control(text, f"{FROM_REST[phase]}op\nwrnodev {written.name}"))
        if not written.is_file():
            raise deck.BenchError(f"the operating point of phase {phase} was not written to {written}")
        nodeset = folder / f"stab_phase{phase}.ns"
        nodes = [line.replace(".ic ", ".nodeset ", 1) for line in written.read_text().splitlines() if line.startswith(".ic ")]
        if not nodes:
            raise deck.BenchError(f"{written} holds no node voltages")
        nodeset.write_text("\n".join(nodes) + "\n")
        control = "\n".join(injection(label) for label in labels)
        printed |= deck.run(f"stab_phase{phase}", with_control(text, control, nodeset.name))
    for label in LOOPS:
        for mode, _, _ in MODES:
            print(f"ugf_{mode}_{label}_hz = {deck.need(printed, f'ugf_{mode}_{label}_hz'):.6e}")
    return stab_post.main()


if __name__ == "__main__":
    deck.bench(main)
