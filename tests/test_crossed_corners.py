import tomllib

import pytest

from riceye import spice

CROSSED = """
[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 0.665
temp = 105
params = { rscale = 0.8, cscale = 0.9, wire_scale = 1 }
"""


@pytest.fixture
def kit(tmp_path, monkeypatch):
    (tmp_path / "asap7").mkdir()
    monkeypatch.setattr(spice, "pdk_root", lambda: tmp_path)
    return tmp_path


def project_file(tmp_path, monkeypatch, text):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    monkeypatch.setattr(spice, "PROJECT_CORNERS", path)
    return path


def locked():
    with open(spice.LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def test_committed_crossed_corners_load_inside_the_ranges():
    found = spice.project_corners()
    assert "fast_hot_low" in found and len(found) >= 3
    assert not set(found) & set(locked())
    for corner in found.values():
        assert 0.665 <= corner["vdd"] <= 0.735 and -20 <= corner["temp"] <= 105


def test_locked_corners_stay_as_locked():
    merged = spice.corners()
    for name, corner in locked().items():
        assert merged[name] == corner
    assert list(merged)[:len(locked())] == list(locked())


def test_crossed_header_has_its_own_models_and_parameters(kit, tmp_path, monkeypatch):
    project_file(tmp_path, monkeypatch, CROSSED)
    lines = spice.header("fast_hot_low").splitlines()
    assert lines[0].endswith("7nm_FF.pm")
    assert lines[1:] == [".temp 105", ".param vdd=0.665", ".param rscale=0.8", ".param cscale=0.9",
                         ".param wire_scale=1"]
    assert spice.header("fast_hot_low", rscale=1.2).splitlines()[3] == ".param rscale=1.2"


def test_locked_name_in_the_project_file_changes_nothing(kit, tmp_path, monkeypatch):
    before = spice.header("slow_cold")
    project_file(tmp_path, monkeypatch, CROSSED + """
[[corner]]
name = "slow_cold"
process = "ff"
vdd = 0.735
temp = 105
params = { rscale = 0.8, cscale = 0.9, wire_scale = 1 }
""")
    assert spice.header("slow_cold") == before
    assert "7nm_SS.pm" in before and ".param vdd=0.665" in before


def test_unknown_corner_name_fails(kit, tmp_path, monkeypatch):
    project_file(tmp_path, monkeypatch, CROSSED)
    with pytest.raises(KeyError):
        spice.header("nokit")


@pytest.mark.parametrize("change", [
    ('process = "ff"', 'process = "nokit"'),
    ("vdd = 0.665", "vdd = 0.8"),
    ("temp = 105", "temp = 125"),
    ("rscale = 0.8", "rscale = 0.5"),
    (", wire_scale = 1", ""),
    ('name = "fast_hot_low"', ""),
    ("params = {", "params = {{"),
])
def test_wrong_or_garbled_project_corner_fails(kit, tmp_path, monkeypatch, change):
    project_file(tmp_path, monkeypatch, CROSSED.replace(*change))
    with pytest.raises(spice.SimulationError):
        spice.corners()


def test_corner_named_twice_fails(tmp_path, monkeypatch):
    project_file(tmp_path, monkeypatch, CROSSED + CROSSED)
    with pytest.raises(spice.SimulationError):
        spice.corners()


def test_no_project_file_leaves_the_locked_corners(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "PROJECT_CORNERS", tmp_path / "absent.toml")
    assert spice.corners() == locked()
