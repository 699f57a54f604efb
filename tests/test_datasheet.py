import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VALUES = CASES / "datasheet_values.csv"
CORNERS = ["tt", "slow_cold", "fast_hot"]


@pytest.fixture(scope="module")
def specs():
    rows, corners = datasheet.spec_rows()
    assert [corner["name"] for corner in corners] == CORNERS
    return rows


@pytest.fixture()
def values():
    return datasheet.read_values(VALUES)


def butterworth(frequency, corner):
    s = 1j * frequency / corner
    return np.abs(1 / (s * s + math.sqrt(2) * s + 1))


# picking min, typical and max

@pytest.mark.parametrize("order", [1, -1])
def test_pick_over_corners_in_both_orders(specs, values, order):
    values["trim"] = values["trim"][::order]
    low, typical, high, unit = datasheet.pick("trim", values, specs["trim"], CORNERS)
    assert (low.value, low.where) == (196.25, "slow_cold")
    assert (high.value, high.where) == (204.75, "fast_hot")
    assert (typical.value, typical.where) == (201.5, "tt")
    assert unit == "kHz"


@pytest.mark.parametrize("order", [1, -1])
def test_pick_negative_figures_in_both_orders(specs, values, order):
    values["drift_hot"] = values["drift_hot"][::order]
    low, typical, high, _ = datasheet.pick("drift_hot", values, specs["drift_hot"], CORNERS)
    assert (low.value, low.where) == (-25.0, "slow_cold")
    assert (high.value, high.where) == (0.0, "fast_hot")
    assert typical.value == -14.0


@pytest.mark.parametrize("order", [1, -1])
def test_pick_over_samples_has_no_typical(specs, values, order):
    values["trim_mismatch"] = values["trim_mismatch"][::order]
    low, typical, high, _ = datasheet.pick("trim_mismatch", values, specs["trim_mismatch"], CORNERS)
    assert (low.value, low.where) == (195.5, "slow_cold sample 1")
    assert (high.value, high.where) == (205.5, "fast_hot sample 1")
    assert typical is None


def test_pick_keeps_the_condition_of_a_row(specs, values):
    low, typical, high, _ = datasheet.pick("noise", values, specs["noise"], CORNERS)
    assert (low.where, typical.where, high.where) == ("slow_cold temp=125", "tt temp=125", "fast_hot temp=125")
    low, typical, high, _ = datasheet.pick("thd_input_cm", values, specs["thd_input_cm"], CORNERS)
    assert (low.value, high.value, typical) == (-59.0, -53.5, None)


def test_pick_refuses_a_missing_row(specs, values):
    with pytest.raises(DatasheetError, match="no row range_low"):
        datasheet.pick("range_low", values, specs["range_low"], CORNERS)


def test_pick_refuses_a_missing_corner(specs, values):
    values["trim"] = [entry for entry in values["trim"] if entry.corner != "slow_cold"]
    with pytest.raises(DatasheetError, match="slow_cold"):
        datasheet.pick("trim", values, specs["trim"], CORNERS)
    values["trim"] = [entry for entry in values["trim"] if entry.corner != "tt"]
    with pytest.raises(DatasheetError):
        datasheet.pick("trim", values, specs["trim"], CORNERS)


def test_pick_refuses_two_typicals_and_mixed_units(specs, values):
    twice = values["trim"] + [datasheet.Entry("tt", 150.0, "kHz", "schematic")]
    with pytest.raises(DatasheetError, match="2 values at tt"):
        datasheet.pick("trim", {"trim": twice}, specs["trim"], CORNERS)
    mixed = values["trim"][:2] + [datasheet.Entry("fast_hot", 0.2, "MHz", "schematic")]
    with pytest.raises(DatasheetError, match="units"):
        datasheet.pick("trim", {"trim": mixed}, specs["trim"], CORNERS)


# values.csv

def test_read_values(values):
    assert len(values["trim_mismatch"]) == 6
    assert values["idd"][0].value == 594.0 and values["idd"][0].unit == "uA"


@pytest.mark.parametrize("line", [
    "trim,tt,two hundred,kHz,schematic",
    "trim,tt,201.5,kHz",
    "trim,tt,201.5,kHz,schematic,extra",
    "trim,tt,nan,kHz,schematic",
    ",tt,201.5,kHz,schematic",
])
def test_read_values_refuses_a_garbled_line(tmp_path, line):
    path = tmp_path / "values.csv"
    text = VALUES.read_text().splitlines()
    text.insert(3, line)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(DatasheetError, match=r"values\.csv:4"):
        datasheet.read_values(path)


def test_read_values_refuses_a_bad_header_or_no_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value,unit\ntrim,201.5,kHz\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path)
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError, match="no rows"):
        datasheet.read_values(path)
    with pytest.raises(DatasheetError, match="does not exist"):
        datasheet.read_values(tmp_path / "absent.csv")


# limits and places

def test_limit_text(specs):
    assert datasheet.limit_text(specs["trim"], CORNERS) == "≥ 194, ≤ 206"
    assert datasheet.limit_text(specs["thd"], CORNERS, specs["thd_stretch"]) == "≤ -54; stretch ≤ -62 at tt"
    assert datasheet.limit_text(specs["range_high"], CORNERS) == "≥ 210"
    assert datasheet.limit_text(specs["untrimmed"], CORNERS) == "none"


