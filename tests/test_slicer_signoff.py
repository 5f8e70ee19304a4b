import numpy as np
import pytest

from riceye import searches
from riceye.searches import SearchError

CODES = np.arange(64)


# OFFSET TRIM SEARCH IN ICARUS

def linear(slope_mv, offset_mv):
    return slope_mv * (CODES - 32) + offset_mv


def test_search_lands_within_a_step(tmp_path):
    transfer = linear(1.2, 7.0)
    found = searches.offset_trim([{name: transfer for name in searches.SLICERS}], folder=tmp_path)[0]
    for name in searches.SLICERS:
        assert found[name] in (26, 27)
        assert abs(transfer[found[name]]) <= 1.2


def test_search_follows_the_sign_of_the_offset(tmp_path):
    transfers = [{name: linear(1.2, offset) for name in searches.SLICERS} for offset in (-9.0, 9.0)]
    low, high = searches.offset_trim(transfers, folder=tmp_path)
    assert low["de"] in (39, 40) and high["de"] in (24, 25)


def test_reversed_polarity_ends_at_a_rail(tmp_path):
    transfers = [{name: linear(-1.2, offset) for name in searches.SLICERS} for offset in (3.0, -3.0)]
    low, high = searches.offset_trim(transfers, folder=tmp_path)
    assert set(low.values()) == {0}
    assert set(high.values()) == {63}


def test_monitor_alone_leaves_the_data_slicers(tmp_path):
    transfers = [{"m": linear(1.1, -5.0)}]
    found = searches.offset_trim(transfers, mode="monitor", folder=tmp_path)
    assert list(found[0]) == ["m"]
    assert found[0]["m"] in (36, 37)


def test_noise_moves_a_code_sitting_between_two_steps(tmp_path):
    transfer = linear(1.0, 0.5)
    codes = {searches.offset_trim([{"m": transfer}], mode="monitor", seed=seed, folder=tmp_path)[0]["m"]
             for seed in range(1, 9)}
    assert codes <= {31, 32} and len(codes) == 2


@pytest.mark.parametrize("transfers", [[], [{"de": CODES * 1.0}], [{name: CODES[:40] * 1.0 for name in searches.SLICERS}],
                                       [{name: np.full(64, np.nan) for name in searches.SLICERS}]])
def test_search_refuses_a_missing_or_garbled_transfer(tmp_path, transfers):
    with pytest.raises(SearchError):
        searches.offset_trim(transfers, folder=tmp_path)


def test_search_fails_without_the_rtl(tmp_path):
    with pytest.raises(SearchError):
        searches.offset_trim([{"m": linear(1.2, 0.0)}], mode="monitor", rtl=tmp_path, folder=tmp_path)


def test_trim_report_must_be_complete():
    log = "found lane 0 codes 1 2 3 4 5 decisions 10\ntrim_tb finished lanes 2\n"
    with pytest.raises(SearchError):
        searches.parse_trim(log, 2)
    with pytest.raises(SearchError):
        searches.parse_trim("found lane 0 codes 1 2 3 4 5 decisions 10\n", 1)
    assert searches.parse_trim(log, 1) == [{"de": 1, "do": 2, "ee": 3, "eo": 4, "m": 5}]


def test_full_transfer_interpolates_between_measured_codes():
    table = searches.full_transfer([0, 32, 63], [-30.0, 2.0, 33.0])
    assert table[16] == pytest.approx(-14.0)
    assert table[63] == pytest.approx(33.0)
    with pytest.raises(SearchError):
        searches.full_transfer([4, 32, 63], [-30.0, 2.0, 33.0])


# THRESHOLDS FROM THE REGENERATION IMBALANCE

from riceye import slicer_bench as bench  # noqa: E402
from riceye.slicer_bench import BenchError  # noqa: E402

VDD = 0.7
TAUS = np.arange(0.0, 35e-12, 0.25e-12)
MID = {name: 32 for name in bench.SLICERS}


