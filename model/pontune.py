"""Behavioural model of pontune: quads, integrators, the Tow-Thomas biquad, the master and its search.

Voltages are differential and admittances are per side, so each equation reads as a half circuit.
"""

import functools
import json
import math
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np

from model import measure

PERIOD = 1e-6
CODES = 64
BITS = 6
TARGET_HZ = 200e3

# geometry, as drawn in the cells
QUAD_LENGTH = 29.4
WIDTH_G = 20.3
WIDTH_Q = 28.7
SEGMENTS = 8
SEGMENT_LENGTH = QUAD_LENGTH / SEGMENTS

# time from the start of integration to the comparator's decision: the integrate cycle, half the
# hold cycle to the strobe, and the preamplifier's 130 ns of offset storage
STORAGE_TIME = 130e-9
DECISION_TIME = PERIOD + 0.5 * PERIOD + STORAGE_TIME

# Kit mismatch, as ngspice draws it here: the matching constants of the SKY130 continuous models'
# global parameters (sw_mm_*), each divided by sqrt(W L) in um, or sqrt(W) for a resistor head.
# The legacy per-device model files of the kit carry other figures (cap_mim_m3_1 0.028,
# res_high_po body 0.03552), which the simulator does not load.
AVT_NFET_LVT = 5.456e-3     # sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt (V um)
AVT_PFET_LVT = 1.089e-2     # sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt (V um)
MIM_MATCH = 4.7e-3          # sw_mm_cmim, of one capacitor
MIM_UNIT_SIDE = 50.0
MIM_UNITS = 4
POLY_BODY_MATCH = 2.06e-2   # sw_mm_sky130_fd_pr__res_high_po
POLY_HEAD_MATCH = 6.3e-2    # sw_mm_sky130_fd_pr__res_generic_po_head
POLY_SHEET = 325.0          # ohm/sq
POLY_HEAD = 345.8           # ohm um, one head a resistor as the kit models it
COMPARATOR_OFFSET_SIGMA = 0.18e-3

# I_S comes through two mirrors of the bias cell. The trim loop holds the PMOS replica xmpr at
# the current that xmn3 copies from IREF, and xmps copies xmpr into the string's top, STOP, at
# the same drain voltage, so the pairs that set I_S are xmn0 to xmn3 and xmpr to xmps.
CELLS = Path(__file__).resolve().parent.parent / "cells"
STRING = CELLS / "string.spice"
BIAS = CELLS / "bias.spice"
MIRRORS = [("nmos", ("xmn0", "xmn3"), AVT_NFET_LVT), ("pmos", ("xmpr", "xmps"), AVT_PFET_LVT)]


class ModelError(ValueError):
    """A parameter file is missing, garbled or holds a value the model cannot use."""


