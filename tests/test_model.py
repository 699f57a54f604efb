import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import fit
from model import pontune as model
from model.pontune import ModelError, Parameters

CASES = Path(__file__).parent / "cases" / "model"
TWO_PI = 2 * math.pi


def ideal(**changes):
    """Parameters of an ideal circuit: huge op-amp gain and bandwidth, no parasitics, taps 1.02 apart."""
    values = dict(
        corner="tt", ucox=270e-6, ucox_slope=0.0, cubic=0.0, load_ratio=5.0, load_ratio_slope=0.0,
        terminal_cap=1e-21, opamp_gain=1e9, opamp_unity_hz=1e15, opamp_zero_hz=1e18,
        opamp_pole2_hz=1e17, opamp_pole3_hz=1e17, master_opamp_gain=1e9, master_opamp_unity_hz=1e15,
        master_opamp_zero_hz=1e18, master_opamp_pole2_hz=1e17, master_opamp_pole3_hz=1e17,
        opamp_input_cap=1e-21, capacitance=20e-12,
        lead1=1e-6, lead2=1e-6, va=0.1, vb=0.127, taps=[0.066 * 1.02 ** k for k in range(64)],
    )
    values.update(changes)
    return Parameters(**values)


# equations

def test_butterworth_pair_gives_q_and_textbook_corner():
    g = TWO_PI * 200e3 * 20e-12
    omega, q, gain = model.ideal_biquad(g, math.sqrt(2) * g, g, g, 20e-12)
    assert q == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert omega / TWO_PI == pytest.approx(200e3, rel=1e-9)
    assert gain == pytest.approx(1.0)


def test_response_of_an_ideal_circuit_is_butterworth():
    p = ideal()
    f = model.filter_at(p, 37)
    corner = TWO_PI * 0 + math.sqrt(f.g_fb * f.g_2) / f.c1 / TWO_PI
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


def test_finite_gain_bandwidth_lowers_the_corner_and_lead_resistors_restore_it():
    p = ideal(opamp_gain=3000, opamp_unity_hz=20e6, terminal_cap=3e-12)
    plain = model.corner_hz(p, 37)
    assert plain != pytest.approx(model.corner_hz(ideal(), 37), rel=5e-3)
    # the lead resistor cancels the lag of the integrator when Rz C = (1 + Cvg / C) / wt
    lead = (1 + 4e-12 / 20e-12) / (TWO_PI * 20e6) / 20e-12
    leaded = model.corner_hz(replace(p, lead1=lead, lead2=lead), 37)
    assert abs(leaded / plain - 1) > 1e-3


def test_master_ramp_of_an_ideal_integrator():
    p = ideal()
    g = model.conductance(p, 37)
    assert model.master_output(p, 37) == pytest.approx(p.va * g * model.PERIOD / p.capacitance, rel=1e-3)
    assert model.master_output(replace(p, capacitance=40e-12), 37) == pytest.approx(
        p.va * g * model.PERIOD / 40e-12, rel=1e-3)


def test_finite_op_amp_loses_ramp_by_r_g_over_c_wt():
    p = ideal(master_opamp_gain=1e6, master_opamp_unity_hz=20e6)
    g = model.conductance(p, 37)
    ideal_output = p.va * g * model.PERIOD / p.capacitance
    loss = 1 - model.master_output(p, 37) / ideal_output
    # the r G load on a virtual ground that moves by the ramp rate over wt
    expected = p.load_ratio * g / (p.capacitance * TWO_PI * 20e6)
    assert loss == pytest.approx(expected, rel=0.25)


def test_conductance_follows_width_and_tap():
    p = ideal()
    assert model.conductance(p, 10, model.WIDTH_Q) / model.conductance(p, 10) == pytest.approx(28.7 / 20.3)
    assert model.conductance(p, 10) == pytest.approx(20.3 / 29.4 * 270e-6 * p.taps[10])


# search

@pytest.mark.parametrize("threshold", range(64))
def test_search_finds_every_threshold(threshold):
    assert model.search(lambda code: code > threshold) == threshold


