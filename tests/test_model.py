import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import fit, measure
from model import pontune as model
from model.pontune import ModelError, Parameters

CASES = Path(__file__).parent / "cases" / "model"
TWO_PI = 2 * math.pi


def ideal(**changes):
    """Parameters of an ideal circuit: huge op-amp gain and bandwidth, no parasitics, taps 1.02 apart."""
    values = dict(
        corner="tt", ucox=270e-6, ucox_slope=0.0, square=0.0, cubic=0.0, load_ratio=5.0, load_ratio_slope=0.0,
        terminal_cap=1e-21, opamp_gain=1e9, opamp_unity_hz=1e15, opamp_zero_hz=1e18,
        opamp_pole2_hz=1e17, opamp_pole3_hz=1e17, master_opamp_gain=1e9, master_opamp_unity_hz=1e15,
        master_opamp_zero_hz=1e18, master_opamp_pole2_hz=1e17, master_opamp_pole3_hz=1e17,
        opamp_input_cap=1e-21, nmos_mirror_gm_per_id=4.8, pmos_mirror_gm_per_id=14.0, capacitance=20e-12,
        lead1=1e-6, lead2=1e-6, va=0.1, vb=0.127, window=1.0, ramp=1.0,
        taps=[0.066 * 1.02 ** k for k in range(64)], tap_kicks=[0.0] * 6, tap_residues=[0.0] * 6,
    )
    values.update(changes)
    return Parameters(**values)


# quads

def test_conductance_follows_width_tap_and_mobility_slope():
    p = ideal(ucox_slope=-0.5)
    dv = p.taps[10]
    assert model.conductance(p, 10) == pytest.approx(20.3 / 29.4 * 270e-6 * (1 - 0.5 * dv) * dv, rel=1e-12)
    assert model.conductance(p, 10, model.WIDTH_Q) / model.conductance(p, 10) == pytest.approx(28.7 / 20.3)
    assert model.conductance(p, 10, error=0.01) / model.conductance(p, 10) == pytest.approx(1.01)


def test_load_ratio_follows_one_over_dv():
    p = ideal(load_ratio=5.0, load_ratio_slope=0.2)
    assert model.load_ratio(p, 37) == pytest.approx(5.0)
    assert model.load_ratio(p, 10) == pytest.approx(5.0 + 0.2 * (1 / p.taps[10] - 1 / p.taps[37]))
    assert model.load_ratio(p, 10) > 5.0


def test_quad_law_is_odd_with_square_and_cubic_terms():
    assert model.quad_current(2e-5, 0.1, -0.05, -0.1) == pytest.approx(2e-5 * 0.1 * (1 - 0.005 - 0.001))
    assert model.quad_current(2e-5, -0.1, -0.05, -0.1) == pytest.approx(-2e-5 * 0.1 * (1 - 0.005 - 0.001))


# op-amp

AMP = model.OpAmp(gain=5000.0, unity_hz=20e6, zero_hz=40e6, pole2_hz=80e6, pole3_hz=300e6)


def opamp_equation(amp, frequency):
    s = 2j * math.pi * frequency
    w = {name: TWO_PI * getattr(amp, name) for name in ("unity_hz", "zero_hz", "pole2_hz", "pole3_hz")}
    return amp.gain * (1 + s / w["zero_hz"]) / (
        (1 + s * amp.gain / w["unity_hz"]) * (1 + s / w["pole2_hz"]) * (1 + s / w["pole3_hz"]))


def test_opamp_gain_is_its_equation():
    frequency = np.array([1e3, 1e6, 30e6, 100e6, 500e6])
    assert model.opamp_gain(AMP, 2j * math.pi * frequency) == pytest.approx(opamp_equation(AMP, frequency), rel=1e-12)


def test_opamp_state_form_has_the_same_gain():
    a, b, c = model.opamp_states(AMP)
    for frequency in (1e3, 1e6, 30e6, 100e6, 500e6):
        s = 2j * math.pi * frequency
        states = c @ np.linalg.solve(s * np.eye(3) - a, b)
        assert states == pytest.approx(opamp_equation(AMP, frequency), rel=1e-9)


# filter

def test_butterworth_pair_gives_q_and_textbook_corner():
    g = TWO_PI * 200e3 * 20e-12
    omega, q, gain = model.ideal_biquad(g, math.sqrt(2) * g, g, g, 20e-12)
    assert q == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert omega / TWO_PI == pytest.approx(200e3, rel=1e-9)
    assert gain == pytest.approx(1.0)