@dataclass
class Parameters:
    """Everything the model takes from one corner's block runs."""

    corner: str
    ucox: float                # effective mobility times Cox of the quads (A/V^2)
    ucox_slope: float          # its change with the control voltage dV (1/V)
    square: float              # G(v) = G (1 + square |v| + cubic v^2), v the quad's differential input (1/V)
    cubic: float               # (1/V^2)
    load_ratio: float          # r = (g1 + g2) / G, what a quad terminal sees against G
    load_ratio_slope: float    # dr/d(1/dV), since r = 1 + 2 Vov / dV
    terminal_cap: float        # gate capacitance on one quad terminal (F)
    opamp_gain: float          # open-loop DC gain, loaded as in the filter
    opamp_unity_hz: float      # mid-band unity-gain frequency, gain times frequency at 1 MHz
    opamp_zero_hz: float       # the Miller zero left by the zero resistor
    opamp_pole2_hz: float      # second pole
    opamp_pole3_hz: float      # third pole
    master_opamp_gain: float       # the same, loaded as in the master: capacitors and a replica quad load
    master_opamp_unity_hz: float
    master_opamp_zero_hz: float
    master_opamp_pole2_hz: float
    master_opamp_pole3_hz: float
    opamp_input_cap: float     # op-amp input capacitance per side (F)
    nmos_mirror_gm_per_id: float   # gm / ID of the I_S mirrors' devices at their operating point (1/V)
    pmos_mirror_gm_per_id: float
    capacitance: float         # integrating capacitor per side (F), four MIM units
    lead1: float               # lead resistor of integrator 1 (ohm)
    lead2: float               # lead resistor of integrator 2 (ohm)
    va: float                  # ladder tap into the master quad, loaded (V)
    vb: float                  # ladder tap at the comparator, in the hold cycle (V)
    window: float              # the master's Vo over its ramp times T, against the same in the model
    ramp: float                # the master's ramp against the model's, both with stiff inputs
    taps: list = field(default_factory=list)  # control voltage dV = VC1 - VB for each code at DC (V)
    tap_kicks: list = field(default_factory=list)  # the master's dV in each trial over the tap's, less 1
    tap_residues: list = field(default_factory=list)  # share of each trial's code step left on VC1M

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "corner":
                if not isinstance(value, str) or not value:
                    raise ModelError("corner must be a name")
            elif item.name in ("tap_kicks", "tap_residues"):
                if len(value) != BITS or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in value):
                    raise ModelError(f"{item.name} must hold {BITS} numbers")
            elif item.name == "taps":
                if len(value) != CODES or not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in value):
                    raise ModelError(f"taps must hold {CODES} positive numbers")
                if any(b <= a for a, b in zip(value, value[1:])):
                    raise ModelError("taps must rise with the code")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{item.name} is not a finite number: {value!r}")
        positive = ["ucox", "load_ratio", "terminal_cap", "opamp_gain", "opamp_unity_hz", "opamp_zero_hz",
                    "opamp_pole2_hz", "opamp_pole3_hz", "master_opamp_gain", "master_opamp_unity_hz",
                    "master_opamp_zero_hz", "master_opamp_pole2_hz", "master_opamp_pole3_hz", "opamp_input_cap",
                    "nmos_mirror_gm_per_id", "pmos_mirror_gm_per_id", "capacitance", "lead1", "lead2", "va", "vb",
                    "window", "ramp"]
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive: {getattr(self, name)!r}")

    def save(self, path, header=None):
        data = {"generated": header} if header else {}
        data |= {item.name: getattr(self, item.name) for item in fields(self)}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path} does not exist")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ModelError(f"{path}: not a table of parameters")
        data.pop("generated", None)
        names = {item.name for item in fields(cls)}
        if missing := names - data.keys():
            raise ModelError(f"{path}: missing {sorted(missing)}")
        if unknown := data.keys() - names:
            raise ModelError(f"{path}: unknown {sorted(unknown)}")
        return cls(**data)


# quads

def conductance(p, code, width=WIDTH_G, error=0.0, dv=None):
    """G = (W/L) uCox dV, with uCox falling slightly as dV rises; error is a relative mismatch."""
    dv = p.taps[code] if dv is None else dv
    return (width / QUAD_LENGTH) * p.ucox * (1 + p.ucox_slope * dv) * dv * (1 + error)


def load_ratio(p, code):
    """r = (g1 + g2) / G, about 1 + 2 Vov / dV."""
    return p.load_ratio + p.load_ratio_slope * (1 / p.taps[code] - 1 / p.taps[37])


def quad_current(g, v, square, cubic):
    """Differential current of a quad into a virtual ground, G v (1 + square |v| + cubic v^2)."""
    return g * v * (1 + square * abs(v) + cubic * v * v)


# op-amp

@dataclass
class OpAmp:
    gain: float
    unity_hz: float
    zero_hz: float
    pole2_hz: float
    pole3_hz: float


def filter_opamp(p):
    return OpAmp(p.opamp_gain, p.opamp_unity_hz, p.opamp_zero_hz, p.opamp_pole2_hz, p.opamp_pole3_hz)


def master_opamp(p):
    return OpAmp(p.master_opamp_gain, p.master_opamp_unity_hz, p.master_opamp_zero_hz, p.master_opamp_pole2_hz,
                 p.master_opamp_pole3_hz)


def opamp_gain(amp, s):
    """A0 with its dominant pole at wt / A0, then the zero and two poles above the unity-gain frequency."""
    dominant = 2 * math.pi * amp.unity_hz / amp.gain
    zero = 2 * math.pi * amp.zero_hz
    second = 2 * math.pi * amp.pole2_hz
    third = 2 * math.pi * amp.pole3_hz
    return amp.gain * (1 + s / zero) / ((1 + s / dominant) * (1 + s / second) * (1 + s / third))


