"""Measurements that the benches take from ngspice output: corner, harmonic-sum THD, phase margin."""

import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """The data cannot give the figure: missing, garbled, or never reaching what is measured."""


def _clean(*arrays, least=2):
    found = [np.asarray(array, dtype=float) for array in arrays]
    lengths = {len(array) for array in found}
    if len(lengths) != 1:
        raise MeasureError(f"columns of unequal length {sorted(lengths)}")
    if lengths.pop() < least:
        raise MeasureError(f"fewer than {least} points")
    for array in found:
        if not np.all(np.isfinite(array)):
            raise MeasureError("a value is not a finite number")
    return found


def read_columns(path, count):
    """Columns of an ngspice wrdata file (x, y pairs for each vector); complex vectors take three columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != count:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {count}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    return [np.array(column) for column in zip(*rows)]


# corner

def corner_hz(frequency, magnitude, drop_db=3.0103):
    """First frequency where |H| falls drop_db below its value at the lowest frequency (log interpolation)."""
    frequency, magnitude = _clean(frequency, magnitude, least=3)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if np.any(magnitude <= 0):
        raise MeasureError("magnitudes must be positive")
    level = 20 * np.log10(magnitude)
    target = level[0] - drop_db
    below = np.nonzero(level < target)[0]
    if len(below) == 0:
        raise MeasureError("the response never falls 3 dB below its low-frequency value")
    index = below[0]
    if index == 0:
        raise MeasureError("the response starts below its own reference")
    x0, x1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
    y0, y1 = level[index - 1], level[index]
    return 10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0))


# harmonic distortion

def harmonics(time, value, fundamental_hz, periods, count=10):
    """Amplitudes of harmonics 1..count over the last whole periods of a transient, resampled evenly."""
    time, value = _clean(time, value, least=16)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if fundamental_hz <= 0 or periods < 1:
        raise MeasureError("need a positive fundamental and at least one period")
    span = periods / fundamental_hz
    start = time[-1] - span
    if start < time[0] - 1e-15:
        raise MeasureError(f"the run is shorter than {periods} periods")
    points = 64 * count * periods
    grid = start + np.arange(points) * span / points
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples) * 2 / points
    return np.array([abs(spectrum[k * periods]) for k in range(1, count + 1)])


def thd_db(amplitudes, first=2, last=10):
    """Harmonic-sum THD: rms of harmonics first..last over the fundamental, in dB."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(amplitudes) < last or not np.all(np.isfinite(amplitudes)):
        raise MeasureError(f"need harmonics 1 to {last}")
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    total = math.sqrt(float(np.sum(amplitudes[first - 1:last] ** 2)))
    if total == 0:
        return -400.0
    return 20 * math.log10(total / amplitudes[0])


# stability

def phase_margin_deg(frequency, gain):
    """Phase margin of a loop gain T(jw): 180 degrees plus the phase of T where |T| first falls through 1.

    The loop gain is taken in the sign convention where negative feedback has a phase near 0 at low
    frequency, as a loop-breaking bench gives it (T = -return ratio).
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) != len(gain) or len(frequency) < 3:
        raise MeasureError("need at least 3 points of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("a value is not a finite number")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    crossing = np.nonzero(magnitude <= 1)[0]
    if len(crossing) == 0:
        raise MeasureError("the loop gain never falls to 1")
    index = crossing[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    x0, x1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
    y0, y1 = math.log10(magnitude[index - 1]), math.log10(magnitude[index])
    share = (0 - y0) / (y1 - y0)
    at_crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    # The low-frequency phase of negative feedback is 0 here, so the margin is 180 + phase.
    return 180.0 + at_crossing - 360.0 * round(phase[0] / 360.0)


# Each loop break is four ports of an sp analysis, in this order: across the break on the P side
# (from the op-amp's output, drv, to its load, out), from the P side's load to ground, then the same
# two on the N side. Port voltages are then v(drv) - v(out) and v(out).
PORTS_PER_BREAK = 4
_TO_PORTS = np.array([[1, -1, 0, 0], [0, 1, 0, 0], [0, 0, 1, -1], [0, 0, 0, 1]], dtype=float)
MODES = {"dm": -1, "cm": 1}


def read_port_admittance(path, ports):
    """Frequencies and Y[f, i, j] of an sp analysis's wrdata file of y_1_1, y_1_2, ..., y_N_N."""
    columns = read_columns(path, 3 * ports * ports)
    frequency = columns[0]
    if any(not np.array_equal(columns[3 * k], frequency) for k in range(ports * ports)):
        raise MeasureError(f"{path}: the vectors do not share one frequency scale")
    frequency, *_ = _clean(frequency, least=3)
    values = np.array([columns[3 * k + 1] + 1j * columns[3 * k + 2] for k in range(ports * ports)])
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not a finite number")
    return frequency, values.T.reshape(len(frequency), ports, ports)


