import math

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError


def butterworth(frequency, corner, gain=1.0):
    s = 1j * frequency / corner
    return np.abs(gain / (s * s + math.sqrt(2) * s + 1))


# corner

@pytest.mark.parametrize("corner", [200e3, 100e3, 400e3, 7.3e3])
def test_corner_of_butterworth(corner):
    frequency = np.logspace(3, 7, 401)
    assert measure.corner_hz(frequency, butterworth(frequency, corner, 0.93)) == pytest.approx(corner, rel=2e-3)


def test_corner_of_first_order():
    frequency = np.logspace(1, 5, 201)
    magnitude = np.abs(1 / (1 + 1j * frequency / 1e3))
    assert measure.corner_hz(frequency, magnitude) == pytest.approx(1e3, rel=2e-3)


def test_corner_refuses_bad_input():
    frequency = np.logspace(3, 7, 101)
    good = butterworth(frequency, 200e3)
    with pytest.raises(MeasureError):
        measure.corner_hz(frequency[::-1], good[::-1])
    with pytest.raises(MeasureError):
        measure.corner_hz(frequency, np.where(frequency > 1e5, np.nan, good))
    with pytest.raises(MeasureError):
        measure.corner_hz(frequency[:50], good)
    with pytest.raises(MeasureError):
        measure.corner_hz(frequency, np.ones_like(frequency))
    with pytest.raises(MeasureError):
        measure.corner_hz([], [])


def test_read_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e3 1.0\n2e3 0.5\n")
    frequency, magnitude = measure.read_columns(path, 2)
    assert list(frequency) == [1e3, 2e3] and list(magnitude) == [1.0, 0.5]
    path.write_text("1e3 1.0\n2e3 oops\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, 2)
    path.write_text("1e3 1.0 3\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, 2)
    path.write_text("")
    with pytest.raises(MeasureError):
        measure.read_columns(path, 2)
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "absent.txt", 2)


def test_main_prints_corner(tmp_path, capsys):
    frequency = np.logspace(3, 7, 401)
    path = tmp_path / "ac.txt"
    path.write_text("\n".join(f"{f:.9e} {m:.9e}" for f, m in zip(frequency, butterworth(frequency, 200e3))))
    assert measure.main(["corner", str(path)]) == 0
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "corner_khz" and float(value) == pytest.approx(200.0, rel=2e-3)


# harmonic distortion

def tone(amplitudes, fundamental=20e3, periods=4, uneven=False):
    time = np.linspace(0, periods / fundamental, 4001)
    if uneven:
        time = time[0] + (time - time[0]) ** 1.3 / (time[-1] - time[0]) ** 0.3
    value = sum(a * np.sin(2 * np.pi * (k + 1) * fundamental * time + 0.3 * k) for k, a in enumerate(amplitudes))
    return time, value + 0.2


def test_harmonics_recovers_amplitudes():
    time, value = tone([0.2, 0.0, 0.002, 0.0, 0.0005])
    found = measure.harmonics(time, value, 20e3, 4)
    assert found[0] == pytest.approx(0.2, rel=1e-3)
    assert found[2] == pytest.approx(0.002, rel=1e-2)
    assert found[4] == pytest.approx(0.0005, rel=2e-2)
    assert found[1] < 1e-6


@pytest.mark.parametrize("uneven", [False, True])
def test_thd_third_harmonic(uneven):
    time, value = tone([1.0, 0.0, 0.01], uneven=uneven)
    assert measure.thd_db(measure.harmonics(time, value, 20e3, 4)) == pytest.approx(-40.0, abs=0.1)


def test_thd_sums_harmonics_two_to_ten_only():
    amplitudes = [1.0, 1e-3] + [0.0] * 7 + [1e-3]
    assert measure.thd_db(amplitudes + [0.5]) == pytest.approx(20 * math.log10(math.sqrt(2) * 1e-3), abs=0.01)
    assert measure.thd_db([1.0, 0.02] + [0.0] * 8) == pytest.approx(-33.98, abs=0.01)


def test_thd_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.thd_db([1.0, 0.1, 0.1])
    with pytest.raises(MeasureError):
        measure.thd_db([0.0] + [0.1] * 9)
    time, value = tone([1.0])
    with pytest.raises(MeasureError):
        measure.harmonics(time, value, 20e3, 8)
    with pytest.raises(MeasureError):
        measure.harmonics(time, np.where(time > 1e-4, np.nan, value), 20e3, 2)


# stability

def two_pole_loop(frequency, crossover, second_pole):
    s = 1j * frequency
    gain = crossover * abs(1 + 1j * crossover / second_pole)
    return gain / (s * (1 + s / second_pole))


@pytest.mark.parametrize("ratio, margin", [(1.0, 45.0), (math.tan(math.radians(30)), 60.0), (math.tan(math.radians(70)), 20.0)])
def test_phase_margin_of_two_pole_loop(ratio, margin):
    frequency = np.logspace(3, 9, 601)
    crossover = 2 * np.pi * 10e6
    loop = two_pole_loop(2 * np.pi * frequency, crossover, crossover / ratio)
    assert measure.phase_margin_deg(frequency, loop) == pytest.approx(margin, abs=0.3)


def test_phase_margin_with_dc_gain_and_three_poles():
    frequency = np.logspace(1, 9, 801)
    s = 2j * np.pi * frequency
    loop = 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 30e6)) * (1 + s / (2 * np.pi * 300e6)))
    magnitude = np.abs(loop)
    crossing = frequency[np.argmin(abs(magnitude - 1))]
    expected = 180 - sum(math.degrees(math.atan(crossing / pole)) for pole in (1e3, 30e6, 300e6))
    assert measure.phase_margin_deg(frequency, loop) == pytest.approx(expected, abs=0.5)