def test_search_ends_of_range():
    assert model.search(lambda code: True) == 0
    assert model.search(lambda code: False) == 63


def test_trim_of_ideal_master_lands_on_half_step_threshold():
    p = ideal()
    # the code kept is the last whose ramp stays below Vb
    code = model.trim(p)
    assert model.master_output(p, code) < p.vb < model.master_output(p, code + 1)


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


# fits

def write_sweeps(folder, g, cubic, r):
    v = np.round(np.arange(-0.4, 0.4001, 0.02), 6)
    columns = []
    for code in fit.QUAD_CODES:
        columns += [v, g[code] * v * (1 + cubic * v * v)]
    np.savetxt(folder / "in.txt", np.column_stack(columns))
    vx = np.round(np.arange(-0.1, 0.1001, 0.01), 6)
    columns = []
    for code in fit.QUAD_CODES:
        columns += [vx, -r * g[code] * vx]
    np.savetxt(folder / "out.txt", np.column_stack(columns))


def test_quad_fit_recovers_conductance_cubic_and_ratio(tmp_path):
    g = {code: 10e-6 + code * 0.5e-6 for code in fit.QUAD_CODES}
    write_sweeps(tmp_path, g, -0.2, 5.0)
    quads = fit.quad_sweeps(tmp_path / "in.txt", tmp_path / "out.txt")
    for code in fit.QUAD_CODES:
        assert quads[code]["g"] == pytest.approx(g[code], rel=1e-6)
        assert quads[code]["cubic"] == pytest.approx(-0.2, rel=1e-4)
        assert quads[code]["r"] == pytest.approx(5.0, rel=1e-6)


def test_quad_fit_refuses_a_reversed_quad(tmp_path):
    g = {code: -20e-6 for code in fit.QUAD_CODES}
    write_sweeps(tmp_path, g, 0.0, 5.0)
    with pytest.raises(ModelError, match="not a positive conductance"):
        fit.quad_sweeps(tmp_path / "in.txt", tmp_path / "out.txt")


def test_opamp_fit_of_a_single_pole(tmp_path):
    frequency = np.logspace(1, 9, 161)
    a0, unity = 3000.0, 20e6
    s = 2j * math.pi * frequency
    gain = a0 / (1 + s * a0 / (TWO_PI * unity)) / (1 + s / (TWO_PI * 80e6))
    np.savetxt(tmp_path / "a.txt", np.column_stack([frequency, gain.real, gain.imag]))
    found = fit.opamp(tmp_path / "a.txt")
    assert found[0] == pytest.approx(a0, rel=1e-3)
    assert found[1] == pytest.approx(unity, rel=0.02)


def test_opamp_fit_refuses_a_garbled_file():
    with pytest.raises(Exception):
        fit.opamp(CASES / "garbled_opamp.txt")


# mismatch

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


def test_string_netlist_missing_or_empty_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.string_resistors(tmp_path / "none.spice")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(ModelError):
        model.string_resistors(tmp_path / "empty.spice")


def test_quad_sigma_follows_area_and_control_voltage():
    p = ideal()
    assert model.quad_sigma(p, 10, model.WIDTH_G) == pytest.approx(
        5.46e-3 / math.sqrt(20.3 * 14.7) / math.sqrt(2) / p.taps[10])
    assert model.quad_sigma(p, 10, 4 * model.WIDTH_G) == pytest.approx(model.quad_sigma(p, 10, model.WIDTH_G) / 2)


def test_yield_instance_without_mismatch_is_the_nominal_trim():
    p = ideal()
    resistors = model.string_resistors()
    draw = {name: 0.0 for name in ("g_in", "g_q", "g_fb", "g_2", "master", "c1", "c2", "cm", "comparator", "mirror")}
    draw["string"] = np.zeros(len(resistors))
    code, corner = model.instance_corner(p, draw, resistors)
    assert code == model.trim(p)
    assert corner == pytest.approx(model.corner_hz(p, code))