def test_place():
    assert datasheet.place("slow_cold input_cm_offset=-0.05") == "slow_cold, VCM - 50 mV"
    assert datasheet.place("slow_cold input_cm_offset=0.05") == "slow_cold, VCM + 50 mV"
    assert datasheet.place("fast_hot temp=125") == "fast_hot, 125 °C"
    assert datasheet.place("tt sample 3") == "tt, sample 3"


# recalibration margin

def test_drift_margins(specs, values):
    corners = datasheet.spec_rows()[1]
    slopes, _, spread, cooling, warming = datasheet.drift_margins(values, specs, corners)
    assert slopes["tt"] == pytest.approx(-14 / 98)
    assert slopes["slow_cold"] == pytest.approx(-25 / 165)
    assert "fast_hot" not in slopes
    assert spread == (195.5, 205.5)
    # the top part cools out of 206 kHz first, the bottom one warms out of 194 kHz
    assert cooling == pytest.approx((206 / 205.5 - 1) / (25 / 16500), rel=1e-6)
    assert warming == pytest.approx((1 - 194 / 195.5) / (25 / 16500), rel=1e-6)


def test_drift_margins_swap_with_the_sign_of_the_drift(specs, values):
    corners = datasheet.spec_rows()[1]
    for entry in values["drift_hot"]:
        entry.value = -entry.value
    _, _, _, cooling, warming = datasheet.drift_margins(values, specs, corners)
    assert warming == pytest.approx((206 / 205.5 - 1) / (25 / 16500), rel=1e-6)
    assert cooling == pytest.approx((1 - 194 / 195.5) / (25 / 16500), rel=1e-6)


# step per code

def write_response(path, corner_hz):
    frequency = np.logspace(4, math.log10(3e6), 248)
    path.write_text("".join(f" {f:.10e}  {g:.10e} \n" for f, g in zip(frequency, 0.88 * butterworth(frequency, corner_hz))))


def test_code_steps(tmp_path):
    corners = [{"name": name} for name in CORNERS]
    for index, name in enumerate(CORNERS):
        folder = tmp_path / "spec" / "thd" / name
        folder.mkdir(parents=True)
        base = 190e3 + 5e3 * index
        write_response(folder / "search_31.txt", base / 1.02**5)
        write_response(folder / "search_36.txt", base)
        write_response(folder / "search_37.txt", base * 1.02)
    run = datasheet.Run(tmp_path, "0000000", "2026-01-01 00:00", "PASS", {})
    steps = datasheet.code_steps(run, corners)
    for name in CORNERS:
        assert [code for code, _ in steps[name]] == [36]
        assert steps[name][0][1] == pytest.approx(1.02, abs=2e-4)


def test_code_steps_need_neighbouring_codes(tmp_path):
    folder = tmp_path / "spec" / "thd" / "tt"
    folder.mkdir(parents=True)
    write_response(folder / "search_31.txt", 180e3)
    write_response(folder / "search_36.txt", 200e3)
    run = datasheet.Run(tmp_path, "0000000", "2026-01-01 00:00", "PASS", {})
    with pytest.raises(DatasheetError, match="neighbouring"):
        datasheet.code_steps(run, [{"name": "tt"}])


# printed figures, model records and markers

