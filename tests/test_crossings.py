import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import crossings  # noqa: E402


def test_every_crossing_once():
    found = crossings.crossings()
    assert len(found) == 20
    assert len(set(found.values())) == 20
    assert found["ss_rc_high_1v98_125c"] == ("ss", "high", 1.98, 125)
    assert found["ff_rc_low_1v62_m40c"] == ("ff", "low", 1.62, -40)
    assert found["tt_1v98_m40c"] == ("tt", None, 1.98, -40)


def table(tmp_path, monkeypatch, text):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    folder = tmp_path / "x" / "spec" / "stab_codes" / "x"
    folder.mkdir(parents=True)
    (folder / "stab_margins.txt").write_text(text)


def test_margins_read_back(tmp_path, monkeypatch):
    table(tmp_path, monkeypatch, "mode loop state code margin_deg crossover_hz\ndm filter2 idle 0 61.58 4.353e+07\ncm reset reset 63 69.97 2.9e+06\n")
    found = crossings.margins("x")
    assert found[("dm", "filter2", "idle", 0)] == (61.58, 4.353e7)
    assert found[("cm", "reset", "reset", 63)] == (69.97, 2.9e6)


@pytest.mark.parametrize("text", ["", "mode loop state code margin_deg\n", "mode loop state code margin_deg crossover_hz\ndm filter2 idle 0 61.58\n",
                                  "mode loop state code margin_deg crossover_hz\n"])
def test_margins_refuse_garbled_tables(tmp_path, monkeypatch, text):
    table(tmp_path, monkeypatch, text)
    with pytest.raises(SystemExit):
        crossings.margins("x")


def test_margins_refuse_a_missing_table(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    with pytest.raises(SystemExit):
        crossings.margins("x")


def test_configuration_has_the_crossings_and_no_own_rows(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    text = crossings.configuration(crossings.crossings()).read_text()
    assert text.startswith('include = "signoff/pontune.limits.toml"\n')
    assert text.count("[[corner]]") == 20
    assert "[[spec]]" not in text and "[[fault]]" not in text
    assert 'name = "stab_codes"' in text
    assert 'name = "ss_rc_low_1v62_125c"\nprocess = "ss"\nvdd = 1.62\ntemp = 125\nres = "low"\ncap = "low"' in text


def test_configuration_gives_stab_codes_time(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    text = crossings.configuration(crossings.crossings()).read_text()
    block = text[text.index("name = \"stab_codes\""):]
    assert block[: block.index("[[")].count(f"minutes = {crossings.MINUTES}") == 1