def test_phase_margin_refuses_bad_input():
    frequency = np.logspace(3, 9, 101)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(frequency, np.full(101, 0.5 + 0j))
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(frequency, np.full(101, 10 + 0j))
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(frequency[:10], np.full(101, 10 + 0j))


# Port admittances of loops of ideal fully differential amplifiers, each driving its break's drv
# nodes through 1 MS from u = A x and loaded by 1 nS at its out nodes, with x the out nodes of the
# break named in inputs. Closed by wires, each loop's gain is the product of -A round the ring.

def amplifier_ports(differential, common, inputs):
    count = len(inputs)
    points = len(differential[0])
    nodes = np.zeros((points, 4 * count, 4 * count), dtype=complex)
    drive, load = 1e6, 1e-9
    for b, source in enumerate(inputs):
        dp, op, dn, on = 4 * b, 4 * b + 1, 4 * b + 2, 4 * b + 3
        xp, xn = 4 * source + 1, 4 * source + 3
        same, cross = (differential[b] + common[b]) / 2, (common[b] - differential[b]) / 2
        nodes[:, dp, dp] = nodes[:, dn, dn] = drive
        nodes[:, dp, xp] -= drive * same
        nodes[:, dp, xn] -= drive * cross
        nodes[:, dn, xp] -= drive * cross
        nodes[:, dn, xn] -= drive * same
        nodes[:, op, op] = nodes[:, on, on] = load
    # ports: across each side (drv - out), then out to ground
    to_ports = np.kron(np.eye(count), np.array([[1, -1, 0, 0], [0, 1, 0, 0], [0, 0, 1, -1], [0, 0, 0, 1]], dtype=float))
    inverse = np.linalg.inv(to_ports)
    return inverse.T @ nodes @ inverse


def test_port_loop_gain_separates_differential_and_common_mode():
    frequency = np.logspace(3, 9, 601)
    crossover = 2 * np.pi * 10e6
    dm = two_pole_loop(2 * np.pi * frequency, crossover, crossover / math.tan(math.radians(30)))
    cm = two_pole_loop(2 * np.pi * frequency, crossover / 4, crossover / 4)
    ports = amplifier_ports([-dm], [-cm], [0])
    for mode, expected, margin in (("dm", dm, 60.0), ("cm", cm, 45.0)):
        gain = measure.port_loop_gain(ports, 0, mode)
        assert np.allclose(gain, expected, rtol=1e-6, atol=0)
        assert measure.phase_margin_deg(frequency, gain) == pytest.approx(margin, abs=0.3)


