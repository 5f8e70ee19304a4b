import re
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

def test_span_row_takes_the_largest_magnitude_in_both_orders():
    assert bench.largest_magnitude([0.4, -2.6, 1.3]) == pytest.approx(2.6)
    assert bench.largest_magnitude([1.3, -2.6, 0.4][::-1]) == pytest.approx(2.6)
    assert bench.largest_magnitude([-0.4, 2.6]) == pytest.approx(2.6)
    with pytest.raises(bench.BenchError):
        bench.largest_magnitude([0.4, float("nan")])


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
    chain = bench.Chain("x", 0, 127, 40, 32, 0.6, [("cal", "static", 1, 63.5 - bench.STATIC_STEP_MV)])
    readings = [reading(0, 0.8)] * len(chain.cycles)
    _, first, last = chain.spans["cal"]
    values, _ = bench.block_result(chain, "static", list(range(first, last)), readings, synthetic_slopes())
    assert values["after0"] == pytest.approx(64.3, abs=1e-6)
    assert values["after1"] == pytest.approx(64.7, abs=1e-6)


def test_sign_of_the_imbalance_sets_the_side():
    chain = bench.Chain("x", 0, 127, 40, 32, 0.6, [("cal", "static", 1, 63.5 - bench.STATIC_STEP_MV)])
    above = [reading(1, -0.8)] * len(chain.cycles)
    _, first, last = chain.spans["cal"]
    values, _ = bench.block_result(chain, "static", list(range(first, last)), above, synthetic_slopes())
    assert values["after1"] == pytest.approx(62.7, abs=1e-6)


def test_static_level_sits_a_step_above_the_guess():
    straight = bench.Chain("x", 0, 127, 40, 32, 0.6, [("cal", "static", 1, 63.1)])
    crossed = bench.Chain("x", 0, 0, 40, 32, 0.6, [("cal", "static", 2, -64.2)])
    short = bench.Chain("x", 0, 64, 25, 32, 0.6, [("short", "static", 3, 5.0)])
    assert [level for _, level in straight.cycles] == pytest.approx([63.1 + bench.STATIC_STEP_MV] * len(straight.cycles))
    assert [level for _, level in crossed.cycles] == pytest.approx([-64.2 + bench.STATIC_STEP_MV] * len(crossed.cycles))
    assert {level for _, level in short.cycles} == {0.0}
    with pytest.raises(bench.BenchError):
        bench.Chain("x", 0, 64, 25, 32, 0.6, [("short", "static", 0, 0.0)])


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


def clocked_run(cycles, stop, last_pair):
    """A clock with one rising edge a period from CLOCK_START, outputs deciding 1 on every cycle and
    xp - xn ending at last_pair."""
    time = np.linspace(0, stop, 4001)
    clock = np.where((time - bench.CLOCK_START) % bench.PERIOD < bench.PERIOD / 2, 0.7, 0.0)
    clock[time < bench.CLOCK_START] = 0.0
    pair = np.full_like(time, last_pair)
    return time, clock, pair, np.zeros_like(time), np.full_like(time, 0.7), np.zeros_like(time)


def test_last_cycle_bit_comes_from_the_pair_when_the_run_stops_early():
    stop = bench.CLOCK_START + 2 * bench.PERIOD + bench.LAST_WINDOW
    low = bench.cycle_readings(*clocked_run(3, stop, -0.6), 0.7, 3)
    high = bench.cycle_readings(*clocked_run(3, stop, 0.6), 0.7, 3)
    assert [reading["bit"] for reading in low] == [1, 1, 1]
    assert [reading["bit"] for reading in high] == [1, 1, 0]
    assert bench.cycle_readings(*clocked_run(3, stop, 0.05), 0.7, 3)[-1]["bit"] is None


def test_run_that_stops_before_an_inner_decision_fails():
    stop = bench.CLOCK_START + 2 * bench.PERIOD + bench.LAST_WINDOW
    with pytest.raises(bench.BenchError):
        bench.cycle_readings(*clocked_run(3, stop - bench.PERIOD, 0.6), 0.7, 3)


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


# HELD CHAINS