def test_read_printed(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("code = 37\ncycles = 30\nidd_ua = 594.72\n")
    assert datasheet.read_printed(path, ["code", "idd_ua"])["idd_ua"] == 594.72
    with pytest.raises(DatasheetError, match="prints no corner_khz"):
        datasheet.read_printed(path, ["corner_khz"])
    path.write_text("code = 37\nidd_ua = lots\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_printed(path, ["code"])


def test_thd_sweep_needs_every_corner(tmp_path):
    corners = [{"name": name} for name in CORNERS]
    path = tmp_path / "thd_sweep.csv"
    lines = ["source,corner,output_mvpp,thd_db"]
    lines += [f"model,{name},{amplitude},-60" for name in CORNERS for amplitude in (100, 400)]
    lines += ["transistor,tt,400,-60.3"]
    path.write_text("\n".join(lines) + "\n")
    assert len(datasheet.thd_data(path, corners)[("model", "tt")]) == 2
    path.write_text("\n".join(line for line in lines if "fast_hot" not in line) + "\n")
    with pytest.raises(DatasheetError, match="no model sweep at fast_hot"):
        datasheet.thd_data(path, corners)
    path.write_text("\n".join(line for line in lines if not line.startswith("transistor")) + "\n")
    with pytest.raises(DatasheetError, match="no transistor points"):
        datasheet.thd_data(path, corners)
    path.write_text("\n".join(lines + ["schematic,tt,400,-60"]) + "\n")
    with pytest.raises(DatasheetError, match="not model or transistor"):
        datasheet.thd_data(path, corners)
    with pytest.raises(DatasheetError, match="make model"):
        datasheet.thd_data(tmp_path / "absent.csv", corners)


def test_trim_yield_refuses_bad_rows(tmp_path):
    path = tmp_path / "trim_yield.csv"
    head = "# generated by a test\ncorner,instance,code,corner_khz\ntt,1,37,201.2\ntt,2,36,199.9\n"
    path.write_text(head + "slow_cold,1,33,200.4\n")
    assert list(datasheet.yield_data(path)) == [201.2, 199.9, 200.4]
    for bad in ("tt,3,64,201.0", "tt,3,36.5,201.0", "tt,1,37,201.0", "tt,3,37,", "tt,3,37"):
        path.write_text(f"{head}{bad}\n")
        with pytest.raises(DatasheetError, match=r"trim_yield\.csv:5"):
            datasheet.yield_data(path)


def test_fill_needs_its_markers():
    text = "a\n.. generated by tools/datasheet.py: table\n\nold\n\n.. end of generated: table\nb\n"
    assert datasheet.fill(text, "table", "new") == "a\n.. generated by tools/datasheet.py: table\n\nnew\n\n.. end of generated: table\nb\n"
    with pytest.raises(DatasheetError, match="markers"):
        datasheet.fill(text, "plot", "new")
    with pytest.raises(DatasheetError, match="markers"):
        datasheet.fill(text + text, "table", "new")


def test_the_datasheet_has_every_block():
    text = (Path(datasheet.ROOT) / "doc" / "datasheet.rst").read_text()
    for name in ("characteristics", "response", "thd", "trim yield", "noise", "layout", "recalibration", "code steps", "area"):
        datasheet.fill(text, name, "body")


def test_noise_density_needs_one_file_a_corner(tmp_path):
    from types import SimpleNamespace

    run = SimpleNamespace(path=tmp_path)
    corners = [{"name": "tt"}, {"name": "fast_hot"}]
    for name in ("tt", "fast_hot"):
        folder = tmp_path / "spec" / "noise" / f"{name}_temp_125"
        folder.mkdir(parents=True)
        (folder / "noise_density.txt").write_text(" 1.0e+03  4.0e-07\n 1.0e+04  2.0e-07\n")
    curves = datasheet.noise_data(run, corners)
    assert list(curves["tt"][1]) == [4.0e-07, 2.0e-07]
    (tmp_path / "spec" / "noise" / "fast_hot_temp_125" / "noise_density.txt").unlink()
    with pytest.raises(DatasheetError, match="fast_hot"):
        datasheet.noise_data(run, corners)
    (tmp_path / "spec" / "noise" / "fast_hot_temp_125" / "noise_density.txt").write_text(" 1.0e+03  -1.0e-07\n 1.0e+04 2e-7\n")
    with pytest.raises(DatasheetError, match="not positive"):
        datasheet.noise_data(run, corners)


# input resistance and source

@pytest.mark.parametrize("input_kohm, source_kohm, loss_db", [(7.0, 1.0, 1.1598), (4.8, 1.0, 1.6437), (10.3, 0.1, 0.0839),
                                                                (7.0, 0.0, 0.0)])
def test_source_db(input_kohm, source_kohm, loss_db):
    assert datasheet.source_db(input_kohm, source_kohm) == pytest.approx(loss_db, abs=2e-4)


def test_source_db_refuses_bad_resistances():
    with pytest.raises(DatasheetError):
        datasheet.source_db(0.0, 1.0)
    with pytest.raises(DatasheetError):
        datasheet.source_db(7.0, -1.0)


def test_recalibration_kelvin_takes_the_supply_shift(specs, values):
    corners = datasheet.spec_rows()[1]
    kelvin, shift = datasheet.recalibration_kelvin(values, specs, corners)
    assert shift == pytest.approx(0.002)
    # the top of the spread, 205.5 kHz, moved up by 0.2%, cools out of 206 kHz at 25/165 % per kelvin
    assert kelvin == math.floor((206 / (205.5 * 1.002) - 1) / (25 / 16500))
    assert kelvin == 0


def test_recalibration_kelvin_of_a_narrow_spread(specs, values):
    corners = datasheet.spec_rows()[1]
    for name in ("trim", "trim_mismatch"):
        for entry in values[name]:
            entry.value = 200.0 + (entry.value - 200.0) / 5
    kelvin, _ = datasheet.recalibration_kelvin(values, specs, corners)
    top = max(200.0 + (value - 200.0) / 5 for value in (201.5, 196.25, 204.75, 202.0, 199.0, 195.5, 198.0, 205.5, 203.0))
    bottom = min(200.0 + (value - 200.0) / 5 for value in (201.5, 196.25, 204.75, 202.0, 199.0, 195.5, 198.0, 205.5, 203.0))
    margin = min(206 / (top * 1.002) - 1, 1 - 194 / (bottom * 0.998))
    assert kelvin == math.floor(margin / (25 / 16500))


def test_recalibration_kelvin_needs_the_supply_row(specs, values):
    corners = datasheet.spec_rows()[1]
    del values["supply_shift"]
    with pytest.raises(DatasheetError, match="supply_shift"):
        datasheet.recalibration_kelvin(values, specs, corners)
