import shutil
from pathlib import Path

import pytest

from riceye import flow_bench

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# TIMING REPORTS

def test_slacks_in_ns_from_a_report_in_ps():
    setup, hold = flow_bench.corner_slacks(case("flow_timing_slow.rpt"))
    assert setup == pytest.approx(0.012345, abs=1e-9)
    assert hold == pytest.approx(0.0315, abs=1e-9)


def test_time_unit_follows_report_units():
    assert flow_bench.time_unit_ns(" time 1ps\n capacitance 1fF") == pytest.approx(1e-3)
    assert flow_bench.time_unit_ns(" time 1ns") == 1.0
    assert flow_bench.time_unit_ns(" time 10ps") == pytest.approx(1e-2)
    text = case("flow_timing_slow.rpt").replace(" time 1ps", " time 1ns")
    setup, _ = flow_bench.corner_slacks(text)
    assert setup == pytest.approx(12.345)


def test_setup_and_hold_are_not_swapped():
    setup, hold = flow_bench.corner_slacks(case("flow_timing_fast.rpt"))
    assert setup == pytest.approx(0.25)
    assert hold == pytest.approx(0.0042)


def test_worst_corner_in_both_orders():
    assert flow_bench.worst_of({"slow": -0.02, "fast": 0.3}) == ("slow", -0.02)
    assert flow_bench.worst_of({"fast": 0.3, "slow": -0.02}) == ("slow", -0.02)
    assert flow_bench.worst_of({"slow": 0.05, "fast": 0.004}) == ("fast", 0.004)
    assert flow_bench.worst_of({"fast": 0.004, "slow": 0.05}) == ("fast", 0.004)


@pytest.mark.parametrize("section", ["units", "setup", "hold"])
def test_missing_section_fails(section):
    text = case("flow_timing_slow.rpt").replace(f"== {section}\n", "")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_slacks(text)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 12.345", "worst slack max 12.3x5"),
    ("worst slack max 12.345", "worst slack max INF"),
    ("worst slack min 31.500", "worst slack min 31.500\nworst slack min 2.000"),
    ("worst slack min 31.500", ""),
    (" time 1ps", " time 1 ps"),
    (" time 1ps", " time 1ms"),
])
def test_garbled_report_fails(old, new):
    text = case("flow_timing_slow.rpt").replace(old, new)
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_slacks(text)


# ROUTE

def test_route_violations_after_the_last_iteration():
    assert flow_bench.route_violations(case("flow_route.log")) == 0
    assert flow_bench.route_violations(case("flow_route_three.log"), case("flow_route_drc.rpt")) == 3


def test_route_count_must_match_its_report():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(case("flow_route.log"), case("flow_route_drc.rpt"))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(case("flow_route_three.log"))


def test_route_log_without_a_count_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# POWER AND SIZE

def test_power_of_each_corner_in_mw():
    power = flow_bench.power_mw(case("flow_finish.rpt"))
    assert power["slow"] == pytest.approx(0.537)
    assert power["fast"] == pytest.approx(0.820)


@pytest.mark.parametrize("old, new", [
    ("Corner: fast\n", ""),
    ("Total                  4.70e-04   2.84e-04   6.60e-05   8.20e-04 100.0%",
     "Total                  4.70e-04   2.84e-04   6.60e-05"),
    ("Total                  3.21e-04   2.01e-04   1.47e-05   5.37e-04 100.0%",
     "Total                  3.21e-04   2.01e-04   1.47e-05   5.3?e-04 100.0%"),
    ("finish report_power", "finish report_area"),
])
def test_garbled_power_report_fails(old, new):
    text = case("flow_finish.rpt").replace(old, new)
    with pytest.raises(flow_bench.FlowError):
        flow_bench.power_mw(text)


def test_design_figures():
    assert flow_bench.design_figures(case("flow_metrics.json")) == (9123, pytest.approx(1118.42))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.design_figures("{\"finish__design__instance__count__stdcell\": 9123}")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.design_figures("{\"finish__design")


# BENCH

def run_folder(root, route_log="flow_route.log"):
    logs = root / "logs" / "asap7" / "rx_logic" / "base"
    reports = root / "reports" / "asap7" / "rx_logic" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_timing_slow.rpt", root / "timing_slow.rpt")
    shutil.copy(CASES / "flow_timing_fast.rpt", root / "timing_fast.rpt")
    shutil.copy(CASES / route_log, logs / "5_2_route.log")
    shutil.copy(CASES / "flow_metrics.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    return root


def test_bench_prints_the_worst_of_both_corners(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path / "run")
    monkeypatch.setattr("sys.argv", ["flow_bench", "--run", str(folder)])
    assert flow_bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 0.0123" in lines
    assert "hold_slack_ns = 0.0042" in lines
    assert "route_violations = 0" in lines


def test_bench_fails_on_a_missing_report(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path / "run")
    (folder / "timing_fast.rpt").unlink()
    monkeypatch.setattr("sys.argv", ["flow_bench", "--run", str(folder)])
    assert flow_bench.main() != 0
    assert "timing_fast.rpt" in capsys.readouterr().err


def test_bench_fails_when_the_flow_fails(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\nexit 3\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow_bench, "RUN_SCRIPT", script)
    monkeypatch.setattr("sys.argv", ["flow_bench", "--folder", str(tmp_path / "bench")])
    assert flow_bench.main() != 0