def opamp_states(amp):
    """The same gain as states z' = A z + B v, vO = C z.

    y is the dominant pole's output, w the section (1 + s/wz) / (1 + s/w2) after it, written as
    w = k y + (1 - k) u with u' = w2 (y - u), and vO the third pole after w.
    """
    w1 = 2 * math.pi * amp.unity_hz / amp.gain
    w2 = 2 * math.pi * amp.pole2_hz
    w3 = 2 * math.pi * amp.pole3_hz
    k = amp.pole2_hz / amp.zero_hz
    # states y, u, vO
    a = np.array([
        [-w1, 0.0, 0.0],
        [w2, -w2, 0.0],
        [w3 * k, w3 * (1 - k), -w3],
    ])
    b = np.array([w1 * amp.gain, 0.0, 0.0])
    c = np.array([0.0, 0.0, 1.0])
    return a, b, c


# filter

@dataclass
class Filter:
    """The biquad's conductances at one code, with any mismatch already applied."""

    g_in: float
    g_q: float
    g_fb: float
    g_2: float
    r: float
    c1: float
    c2: float


def filter_at(p, code, errors=None):
    errors = errors or {}
    return Filter(
        g_in=conductance(p, code, WIDTH_G, errors.get("g_in", 0.0)),
        g_q=conductance(p, code, WIDTH_Q, errors.get("g_q", 0.0)),
        g_fb=conductance(p, code, WIDTH_G, errors.get("g_fb", 0.0)),
        g_2=conductance(p, code, WIDTH_G, errors.get("g_2", 0.0)),
        r=load_ratio(p, code),
        c1=p.capacitance * (1 + errors.get("c1", 0.0)),
        c2=p.capacitance * (1 + errors.get("c2", 0.0)),
    )


SOURCE_OHMS = 1e3
WIRE_CAP = 90e-15


def response(p, f, frequency):
    """H = OUT / source of the Tow-Thomas biquad by nodal analysis of the half circuit.

    Nodes: I (input quad's input, 1 kOhm from the source), X1 and X2 (virtual grounds). Each
    integrator is non-inverting in differential terms, vO = A vX, with its capacitor and lead
    resistor from X to -vO. A quad passes G (vIn - r vX) into X, and its feedback and damping
    quads take their inputs crossed.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    a = opamp_gain(filter_opamp(p), s)
    ct = p.terminal_cap
    y1 = 1 / (p.lead1 + 1 / (s * f.c1))
    y2 = 1 / (p.lead2 + 1 / (s * f.c2))
    cx1 = 3 * ct + p.opamp_input_cap + WIRE_CAP
    cx2 = ct + p.opamp_input_cap + WIRE_CAP
    out = np.empty(len(s), dtype=complex)
    for n, (sn, an, y1n, y2n) in enumerate(zip(s, a, y1, y2)):
        # unknowns vI, vX1, vX2 for a 1 V source
        m = np.array([
            [1 / SOURCE_OHMS + f.g_in * f.r + sn * ct, -f.g_in, 0],
            [f.g_in, -(f.g_in + f.g_q + f.g_fb) * f.r - sn * cx1 - y1n * (1 + an) - f.g_q * an, -f.g_fb * an],
            [0, f.g_2 * an, -f.g_2 * f.r - sn * cx2 - y2n * (1 + an)],
        ], dtype=complex)
        v = np.linalg.solve(m, np.array([1 / SOURCE_OHMS, 0, 0], dtype=complex))
        out[n] = an * v[2]
    return out


def corner_hz(p, code, errors=None):
    """-3 dB corner of the filter at a code."""
    f = filter_at(p, code, errors)
    frequency = np.logspace(4, 6.5, 501)
    return measure.corner_hz(frequency, np.abs(response(p, f, frequency)))


def ideal_biquad(g_in, g_q, g_fb, g_2, c):
    """omega0, Q and DC gain of the ideal Tow-Thomas."""
    omega = math.sqrt(g_fb * g_2) / c
    return omega, math.sqrt(g_fb * g_2) / g_q, g_in / g_fb


# master and search

def _expm(m):
    """Matrix exponential by scaling and squaring of a Taylor series (small matrices)."""
    norm = np.linalg.norm(m, 1)
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    a = m / 2 ** squarings
    result = np.eye(len(m))
    term = np.eye(len(m))
    for k in range(1, 20):
        term = term @ a / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def _step(m, b, x, u, t):
    """x(t) of x' = M x + b u from x, with u held, exact for a linear system."""
    n = len(m)
    augmented = np.zeros((n + 1, n + 1))
    augmented[:n, :n] = m
    augmented[:n, n] = b * u
    return (_expm(augmented * t) @ np.append(x, 1.0))[:n]