def imbalance(level, threshold, offset=0.0):
    """xn - xp of a latch growing from its input less its threshold, with a start-up term that dies away."""
    gain = 2.0 * np.exp(TAUS / 4e-12)
    return np.clip(gain * (level - threshold) + offset * np.exp(-TAUS / 3e-12), -VDD, VDD)


@pytest.mark.parametrize("threshold", [3e-3, -4.5e-3, 0.2e-3])
def test_pair_gives_the_threshold(threshold):
    found = bench.line_zero(-6e-3, imbalance(-6e-3, threshold), 6e-3, imbalance(6e-3, threshold), VDD)
    assert found == pytest.approx(threshold, abs=1e-6)


def test_pair_outside_its_levels_is_extrapolated():
    found = bench.line_zero(-6e-3, imbalance(-6e-3, 9e-3), 6e-3, imbalance(6e-3, 9e-3), VDD)
    assert found == pytest.approx(9e-3, abs=1e-6)


def test_codes_give_the_threshold_with_falling_imbalance():
    # Two codes whose model thresholds are 1.2 mV apart; the true thresholds sit 0.5 mV higher.
    model_a, model_b = -0.4e-3, 0.8e-3
    shift = 0.5e-3
    found = bench.line_zero(model_a, imbalance(0.0, model_a + shift), model_b, imbalance(0.0, model_b + shift), VDD,
                            rising=False)
    assert -found == pytest.approx(shift, abs=1e-6)


def test_a_swapped_sign_fails():
    with pytest.raises(BenchError):
        bench.line_zero(-6e-3, imbalance(6e-3, 0.0), 6e-3, imbalance(-6e-3, 0.0), VDD)
    with pytest.raises(BenchError):
        bench.line_zero(-1e-3, imbalance(0.0, -1e-3), 1e-3, imbalance(0.0, 1e-3), VDD)


def test_an_unresolved_pair_fails():
    flat = np.full(TAUS.shape, 1e-3)
    with pytest.raises(BenchError):
        bench.line_zero(-6e-3, flat, 6e-3, -flat, VDD)


@pytest.mark.parametrize("garbled", [np.full(TAUS.shape, np.nan), np.zeros(3), np.array([])])
def test_a_garbled_record_fails(garbled):
    with pytest.raises(BenchError):
        bench.line_zero(-6e-3, imbalance(-6e-3, 0.0), 6e-3, garbled, VDD)


def test_imbalances_read_at_each_clock_crossing():
    time = np.arange(0.0, 260e-12, 0.5e-12)
    data = {"time": time}
    crossings = {}
    for slicer, clock in bench.CLOCKS.items():
        crossings[slicer] = 40e-12 + 20e-12 * bench.SLICERS.index(slicer)
        data[f"v(x0.{clock})"] = VDD * (time > crossings[slicer] - 1e-12) * np.clip((time - crossings[slicer] + 1e-12) / 2e-12, 0, 1)
    data["v(x0.ctlep)"] = 0.6 + 1.5e-3 + 0 * time
    data["v(x0.ctlen)"] = 0.6 - 1.5e-3 + 0 * time
    for slicer in bench.SLICERS:
        growth = np.where(time > crossings[slicer], (time - crossings[slicer]) * 1e9, 0.0)
        sign = 1 if slicer != "eo" else -1
        data[f"v(x0.{bench.INSTANCES[slicer]}.xn)"] = VDD / 2 + sign * growth / 2
        data[f"v(x0.{bench.INSTANCES[slicer]}.xp)"] = VDD / 2 - sign * growth / 2
    read = bench.imbalances(data, [bench.Copy(0.0, MID)], VDD)
    for slicer in bench.SLICERS:
        level, values = read[0][slicer]
        assert level == pytest.approx(3e-3)
        assert values[40] == pytest.approx((1 if slicer != "eo" else -1) * 40 * bench.TAU_STEP * 1e9, rel=1e-3)


