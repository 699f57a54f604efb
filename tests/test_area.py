import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import area  # noqa: E402
from area import AreaError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "area"


@pytest.fixture(scope="module")
def cells():
    return area.read_cells(CASES)


def test_device_areas():
    assert area.device_area("nfet_01v8_lvt", {"w": 4, "l": 10}) == pytest.approx(4 * 10.58)
    assert area.device_area("pfet_01v8", {"w": 2, "l": 0.15}) == pytest.approx(2 * 0.73)
    assert area.device_area("res_high_po", {"w": 1, "l": 20}) == pytest.approx(20)
    assert area.device_area("cap_mim_m3_1", {"w": 10, "l": 10}) == pytest.approx(100)


def test_device_area_refuses_bad_sizes():
    with pytest.raises(AreaError):
        area.device_area("nfet_01v8", {"w": 1})
    with pytest.raises(AreaError):
        area.device_area("nfet_01v8", {"w": -1, "l": 1})
    with pytest.raises(AreaError):
        area.device_area("npn_05v5", {"w": 1, "l": 1})


def test_block_area_follows_parameters(cells):
    # leaf with w = 4 and with its default w = 2, each with a 20 um2 resistor
    assert area.block_area(cells, "leaf", {"w": 4}) == pytest.approx(4 * 10.58 + 20)
    assert area.block_area(cells, "leaf") == pytest.approx(2 * 10.58 + 20)
    whole = 4 * 10.58 + 2 * 10.58 + 40 + 100 + 100
    assert area.block_area(cells, "pontune_core") == pytest.approx(whole)
    assert area.block_area(cells, "pontune_core", skip={"drawn"}) == pytest.approx(whole - 100)


def test_estimate_scales_the_rest_by_the_drawn_ratio(cells, monkeypatch):
    monkeypatch.setattr(area, "DRAWN", "drawn")
    drawn, rest, ratio = area.estimate(cells, 300.0)
    assert ratio == pytest.approx(3.0)
    assert rest == pytest.approx(3.0 * (4 * 10.58 + 2 * 10.58 + 40 + 100))


def test_missing_or_garbled_netlists_fail(tmp_path, cells):
    with pytest.raises(AreaError):
        area.read_cells(tmp_path)
    with pytest.raises(AreaError):
        area.block_area(cells, "nothere")
    (tmp_path / "bad.spice").write_text(".subckt bad A\nxm A A A A sky130_fd_pr__nfet_01v8 w={oops} l=1\n.ends bad\n")
    with pytest.raises(AreaError):
        area.block_area(area.read_cells(tmp_path), "bad")