MASTER = CELLS / "master.spice"


@functools.lru_cache(maxsize=None)
def auto_zero_ratio(path=MASTER):
    """The master's offset-storage capacitance over its integrating capacitance, one side, from the
    MIM units of the cell: those from XP to AP against those from XP to BN."""
    if not Path(path).is_file():
        raise ModelError(f"{path} does not exist")
    areas = {"AP": 0.0, "BN": 0.0}
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) >= 4 and words[1] == "XP" and words[2] in areas and words[3] == "sky130_fd_pr__cap_mim_m3_1":
            size = dict(word.split("=") for word in words[4:] if "=" in word)
            areas[words[2]] += float(size["w"]) * float(size["l"])
    if not all(areas.values()):
        raise ModelError(f"{path} holds no offset-storage or no integrating capacitor on XP")
    return areas["AP"] / areas["BN"]


# the filter's code while the search runs, whose tap carries the filter's quads through selector F
FILTER_SEARCH_CODE = 32


WINDOW_CODE = 37
SHORT_PERIOD = 0.5 * PERIOD


def ramp_and_window(p, long_vo, short_vo):
    """The ramp and window from the master's Vo after integrating for PERIOD and SHORT_PERIOD.

    Each Vo is a (T + tau), a the ramp and tau the time that the switching at the ends of the
    integrate cycle adds. The model's own a and tau come from the same two trials with ramp and
    window at 1, at code 37 on the settled tap.
    """
    bare = replace(p, ramp=1.0, window=1.0, tap_kicks=[0.0] * BITS, tap_residues=[0.0] * BITS)
    model_long = master_output(bare, WINDOW_CODE)
    model_short = master_output(bare, WINDOW_CODE, period=SHORT_PERIOD)
    span = PERIOD - SHORT_PERIOD
    ramp, model_ramp = (long_vo - short_vo) / span, (model_long - model_short) / span
    if ramp <= 0 or model_ramp <= 0:
        raise ModelError(f"the master's Vo does not rise with the integrate time ({long_vo:.4g} V, {short_vo:.4g} V)")
    tau, model_tau = long_vo / ramp - PERIOD, model_long / model_ramp - PERIOD
    return ramp / model_ramp, 1 + (tau - model_tau) / PERIOD


def master_tap(p, code, previous=None, number=BITS - 1):
    """The master's dV averaged over the integrate cycle of the search's trial number, after a step
    from the previous trial's code."""
    previous = code if previous is None else previous
    return p.taps[code] * (1 + p.tap_kicks[number]) + p.tap_residues[number] * (p.taps[previous] - p.taps[code])


def master_output(p, code, error=0.0, previous=None, period=PERIOD, number=BITS - 1):
    """The master's Vo at the decision: Va through its quad into C for one period, then held.

    States: vX (the quad's virtual ground) and the op-amp's two. The auto-zero capacitor sits
    between X and the op-amp input, which carries the op-amp's input capacitance, so the op-amp
    sees a share of vX. C dvO/dt is taken out of the X node by substitution. Va is scaled by the
    ramp and the window measured on the master's transistors (ramp_and_window). The decision
    follows the integrate cycle's end by the same time whatever the period.
    """
    g = quad_current(conductance(p, code, WIDTH_G, error, master_tap(p, code, previous, number)), p.va,
                     p.square, p.cubic) / p.va
    r = load_ratio(p, code)
    c = p.capacitance
    c_az = auto_zero_ratio() * p.capacitance
    share = c_az / (c_az + p.opamp_input_cap)
    c_x = p.terminal_cap + WIRE_CAP + c + c_az * (1 - share)
    a, b, out = opamp_states(master_opamp(p))
    m = np.zeros((4, 4))
    m[0, 0] = (-r * g - c * (out @ b) * share) / c_x
    m[0, 1:] = -c * (out @ a) / c_x
    m[1:, 0] = b * share
    m[1:, 1:] = a
    drive = np.array([g / c_x, 0.0, 0.0, 0.0])
    x = _step(m, drive, np.zeros(4), p.va * p.ramp * p.window, period)
    x = _step(m, drive, x, 0.0, DECISION_TIME - PERIOD)
    return float(out @ x[1:])