def test_response_of_an_ideal_circuit_is_butterworth():
    p = ideal()
    f = model.filter_at(p, 37)
    corner = math.sqrt(f.g_fb * f.g_2) / f.c1 / TWO_PI
    frequency = np.array([1e3, corner, 10 * corner])
    h = np.abs(model.response(p, f, frequency))
    assert h[1] / h[0] == pytest.approx(1 / math.sqrt(2), rel=2e-3)
    assert h[2] / h[0] == pytest.approx(0.01, rel=0.02)
    assert model.corner_hz(p, 37) == pytest.approx(corner, rel=2e-3)


def test_corner_follows_capacitance_and_code():
    p = ideal()
    base = model.corner_hz(p, 30)
    assert model.corner_hz(replace(p, capacitance=40e-12), 30) == pytest.approx(base / 2, rel=2e-3)
    assert model.corner_hz(p, 31) / base == pytest.approx(1.02, rel=1e-3)


def test_op_amp_lag_raises_q_and_lead_resistors_cancel_it():
    # no r G load here, so that only the integrators' phase lag moves |H| at the corner
    p = ideal(load_ratio=1e-6, opamp_gain=1e6, opamp_unity_hz=20e6, opamp_zero_hz=1e12, opamp_pole2_hz=1e12,
              opamp_pole3_hz=1e12)
    f = model.filter_at(p, 37)
    corner = np.array([math.sqrt(f.g_fb * f.g_2) / f.c1 / TWO_PI])
    reference = abs(model.response(replace(p, opamp_gain=1e9, opamp_unity_hz=1e15), f, corner)[0])
    plain = abs(model.response(p, f, corner)[0]) / reference - 1
    # an integrator with A = wt / s and Rz C = 1 / wt is ideal again
    lead = 1 / (TWO_PI * 20e6 * p.capacitance)
    leaded = abs(model.response(replace(p, lead1=lead, lead2=lead), f, corner)[0]) / reference - 1
    assert plain > 0.01
    assert abs(leaded) < 0.05 * plain


# master and search

def test_master_ramp_of_an_ideal_integrator():
    p = ideal()
    g = model.conductance(p, 37)
    assert model.master_output(p, 37) == pytest.approx(p.va * g * model.PERIOD / p.capacitance, rel=1e-3)
    assert model.master_output(replace(p, capacitance=40e-12), 37) == pytest.approx(
        p.va * g * model.PERIOD / 40e-12, rel=1e-3)


def test_master_ramp_takes_the_quad_law_at_va():
    p = ideal(square=-0.05, cubic=-0.1)
    factor = 1 - 0.05 * p.va - 0.1 * p.va ** 2
    assert model.master_output(p, 37) / model.master_output(ideal(), 37) == pytest.approx(factor, rel=3e-4)


def test_finite_op_amp_loses_ramp_by_r_g_over_c_wt():
    p = ideal(master_opamp_gain=1e6, master_opamp_unity_hz=20e6)
    g = model.conductance(p, 37)
    ideal_output = p.va * g * model.PERIOD / p.capacitance
    loss = 1 - model.master_output(p, 37) / ideal_output
    # the r G load on a virtual ground that moves by the ramp rate over wt
    expected = p.load_ratio * g / (p.capacitance * TWO_PI * 20e6)
    assert loss == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("threshold", range(64))
def test_search_finds_every_threshold(threshold):
    assert model.search(lambda code, previous, number: code > threshold) == threshold


def test_search_ends_of_range():
    assert model.search(lambda code, previous, number: True) == 0
    assert model.search(lambda code, previous, number: False) == 63


def test_search_passes_the_code_tried_before_and_the_trial_number():
    tried = []
    model.search(lambda code, previous, number: tried.append((code, previous, number)) or code > 37)
    # the trials of the transistors' search at tt, the first after the wake on its own code
    assert tried == [(32, 32, 0), (48, 32, 1), (40, 48, 2), (36, 40, 3), (38, 36, 4), (37, 38, 5)]


@pytest.mark.parametrize("threshold", range(64))
def test_code_tried_before_and_trial_number_are_those_of_every_search(threshold):
    seen = {}
    model.search(lambda code, previous, number: seen.setdefault(code, (previous, number)) is None or code > threshold)
    assert all((model.search_previous(code), model.search_number(code)) == found for code, found in seen.items())


