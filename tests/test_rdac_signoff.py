import shutil

import numpy as np
import pytest

from riceye import rdac_bench as bench

CODES = np.arange(128)
LINE = CODES - 63.5


# SPAN, INL AND DNL

def test_ideal_line_has_no_error():
    found = bench.linearity(LINE + 0.7, 0.7)
    assert found["span_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_gain_error_of_two_percent():
    found = bench.linearity(1.02 * LINE, 0.0)
    assert found["span_error_pct"] == pytest.approx(2.0)
    assert found["inl_lsb"] == pytest.approx(0.02 * 63.5)
    assert found["dnl_lsb"] == pytest.approx(0.02)


def test_single_bad_step():
    threshold = LINE.copy()
    threshold[70:] += 0.6
    found = bench.linearity(threshold, 0.0)
    assert found["dnl_lsb"] == pytest.approx(0.6)
    assert found["inl_lsb"] == pytest.approx(0.6)
    assert found["span_error_pct"] == pytest.approx(0.6 / 127 * 100)


def test_sign_error_shows():
    found = bench.linearity(-LINE, 0.0)
    assert found["span_error_pct"] == pytest.approx(-200.0)
    assert found["dnl_lsb"] == pytest.approx(2.0)


def test_offset_is_subtracted_before_inl():
    assert bench.linearity(LINE + 3.0, 3.0)["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert bench.linearity(LINE + 3.0, 0.0)["inl_lsb"] == pytest.approx(3.0)


@pytest.mark.parametrize("bad", [np.full(127, 0.0), np.where(CODES == 5, np.nan, LINE)])
def test_missing_or_garbled_transfer_fails(bad):
    with pytest.raises(bench.BenchError):
        bench.linearity(bad, 0.0)


# WORST SEED

def test_worst_keeps_sign_in_both_orders():
    assert bench.worst([0.4, -1.3, 0.9]) == -1.3
    assert bench.worst([0.9, -1.3, 0.4][::-1]) == -1.3
    assert bench.worst([0.2, 1.1]) == 1.1
    assert bench.worst([1.1, 0.2]) == 1.1


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [float("inf")]])
def test_worst_of_missing_values_fails(values):
    with pytest.raises(bench.BenchError):
        bench.worst(values)


# TRANSFERS

def test_scaled_follows_the_tap_ratio():
    taps = LINE * 1.0
    moved = bench.scaled(LINE * 0.98 + 0.5, 0.5, -0.3, taps * 1.01, taps)
    assert moved == pytest.approx(-0.3 + LINE * 0.98 * 1.01)


def test_scaled_refuses_a_sign_change():
    with pytest.raises(bench.BenchError):
        bench.scaled(LINE, 0.0, 0.0, -LINE, LINE)


def test_interpolated_needs_both_ends():
    assert bench.interpolated([0, 64, 127], [1.0, 3.0, 2.0])[32] == pytest.approx(2.0)
    with pytest.raises(bench.BenchError):
        bench.interpolated([0, 64], [1.0, 3.0])


def test_span_code_interpolates_and_checks():
    spans = 100 + np.arange(64) * 1.0
    assert bench.span_code(spans, 127.0) == pytest.approx(27.0)
    assert bench.span_code(spans, 170.0) is None
    with pytest.raises(bench.BenchError):
        bench.span_code(spans[::-1], 127.0)


def test_predicted_taps_keep_measured_codes():
    def taps(icode):
        return 0.6 + LINE * 0.5e-3 * (81 + icode) / 106
    measured = {25: taps(25), 32: taps(32)}
    table = bench.predicted_taps(measured)
    assert table[25] == pytest.approx(bench.tap_threshold(taps(25)) * 1e3)
    assert table[40, 127] == pytest.approx(bench.tap_threshold(taps(40))[127] * 1e3, rel=1e-9)


# DECISIONS AND THEIR IMBALANCE

def reading(bit, distance_mv, gain=1.0):
    """xp - xn of a cycle distance_mv below its threshold, growing tenfold over the offsets."""
    growth = 1e-3 * np.exp(np.linspace(0, np.log(400), len(bench.IMBALANCE_OFFSETS)))
    return {"bit": bit, "imbalance": gain * growth * distance_mv, "edge": 0.0}


def synthetic_slopes():
    growth = 1e-3 * np.exp(np.linspace(0, np.log(400), len(bench.IMBALANCE_OFFSETS)))
    slope = np.where(growth > bench.MIN_SLOPE, growth, np.nan)
    return {"slope": [slope, slope], "split": 0.4}


def test_full_measure_finds_thresholds_and_slopes():
    chain = bench.Chain("x", 0, 64, 25, 32, 0.6, [("open", "full", 0, 1.0)])
    after0, after1 = 1.3, 1.7
    readings = []
    for (select, level), expected in zip(chain.cycles, chain.expected):
        history = readings[-1]["bit"] if readings else 0
        threshold = after1 if history else after0
        readings.append(reading(int(level > threshold), threshold - level))
    _, first, last = chain.spans["open"]
    values, slopes = bench.block_result(chain, "full", list(range(first, last)), readings, None)
    assert values["after0"] == pytest.approx(after0, abs=1e-6)
    assert values["after1"] == pytest.approx(after1, abs=1e-6)
    assert values["mean"] == pytest.approx(1.5, abs=1e-6)
    assert slopes["split"] == pytest.approx(0.4, abs=1e-6)


