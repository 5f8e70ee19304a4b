import json
import sys

import numpy as np
import pytest

from riceye import lane, measure, spice

UI = lane.UI
VDD = 0.7
PERIOD = 8 * UI


def test_gray_code_changes_one_bit_a_step():
    codes = [lane.gray(value) for value in range(65)]
    assert codes[:4] == [0, 1, 3, 2]
    assert all(bin(codes[index] ^ codes[index + 1]).count("1") == 1 for index in range(64))
    assert lane.bits_of(lane.gray(32), 6) == [1, 1, 0, 0, 0, 0]


# STREAMS

def word_waveforms(words_by_stream, count=6):
    time = np.arange(0, count * PERIOD, 1e-12)
    data = {"time": time, "v(clk1p5)": np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)}
    word_index = np.clip(np.floor((time - 30e-12) / PERIOD).astype(int), 0, count - 1)
    for stream, words in words_by_stream.items():
        for bit in range(4):
            data[f"v({stream}{bit})"] = np.array([VDD * ((words[w] >> (3 - bit)) & 1) for w in word_index])
    return data


def test_streams_interleave_in_time_order():
    words = {"de": [0b1010, 0b0110, 0b0001, 0b1100, 0b0000, 0b1111],
             "do": [0b0011, 0b1111, 0b1000, 0b0101, 0b1110, 0b0000],
             "ee": [0b1000, 0b0100, 0b0010, 0b0001, 0b0000, 0b0000],
             "eo": [0b0001, 0b0010, 0b0100, 0b1000, 0b0000, 0b0000],
             "m": [0b1001, 0b0110, 0b1100, 0b0011, 0b0000, 0b1111]}
    streams = lane.received_streams(word_waveforms(words), VDD, 0.0)
    assert list(streams["data"][:16]) == [0, 1, 1, 1, 1, 1, 0, 1, 0, 1, 0, 0, 0, 0, 1, 0]
    assert list(streams["edge"][:16]) == [0, 0, 1, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0]
    assert list(streams["monitor"][:8]) == [0, 1, 1, 0, 1, 1, 0, 0]
    assert list(lane.received_bits(word_waveforms(words), VDD, 0.0)) == list(streams["data"])


def test_received_bits_need_capture_edges():
    time = np.linspace(0, 1e-9, 1001)
    data = {"time": time, "v(clk1p5)": np.zeros_like(time)}
    with pytest.raises(spice.SimulationError):
        lane.received_bits(data, VDD, 0.0)


# RESET AND CLOCKS

def reset_waveforms(clock_start):
    time = np.arange(0, 6e-9, 1e-12)
    running = time > clock_start
    clock = np.where(running & ((time - clock_start) % PERIOD < PERIOD / 2), VDD, 0.0)
    return {"time": time, "v(rst_n)": np.where(time > 0.3e-9, VDD, 0.0), "v(clk1p5)": clock}


def test_clk1p5_starts_after_reset():
    assert lane.check_reset(reset_waveforms(1.2e-9), VDD) == pytest.approx(0.9e-9, abs=2e-12)


def test_clk1p5_settling_high_in_reset_is_no_cycle():
    data = reset_waveforms(1.2e-9)
    time = data["time"]
    running = (time - 1.2e-9) % PERIOD >= PERIOD / 2
    data["v(clk1p5)"] = np.where(time < 0.29e-9, 0.0, np.where((time < 1.2e-9) | running, VDD, 0.0))
    assert lane.check_reset(data, VDD) == pytest.approx(1.2e-9 + PERIOD / 2 - 0.3e-9, abs=2e-12)


def test_clk1p5_running_in_reset_fails():
    running = reset_waveforms(0.0)
    running["v(rst_n)"] = np.where(running["time"] > 1.5e-9, VDD, 0.0)
    with pytest.raises(spice.SimulationError):
        lane.check_reset(running, VDD)
    still = reset_waveforms(1.2e-9)
    still["v(clk1p5)"] = np.zeros_like(still["time"])
    with pytest.raises(spice.SimulationError):
        lane.check_reset(still, VDD)


def clock_waveforms(skip=None):
    time = np.arange(0, 4e-9, 0.5e-12)
    clock = np.where((time - 10e-12) % (2 * UI) < UI, VDD, 0.0)
    if skip is not None:
        clock[(time > skip) & (time < skip + 2 * UI)] = 0.0
    return {"time": time, "v(xlane.clki)": clock, "v(xlane.clkib)": VDD - clock}


def test_decision_instants_alternate_with_the_offset():
    instants = lane.decision_instants(clock_waveforms(), VDD, 5e-12, 0.5e-9, 3.5e-9)
    assert np.allclose(np.diff(instants), UI, atol=1e-12)
    assert instants[0] % UI == pytest.approx((10e-12 + 5e-12) % UI, abs=1e-12)