def test_master_tap_takes_the_trial_kick_and_the_step_left():
    p = ideal(tap_kicks=[0.0005, 0.0, -0.001, -0.002, 0.0, 0.0], tap_residues=[0.0, 0.0, 0.01, 0.02, 0.0, 0.0])
    assert model.master_tap(p, 37, number=3) == pytest.approx(p.taps[37] * 0.998, rel=1e-12)
    assert model.master_tap(p, 32, number=0) == pytest.approx(p.taps[32] * 1.0005, rel=1e-12)
    assert model.master_tap(p, 37, previous=32, number=2) == pytest.approx(
        p.taps[37] * 0.999 + 0.01 * (p.taps[32] - p.taps[37]), rel=1e-12)
    p = ideal(tap_kicks=[0.0] * 5 + [-0.002])
    # the master integrates as on a tap 0.2% lower
    lowered = ideal(taps=[tap * (0.998 if code == 37 else 1) for code, tap in enumerate(ideal().taps)])
    assert model.master_output(p, 37) == pytest.approx(model.master_output(lowered, 37), rel=1e-12)


def test_ramp_and_window_scale_an_ideal_master():
    p = ideal(ramp=1.004, window=1.003)
    assert model.master_output(p, 37) / model.master_output(ideal(), 37) == pytest.approx(1.004 * 1.003, rel=1e-9)


def test_ramp_and_window_from_two_trial_lengths():
    p = ideal(master_opamp_gain=8000.0, master_opamp_unity_hz=23e6, master_opamp_zero_hz=3e6,
              master_opamp_pole2_hz=3.5e6, master_opamp_pole3_hz=135e6)
    ramp = 0.3e-3 * p.va * model.conductance(p, 37) / p.capacitance
    # the master's Vo of a model with ramp 0.997 and a window of 3 ns more than the model's own
    bare_long = model.master_output(p, 37)
    bare_short = model.master_output(p, 37, period=0.5e-6)
    model_ramp = (bare_long - bare_short) / 0.5e-6
    model_tau = bare_long / model_ramp - 1e-6
    long_vo = 0.997 * model_ramp * (1e-6 + model_tau + 3e-9)
    short_vo = 0.997 * model_ramp * (0.5e-6 + model_tau + 3e-9)
    assert model.ramp_and_window(p, long_vo, short_vo) == pytest.approx((0.997, 1.003), rel=1e-9)
    assert ramp > 0
    with pytest.raises(ModelError, match="does not rise"):
        model.ramp_and_window(p, short_vo, long_vo)


def test_ramp_and_window_of_an_ideal_master_are_one():
    p = ideal()
    long_vo, short_vo = model.master_output(p, 37), model.master_output(p, 37, period=0.5e-6)
    assert model.ramp_and_window(p, long_vo, short_vo) == pytest.approx((1.0, 1.0), rel=1e-9)


def test_trim_of_ideal_master_lands_on_half_step_threshold():
    p = ideal()
    # the code kept is the last whose ramp stays below Vb
    code = model.trim(p)
    assert model.master_output(p, code) < p.vb < model.master_output(p, code + 1)


# distortion

def third_harmonic_db(p, code, output_vpp, tone=20e3):
    """HD3 by first-order perturbation: each quad's third-harmonic current, from the linear
    solution at the tone, driven through the ideal biquad at three times the tone."""
    f = model.filter_at(p, code)

    def nodes(s, current1, current2):
        # o1, o2 of the ideal biquad for currents into X1 and X2 (integrators vO = i / (s C))
        m = np.array([[s * f.c1 + f.g_q, f.g_fb], [-f.g_2, s * f.c2]], dtype=complex)
        return np.linalg.solve(m, np.array([current1, current2], dtype=complex))

    s = 2j * math.pi * tone
    o1, o2 = nodes(s, f.g_in, 0)
    vin = output_vpp / 2 / abs(o2)

    def third(g, phasor):
        # v = |V| sin(wt + phi): v^3 gives -|V|^3 / 4 and v |v| gives -8 |V|^2 / (15 pi) at 3 w
        size, phase = abs(phasor), np.angle(phasor)
        return -g * (p.cubic * size ** 3 / 4 + p.square * 8 * size ** 2 / (15 * math.pi)) * np.exp(3j * phase)

    current1 = third(f.g_in, vin) - third(f.g_q, vin * o1) - third(f.g_fb, vin * o2)
    current2 = third(f.g_2, vin * o1)
    harmonic = nodes(3 * s, current1, current2)[1]
    return 20 * math.log10(abs(harmonic) / (output_vpp / 2))