def test_port_loop_gain_takes_the_break_asked_for():
    frequency = np.logspace(3, 9, 301)
    first = two_pole_loop(2 * np.pi * frequency, 2 * np.pi * 10e6, 2 * np.pi * 10e6)
    second = two_pole_loop(2 * np.pi * frequency, 2 * np.pi * 3e6, 2 * np.pi * 30e6)
    ports = amplifier_ports([-first, -second], [-second, -first], [0, 1])
    assert np.allclose(measure.port_loop_gain(ports, 0, "dm"), first, rtol=1e-6, atol=0)
    assert np.allclose(measure.port_loop_gain(ports, 1, "dm"), second, rtol=1e-6, atol=0)
    assert np.allclose(measure.port_loop_gain(ports, 0, "cm"), second, rtol=1e-6, atol=0)
    assert np.allclose(measure.port_loop_gain(ports, 1, "cm"), first, rtol=1e-6, atol=0)


def test_port_loop_gain_closes_the_other_breaks():
    # a ring through both breaks: an inverting amplifier, then a follower
    frequency = np.logspace(3, 9, 301)
    loop = two_pole_loop(2 * np.pi * frequency, 2 * np.pi * 10e6, 2 * np.pi * 20e6)
    follower = np.ones_like(loop)
    ports = amplifier_ports([-loop, follower], [-loop / 3, follower], [1, 0])
    for index in (0, 1):
        assert np.allclose(measure.port_loop_gain(ports, index, "dm"), loop, rtol=1e-6, atol=0)
        assert np.allclose(measure.port_loop_gain(ports, index, "cm"), loop / 3, rtol=1e-6, atol=0)


def test_port_loop_gain_refuses_bad_input():
    ports = amplifier_ports([np.full(5, -100.0 + 0j)], [np.full(5, -100.0 + 0j)], [0])
    with pytest.raises(MeasureError):
        measure.port_loop_gain(ports[:, :3, :3], 0, "dm")
    with pytest.raises(MeasureError):
        measure.port_loop_gain(ports, 1, "dm")
    with pytest.raises(MeasureError):
        measure.port_loop_gain(ports, 0, "diff")
    broken = ports.copy()
    broken[2, 0, 0] = np.nan
    with pytest.raises(MeasureError):
        measure.port_loop_gain(broken, 0, "dm")


def write_admittance(path, frequency, admittance, shift=0.0):
    ports = admittance.shape[1]
    columns = []
    for i in range(ports):
        for j in range(ports):
            columns += [frequency + (shift if i == j == ports - 1 else 0.0), admittance[:, i, j].real, admittance[:, i, j].imag]
    np.savetxt(path, np.column_stack(columns))


def test_read_port_admittance_round_trip(tmp_path):
    frequency = np.logspace(3, 6, 4)
    admittance = np.arange(4, dtype=float).reshape(1, 2, 2) * (1 + 2j) + frequency[:, None, None]
    write_admittance(tmp_path / "y.txt", frequency, admittance)
    read_frequency, read = measure.read_port_admittance(tmp_path / "y.txt", 2)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(read, admittance)
    assert read[0, 0, 1] == pytest.approx(frequency[0] + 1 + 2j)
    assert read[0, 1, 0] == pytest.approx(frequency[0] + 2 + 4j)


def test_read_port_admittance_refuses_bad_files(tmp_path):
    frequency = np.logspace(3, 6, 4)
    admittance = np.ones((4, 2, 2), dtype=complex)
    write_admittance(tmp_path / "y.txt", frequency, admittance)
    with pytest.raises(MeasureError):
        measure.read_port_admittance(tmp_path / "y.txt", 3)
    write_admittance(tmp_path / "shifted.txt", frequency, admittance, shift=1.0)
    with pytest.raises(MeasureError):
        measure.read_port_admittance(tmp_path / "shifted.txt", 2)
    with pytest.raises(MeasureError):
        measure.read_port_admittance(tmp_path / "missing.txt", 2)


