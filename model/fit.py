"""Fits the model's parameters to one corner's block runs (benches/model_blocks.cir)."""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import measure
from model.pontune import BITS, CODES, FILTER_SEARCH_CODE, QUAD_LENGTH, WIDTH_G, ModelError, Parameters, ramp_and_window

QUAD_CODES = [0, 16, 32, 40, 48, 63]
LAW_CODES = [32, 40, 48]
LOAD_CODE = 37
FIT_LOW = 0.04
FIT_HIGH = 0.3
CAP_UNITS = 4
DRIVE = 0.5
AC_AT = 200e3
MID_BAND = 1e6
OPAMP_NAMES = ["gain", "unity_hz", "zero_hz", "pole2_hz", "pole3_hz"]
TAP_CODE = 37


def taps(path):
    """dV = VC1 - VB of each code at DC: VB, then T0 to T63, the median over the rows of a sweep.

    The sweep's first point continues from the operating point before it and can sit apart.
    """
    columns = measure.read_columns(path, 2 * (CODES + 1))
    values = np.array([np.median(column) for column in columns[1::2]])
    return list(values[1:] - values[0])


def quad_sweeps(path_in, path_out):
    """Conductance G, square and cubic terms and load ratio r of each swept quad.

    The input sweep holds the outputs at VCM: the odd part of the current over v gives
    G (1 + square |v| + cubic v^2). The output sweep holds the inputs at VCM: its slope is r G.
    """
    columns = measure.read_columns(path_in, 2 * len(QUAD_CODES))
    v = columns[0]
    if not np.allclose(v, -v[::-1], atol=1e-9):
        raise ModelError(f"{path_in}: the input sweep is not symmetric about zero")
    fitted = {}
    positive = (v >= FIT_LOW - 1e-9) & (v <= FIT_HIGH + 1e-9)
    if positive.sum() < 3:
        raise ModelError(f"{path_in}: fewer than 3 points between {FIT_LOW} and {FIT_HIGH} V")
    outputs = measure.read_columns(path_out, 2 * len(QUAD_CODES))
    vx = outputs[0]
    if len(vx) < 5 or not np.allclose(vx, -vx[::-1], atol=1e-9):
        raise ModelError(f"{path_out}: the output sweep is not symmetric about zero or has fewer than 5 points")
    for n, code in enumerate(QUAD_CODES):
        current = columns[2 * n + 1]
        odd = (current - current[::-1]) / 2
        cubic, square, g = np.polyfit(v[positive], odd[positive] / v[positive], 2)
        if g <= 0:
            raise ModelError(f"quad at code {code} passes G = {g:.3g} S, not a positive conductance")
        # odd part of the output sweep, linear and cubic, so that neither an offset nor the
        # sweep's ends bias the slope
        reflected = outputs[2 * n + 1]
        odd_out = (reflected - reflected[::-1]) / 2
        load = -np.polyfit(vx, odd_out, 3)[-2]
        if load <= g:
            raise ModelError(f"quad at code {code}: r G = {load:.3g} S is not above G = {g:.3g} S")
        fitted[code] = {"g": g, "square": square / g, "cubic": cubic / g, "r": load / g}
    return fitted


def opamp(path):
    """DC gain, mid-band unity-gain frequency, and the zero and two poles above from the open-loop ac run.

    The mid-band value is gain times frequency at 1 MHz. The zero and poles are fitted to the gain
    from 2 MHz to the frequency where it has fallen to 0.3.
    """
    frequency, real, imaginary = measure.read_columns(path, 3)
    gain = real + 1j * imaginary
    magnitude = np.abs(gain)
    if magnitude[0] <= 10:
        raise ModelError(f"{path}: the op-amp has no gain ({magnitude[0]:.3g})")
    if frequency[-1] < MID_BAND or np.all(magnitude > 0.3):
        raise ModelError(f"{path}: the sweep stops before the gain falls to 0.3")
    a0 = magnitude[0]
    unity = float(np.interp(math.log10(MID_BAND), np.log10(frequency), magnitude)) * MID_BAND
    top = (frequency >= 2 * MID_BAND) & (magnitude >= 0.3)
    if top.sum() < 4:
        raise ModelError(f"{path}: fewer than 4 points above 2 MHz")
    s = 2j * math.pi * frequency[top]
    dominant = a0 / (1 + s * a0 / (2 * math.pi * unity))
    target = np.log(gain[top] / dominant)
    grid = np.logspace(6.5, 9, 50)
    zeros, poles, thirds = np.meshgrid(grid, grid, grid, indexing="ij")
    section = (1 + s[:, None, None, None] / (2 * math.pi * zeros)) / (
        (1 + s[:, None, None, None] / (2 * math.pi * poles)) * (1 + s[:, None, None, None] / (2 * math.pi * thirds)))
    error = np.sum(np.abs(np.log(section) - target[:, None, None, None]) ** 2, axis=0)
    # the two poles are interchangeable, so the second is taken as the lower
    error = np.where(poles <= thirds, error, np.inf)
    best = np.unravel_index(np.argmin(error), error.shape)
    return a0, unity, float(zeros[best]), float(poles[best]), float(thirds[best])