def test_thd_of_linear_quads_is_nil_at_the_asked_amplitude():
    thd, vpp = model.thd_db(ideal(), 37, 0.4)
    assert vpp == pytest.approx(0.4, rel=2e-3)
    assert thd < -110


@pytest.mark.parametrize("square, cubic", [(0.0, -0.2), (-0.05, 0.0), (-0.05, -0.08)])
@pytest.mark.parametrize("vpp, tolerance_db", [(0.1, 0.5), (0.4, 0.5), (1.0, 1.5)])
def test_thd_follows_the_quad_law(square, cubic, vpp, tolerance_db):
    # the perturbation leaves out the fifth harmonic and the distortion of the distortion
    p = ideal(square=square, cubic=cubic)
    thd, _ = model.thd_db(p, 37, vpp)
    assert thd == pytest.approx(third_harmonic_db(p, 37, vpp), abs=tolerance_db)


def test_square_term_grows_six_db_and_cubic_twelve_per_doubling():
    square = [model.thd_db(ideal(square=-0.05), 37, vpp)[0] for vpp in (0.2, 0.4)]
    cubic = [model.thd_db(ideal(cubic=-0.2), 37, vpp)[0] for vpp in (0.2, 0.4)]
    assert square[1] - square[0] == pytest.approx(6.02, abs=0.3)
    assert cubic[1] - cubic[0] == pytest.approx(12.04, abs=0.3)


# parameter files

def test_parameters_round_trip(tmp_path):
    p = ideal()
    p.save(tmp_path / "p.json", "test")
    assert Parameters.load(tmp_path / "p.json") == p


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="does not exist"):
        Parameters.load(tmp_path / "none.json")