def test_a_missing_clock_edge_fails():
    with pytest.raises(spice.SimulationError):
        lane.decision_instants(clock_waveforms(skip=2e-9), VDD, 5e-12, 0.5e-9, 3.5e-9)


# CODES AND TABLES

CODES = {"pi_code": 9, "trim_de": 30, "trim_do": 35, "trim_ee": 32, "trim_eo": 28, "trim_m": 33, "icode": 24}


def test_codes_are_read_and_checked(tmp_path):
    path = tmp_path / "codes.json"
    path.write_text(json.dumps(CODES))
    assert lane.read_codes(path) == CODES
    path.write_text(json.dumps({**CODES, "cal_fail": 1, "status": 72}))
    assert lane.read_codes(path) == {**CODES, "cal_fail": 1}
    for garbled in ({**CODES, "pi_code": 64}, {**CODES, "icode": -1}, {**CODES, "trim_m": True},
                    {**CODES, "trim_de": 31.5}, {key: value for key, value in CODES.items() if key != "trim_eo"}):
        path.write_text(json.dumps(garbled))
        with pytest.raises(lane.BenchError):
            lane.read_codes(path)


def test_tables_give_the_decision_offset(tmp_path):
    path = tmp_path / "tables.json"
    path.write_text(json.dumps({"slicer": {"decision_offset_s": 6e-12}, "frontend": {"vmid_v": 0.61}}))
    _, offset, vmid = lane.read_tables(path)
    assert (offset, vmid) == (6e-12, 0.61)
    path.write_text(json.dumps({"slicer": {}}))
    with pytest.raises(lane.BenchError):
        lane.read_tables(path)
    path.write_text(json.dumps({"slicer": {"decision_offset_s": 80e-12}}))
    with pytest.raises(lane.BenchError):
        lane.read_tables(path)


def test_missing_model_fails(monkeypatch):
    import model

    monkeypatch.setitem(sys.modules, "model.agreement", None)
    monkeypatch.delattr(model, "agreement", raising=False)
    with pytest.raises(lane.BenchError):
        lane.model_height("tables.json", [0, 1], [10e-12, 10e-12])


def test_failed_characterisation_fails_the_bench(tmp_path, monkeypatch, capsys):
    def refuse(*args):
        raise lane.BenchError("no tables")

    monkeypatch.setattr(lane, "characterisation", refuse)
    assert lane.main(["--folder", str(tmp_path)]) == 1
    assert "no tables" in capsys.readouterr().err


def test_failed_training_fails_the_bench(tmp_path, monkeypatch, capsys):
    tables = tmp_path / "tables.json"
    tables.write_text("{}")
    monkeypatch.setattr(lane.sys, "executable", "false")
    assert lane.main(["--folder", str(tmp_path), "--tables", str(tables)]) == 1
    assert "training failed" in capsys.readouterr().err


# DECK

def test_deck_holds_the_codes_the_draw_and_the_reset(monkeypatch):
    monkeypatch.setattr(lane, "lane_ports", lambda: ["inp", "inn", "vmid", "rst_n", "clk1p5", "vdd", "vss"])
    text = lane.deck(".param vdd=0.7", "", "", measure.prbs7(20), CODES, 20 * UI, lane.SAVED,
                     ["alter @n.xlane.xsa_de.nin1[delvtrand]=1e-3"], None)
    lines = text.splitlines()
    control = lines[lines.index(".control"):]
    alters = [line for line in control if line.startswith("alter @n.xlane.xsa_de.nin1[delvtrand]=")]
    assert float(alters[0].split("=")[1]) == pytest.approx(1e-3 / lane.MISMATCH_STAGES)
    assert float(alters[-1].split("=")[1]) == pytest.approx(1e-3)
    last = len(control) - 1 - control[::-1].index(alters[-1])
    assert control.index("run") < last < len(control) - control[::-1].index("resume") - 1
    assert control[1].startswith("stop when time > ")
    assert "Vh0 h0 0 0" in lines and "Vh5 h5 0 0" in lines
    assert "Vvc6 vc6 0 {vdd}" in lines and "Vvc0 vc0 0 0" in lines
    assert "Vpi0 pi0 0 {vdd}" in lines and "Vpi3 pi3 0 {vdd}" in lines and "Vpi1 pi1 0 0" in lines  # gray(9) = 13
    assert "Vtdo5 tdo5 0 {vdd}" in lines and "Vtdo1 tdo1 0 {vdd}" in lines and "Vtdo0 tdo0 0 {vdd}" in lines
    assert "Evmid vref_cm 0 vmid 0 1" in lines
    assert "Xlane inp inn vmid rst_n clk1p5 vdd 0 rx_lane" in lines
    assert any(line.startswith("Vrst rst_n 0 PWL(0 0 ") for line in lines)