def test_imbalances_fail_when_the_run_ends_early():
    time = np.arange(0.0, 60e-12, 0.5e-12)
    data = {"time": time, **{f"v(x0.{clock})": VDD * (time > 40e-12) for clock in bench.CLOCKS.values()}}
    with pytest.raises(BenchError):
        bench.imbalances(data, [bench.Copy(0.0, MID)], VDD)


# WORST AND SPREAD

@pytest.mark.parametrize("values", [[1.0, -5.0, 3.0], [-5.0, 3.0, 1.0], [3.0, 1.0, -5.0]])
def test_worst_magnitude_in_any_order(values):
    assert bench.worst_magnitude(values) == 5.0


@pytest.mark.parametrize("values", [[2.0, -7.5], [-7.5, 2.0]])
def test_worst_magnitude_of_two(values):
    assert bench.worst_magnitude(values) == 7.5


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_magnitude_refuses_missing_values(values):
    with pytest.raises(BenchError):
        bench.worst_magnitude(values)


def test_spread_is_the_sample_sigma():
    assert bench.spread([-2.0, 0.0, 2.0]) == pytest.approx(2.0)
    with pytest.raises(BenchError):
        bench.spread([1.0])


# TRIM SHAPE

def shape_points(low, high, compression_low, compression_high):
    points = {32: 0.0}
    points[0] = -low
    points[63] = high
    points[31] = -low * bench.compressed(1 / 32, compression_low)
    points[33] = high * bench.compressed(1 / 31, compression_high)
    return points


def test_trim_shape_follows_the_compression_law():
    shape = bench.trim_shape(shape_points(34e-3, 31e-3, 0.6, 0.4))
    assert shape[0] == pytest.approx(-34e-3)
    assert shape[63] == pytest.approx(31e-3)
    assert shape[48] == pytest.approx(31e-3 * bench.compressed(16 / 31, 0.4))
    assert shape[16] == pytest.approx(-34e-3 * bench.compressed(16 / 32, 0.6))
    steps = np.diff(shape)
    assert np.all(steps > 0)
    assert steps[32] > steps[60]


def test_a_reversed_trim_falls_through_its_measured_codes():
    reversed_points = {code: 5e-3 - value for code, value in shape_points(34e-3, 31e-3, 0.6, 0.4).items()}
    shape = bench.trim_shape(reversed_points)
    assert shape[0] == pytest.approx(34e-3)
    assert shape[63] == pytest.approx(-31e-3)
    assert np.all(np.diff(shape) <= 0)


def test_trim_shape_refuses_an_incomplete_trim():
    points = shape_points(34e-3, 31e-3, 0.6, 0.4)
    del points[33]
    with pytest.raises(BenchError):
        bench.trim_shape(points)


def test_neighbour_looks_across_zero():
    assert bench.neighbour(40, 0.5e-3) == 39
    assert bench.neighbour(40, -0.5e-3) == 41
    assert bench.neighbour(63, -0.5e-3) == 62
    assert bench.neighbour(0, 0.5e-3) == 1


# KICKBACK

def test_kickback_is_the_largest_excursion_from_the_settled_value():
    time = np.arange(0.0, 200e-12, 1e-12)
    differential = np.full(time.shape, 2e-3)
    differential[(time > 50e-12) & (time < 55e-12)] = 3.5e-3
    differential[(time > 120e-12) & (time < 125e-12)] = 1.3e-3
    assert bench.kickback(time, differential, settle_before=20e-12) == pytest.approx(1.5e-3)
    differential[(time > 150e-12) & (time < 152e-12)] = -0.5e-3
    assert bench.kickback(time, differential, settle_before=20e-12) == pytest.approx(2.5e-3)


def test_kickback_refuses_a_garbled_waveform():
    with pytest.raises(BenchError):
        bench.kickback(np.arange(3.0), np.array([0.0, np.nan, 0.0]), settle_before=1.0)
    with pytest.raises(BenchError):
        bench.kickback(np.arange(3.0), np.zeros(3), settle_before=0.0)