@pytest.mark.parametrize("name", ["garbled.json", "missing_key.json", "string_value.json", "short_taps.json",
                                  "falling_taps.json", "negative_capacitance.json", "list.json"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(ModelError):
        Parameters.load(CASES / name)


def test_unknown_key_fails(tmp_path):
    data = json.loads((CASES / "good.json").read_text())
    data["extra"] = 1
    (tmp_path / "p.json").write_text(json.dumps(data))
    with pytest.raises(ModelError, match="unknown"):
        Parameters.load(tmp_path / "p.json")


def test_good_case_loads():
    assert Parameters.load(CASES / "good.json").corner == "tt"


# fits on synthetic block runs

VB = 1.08
DV = np.array([0.06 * 1.02 ** code for code in range(64)])


def write_taps(path, vb=VB, dv=DV):
    values = np.concatenate([[vb], vb + dv])
    np.savetxt(path, np.array([[x for value in values for x in (0.0, value)]]))


def write_sweeps(folder, g, square, cubic, r):
    v = np.round(np.arange(-0.4, 0.4001, 0.02), 6)
    columns = []
    for code in fit.QUAD_CODES:
        columns += [v, g[code] * v * (1 + square * np.abs(v) + cubic * v * v)]
    np.savetxt(folder / "model_quad_in.txt", np.column_stack(columns))
    vx = np.round(np.arange(-0.1, 0.1001, 0.01), 6)
    columns = []
    for code in fit.QUAD_CODES:
        columns += [vx, -r[code] * g[code] * vx]
    np.savetxt(folder / "model_quad_out.txt", np.column_stack(columns))


def write_opamp(path, amp):
    frequency = np.logspace(1, 9, 161)
    gain = opamp_equation(amp, frequency)
    np.savetxt(path, np.column_stack([frequency, gain.real, gain.imag]))


UNIT, TERMINAL, OPAMP_INPUT = 5.1e-12, 0.21e-12, 0.33e-12


def write_admittances(path):
    # The block deck drives the capacitor with 1 V and each side of the quads' inputs and of the
    # op-amp's input with 0.5 V. Currents leave each source's positive terminal, so ngspice gives
    # negative imaginary parts.
    frequency = np.logspace(4, 6, 41)
    omega = TWO_PI * frequency
    drives = [(UNIT, 1.0), (len(fit.QUAD_CODES) * TERMINAL, 0.5), (OPAMP_INPUT, 0.5)]
    columns = [frequency]
    for n, (capacitance, volts) in enumerate(drives):
        if n:
            columns.append(frequency)
        columns += [np.full_like(omega, 1e-12), -omega * capacitance * volts]
    np.savetxt(path, np.column_stack(columns))


U0, MOBILITY_SLOPE, R_OFFSET, R_SLOPE = 280e-6, -0.3, 1.2, 0.25


def block_runs(folder):
    """A complete folder of block runs with known parameters, and what the deck printed."""
    write_taps(folder / "model_taps.txt")
    g = {code: model.WIDTH_G / model.QUAD_LENGTH * U0 * (1 + MOBILITY_SLOPE * DV[code]) * DV[code]
         for code in fit.QUAD_CODES}
    r = {code: R_OFFSET + R_SLOPE / DV[code] for code in fit.QUAD_CODES}
    write_sweeps(folder, g, -0.05, -0.08, r)
    write_opamp(folder / "model_opamp.txt", AMP)
    write_opamp(folder / "model_opamp_master.txt", replace(AMP, gain=9000.0))
    write_admittances(folder / "model_admittance.txt")
    return {"va_v": 0.108, "vb_loaded_v": 0.1378, "vb_hold_v": 0.138, "rz1_ohm": 637.0, "rz2_ohm": 450.0,
            "nmos_mirror_gm_per_id": 4.8, "pmos_mirror_gm_per_id": 14.0,
            "vo_long_v": 0.14, "vo_short_v": 0.07}


KICKS = [0.0002, -0.003, -0.002, -0.001, -0.0005, 0.0]
RESIDUES = [0.0, 0.005, 0.01, 0.02, 0.015, 0.01]


def tap_searches():
    """What the tap deck prints on its two searches, for the kicks and residues above."""
    searches = []
    for path in fit.TAP_PATHS:
        values = {}
        for number, code in enumerate(path):
            previous = path[max(number - 1, 0)]
            values[f"tap{number}_v"] = DV[code] * (1 + KICKS[number]) + RESIDUES[number] * (DV[previous] - DV[code])
        searches.append(values)
    return searches


def test_taps_are_measured_from_vb(tmp_path):
    write_taps(tmp_path / "taps.txt")
    assert fit.taps(tmp_path / "taps.txt") == pytest.approx(list(DV), abs=1e-12)


def test_taps_of_a_sweep_leave_out_its_first_point(tmp_path):
    # the sweep's first point still holds the taps of the operating point before it, 0.5% lower
    values = np.concatenate([[VB], VB + DV])
    first = np.concatenate([[VB], VB + DV * 0.995])
    rows = [first] + [values] * 4
    np.savetxt(tmp_path / "taps.txt", np.array([[x for value in row for x in (0.0, value)] for row in rows]))
    assert fit.taps(tmp_path / "taps.txt") == pytest.approx(list(DV), abs=1e-12)


@pytest.mark.parametrize("text", ["", "1 2 3\n", "0 1.08 0 abc" + " 0 1" * 63 + "\n"])
def test_garbled_taps_fail(tmp_path, text):
    (tmp_path / "taps.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        fit.taps(tmp_path / "taps.txt")


def test_quad_fit_recovers_conductance_law_and_ratio(tmp_path):
    g = {code: 10e-6 + code * 0.5e-6 for code in fit.QUAD_CODES}
    write_sweeps(tmp_path, g, -0.05, -0.2, {code: 5.0 for code in fit.QUAD_CODES})
    quads = fit.quad_sweeps(tmp_path / "model_quad_in.txt", tmp_path / "model_quad_out.txt")
    for code in fit.QUAD_CODES:
        assert quads[code]["g"] == pytest.approx(g[code], rel=1e-6)
        assert quads[code]["square"] == pytest.approx(-0.05, rel=1e-4)
        assert quads[code]["cubic"] == pytest.approx(-0.2, rel=1e-4)
        assert quads[code]["r"] == pytest.approx(5.0, rel=1e-6)


def test_quad_fit_refuses_a_reversed_quad(tmp_path):
    g = {code: -20e-6 for code in fit.QUAD_CODES}
    write_sweeps(tmp_path, g, 0.0, 0.0, {code: 5.0 for code in fit.QUAD_CODES})
    with pytest.raises(ModelError, match="not a positive conductance"):
        fit.quad_sweeps(tmp_path / "model_quad_in.txt", tmp_path / "model_quad_out.txt")


def test_opamp_fit_recovers_gain_zero_and_poles(tmp_path):
    write_opamp(tmp_path / "a.txt", AMP)
    a0, unity, zero, pole2, pole3 = fit.opamp(tmp_path / "a.txt")
    assert a0 == pytest.approx(AMP.gain, rel=1e-3)
    # gain times frequency at 1 MHz, a little under wt from the poles above
    assert unity == pytest.approx(abs(opamp_equation(AMP, 1e6)) * 1e6, rel=1e-6)
    # the grid steps by 12.5%
    assert zero == pytest.approx(AMP.zero_hz, rel=0.13)
    assert pole2 == pytest.approx(AMP.pole2_hz, rel=0.13)
    assert pole3 == pytest.approx(AMP.pole3_hz, rel=0.13)


def test_opamp_fit_refuses_a_garbled_file():
    with pytest.raises(measure.MeasureError, match="expected 3"):
        fit.opamp(CASES / "garbled_opamp.txt")


def test_opamp_fit_refuses_an_op_amp_without_gain(tmp_path):
    write_opamp(tmp_path / "a.txt", replace(AMP, gain=5.0))
    with pytest.raises(ModelError, match="no gain"):
        fit.opamp(tmp_path / "a.txt")


def test_admittances_give_the_capacitances(tmp_path):
    write_admittances(tmp_path / "y.txt")
    assert fit.admittances(tmp_path / "y.txt") == pytest.approx((UNIT, TERMINAL, OPAMP_INPUT), rel=1e-6, abs=0)


def test_admittances_with_a_vector_missing_fail(tmp_path):
    write_admittances(tmp_path / "y.txt")
    rows = [" ".join(line.split()[:6]) for line in (tmp_path / "y.txt").read_text().splitlines()]
    (tmp_path / "y.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasureError, match="expected 9"):
        fit.admittances(tmp_path / "y.txt")


def test_parameters_of_a_whole_block_run(tmp_path):
    printed = block_runs(tmp_path)
    p = fit.parameters(tmp_path, printed, "tt", *tap_searches())
    assert p.taps == pytest.approx(list(DV), abs=1e-12)
    assert p.ucox == pytest.approx(U0, rel=1e-6)
    assert p.ucox_slope == pytest.approx(MOBILITY_SLOPE, rel=1e-5)
    assert p.square == pytest.approx(-0.05, rel=1e-4)
    assert p.cubic == pytest.approx(-0.08, rel=1e-4)
    assert p.load_ratio == pytest.approx(R_OFFSET + R_SLOPE / DV[fit.LOAD_CODE], rel=1e-6)
    assert p.load_ratio_slope == pytest.approx(R_SLOPE, rel=1e-6)
    assert model.load_ratio(p, 10) == pytest.approx(R_OFFSET + R_SLOPE / DV[10], rel=1e-6)
    assert p.capacitance == pytest.approx(4 * UNIT, rel=1e-6, abs=0)
    assert p.terminal_cap == pytest.approx(TERMINAL, rel=1e-6, abs=0)
    assert p.opamp_input_cap == pytest.approx(OPAMP_INPUT, rel=1e-6, abs=0)
    assert p.opamp_gain == pytest.approx(5000, rel=1e-3)
    assert p.master_opamp_gain == pytest.approx(9000, rel=1e-3)
    assert (p.lead1, p.lead2, p.va, p.vb) == (637.0, 450.0, 0.108, 0.138)
    assert (p.nmos_mirror_gm_per_id, p.pmos_mirror_gm_per_id) == (4.8, 14.0)
    assert p.tap_kicks == pytest.approx(KICKS, rel=1e-6, abs=1e-12)
    assert p.tap_residues == pytest.approx(RESIDUES, rel=1e-6, abs=1e-12)
    # Vo doubles with the integrate time, so the master's window is nil, and the ramp is the
    # master's 0.14 V over the model's
    bare = replace(p, ramp=1.0, window=1.0, tap_kicks=[0.0] * 6, tap_residues=[0.0] * 6)
    long_vo, short_vo = model.master_output(bare, 37), model.master_output(bare, 37, period=0.5e-6)
    slope = (long_vo - short_vo) / 0.5e-6
    assert p.ramp == pytest.approx(0.07 / (long_vo - short_vo), rel=1e-9)
    assert p.window == pytest.approx(1 - (long_vo / slope - 1e-6) / 1e-6, rel=1e-9)


@pytest.mark.parametrize("name", ["va_v", "vb_hold_v", "rz1_ohm", "rz2_ohm", "nmos_mirror_gm_per_id",
                                  "pmos_mirror_gm_per_id", "vo_long_v", "vo_short_v"])
def test_parameters_without_a_printed_figure_fail(tmp_path, name):
    printed = block_runs(tmp_path)
    del printed[name]
    with pytest.raises(ModelError, match=name):
        fit.parameters(tmp_path, printed, "tt", *tap_searches())


@pytest.mark.parametrize("name", ["tap0_v", "tap3_v", "tap5_v"])
def test_parameters_without_a_tap_trial_fail(tmp_path, name):
    printed = block_runs(tmp_path)
    up, down = tap_searches()
    del down[name]
    with pytest.raises(ModelError, match=f"down search printed no {name}"):
        fit.parameters(tmp_path, printed, "tt", up, down)


def test_tap_searches_step_opposite_ways_in_every_trial():
    up, down = fit.TAP_PATHS
    for number in range(1, 6):
        assert (up[number] - up[number - 1]) == -(down[number] - down[number - 1]) == pytest.approx(
            (1 if up[number] > up[number - 1] else -1) * 2 ** (5 - number))
    # each is a path that the logic's search can take
    for path in (up, down):
        tried = []
        model.search(lambda code, previous, number: tried.append(code) or number < 5 and path[number + 1] < code)
        assert tried == path


@pytest.mark.parametrize("name", ["model_taps.txt", "model_quad_in.txt", "model_quad_out.txt", "model_opamp.txt",
                                  "model_opamp_master.txt", "model_admittance.txt"])
def test_parameters_without_a_block_run_fail(tmp_path, name):
    printed = block_runs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ModelError, match=name):
        fit.parameters(tmp_path, printed, "tt", *tap_searches())


# mismatch

def test_quad_sigma_follows_area_and_control_voltage():
    p = ideal()
    assert model.quad_sigma(p, 10, model.WIDTH_G) == pytest.approx(
        5.456e-3 / math.sqrt(20.3 * 3.675) / math.sqrt(8) / p.taps[10])
    assert model.quad_sigma(p, 10, 4 * model.WIDTH_G) == pytest.approx(model.quad_sigma(p, 10, model.WIDTH_G) / 2)


def test_capacitor_sigma_of_four_units():
    assert model.capacitor_sigma() == pytest.approx(4.7e-3 / 50 / 2, rel=1e-12)


def test_mirror_sigma_from_sizes_and_gm_per_id():
    p = ideal(nmos_mirror_gm_per_id=5.0, pmos_mirror_gm_per_id=15.0)
    nmos = 5.0 * 5.456e-3 / math.sqrt(4 * 8)
    pmos = 15.0 * 1.089e-2 / math.sqrt(100 * 2)
    expected = math.sqrt(2 * nmos ** 2 + 2 * pmos ** 2)
    assert model.mirror_sigma(p, CASES / "mirrors.spice") == pytest.approx(expected, rel=1e-12)


def test_mirror_devices_missing_fail(tmp_path):
    (tmp_path / "bias.spice").write_text("xmn0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8\n")
    with pytest.raises(ModelError, match="xmn3"):
        model.mirror_sigma(ideal(), tmp_path / "bias.spice")
    with pytest.raises(ModelError, match="does not exist"):
        model.mirror_sigma(ideal(), tmp_path / "none.spice")


def test_bias_cell_holds_the_mirrors():
    assert 0.003 < model.mirror_sigma(ideal()) < 0.03


def test_string_taps_step_by_two_percent():
    resistors = model.string_resistors()
    taps = model.tap_resistances(resistors, np.zeros(len(resistors)))
    steps = taps[1:] / taps[:-1]
    assert np.all(np.abs(steps - 1.02) < 0.004)
    assert taps[63] / taps[0] == pytest.approx(1.02 ** 63, rel=0.02)


def test_string_errors_scale_the_taps():
    resistors = model.string_resistors()
    nominal = model.tap_resistances(resistors, np.zeros(len(resistors)))
    assert model.tap_resistances(resistors, np.full(len(resistors), 0.01)) / nominal == pytest.approx(1.01, rel=1e-9)
    # an error on the bottom resistor moves the low taps most
    errors = np.zeros(len(resistors))
    errors[0] = 0.03
    moved = model.tap_resistances(resistors, errors) / nominal - 1
    assert moved[0] > moved[63] > 0


def test_string_resistor_sigma_is_body_and_head():
    (a, b, r, sigma), = model.string_resistors(CASES / "one_resistor.spice")
    body, head = 325.0 * 20 / 2, 345.8 / 2
    assert r == pytest.approx(body + head)
    assert sigma == pytest.approx(math.hypot(body * 2.06e-2 / math.sqrt(40), head * 6.3e-2 / math.sqrt(2)))


def test_string_netlist_missing_or_empty_fails(tmp_path):
    with pytest.raises(ModelError, match="does not exist"):
        model.string_resistors(tmp_path / "none.spice")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(ModelError, match="no res_high_po"):
        model.string_resistors(tmp_path / "empty.spice")


def draws(resistors, **values):
    draw = {name: 0.0 for name in model.DRAWS} | values
    draw["string"] = np.zeros(len(resistors))
    return draw


def test_mirror_draw_scales_every_tap():
    p = ideal()
    resistors = model.string_resistors()
    q = model.instance_taps(p, draws(resistors, mirror=2.0), resistors)
    assert np.array(q.taps) / np.array(p.taps) == pytest.approx(1 + 2 * model.mirror_sigma(p), rel=1e-12)


def test_filter_and_master_errors_follow_their_draws():
    p = ideal()
    resistors = model.string_resistors()
    draw = draws(resistors, g_in=1.0, g_q=-2.0, g_fb=0.5, g_2=3.0, c1=-1.0, c2=2.0, master=1.5, cm=1.0)
    errors = model.filter_errors(p, draw, 20)
    assert errors == pytest.approx({
        "g_in": model.quad_sigma(p, 20, model.WIDTH_G), "g_q": -2 * model.quad_sigma(p, 20, model.WIDTH_Q),
        "g_fb": 0.5 * model.quad_sigma(p, 20, model.WIDTH_G), "g_2": 3 * model.quad_sigma(p, 20, model.WIDTH_G),
        "c1": -model.capacitor_sigma(), "c2": 2 * model.capacitor_sigma()})
    # a larger master capacitor slows the ramp as a smaller quad does
    assert model.master_error(p, draw, 20) == pytest.approx(
        1.5 * model.quad_sigma(p, 20, model.WIDTH_G) - model.capacitor_sigma())


def test_instance_with_taps_two_codes_high_trims_two_codes_lower_to_the_same_corner():
    p = ideal()
    resistors = model.string_resistors()
    nominal = model.trim(p)
    draw = draws(resistors, mirror=(1.02 ** 2 - 1) / model.mirror_sigma(p))
    code, corner = model.instance_corner(p, draw, resistors)
    assert code == nominal - 2
    assert corner == pytest.approx(model.corner_hz(p, nominal), rel=1e-6)


def test_instance_comparator_offset_moves_the_threshold():
    p = ideal()
    resistors = model.string_resistors()
    nominal = model.trim(p)
    # an offset of one step of Vo moves the threshold by one code
    step = model.master_output(p, nominal + 1) - model.master_output(p, nominal)
    offset = 1.2 * step / model.COMPARATOR_OFFSET_SIGMA
    assert model.instance_corner(p, draws(resistors, comparator=offset), resistors)[0] == nominal + 1
    assert model.instance_corner(p, draws(resistors, comparator=-offset), resistors)[0] == nominal - 1


def test_auto_zero_ratio_from_the_cell(tmp_path):
    # 1.5 units of offset storage against 2 units of integrating capacitor on XP
    assert model.auto_zero_ratio(CASES / "master_caps.spice") == pytest.approx(0.75, rel=1e-12)
    assert model.auto_zero_ratio() == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(ModelError, match="does not exist"):
        model.auto_zero_ratio(tmp_path / "none.spice")
    (tmp_path / "master.spice").write_text("xc1 XP BN sky130_fd_pr__cap_mim_m3_1 w=50 l=50\n")
    with pytest.raises(ModelError, match="no offset-storage"):
        model.auto_zero_ratio(tmp_path / "master.spice")
