import sys
import tomllib
from pathlib import Path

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


# START-UP BENCH MEASURES

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "crossed"))
import startup  # noqa: E402

PERIOD = startup.PERIOD


def lane_edges(monitor_cycles=16.0):
    start = 131e-9
    return {"i": start, "q": start + 4.25 * PERIOD, "ib": start + 8.5 * PERIOD, "qb": start + 12.75 * PERIOD,
            "m": start + monitor_cycles * PERIOD}


def test_chain_in_phase_counts_whole_words():
    assert startup.count_phases(lane_edges()) == {"i": 0, "q": 4, "ib": 8, "qb": 12, "m": 16}


def test_monitor_a_cycle_late_is_seen():
    cycles = startup.count_phases(lane_edges(17.0))
    assert cycles["m"] % 4 == 1 and all(cycles[s] % 4 == 0 for s in ("q", "ib", "qb"))


def test_swapped_streams_fall_off_the_clock_edges():
    edges = lane_edges()
    edges["q"], edges["ib"] = edges["ib"], edges["q"]
    with pytest.raises(ValueError):
        startup.count_phases(edges)


def test_missing_stream_fails():
    edges = lane_edges()
    del edges["m"]
    with pytest.raises(ValueError):
        startup.count_phases(edges)


def test_measured_reads_meas_lines_only():
    log = ("div_i_first         =  1.312000e-07\n"
           "div_i_before        =  2.100000e-03 at=  1.250000e-07\n"
           "vdd#branch = 4.0e-05\n"
           "Reference value :  1.0e-09\n"
           "meas tran nbias_end find v(nbias) at=1.2u failed!\n")
    assert startup.measured(log) == {"div_i_first": 1.312e-07, "div_i_before": 2.1e-03}


# CLOCK RECEIVER READOUT

import numpy as np  # noqa: E402

import clock_receiver  # noqa: E402


def test_receiver_figures_of_a_known_clock():
    time = np.arange(0, 4e-9, 1e-13)
    wave = np.sin(2 * np.pi * 6e9 * time)
    early = np.where(time < 2e-9, 2.0, 1.0)
    figures = clock_receiver.receiver_figures(time, 0.55 + 0.14 * wave * early, 0.55 - 0.14 * wave * early)
    assert figures["swing_pp_v"] == pytest.approx(0.28, rel=1e-3)
    assert figures["differential_peak_v"] == pytest.approx(0.28, rel=1e-3)
    assert figures["common_mode_v"] == pytest.approx(0.55, abs=1e-4)
    unequal = clock_receiver.receiver_figures(time, 0.60 + 0.10 * wave, 0.50 - 0.10 * wave)
    assert unequal["common_mode_v"] == pytest.approx(0.55, abs=1e-3)
    assert unequal["swing_pp_v"] == pytest.approx(0.20, rel=1e-3)


def test_receiver_figures_need_samples_after_the_settling_time():
    time = np.arange(0, 1e-9, 1e-13)
    with pytest.raises(ValueError):
        clock_receiver.receiver_figures(time, time, time)