# PRINTED VALUES AND SETUP

def test_printed_values_must_all_be_there():
    log = "ctle_cm_v = 6.11e-01\nvmid_v = 0.611\n"
    assert bench.printed(log, ["ctle_cm_v"]) == {"ctle_cm_v": pytest.approx(0.611)}
    with pytest.raises(BenchError):
        bench.printed(log, ["ctle_cm_v", "c1_cm_v"])
    with pytest.raises(BenchError):
        bench.printed("ctle_cm_v = 0.6 V\n", ["ctle_cm_v"])


def test_a_missing_header_or_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nothing.inc"))
    with pytest.raises(BenchError):
        bench.Setup("typical", tmp_path)
    header = tmp_path / "header.inc"
    header.write_text(".param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nothing.sp"))
    with pytest.raises(BenchError):
        bench.Setup("typical", tmp_path)


def test_a_header_without_vdd_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.inc"
    header.write_text(".temp 25\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(BenchError):
        bench.Setup("typical", tmp_path)


def test_scales_reach_the_header(tmp_path, monkeypatch):
    header = tmp_path / "header.inc"
    header.write_text(".param vdd=0.7 wire_scale=1\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", "2")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    setup = bench.Setup("typical", tmp_path)
    assert setup.header.strip().endswith(".param wire_scale=2.0")
    assert setup.vdd == 0.7


def test_group_rows_keeps_one_slicer_of_each_kind_within_the_width():
    values = {(1, "m"): -27e-3, (2, "m"): -25e-3, (3, "de"): -24e-3, (4, "de"): -11e-3, (5, "eo"): 14e-3,
              (6, "m"): 13e-3}
    rows = bench.group_rows(values, 6e-3)
    assert sorted(len(row) for row in rows) == [1, 1, 2, 2]
    for row in rows:
        found = [values[key] for key in row.values()]
        assert max(found) - min(found) <= 6e-3
        assert all(slicer == key[1] for slicer, key in row.items())
    assert sum(len(row) for row in rows) == len(values)


# OPERATING POINT GUESS

def test_trim_nodes_take_the_guess_with_their_own_bits():
    codes = {"de": 16, "do": 48, "ee": 32, "eo": 31, "m": 36}
    assert bench.guess_code("xsa_de.xup4.line", codes) == 31
    assert bench.guess_code("xsa_de.xup3.line", codes) == 0
    assert bench.guess_code("xsa_do.xdn4.mid", codes) == 63
    assert bench.guess_code("xsa_do.tb0", codes) == 32
    assert bench.guess_code("xsa_eo.xdnx.line", codes) == 0
    assert bench.guess_code("xsa_m.tb2", codes) == 63
    assert bench.guess_code("xsa_m.xbar5.y", codes) == 63
    assert bench.guess_code("ctlep", codes) == 32
    assert bench.guess_code("xsa_ee.xp", codes) == 32


def guess_data():
    data = {"vdd": np.array([0.7, 0.7]), "nbias": np.array([0.45, 0.45]), "vdd#branch": np.array([-1e-3, -1e-3]),
            "n.x0.xsa_de.nin1#di": np.array([0.1, 0.1])}
    for index, code in enumerate((0, 31, 32, 63)):
        data[f"srcp{index}"] = np.array([0.6 + index * 1e-3] * 2)
        data[f"x{index}.ctlep"] = np.array([0.59, 0.59])
        for slicer in bench.SLICERS:
            for bit in range(6):
                data[f"x{index}.{bench.INSTANCES[slicer]}.tb{bit}"] = np.array([0.7 * (1 - ((code >> bit) & 1))] * 2)
            data[f"x{index}.{bench.INSTANCES[slicer]}.xup2.line"] = np.array([code * 1e-3] * 2)
    return data


def test_guess_table_files_each_node_under_its_code():
    guess = bench.guess_table(guess_data(), [0, 31, 32, 63])
    assert guess["shared"] == {"vdd": 0.7, "nbias": 0.45}
    assert guess["copies"][63]["srcp"] == pytest.approx(0.603)
    assert guess["copies"][31]["xsa_de.xup2.line"] == pytest.approx(0.031)
    assert guess["copies"][0]["xsa_m.tb4"] == pytest.approx(0.7)


def test_nodesets_follow_each_copy_and_code():
    guess = bench.guess_table(guess_data(), [0, 31, 32, 63])
    copies = [bench.Copy(0.0, {name: 32 for name in bench.SLICERS}),
              bench.Copy(3e-3, {"de": 4, "do": 63, "ee": 32, "eo": 0, "m": 20})]
    settings = " ".join(bench.nodeset_lines(guess, copies)).split()
    assert all(word == ".nodeset" or word.startswith("v(") for word in settings)
    values = dict(word.split("=") for word in settings if word != ".nodeset")
    assert values["v(vdd)"] == "0.7"
    assert float(values["v(srcp1)"]) == pytest.approx(0.602)
    assert float(values["v(x1.xsa_de.xup2.line)"]) == pytest.approx(0.031)
    assert float(values["v(x1.xsa_do.xup2.line)"]) == pytest.approx(0.063)
    assert float(values["v(x1.xsa_eo.xup2.line)"]) == pytest.approx(0.0)
    assert float(values["v(x1.xsa_m.xup2.line)"]) == pytest.approx(0.031)
    assert float(values["v(x0.xsa_m.xup2.line)"]) == pytest.approx(0.032)
    assert float(values["v(x1.xsa_de.tb2)"]) == pytest.approx(0.0)
    assert float(values["v(x1.xsa_m.tb2)"]) == pytest.approx(0.0)
    assert float(values["v(x1.xsa_m.tb5)"]) == pytest.approx(0.7)


def test_a_short_guess_fails():
    data = guess_data()
    with pytest.raises(BenchError):
        bench.guess_table({"vdd": data["vdd"]}, [0, 31, 32, 63])
    with pytest.raises(BenchError):
        bench.guess_table({name: values for name, values in data.items() if not name.startswith("x3.")},
                          [0, 31, 32, 63])


# DECK STOP AND DRAWS

CROSSINGS = {"de": 30e-12, "do": 118e-12, "ee": 72e-12, "eo": 160e-12, "m": 66e-12}


def deck_data(copies, stop):
    """Clocks crossing at CROSSINGS, each copy's level on its net, imbalances growing from each crossing."""
    time = np.arange(0.0, stop, 0.5e-12)
    data = {"time": time}
    for slicer, clock in bench.CLOCKS.items():
        data[f"v(x0.{clock})"] = VDD * np.clip((time - CROSSINGS[slicer]) / 2e-12 + 0.5, 0, 1)
    for index, copy in enumerate(copies):
        data[f"v(x{index}.ctlep)"] = 0.6 + copy.level / 2 + 0 * time
        data[f"v(x{index}.ctlen)"] = 0.6 - copy.level / 2 + 0 * time
        for slicer in bench.SLICERS:
            growth = np.where(time > CROSSINGS[slicer], (time - CROSSINGS[slicer]) * 1e9 * copy.level, 0.0)
            data[f"v(x{index}.{bench.INSTANCES[slicer]}.xn)"] = VDD / 2 + growth / 2
            data[f"v(x{index}.{bench.INSTANCES[slicer]}.xp)"] = VDD / 2 - growth / 2
    return data


def test_decks_stop_after_the_last_crossing_they_read():
    full = bench.Copy(0.0, MID)
    early = bench.Copy(0.0, MID, read=("m",))
    tail = bench.READ_WINDOW + bench.STOP_MARGIN
    assert bench.deck_stop(CROSSINGS, [full]) == pytest.approx(160e-12 + tail)
    assert bench.deck_stop(CROSSINGS, [early]) == pytest.approx(66e-12 + tail)
    assert bench.deck_stop(CROSSINGS, [early, bench.Copy(0.0, MID, read=("do", "de"))]) == pytest.approx(118e-12 + tail)
    with pytest.raises(BenchError):
        bench.Copy(0.0, MID, read=())


def test_an_early_deck_reads_only_its_own_slicers():
    copies = [bench.Copy(2e-3, MID, read=("m", "de"))]
    read = bench.imbalances(deck_data(copies, bench.deck_stop(CROSSINGS, copies)), copies, VDD)
    assert sorted(read[0]) == ["de", "m"]
    assert read[0]["m"][0] == pytest.approx(2e-3)
    with pytest.raises(BenchError):
        bench.imbalances(deck_data(copies, bench.deck_stop(CROSSINGS, copies)), [bench.Copy(2e-3, MID)], VDD)


def test_copies_come_back_in_their_own_order(monkeypatch):
    decks = []

    def run(setup, front, chunk, name, stop, guess):
        decks.append((stop, [copy.label for copy in chunk]))
        return deck_data(chunk, stop)

    monkeypatch.setattr(bench, "run_copies", run)
    monkeypatch.setattr(bench, "CHUNK", 2)
    reads = [bench.SLICERS, ("m",), bench.SLICERS, ("m",), ("de", "ee")]
    copies = [bench.Copy((index + 1) * 1e-3, MID, label=str(index), read=read) for index, read in enumerate(reads)]
    setup = type("Setup", (), {"vdd": VDD})()
    read = bench.read_copies(setup, None, copies, "order", CROSSINGS)
    assert [entry[copy.read[0]][0] for entry, copy in zip(read, copies)] == pytest.approx([1e-3, 2e-3, 3e-3, 4e-3, 5e-3])
    assert [labels for _, labels in decks] == [["0", "2"], ["4", "1"], ["3"]]
    tail = bench.READ_WINDOW + bench.STOP_MARGIN
    assert [stop for stop, _ in decks] == pytest.approx([160e-12 + tail, 72e-12 + tail, 66e-12 + tail])


def test_each_copy_gets_the_lane_draw_of_its_seed(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_WIRE_SCALE", "SIGNOFF_RSCALE"):
        monkeypatch.delenv(name, raising=False)
    setup = bench.Setup("typical", tmp_path)
    copies = [bench.Copy(0.0, {name: 32 for name in bench.SLICERS}, {name: 3 for name in bench.SLICERS}),
              bench.Copy(0.0, {name: 32 for name in bench.SLICERS}, {"m": 5, "de": 3})]
    direct = []
    for index, copy in enumerate(copies):
        for name, seed in copy.seeds.items():
            for path in [bench.INSTANCES[name]] + (["xmux"] if name == "m" else []):
                direct += bench.mismatch.alter_lines(setup.netlist_text, "rx_lane", f"xlane.{path}", f"x{index}.{path}",
                                                     seed, sigma_one_fin=bench.SIGMA_ONE_FIN)
    assert bench.mismatch_lines(setup, copies) == direct
    assert bench.mismatch_lines(setup, copies) == direct
    assert bench.mismatch_lines(setup, copies[::-1]) != direct


def test_the_draw_goes_in_before_the_operating_point():
    alters = ["alter @n.x0.xsa_de.nin1[delvtrand]=1.000000e-03", "alter @n.x1.xsa_m.nin2[delvtrand]=-2.000000e-03"]
    lines = bench.drawn(alters, 190e-12)
    assert lines[:2] == alters
    assert lines[2:] == [f"tran 1p 1.900000e-10 0 {bench.MAX_STEP:.3e}"]
    assert bench.drawn([], 100e-12) == [f"tran 1p 1.000000e-10 0 {bench.MAX_STEP:.3e}"]