HELD_TEXT = """
.subckt rdac_inverter in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
Cw_x in vss 0.15f
.ends rdac_inverter
.subckt rdac_group lo hi s0 select bus vdd vss
Rlo lo tap0 4.19
Ntap0 tap0 s0 bus vdd pmos_slvt l=20n nfin=4
.ends rdac_group
.subckt rdac v0 iin vmid refp refn vdd vss
Xcb0 v0 c0 vdd vss rdac_inverter ; complement
Xct0 c0 t6 vdd vss rdac_inverter
+
Xtap c0 tapb0 vdd vss rdac_inverter
Xgroup0 iin top tapb0 t6 refp vdd vss rdac_group ; taps
Cw_c0 c0 vss {0.15f*cscale}
Cw_t6 t6 vss {0.15f*cscale}
Choldp refp vss 6f
.ends rdac
"""


def test_held_rdac_keeps_the_string_and_exposes_the_decoded_lines(monkeypatch):
    monkeypatch.setattr(bench, "HELD_NETS", ("t6", "tapb0"))
    text, gone = bench.derive_held(HELD_TEXT)
    lines = text.splitlines()
    assert lines[0] == ".subckt rdac_held v0 iin vmid refp refn vdd vss t6 tapb0"
    assert lines[-1] == ".ends rdac_held"
    assert any(line.startswith("Xgroup0 iin top tapb0 t6 refp") for line in lines)
    assert not any(line.lower().startswith(("xcb0", "xct0", "xtap", "cw_c0")) for line in lines)
    assert any(line.startswith("Cw_t6") for line in lines) and any(line.startswith("Choldp") for line in lines)
    assert {"xcb0", "xct0", "xtap", "c0"} <= gone


def test_held_rdac_refuses_other_decoded_lines(monkeypatch):
    monkeypatch.setattr(bench, "HELD_NETS", ("t6",))
    with pytest.raises(bench.BenchError):
        bench.derive_held(HELD_TEXT)
    with pytest.raises(bench.BenchError):
        bench.derive_held(HELD_TEXT.replace(".subckt rdac v0", ".subckt rdacx v0"))


def test_held_levels_follow_the_template_rails():
    template = {f"xrdac.{net}": 0.0 for net in bench.HELD_NETS}
    template["xrdac.t6"] = 0.6999
    levels = bench.held_levels(template, 0.7)
    assert levels[bench.HELD_NETS.index("t6")] == "vdd"
    assert levels.count("vdd") == 1 and levels.count("0") == len(bench.HELD_NETS) - 1
    template["xrdac.tapb3"] = 0.35
    with pytest.raises(bench.BenchError):
        bench.held_levels(template, 0.7)
    del template["xrdac.tapb3"]
    with pytest.raises(bench.BenchError):
        bench.held_levels(template, 0.7)


def test_held_nodeset_and_alters_leave_out_what_is_gone():
    values = {"xbias.r1": 0.1, "nref": 0.3, "idac_out": 0.5, "xrdac.xcb0.x": 0.2, "xrdac.c0": 0.7,
              "xrdac.t6": 0.7, "xrdac.top": 0.66, "xrdac.xgroup0.tap0": 0.55, "xsa_m.xp": 0.7}
    kept = bench.held_nodeset(values, {"xcb0", "c0"})
    assert set(kept) == {"idac_out", "xrdac.top", "xrdac.xgroup0.tap0", "xsa_m.xp"}
    assert bench.removed_device("alter @n.xc1.xrdac.xcb0.np[delvtrand]=1e-3", "xc1", {"xcb0"})
    assert not bench.removed_device("alter @n.xc1.xrdac.xgroup0.ntap0[delvtrand]=1e-3", "xc1", {"xcb0"})
    assert not bench.removed_device("alter @n.xc10.xrdac.xcb0.np[delvtrand]=1e-3", "xc1", {"xcb0"})