@pytest.mark.parametrize("values", [[61.0, 47.5], [47.5, 61.0]])
def test_worst_margin_in_both_orders(values):
    assert measure.worst(values) == 47.5


def test_worst_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([50.0, float("nan")])


# start-up

@pytest.mark.parametrize("tau", [1e-6, 2e-6])
def test_settle_time_of_exponential(tau):
    time = np.linspace(0, 60e-6, 6001)
    value = 0.3 * (1 - np.exp(-np.clip(time - 20e-6, 0, None) / tau))
    assert measure.settle_time(time, value, 20e-6) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_time_of_falling_value_and_late_start():
    time = np.linspace(0, 60e-6, 6001)
    value = 1.0 + 0.5 * np.exp(-np.clip(time - 25e-6, 0, None) / 1e-6)
    assert measure.settle_time(time, value, 20e-6) == pytest.approx(5e-6 + 1e-6 * math.log(50), rel=0.01)


def test_settle_time_refuses_bad_input():
    time = np.linspace(0, 60e-6, 601)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.zeros_like(time), 20e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.exp(time / 1e-5), 20e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(time[::-1], np.ones_like(time), 20e-6)


# calibration trials

def calibration_waveform(margins, decisions, vdd=1.8, vb=0.12):
    """Six trials of four 1 us cycles: Vo held in each hold cycle at (1 + margin) Vb, the strobe
    rising at the hold cycle's falling clock edge, the decision valid 200 ns later."""
    time = np.arange(0, 26e-6, 5e-9)
    vo = np.zeros_like(time)
    strobe = np.zeros_like(time)
    decision = np.zeros_like(time)
    for index, (margin, high) in enumerate(zip(margins, decisions)):
        hold = 1e-6 + 4e-6 * index + 3e-6
        vo[(time >= hold) & (time < hold + 1e-6)] = (1 + margin) * vb
        strobe[(time >= hold + 0.5e-6) & (time < hold + 1.5e-6)] = vdd
        decision[(time >= hold + 0.7e-6) & (time < hold + 1.5e-6)] = vdd * high
    return time, vo, np.full_like(time, vb), strobe, decision


def test_trial_margins_read_each_hold():
    margins = [0.3, -0.2, 0.05, -0.01, 0.02, -0.04]
    decisions = [True, False, True, False, True, False]
    trials = measure.trial_margins(*calibration_waveform(margins, decisions), 1.8)
    assert [margin for margin, _ in trials] == pytest.approx(margins, abs=1e-9)
    assert [high for _, high in trials] == decisions


def test_trial_values_read_where_the_comparator_takes_them():
    # Vo is kicked 2 mV up 60 ns after each strobe and Vb 1 mV down 200 ns after it: the values
    # 130 ns after the strobe hold the first kick and not the second
    time, vo, vb, strobe, decision = calibration_waveform([0.1] * 6, [True] * 6)
    vo, vb = vo.copy(), vb.copy()
    for edge in 1e-6 + 4e-6 * np.arange(6) + 3.5e-6:
        vo[(time >= edge + 60e-9) & (time < edge + 0.5e-6)] += 2e-3
        vb[(time >= edge + 200e-9) & (time < edge + 0.5e-6)] -= 1e-3
    trials = measure.trial_values(time, vo, vb, strobe, decision, 1.8)
    assert [output for output, _, _ in trials] == pytest.approx([1.1 * 0.12 + 2e-3] * 6, abs=1e-9)
    assert [reference for _, reference, _ in trials] == pytest.approx([0.12] * 6, abs=1e-9)
    early = measure.trial_values(time, vo, vb, strobe, decision, 1.8, taken=-10e-9)
    assert [output for output, _, _ in early] == pytest.approx([1.1 * 0.12] * 6, abs=1e-9)