def port_loop_gain(admittance, loop, mode):
    """Loop gain at one break from the port admittances of every break, the others closed by wires.

    admittance is Y[f, i, j] of an sp analysis with PORTS_PER_BREAK ports at each break, so it holds
    the whole linearised circuit with every loop open. The function closes the other breaks and
    applies Tian's two injections at this one as the injection bench applies them: a series voltage
    source on each side (0.5 and 0.5 at 180 degrees in dm, both 0.5 in cm), then a current into each
    load with the break closed (1 and -1 in dm, 1 and 1 in cm). With Tv = -v(drv)/v(out) of the
    first, Ti = I/(2 - I) where I is the current that the second sends back through the break, and
    T = (Tv Ti - 1)/(Tv + Ti + 2), negative feedback has a phase near 0 at low frequency.
    """
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.ndim != 3 or admittance.shape[1] != admittance.shape[2] or admittance.shape[1] % PORTS_PER_BREAK:
        raise MeasureError(f"port admittances of shape {admittance.shape} are not {PORTS_PER_BREAK} ports a break")
    if not np.all(np.isfinite(admittance)):
        raise MeasureError("a port admittance is not a finite number")
    breaks = admittance.shape[1] // PORTS_PER_BREAK
    if not 0 <= loop < breaks:
        raise MeasureError(f"break {loop} is not among the {breaks} breaks")
    if mode not in MODES:
        raise MeasureError(f"mode {mode!r} is not dm or cm")
    polarity = MODES[mode]
    # node admittances in the order drv_p, out_p, drv_n, out_n of each break: Yn = M' Y M
    to_ports = np.kron(np.eye(breaks), _TO_PORTS)
    nodes = to_ports.T @ admittance @ to_ports
    size = PORTS_PER_BREAK * breaks
    sides = 2 * breaks
    drv = np.arange(0, size, 2)
    out = drv + 1
    # Unknowns: the node voltages, then one current a side through each break, from out to drv.
    # Rows: each node's current into the circuit equals what the break and the injection give it,
    # then v(out) - v(drv) = the series source of each side.
    system = np.zeros((len(nodes), size + sides, size + sides), dtype=complex)
    system[:, :size, :size] = nodes
    system[:, drv, size + np.arange(sides)] = -1
    system[:, out, size + np.arange(sides)] = 1
    system[:, size + np.arange(sides), out] = 1
    system[:, size + np.arange(sides), drv] = -1
    here = [2 * loop, 2 * loop + 1]

    def solve(series, injected):
        rhs = np.zeros(size + sides, dtype=complex)
        rhs[out[here]] = injected
        rhs[size + np.array(here)] = series
        try:
            return np.linalg.solve(system, np.broadcast_to(rhs, (len(nodes), size + sides))[..., None])[..., 0]
        except np.linalg.LinAlgError:
            raise MeasureError("the closed circuit's equations are singular") from None

    first = solve([0.5, 0.5 * polarity], [0, 0])
    voltage_ratio = -(first[:, drv[here[0]]] + polarity * first[:, drv[here[1]]]) / (first[:, out[here[0]]] + polarity * first[:, out[here[1]]])
    second = solve([0, 0], [1, polarity])
    returned = second[:, size + here[0]] + polarity * second[:, size + here[1]]
    current_ratio = returned / (2 - returned)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def worst(values):
    """The smallest of several margins."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no margins, or one is not a finite number")
    return min(values)


# start-up

def settle_time(time, value, start, band=0.01):
    """Time after start at which the value last leaves a band of +-band around its final value."""
    time, value = _clean(time, value, least=3)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    final = value[-1]
    if final == 0:
        raise MeasureError("the final value is zero, so no relative band exists")
    outside = np.nonzero(np.abs(value - final) > band * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[-1] - time[last] < 0.1 * (time[-1] - start):
        raise MeasureError("the value is still moving near the end of the run")
    return max(0.0, float(time[last + 1]) - start)


# calibration trials

def rising_edges(time, value, level):
    """Times at which the value rises through the level, interpolated."""
    above = value > level
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - value[rising]) / (value[rising + 1] - value[rising])
    return time[rising] + share * (time[rising + 1] - time[rising])


def trial_values(time, vo, vb, strobe, decision, vdd, count=6, taken=130e-9, decided=450e-9):
    """(Vo, Vb, decision high) of the first count trials, Vo and Vb read taken after each strobe rises.

    The comparator stores its offset on plates at Vb for the first 130 ns of the strobe and then
    compares the master's Vo, so that is where both are read; the decision is valid 245 ns after
    the strobe and read at 450 ns.
    """
    time, vo, vb, strobe, decision = _clean(time, vo, vb, strobe, decision, least=3)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    edges = rising_edges(time, strobe, vdd / 2)
    if len(edges) < count:
        raise MeasureError(f"{len(edges)} strobes, expected at least {count}")
    trials = []
    for edge in edges[:count]:
        if edge + min(taken, 0) < time[0] or edge + max(taken, decided) > time[-1]:
            raise MeasureError("a strobe lies too near an end of the run")
        trials.append((float(np.interp(edge + taken, time, vo)), float(np.interp(edge + taken, time, vb)),
                       bool(np.interp(edge + decided, time, decision) > vdd / 2)))
    return trials


def trial_margins(time, vo, vb, strobe, decision, vdd, count=6, taken=130e-9):
    """(Vo - Vb)/Vb of the first count trials, taken after each strobe, and each decision."""
    margins = []
    for output, reference, high in trial_values(time, vo, vb, strobe, decision, vdd, count, taken=taken):
        if reference <= 0:
            raise MeasureError("Vb is not positive at a strobe")
        margins.append(((output - reference) / reference, high))
    return margins


def against_margin(margins, least=0.01):
    """Indices of the trials, given as (margin, decision high), whose decision goes against a margin
    larger than least, a fraction of Vb.

    The comparator stores its own offset, which leaves 0.18 mV (sigma of the strongarm_offset block
    bench, 30 samples at tt); 1% of a Vb of 80 mV is over four times that. A decision against such a
    margin is most likely the simulator's, whose time step has jumped the latch's regeneration.
    """
    if not 0 < least < 1:
        raise MeasureError(f"a least margin of {least} is no fraction of Vb")
    wrong = []
    for index, (margin, high) in enumerate(margins):
        if not math.isfinite(margin):
            raise MeasureError(f"trial {index + 1} has no margin")
        if abs(margin) > least and (margin > 0) != bool(high):
            wrong.append(index)
    return wrong


def search_codes(decisions, width=6):
    """Trial codes of the successive-approximation search from the MSB, and the code it ends on.

    A high decision (Vo above Vb) clears the trial bit.
    """
    if len(decisions) != width:
        raise MeasureError(f"{len(decisions)} decisions for a {width}-bit search")
    kept = 0
    codes = []
    for index, high in enumerate(decisions):
        bit = 1 << (width - 1 - index)
        codes.append(kept | bit)
        if not high:
            kept |= bit
    return codes, kept


def threshold_hz(first, second):
    """Corner at which the master's Vo equals Vb, from two trials given as (corner_hz, margin).

    Vo goes as a power of the corner near the threshold, so ln(1 + margin) is taken as linear in
    ln(corner) through both trials and solved for a zero margin.
    """
    (f1, m1), (f2, m2) = first, second
    if not all(math.isfinite(value) for value in (f1, m1, f2, m2)) or min(f1, f2) <= 0 or min(m1, m2) <= -1:
        raise MeasureError("a trial's corner or margin is not usable")
    x1, x2 = math.log1p(m1), math.log1p(m2)
    if f1 == f2 or x1 == x2:
        raise MeasureError("two trials at the same corner or margin give no slope")
    slope = (math.log(f2) - math.log(f1)) / (x2 - x1)
    if slope <= 0:
        raise MeasureError("the margin falls as the corner rises")
    return math.exp(math.log(f1) - slope * x1)


def main(argv):
    """python3 -m model.measure corner FILE [NAME]: prints NAME = corner in kHz from a wrdata file of |H|."""
    if len(argv) >= 2 and argv[0] == "corner":
        frequency, magnitude = read_columns(argv[1], 2)
        name = argv[2] if len(argv) > 2 else "corner_khz"
        print(f"{name} = {corner_hz(frequency, magnitude) / 1e3:.4f}")
        return 0
    print("usage: python3 -m model.measure corner FILE [NAME]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