def test_held_tap_error_is_the_worst_of_both_signs():
    taps = {0: {25: np.linspace(0.5, 0.627, 128)}, 3: {25: np.linspace(0.5, 0.628, 128)}}
    exact = bench.tap_mv(taps[0], 25)[127]
    for first, second in ((0.03, -0.05), (-0.05, 0.03)):
        outputs = {"a": (0, 25, 127, exact + first), "b": (3, 25, 127, bench.tap_mv(taps[3], 25)[127] + second)}
        assert bench.held_tap_error(outputs, taps) == pytest.approx(0.05)
    with pytest.raises(bench.BenchError):
        bench.held_tap_error({"a": (0, 25, 127, exact + 0.6)}, taps)
    with pytest.raises(bench.BenchError):
        bench.held_tap_error({"a": (0, 25, 127, float("nan"))}, taps)
    with pytest.raises(bench.BenchError):
        bench.held_tap_error({"a": (0, 30, 127, exact)}, taps)
    with pytest.raises(bench.BenchError):
        bench.held_tap_error({}, taps)


# CALIBRATION TAPS

def test_calibration_needs_taps_about_the_flips_and_near_the_reference():
    codes = np.arange(64)
    transfer = {"straight": 40.0 + 2.0 * codes, "crossed": -40.0 - 2.0 * codes}
    result = {"icode": 12, "cal_fail": False, "flip_straight": 11.75, "flip_crossed": 12.25,
              "visited": {32, 16, 8, 12, 10, 11, 13}}
    # 63.5 mV lies at code 11.75, so codes 10 to 13 sit within 4 mV and 8, 16 and 32 do not
    assert bench.calibration_icodes(result, transfer, margin_mv=4.0) == {10, 11, 12, 13}
    assert bench.calibration_icodes(result, transfer, margin_mv=1.0) == {11, 12, 13}
    failed = dict(result, cal_fail=True)
    assert bench.calibration_icodes(failed, transfer) == {12} | result["visited"]
    crossed_only = {"straight": np.full(64, 0.0), "crossed": -40.0 - 2.0 * codes}
    assert 10 in bench.calibration_icodes(dict(result, visited={10, 16}), crossed_only, margin_mv=4.0)
    assert 16 not in bench.calibration_icodes(dict(result, visited={10, 16}), crossed_only, margin_mv=4.0)


def test_static_chain_keeps_one_decision_before_its_first_read():
    pair = bench.Chain("x", 0, 64, 25, 32, 0.6, [("open", "pair", 0, 1.0)], startup=0)
    static = bench.Chain("x", 0, 64, 25, 32, 0.6, [("short", "static", 3, 0.0)], startup=0, reads=2)
    assert len(pair.cycles) == 4 and pair.expected[0] == 0
    assert len(static.cycles) == 3 and static.spans["short"][1] == 1