def decision(p, code, master_error=0.0, offset=0.0, previous=None, number=BITS - 1):
    """The comparator's bit: True when Vo passes Vb, which clears the trial bit."""
    return master_output(p, code, master_error, previous, number=number) > p.vb + offset


def search(decide):
    """The six-step successive approximation of the logic: keep a bit while Vo stays below Vb.

    decide takes the trial code, the code that the master's lines held before it (for the first
    trial its own code, held through the wake) and the trial's number from 0.
    """
    code = 0
    previous = 1 << BITS - 1
    for number, bit in enumerate(reversed(range(BITS))):
        trial = code | 1 << bit
        if not decide(trial, previous, number):
            code = trial
        previous = trial
    return code


def trim(p, master_error=0.0, offset=0.0):
    return search(lambda code, previous, number: decision(p, code, master_error, offset, previous, number))


def decision_table(p):
    """The comparator's bit at each of the 64 master codes, each reached from the code that the
    search tries before it."""
    return [decision(p, code, previous=search_previous(code), number=search_number(code)) for code in range(CODES)]


def search_previous(code):
    """The code that the search tries before it tries this one."""
    low = code & -code
    return code if low == 1 << BITS - 1 else code ^ low | low << 1


def search_number(code):
    """The number from 0 of the trial in which the search tries this code."""
    return BITS - (code & -code).bit_length() if code else BITS - 1


# distortion

def thd_db(p, code, output_vpp, tone=20e3, periods=6, steps=400):
    """THD of the filter output for a tone, from a time-domain run of the quads' own law.

    The integrators are taken ideal here: only the quads' square and cubic terms distort.
    """
    f = filter_at(p, code)
    s = 2j * math.pi * tone
    gain = abs(f.g_in * f.g_2 / (s * s * f.c1 * f.c2 + s * f.c2 * f.g_q + f.g_fb * f.g_2))
    amplitude = output_vpp / 2 / gain
    law = (p.square, p.cubic)
    dt = 1 / tone / steps

    def slope(t, state):
        o1, o2 = state
        vin = amplitude * math.sin(2 * math.pi * tone * t)
        i1 = quad_current(f.g_in, vin, *law) - quad_current(f.g_q, o1, *law) - quad_current(f.g_fb, o2, *law)
        return np.array([i1 / f.c1, quad_current(f.g_2, o1, *law) / f.c2])

    state = np.zeros(2)
    time = np.arange(periods * steps) * dt
    output = np.empty(len(time))
    for n, t in enumerate(time):
        output[n] = state[1]
        k1 = slope(t, state)
        k2 = slope(t + dt / 2, state + dt / 2 * k1)
        k3 = slope(t + dt / 2, state + dt / 2 * k2)
        k4 = slope(t + dt, state + dt * k3)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    amplitudes = measure.harmonics(time, output, tone, 2)
    return measure.thd_db(amplitudes), 2 * amplitudes[0]


# mismatch

def quad_sigma(p, code, width):
    """sigma(G)/G of a quad: each device is a chain of segments, and G takes half the sum of four."""
    segment = AVT_NFET_LVT / math.sqrt(width * SEGMENT_LENGTH)
    return segment / math.sqrt(SEGMENTS) / p.taps[code]


def capacitor_sigma():
    """sigma(C)/C of one integrating capacitor, four MIM units that draw apart."""
    return MIM_MATCH / MIM_UNIT_SIDE / math.sqrt(MIM_UNITS)


