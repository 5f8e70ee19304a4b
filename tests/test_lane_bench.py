import numpy as np
import pytest

from riceye import lane, measure, spice

UI = lane.UI


def test_gray_code_changes_one_bit_a_step():
    codes = [lane.gray(value) for value in range(65)]
    assert codes[:4] == [0, 1, 3, 2]
    assert all(bin(codes[index] ^ codes[index + 1]).count("1") == 1 for index in range(64))
    assert lane.bits_of(lane.gray(32), 6) == [1, 1, 0, 0, 0, 0]


def test_code_moves_late_instants_back():
    instants = np.arange(40) * UI + 30e-12
    code, error = lane.code_for(instants, 50e-12)
    assert error == pytest.approx(-20e-12, abs=1e-15)
    assert code == round(20e-12 / lane.STEP)
    code, error = lane.code_for(instants, 10e-12)
    assert error == pytest.approx(20e-12, abs=1e-15)
    assert code == round((UI - 20e-12) / lane.STEP)


def synthetic_response():
    per_ui = int(round(UI / lane.STEP))
    index = np.arange(lane.PULSE_SPAN * per_ui)
    return 0.08 * np.exp(-0.5 * ((index - 3.2 * per_ui) / (0.45 * per_ui)) ** 2) \
        + 0.02 * np.exp(-0.5 * ((index - 5.0 * per_ui) / (0.8 * per_ui)) ** 2)


def synthetic_waveform(response, bits, offset):
    per_ui = int(round(UI / lane.STEP))
    symbols = 2.0 * bits - 1
    grid = np.arange(len(bits) * per_ui)
    values = np.full(len(grid), offset)
    for index in range(-lane.PULSE_SPAN, len(bits)):
        symbol = symbols[max(index, 0)]  # the transmitter holds the first level before it starts
        start = index * per_ui
        first, stop = max(start, 0), min(len(grid), start + len(response))
        values[first:stop] += symbol * response[first - start:stop - start]
    return grid * lane.STEP, values


def test_pulse_response_recovers_a_known_pulse():
    response = synthetic_response()
    bits = measure.prbs7(90)
    time, values = synthetic_waveform(response, bits, 0.004)
    fitted = lane.pulse_response(time, values, bits, 20 * UI, 60 * UI)
    assert fitted.max() == pytest.approx(response.max(), rel=0.01)
    assert np.argmax(fitted) == np.argmax(response)
    inverted = lane.pulse_response(time, -values, bits, 20 * UI, 60 * UI)
    assert inverted.max() < 0.5 * response.max()


def test_best_delay_sits_at_the_main_cursor():
    response = synthetic_response()
    delay, eye = lane.best_sampling_delay(response)
    per_ui = int(round(UI / lane.STEP))
    assert abs(delay - 3.2 * per_ui) <= 3
    assert 0 < eye < response.max()


def test_received_bits_interleave_even_and_odd():
    vdd = 0.7
    period = 8 * UI
    time = np.arange(0, 6 * period, 1e-12)
    clock = np.where((time % period) < period / 2, vdd, 0.0)
    words = [(0b1010, 0b0011), (0b0110, 0b1111), (0b0001, 0b1000), (0b1100, 0b0101), (0b0000, 0b1110),
             (0b1111, 0b0000)]
    data = {"time": time, "v(clk1p5)": clock}
    word_index = np.clip(np.floor((time - 30e-12) / period).astype(int), 0, len(words) - 1)
    for bit in range(4):
        data[f"v(de{bit})"] = np.array([vdd * ((words[w][0] >> (3 - bit)) & 1) for w in word_index])
        data[f"v(do{bit})"] = np.array([vdd * ((words[w][1] >> (3 - bit)) & 1) for w in word_index])
    stream = lane.received_bits(data, vdd, 0.0)
    assert list(stream[:16]) == [0, 1, 1, 1, 1, 1, 0, 1, 0, 1, 0, 0, 0, 0, 1, 0]


def test_received_bits_need_capture_edges():
    time = np.linspace(0, 1e-9, 1001)
    data = {"time": time, "v(clk1p5)": np.zeros_like(time)}
    with pytest.raises(spice.SimulationError):
        lane.received_bits(data, 0.7, 0.0)


def test_vdd_comes_from_the_header():
    assert lane.parse_vdd(".temp 25\n.param vdd=0.665\n") == pytest.approx(0.665)
    with pytest.raises(spice.SimulationError):
        lane.parse_vdd(".temp 25\n")


def test_missing_channel_fails(tmp_path, capsys):
    status = lane.main(["--behavioural", "--decision-offset-ps", "0", "--channel", str(tmp_path / "none.sp"),
                        "--folder", str(tmp_path)])
    assert status == 1
    assert "lane bench failed" in capsys.readouterr().err


def test_garbled_channel_fails(tmp_path, capsys):
    garbled = tmp_path / "channel.sp"
    garbled.write_text("R1 a b 50\n")
    status = lane.main(["--behavioural", "--decision-offset-ps", "0", "--channel", str(garbled),
                        "--folder", str(tmp_path)])
    assert status == 1


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("broken deck\nR1 a 0 {undefined_value}\n.tran 1p 10p\n", tmp_path)


def test_run_stopped_short_fails(tmp_path):
    deck = "short run\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 10p\n.control\nrun\nwrite run.raw v(a)\n.endc\n"
    spice.run(deck, tmp_path, stop_time=10e-12)
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, stop_time=20e-12)