def test_cached_draw_equals_a_fresh_one(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_RSCALE", "SIGNOFF_WIRE_SCALE"):
        monkeypatch.delenv(name, raising=False)
    point = bench.Point("typical", tmp_path, rscale=0.8, wire_scale=1)
    for prefix, seed in (("xc2", 5), ("xc3", 5), ("xc2", 6)):
        assert point.alters(bench.HELD_PATHS, prefix, seed) == point.draw(bench.HELD_PATHS, prefix, seed)
    assert point.alters(bench.HELD_PATHS, "xc2", 5) != point.alters(bench.HELD_PATHS, "xc2", 6)
    assert point.alters(bench.HELD_PATHS, "xc2", 0) == []


def test_instance_nets_leave_out_the_cell_and_its_parameters():
    assert bench.instance_nets("Xbase iout vdd nref vss idac_branch fins=1458 switch_fins=81".split()) == \
        ["iout", "vdd", "nref", "vss"]
    assert bench.instance_nets("Xgroup0 iin node1 tapb7 lower vdd vss rdac_group".split()) == \
        ["iin", "node1", "tapb7", "lower", "vdd", "vss"]
    assert bench.instance_nets("Nupperp upper c6 refp vdd pmos_lvt l=20n nfin=16".split()) == \
        ["upper", "c6", "refp", "vdd"]
    assert bench.instance_cell("Xbase iout vdd nref vss idac_branch fins=1458".split()) == "idac_branch"


def test_listed_devices_give_the_same_alter_lines(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_RSCALE", "SIGNOFF_WIRE_SCALE"):
        monkeypatch.delenv(name, raising=False)
    point = bench.Point("typical", tmp_path, rscale=0.8, wire_scale=1)
    for lane_path in (*bench.HELD_PATHS, "xlane.xidac", "xlane.xctle1"):
        for seed in (3, 30):
            bench_path = "xc1." + lane_path.split(".")[-1]
            assert point.alter_lines(lane_path, bench_path, seed) == \
                bench.mismatch.alter_lines(point.netlist_text, "rx_lane", lane_path, bench_path, seed,
                                           bench.SIGMA_ONE_FIN)
    with pytest.raises(bench.BenchError):
        point.draw(["xlane.xnothing"], "xc1", 3)


# STEP PACER

def test_pace_omega_meets_the_truncation_error_at_its_step():
    omega = bench.pace_omega(1e-12, 1e-14)
    assert 72 * 7.0 * 1e-3 * 1e-14 / (1e-14 * omega ** 3) == pytest.approx(1e-36)
    assert bench.pace_omega(0.5e-12, 1e-14) == pytest.approx(2 * omega)
    assert bench.pace_omega(1e-12, 8e-14) == pytest.approx(omega / 2)


def window_edges(line):
    return [float(value) for value in re.findall(r"\(x-([0-9.e+-]+)\)", line)]


def test_pace_window_sits_on_each_read_cycle():
    line = bench.pace_lines([1, 3])[0]
    edges = window_edges(line)
    first = bench.CLOCK_START + bench.PERIOD
    assert edges[0] == pytest.approx(first + bench.READ_WINDOW[0] - 2 * bench.PACE_EDGE, abs=1e-14)
    assert edges[1] == pytest.approx(first + bench.READ_WINDOW[1] + 2 * bench.PACE_EDGE, abs=1e-14)
    assert edges[2] == pytest.approx(edges[0] + 2 * bench.PERIOD, abs=1e-14)
    late = window_edges(bench.pace_lines([1], lag=20e-12)[0])
    assert late[0] == pytest.approx(first + 20e-12 + bench.LAG_WINDOW[0] - 2 * bench.PACE_EDGE, abs=1e-14)
    assert late[1] == pytest.approx(first + 20e-12 + bench.LAG_WINDOW[1] + 2 * bench.PACE_EDGE, abs=1e-14)
    assert bench.pace_lines([])[0] == ".func read_window(x) {0}"


def test_pace_window_covers_every_imbalance_offset_after_the_edge():
    assert bench.LAG_WINDOW[0] < 0 < bench.IMBALANCE_OFFSETS[-1] < bench.LAG_WINDOW[1]


def test_read_cycles_leave_out_history_and_startup():
    full = bench.Chain("x", 0, 127, 25, 32, 0.6, [("op", "full", 0, 63.0)])
    assert full.read_cycles() == [2, 4, 6, 8]
    mixed = bench.Chain("x", 0, 64, 25, 32, 0.6, [("short", "static", 3, 0.0), ("open", "pair", 0, 1.0)],
                        startup=0, reads=2)
    assert mixed.read_cycles() == [1, 2, 4, 6]


def test_monitor_lag_is_the_median_from_the_third_cycle():
    lags = {"a": [30e-12, 25e-12, 20e-12, 21e-12], "b": [1e-12, 2e-12, 22e-12, 20e-12]}
    readings = {label: [{"edge": bench.CLOCK_START + cycle * bench.PERIOD + lag} for cycle, lag in enumerate(found)]
                for label, found in lags.items()}
    assert bench.monitor_lag(readings) == pytest.approx(20.5e-12)
    with pytest.raises(bench.BenchError):
        bench.monitor_lag({"a": readings["a"][:2]})
    with pytest.raises(bench.BenchError):
        bench.monitor_lag({"a": [{"edge": bench.CLOCK_START + cycle * bench.PERIOD - 1e-12} for cycle in range(4)]})


def test_trim_step_guess_follows_the_corners():
    for lag, step in ((14.9e-12, 1.34), (20.9e-12, 1.057), (27.7e-12, 0.83), (30.1e-12, 0.83)):
        assert abs(bench.trim_step_guess(lag) - step) < 0.1
    assert bench.trim_step_guess(15e-12) > bench.trim_step_guess(30e-12)
    with pytest.raises(bench.BenchError):
        bench.trim_step_guess(None)