def test_trial_margins_refuse_bad_input():
    waveform = calibration_waveform([0.1] * 6, [True] * 6)
    with pytest.raises(MeasureError):
        measure.trial_margins(*[column[: len(column) // 2] for column in waveform], 1.8)
    time, vo, vb, strobe, decision = waveform
    with pytest.raises(MeasureError):
        measure.trial_margins(time, vo, -vb, strobe, decision, 1.8)
    with pytest.raises(MeasureError):
        measure.trial_margins(time, vo, vb, strobe, decision[:-1], 1.8)
    vo = vo.copy()
    vo[100] = float("nan")
    with pytest.raises(MeasureError):
        measure.trial_margins(time, vo, vb, strobe, decision, 1.8)


@pytest.mark.parametrize("decisions, codes, found", [
    ([False] * 6, [32, 48, 56, 60, 62, 63], 63),
    ([True] * 6, [32, 16, 8, 4, 2, 1], 0),
    ([False, True, False, False, True, True], [32, 48, 40, 44, 46, 45], 44),
    ([True, False, True, True, False, False], [32, 16, 24, 20, 18, 19], 19),
])
def test_search_codes(decisions, codes, found):
    assert measure.search_codes(decisions) == (codes, found)


def test_search_codes_refuse_a_short_search():
    with pytest.raises(MeasureError):
        measure.search_codes([True] * 5)


@pytest.mark.parametrize("power", [1.0, 0.8, 1.3])
def test_threshold_of_power_law_in_both_orders(power):
    # Vo = Vb (f / 202 kHz) ** power, so the margin is zero at 202 kHz
    trials = [(f, (f / 202e3) ** power - 1) for f in (198.0e3, 205.5e3)]
    assert measure.threshold_hz(*trials) == pytest.approx(202e3, rel=1e-9)
    assert measure.threshold_hz(*reversed(trials)) == pytest.approx(202e3, rel=1e-9)


def test_threshold_outside_the_two_trials():
    trials = [(f, f / 210e3 - 1) for f in (200e3, 204e3)]
    assert measure.threshold_hz(*trials) == pytest.approx(210e3, rel=1e-9)


def test_threshold_refuses_bad_trials():
    with pytest.raises(MeasureError):
        measure.threshold_hz((200e3, 0.01), (200e3, 0.02))
    with pytest.raises(MeasureError):
        measure.threshold_hz((200e3, 0.01), (204e3, -0.01))
    with pytest.raises(MeasureError):
        measure.threshold_hz((200e3, float("nan")), (204e3, 0.01))
    with pytest.raises(MeasureError):
        measure.threshold_hz((-200e3, 0.01), (204e3, 0.02))


@pytest.mark.parametrize("margins, wrong", [
    ([(0.05, False), (-0.2, False), (0.3, True)], [0]),
    ([(0.3, True), (-0.2, False), (0.05, False)], [2]),
    ([(-0.05, True), (0.02, True), (-0.03, True)], [0, 2]),
    ([(0.005, False), (-0.009, True), (0.2, True), (-0.2, False)], []),
    ([], []),
])
def test_against_margin_finds_decisions_against_a_clear_margin(margins, wrong):
    assert measure.against_margin(margins) == wrong


def test_against_margin_takes_its_bound():
    assert measure.against_margin([(0.015, False)], least=0.02) == []
    assert measure.against_margin([(0.015, False)], least=0.01) == [0]
    with pytest.raises(MeasureError):
        measure.against_margin([(0.5, True)], least=1.5)
    with pytest.raises(MeasureError):
        measure.against_margin([(float("nan"), True)])


def test_trial_margins_are_taken_where_asked():
    # Vo is kicked 2 mV up 60 ns after each strobe: a margin taken at 130 ns holds the kick, one taken before the strobe does not
    time, vo, vb, strobe, decision = calibration_waveform([0.1] * 6, [True] * 6)
    vo = vo.copy()
    for edge in 1e-6 + 4e-6 * np.arange(6) + 3.5e-6:
        vo[(time >= edge + 60e-9) & (time < edge + 0.5e-6)] += 2e-3
    late = measure.trial_margins(time, vo, vb, strobe, decision, 1.8)
    early = measure.trial_margins(time, vo, vb, strobe, decision, 1.8, taken=-10e-9)
    assert [margin for margin, _ in late] == pytest.approx([0.1 + 2e-3 / 0.12] * 6, abs=1e-9)
    assert [margin for margin, _ in early] == pytest.approx([0.1] * 6, abs=1e-9)