def device_sizes(path, names):
    """(W, L) in um of the named devices of a netlist."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            size = dict(word.split("=") for word in words if "=" in word)
            sizes[words[0].lower()] = (float(size["w"]), float(size["l"]))
    if missing := set(names) - sizes.keys():
        raise ModelError(f"{path} holds no {sorted(missing)}")
    return [sizes[name] for name in names]


def mirror_sigma(p, path=BIAS):
    """sigma(I_S)/I_S from the two mirrors between IREF and the string: (gm/ID) sigma(VT) of each device."""
    if not Path(path).is_file():
        raise ModelError(f"{path} does not exist")
    total = 0.0
    for kind, names, avt in MIRRORS:
        gm_per_id = getattr(p, f"{kind}_mirror_gm_per_id")
        total += sum((gm_per_id * avt / math.sqrt(w * l)) ** 2 for w, l in device_sizes(path, names))
    return math.sqrt(total)


def string_resistors(path=STRING):
    """(from, to, R, sigma of R) of each res_high_po in the tap string, in the netlist's order."""
    if not Path(path).is_file():
        raise ModelError(f"{path} does not exist")
    resistors = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("xr") or "res_high_po" not in line:
            continue
        size = dict(word.split("=") for word in words if "=" in word)
        w, l = float(size["w"]), float(size["l"])
        body = POLY_SHEET * l / w
        head = POLY_HEAD / w
        sigma = math.hypot(body * POLY_BODY_MATCH / math.sqrt(w * l), head * POLY_HEAD_MATCH / math.sqrt(w))
        resistors.append((words[1], words[2], body + head, sigma))
    if not resistors:
        raise ModelError(f"{path} holds no res_high_po")
    return resistors


def tap_resistances(resistors, errors):
    """Resistance from the string's bottom to each tap T0 to T63, with relative errors on each resistor."""
    segments = {}
    for (a, b, r, _), error in zip(resistors, errors):
        segments[(a, b)] = segments.get((a, b), 0.0) + 1 / (r * (1 + error))
    taps = []
    node, total = "BOT", 0.0
    following = {a: (b, 1 / g) for (a, b), g in segments.items()}
    while node in following and len(taps) < CODES:
        node, r = following[node]
        total += r
        if node == f"T{len(taps)}":
            taps.append(total)
    if len(taps) != CODES:
        raise ModelError(f"the string reaches {len(taps)} taps from BOT, not {CODES}")
    return np.array(taps)


DRAWS = ("g_in", "g_q", "g_fb", "g_2", "master", "c1", "c2", "cm", "comparator", "mirror")


def draw_instance(rng, resistors):
    """Unit normal draws for one instance: four filter quads, the master quad, the three capacitors,
    the comparator, I_S, and one for each string resistor."""
    draw = {name: rng.standard_normal() for name in DRAWS}
    draw["string"] = rng.standard_normal(len(resistors))
    return draw


def instance_taps(p, draw, resistors):
    """The parameters with I_S and the string's resistors drawn, which move every tap of master and filter alike."""
    nominal = tap_resistances(resistors, np.zeros(len(resistors)))
    errors = draw["string"] * np.array([sigma / r for _, _, r, sigma in resistors])
    scale = tap_resistances(resistors, errors) / nominal * (1 + draw["mirror"] * mirror_sigma(p))
    return replace(p, taps=[float(tap * factor) for tap, factor in zip(p.taps, scale)])


def filter_errors(p, draw, code):
    """Relative errors of the filter's quads and capacitors at a code."""
    return {
        "g_in": draw["g_in"] * quad_sigma(p, code, WIDTH_G),
        "g_q": draw["g_q"] * quad_sigma(p, code, WIDTH_Q),
        "g_fb": draw["g_fb"] * quad_sigma(p, code, WIDTH_G),
        "g_2": draw["g_2"] * quad_sigma(p, code, WIDTH_G),
        "c1": draw["c1"] * capacitor_sigma(),
        "c2": draw["c2"] * capacitor_sigma(),
    }


def master_error(p, draw, code):
    """Relative error of the master's ramp G / C: its quad's G up, its capacitor down."""
    return draw["master"] * quad_sigma(p, code, WIDTH_G) - draw["cm"] * capacitor_sigma()


def instance_corner(p, draw, resistors):
    """Trimmed code and corner of one instance with its mismatch.

    I_S and the string's resistors shift which code the search lands on; the quads, capacitors
    and comparator set the error between the master and the filter.
    """
    q = instance_taps(p, draw, resistors)
    offset = draw["comparator"] * COMPARATOR_OFFSET_SIGMA
    code = search(lambda trial, previous, number: decision(q, trial, master_error(q, draw, trial), offset, previous,
                                                           number))
    return code, corner_hz(q, code, filter_errors(q, draw, code))
