import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model import tables

CASE = Path(__file__).parent / "cases" / "model_tables_typical.json"


@pytest.fixture(scope="module")
def data():
    return json.loads(CASE.read_text())


def test_typical_tables_load():
    loaded = tables.load(CASE)
    assert loaded.corner == "typical"
    assert len(loaded.i_instant_s) == 64 and len(loaded.tap_mv) == 128
    assert loaded.m_offset_s.shape == (3, 64)


def test_missing_file_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.load(tmp_path / "none.json")


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(CASE.read_text()[:5000])
    with pytest.raises(tables.TableError):
        tables.load(path)


@pytest.mark.parametrize("section, key", [("frontend", "h_re"), ("slicer", "noise_mv"), ("pi", "i_instant_s"), ("pi", "i_delay_code0_s"),
                                          ("rdac", "tap_mv"), ("rdac", "aux_gain"), ("slicer", "offset_mv")])
def test_missing_key_fails(data, section, key):
    broken = copy.deepcopy(data)
    del broken[section][key]
    with pytest.raises(tables.TableError):
        tables.validate(broken)


def test_missing_section_fails(data):
    broken = copy.deepcopy(data)
    del broken["pi"]
    with pytest.raises(tables.TableError):
        tables.validate(broken)


@pytest.mark.parametrize("section, key, value", [
    ("pi", "i_instant_s", list(range(63))),
    ("rdac", "unit_mv_at_icode", ["one"] * 64),
    ("slicer", "noise_mv", float("nan")),
    ("frontend", "zin_re", [100.0] * 5),
    ("pi", "m_offset_s", [[0.0] * 64] * 2),
])
def test_garbled_value_fails(data, section, key, value):
    broken = copy.deepcopy(data)
    broken[section][key] = value
    with pytest.raises(tables.TableError):
        tables.validate(broken)


def test_extra_keys_are_allowed(data):
    extended = copy.deepcopy(data)
    extended["run"] = "extra"
    extended["pi"]["note"] = 1
    tables.validate(extended)


def test_slicer_threshold_rises_with_trim():
    loaded = tables.load(CASE)
    assert loaded.slicer_threshold_mv("de", 32) == pytest.approx(4.2)
    assert loaded.slicer_threshold_mv("de", 40) == pytest.approx(4.2 + 8 * 1.2)


def test_rdac_threshold_scales_with_icode():
    loaded = tables.load(CASE)
    assert loaded.rdac_threshold_mv(127, 25) == pytest.approx(63.5)
    unit = loaded.unit_mv_at_icode
    assert loaded.rdac_threshold_mv(0, 40) == pytest.approx(-63.5 * unit[40] / unit[25])


def test_monitor_offset_interpolates_between_pi_codes(data):
    shaped = copy.deepcopy(data)
    rows = np.zeros((3, 64))
    rows[1] = 21e-12
    rows[2] = 42e-12
    shaped["pi"]["m_offset_s"] = rows.tolist()
    loaded = tables.validate(shaped)
    assert loaded.m_offset(10, 5) == pytest.approx(10e-12)
    assert loaded.m_offset(53, 5) == pytest.approx(42e-12 * (1 - 11 / 22))