def admittances(path):
    """Capacitor unit, a quad terminal's gate capacitance and the op-amp's input capacitance at 200 kHz."""
    frequency, *columns = measure.read_columns(path, 9)
    # wrdata repeats the frequency before each complex vector: real, imaginary pairs follow it
    pairs = [(columns[0], columns[1]), (columns[3], columns[4]), (columns[6], columns[7])]
    omega = 2 * math.pi * AC_AT
    values = [abs(float(np.interp(AC_AT, frequency, imaginary))) / omega for _, imaginary in pairs]
    unit, terminals, opamp_input = values
    return unit, terminals / DRIVE / len(QUAD_CODES), opamp_input / DRIVE


# the tap deck's two searches, whose code steps are opposite in every trial after the first
TAP_PATHS = ([32, 48, 40, 36, 38, 37], [32, 16, 24, 28, 26, 27])


def tap_kicks(up, down, tap):
    """Each trial's kick k and residue rho from the master's dV in the tap deck's two searches.

    In trial n the master integrates on dV(code) (1 + k) + rho (dV(previous) - dV(code)). The two
    searches step the other way in every trial, which gives k and rho. The first trial has no step.
    """
    kicks, residues = [], []
    for number in range(BITS):
        rows, values = [], []
        for path, printed in zip(TAP_PATHS, (up, down)):
            code, previous = path[number], path[max(number - 1, 0)]
            rows.append([tap[code], tap[previous] - tap[code]])
            values.append(printed[f"tap{number}_v"] - tap[code])
        if number == 0:
            kicks.append(float(np.mean(values) / tap[TAP_PATHS[0][0]]))
            residues.append(0.0)
            continue
        kick, residue = np.linalg.solve(np.array(rows), np.array(values))
        kicks.append(float(kick))
        residues.append(float(residue))
    return kicks, residues


def parameters(folder, printed, corner, up, down):
    """All parameters of one corner from the block runs' files in folder and their printed values.

    up and down are the values that the tap deck printed on its two searches.
    """
    folder = Path(folder)
    try:
        tap = taps(folder / "model_taps.txt")
        quads = quad_sweeps(folder / "model_quad_in.txt", folder / "model_quad_out.txt")
        filter_amp = opamp(folder / "model_opamp.txt")
        master_amp = opamp(folder / "model_opamp_master.txt")
        unit, terminal, opamp_input = admittances(folder / "model_admittance.txt")
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    for name in ("va_v", "vb_hold_v", "rz1_ohm", "rz2_ohm", "nmos_mirror_gm_per_id", "pmos_mirror_gm_per_id",
                 "vo_long_v", "vo_short_v"):
        if name not in printed or not math.isfinite(printed[name]):
            raise ModelError(f"the block runs printed no {name}")
    for search, values in (("up", up), ("down", down)):
        for name in (f"tap{number}_v" for number in range(BITS)):
            if name not in values or not math.isfinite(values[name]):
                raise ModelError(f"the tap deck's {search} search printed no {name}")

    # uCox against dV: G / ((W/L) dV) = u (1 + slope dV)
    dv = np.array([tap[code] for code in QUAD_CODES])
    per = np.array([quads[code]["g"] for code in QUAD_CODES]) / (WIDTH_G / QUAD_LENGTH) / dv
    b, a = np.polyfit(dv, per, 1)

    # r against 1 / dV, about 1 + 2 Vov / dV
    inverse = 1 / dv
    ratio = np.array([quads[code]["r"] for code in QUAD_CODES])
    r_slope, r_offset = np.polyfit(inverse, ratio, 1)

    kicks, residues = tap_kicks(up, down, tap)

    p = Parameters(
        corner=corner,
        ucox=float(a),
        ucox_slope=float(b / a),
        square=float(np.mean([quads[code]["square"] for code in LAW_CODES])),
        cubic=float(np.mean([quads[code]["cubic"] for code in LAW_CODES])),
        load_ratio=float(r_offset + r_slope / tap[LOAD_CODE]),
        load_ratio_slope=float(r_slope),
        terminal_cap=float(terminal),
        **{f"opamp_{name}": float(value) for name, value in zip(OPAMP_NAMES, filter_amp)},
        **{f"master_opamp_{name}": float(value) for name, value in zip(OPAMP_NAMES, master_amp)},
        opamp_input_cap=float(opamp_input),
        nmos_mirror_gm_per_id=float(printed["nmos_mirror_gm_per_id"]),
        pmos_mirror_gm_per_id=float(printed["pmos_mirror_gm_per_id"]),
        capacitance=float(CAP_UNITS * unit),
        lead1=float(printed["rz1_ohm"]),
        lead2=float(printed["rz2_ohm"]),
        va=float(printed["va_v"]),
        vb=float(printed["vb_hold_v"]),
        window=1.0,
        ramp=1.0,
        taps=[float(x) for x in tap],
        tap_kicks=kicks,
        tap_residues=residues,
    )
    ramp, window = ramp_and_window(p, printed["vo_long_v"], printed["vo_short_v"])
    return replace(p, ramp=ramp, window=window)