def test_static_read_takes_the_missing_history_from_the_split():
    chain = bench.Chain("x", 0, 127, 40, 32, 0.6, [("cal", "static", 1, 0.0)])
    readings = [reading(0, 0.8)] * len(chain.cycles)
    _, first, last = chain.spans["cal"]
    values, _ = bench.block_result(chain, "static", list(range(first, last)), readings, synthetic_slopes())
    assert values["after0"] == pytest.approx(64.3, abs=1e-6)
    assert values["after1"] == pytest.approx(64.7, abs=1e-6)


def test_sign_of_the_imbalance_sets_the_side():
    chain = bench.Chain("x", 0, 127, 40, 32, 0.6, [("cal", "static", 1, 0.0)])
    above = [reading(1, -0.8)] * len(chain.cycles)
    _, first, last = chain.spans["cal"]
    values, _ = bench.block_result(chain, "static", list(range(first, last)), above, synthetic_slopes())
    assert values["after1"] == pytest.approx(62.7, abs=1e-6)


def test_history_cycle_with_the_wrong_bit_is_unresolved():
    chain = bench.Chain("x", 0, 64, 25, 32, 0.6, [("open", "pair", 0, 1.0)])
    readings = [reading(1, -1.0)] * 2 + [reading(1, -1.0), reading(1, -0.5), reading(1, -7.0), reading(1, -0.5)]
    _, first, last = chain.spans["open"]
    with pytest.raises(bench.Unresolved):
        bench.block_result(chain, "pair", list(range(first, last)), readings, synthetic_slopes())


def test_unresolved_decision_fails():
    time = np.linspace(0, 1e-9, 2001)
    clock = np.where((time - bench.CLOCK_START) % bench.PERIOD < bench.PERIOD / 2, 0.7, 0.0)
    clock[time < bench.CLOCK_START] = 0.0
    flat = np.zeros_like(time)
    with pytest.raises(bench.BenchError):
        bench.cycle_readings(time, clock, flat, flat, flat + 0.1, flat, 0.7, 3)


def test_missing_clock_edges_fail():
    time = np.linspace(0, 1e-9, 2001)
    flat = np.zeros_like(time)
    with pytest.raises(bench.BenchError):
        bench.cycle_readings(time, flat, flat, flat, flat + 0.7, flat, 0.7, 3)


# RANGE CALIBRATION IN ICARUS

def ideal_transfer(ideal_code, offset_mv=0.0):
    current = (81 + np.arange(64)) / (81 + ideal_code)
    return {"straight": offset_mv + 63.5 * current, "crossed": offset_mv - 63.5 * current,
            "straight_split": 0.0, "crossed_split": 0.0}


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


@needs_icarus
def test_calibration_lands_within_six_tenths_of_a_code(tmp_path):
    transfers = [ideal_transfer(9.51), ideal_transfer(5.03), ideal_transfer(9.51, 0.5), ideal_transfer(9.51, -0.5),
                 ideal_transfer(5.03, 0.5), ideal_transfer(5.03, -0.5)]
    found = bench.calibrate(transfers, tmp_path)
    for result, ideal in zip(found, [9.51, 5.03, 9.51, 9.51, 5.03, 5.03]):
        assert not result["cal_fail"]
        assert abs(result["icode"] - ideal) < 0.6
        assert {32, result["icode"]} <= result["visited"] | {result["icode"]}


@needs_icarus
def test_calibration_out_of_range_raises_cal_fail(tmp_path):
    found = bench.calibrate([ideal_transfer(70.0), ideal_transfer(-8.0)], tmp_path)
    assert all(result["cal_fail"] for result in found)
    assert all(result["icode"] == 25 for result in found)


def test_calibration_file_refuses_garbled_transfers():
    bad = ideal_transfer(9.51)
    bad["straight"] = bad["straight"][:63]
    with pytest.raises(bench.BenchError):
        bench.calibration_file([bad])
    worse = ideal_transfer(9.51)
    worse["crossed"] = np.where(np.arange(64) == 3, np.nan, worse["crossed"])
    with pytest.raises(bench.BenchError):
        bench.calibration_file([worse])


def test_calibration_log_without_a_lane_fails():
    log = "found lane 0 icode 9 flips 151 152 cal_fail 0 decisions 4096\ncal_tb finished lanes 2\n"
    with pytest.raises(bench.BenchError):
        bench.parse_calibration(log, 2)
    with pytest.raises(bench.BenchError):
        bench.parse_calibration("cal_tb error: transfer file ends\n", 1)


# POINT

def test_missing_signoff_header_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.sp"))
    with pytest.raises(bench.BenchError):
        bench.Point("typical", tmp_path)