def test_reference_sits_on_the_tables_vmid_without_the_port():
    assert "Vref_cm vref_cm 0 0.61" in lane.reference_sources(["inp"], 0.61)


def test_acct_figures_are_read():
    log = "Transient iterations = 4248\n\nTransient timepoints = 2125\n\nTransient analysis time = 0.011144\n"
    assert lane.accounting(log) == {"time_points": 2125, "iterations": 4248}


# FAILURES

def test_vdd_comes_from_the_header():
    assert lane.parse_vdd(".temp 25\n.param vdd=0.665\n") == pytest.approx(0.665)
    with pytest.raises(spice.SimulationError):
        lane.parse_vdd(".temp 25\n")


def test_missing_channel_fails(tmp_path, capsys):
    status = lane.main(["--behavioural", "--decision-offset-ps", "0", "--channel", str(tmp_path / "none.sp"),
                        "--folder", str(tmp_path)])
    assert status == 1
    assert "lane bench failed" in capsys.readouterr().err


def test_garbled_channel_fails(tmp_path):
    garbled = tmp_path / "channel.sp"
    garbled.write_text("R1 a b 50\n")
    status = lane.main(["--behavioural", "--decision-offset-ps", "0", "--channel", str(garbled),
                        "--folder", str(tmp_path)])
    assert status == 1


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("broken deck\nR1 a 0 {undefined_value}\n.tran 1p 10p\n", tmp_path)


def test_run_stopped_short_fails(tmp_path):
    deck = "short run\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 10p\n.control\nrun\nwrite lane.raw v(a)\n.endc\n"
    with pytest.raises(spice.SimulationError, match="stopped"):
        lane.simulate(tmp_path, "short", deck, 20e-12)


def test_missing_vector_fails(tmp_path):
    deck = "few vectors\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 10p\n.control\nrun\nwrite lane.raw v(a)\n.endc\n"
    with pytest.raises(spice.SimulationError, match="wrote no"):
        lane.simulate(tmp_path, "few", deck, 10e-12)


def evaluate_source(line, time):
    expression = line.split("V=", 1)[1]
    return eval(expression, {"tanh": np.tanh, "sin": np.sin, "time": time})


def test_bench_clock_edges_match_a_25ps_linear_edge():
    lines = lane.clock_source("ckq", "ckqp", "ckqn", UI / 2).splitlines()
    time = np.arange(0, 2e-9, 0.05e-12)
    differential = evaluate_source(lines[0], time) - evaluate_source(lines[2], time)
    rising = measure.crossings(time, differential, 0.0, rising=True)
    falling = measure.crossings(time, differential, 0.0, rising=False)
    assert np.allclose(rising, UI / 2 + lane.CLOCK_EDGE / 2 + 2 * UI * np.arange(len(rising)), atol=0.01e-12)
    assert np.allclose(falling - rising[:len(falling)], UI, atol=0.01e-12)
    slope = np.gradient(differential, time)[np.searchsorted(time, rising[2])]
    assert slope == pytest.approx(2 * lane.CLOCK_SWING / lane.CLOCK_EDGE, rel=0.01)
    assert differential.max() == pytest.approx(lane.CLOCK_SWING, rel=1e-3)


def test_missing_figure_fails_the_bench(tmp_path, monkeypatch, capsys):
    tables = tmp_path / "tables.json"
    tables.write_text(json.dumps({"slicer": {"decision_offset_s": 5e-12}}))
    codes = tmp_path / "codes.json"
    codes.write_text(json.dumps(CODES))
    figures = {name: 1.0 for name in lane.FIGURES}
    monkeypatch.setattr(lane, "run", lambda *args, **kwargs: dict(figures))
    arguments = ["--folder", str(tmp_path), "--tables", str(tables), "--codes", str(codes)]
    assert lane.main(arguments) == 0
    del figures["edge_errors"]
    assert lane.main(arguments) == 1
    assert "no figure edge_errors" in capsys.readouterr().err
    figures["edge_errors"] = float("nan")
    assert lane.main(arguments) == 1


def test_step_ceilings_follow_the_process():
    assert lane.step_ceilings("typical") == [2e-12, 1.5e-12]
    assert lane.step_ceilings("slow_cold") == [2e-12, 1.5e-12]
    assert lane.step_ceilings("fast") == [1.5e-12]
    assert lane.step_ceilings("fast", 1e-12) == [1e-12]
    assert lane.step_ceilings("no_such_corner") == [2e-12, 1.5e-12]
