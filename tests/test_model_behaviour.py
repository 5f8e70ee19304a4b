import copy
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr

from model import behaviour, pulse, tables
from riceye.measure import compare_bits

CASE = Path(__file__).parent / "cases" / "model_tables_typical.json"
CODES = dict(pi_code=16, hcode=0, vcode=64, icode=25, trim_de=32, trim_do=32, trim_ee=32, trim_eo=32, trim_m=32,
             msel=0, cal_short=0)


@pytest.fixture(scope="module")
def typical():
    return tables.load(CASE)


@pytest.fixture(scope="module")
def response(typical):
    return pulse.pulse_response(typical)


def data_stream(words):
    return np.array([[word["de"][j], word["do_"][j]] for word in words for j in range(4)]).ravel()


def ones(lane, codes, name, words=250):
    return np.mean([lane.word(codes)[name] for _ in range(words)])


def test_data_follow_prbs7_at_the_eye_centre(typical, response):
    lane = behaviour.LaneModel(typical, pulse=response)
    received = data_stream([lane.word(CODES) for _ in range(100)])
    errors, compared, _ = compare_bits(lane.sent, received[24:], max_offset=64)
    assert errors == 0 and compared > 700


def test_code_0_decides_where_the_lane_bench_clock_puts_it(typical, response):
    lane = behaviour.LaneModel(typical, pulse=response)
    instants = lane.instants(0, 0)
    expected = 12.5e-12 + typical.i_delay_code0_s + typical.decision_offset_s
    assert instants["de"][0] == pytest.approx(expected, abs=1e-15)
    assert instants["do"][0] - instants["de"][0] == pytest.approx(1 / 12e9)

    later = copy.deepcopy(typical)
    later.i_delay_code0_s += 2.6e-12
    assert behaviour.LaneModel(later, pulse=response).instants(0, 0)["de"][0] == pytest.approx(expected + 2.6e-12)


def test_planted_errors_flip_exactly_those_bits(typical, response):
    lane = behaviour.LaneModel(typical, pulse=response)
    lane.planted_errors = {300, 301, 450}
    received = data_stream([lane.word(CODES) for _ in range(100)])
    errors, _, offset = compare_bits(lane.sent, received[24:], max_offset=64)
    assert errors == 3
    flipped = np.flatnonzero(received[24:] != lane.sent[offset:offset + len(received) - 24]) + offset
    assert list(flipped) == [300, 301, 450]


def test_given_bits_are_sent(typical, response):
    lane = behaviour.LaneModel(typical, pulse=response, bits=[1, 1, 0, 1, 0, 0, 0, 0, 1, 0, 1])
    received = data_stream([lane.word(CODES) for _ in range(30)])
    assert compare_bits(lane.sent, received[24:], max_offset=64)[0] == 0


def test_cal_short_leaves_the_ctle2_offset(typical, response):
    lane = behaviour.LaneModel(typical, pulse=response, seed=3)
    shorted = dict(CODES, cal_short=1)
    for name, key in (("de", "de"), ("do", "do_")):
        expected = ndtr((typical.ctle2_offset_mv - typical.slicer_threshold_mv(name, 32)) / typical.noise_mv)
        assert ones(lane, shorted, key) == pytest.approx(expected, abs=0.04)
    assert ones(lane, dict(shorted, trim_de=0), "de") == 1.0
    assert ones(lane, dict(shorted, trim_de=63), "de") == 0.0


def test_offsets_replace_the_draw(typical, response):
    lane = behaviour.LaneModel(typical, pulse=response, offsets_mv={"ctle2": 0.0, "ee": -3.0})
    shorted = dict(CODES, cal_short=1)
    assert ones(lane, shorted, "ee") == pytest.approx(ndtr(3.0), abs=0.02)
    assert ones(lane, dict(shorted, trim_ee=34), "ee") == pytest.approx(ndtr(3.0 - 2.4), abs=0.05)


@pytest.mark.parametrize("select, vcode, expected", [(1, 64, 1.0), (2, 64, 0.0), (1, 127, None), (3, 64, None)])
def test_monitor_reference_paths(typical, response, select, vcode, expected):
    lane = behaviour.LaneModel(typical, pulse=response, seed=5)
    codes = dict(CODES, msel=select, vcode=vcode)
    if expected is None:
        main = {1: 63.5, 3: 0.0}[select]
        threshold = typical.rdac_threshold_mv(vcode, 25) + typical.slicer_threshold_mv("m", 32)
        expected = ndtr((main - threshold) / typical.noise_mv)
    assert ones(lane, codes, "mon") == pytest.approx(expected, abs=0.04)


def test_rscale_moves_the_straight_flip(typical, response):
    codes = dict(CODES, msel=1, vcode=127, trim_m=25)
    wide = behaviour.LaneModel(typical, pulse=response, rscale=1.2)
    narrow = behaviour.LaneModel(typical, pulse=response, rscale=0.8)
    assert ones(wide, codes, "mon", 50) == 0.0
    assert ones(narrow, codes, "mon", 50) == 1.0


def test_missing_code_fails(typical, response):
    lane = behaviour.LaneModel(typical, pulse=response)
    codes = dict(CODES)
    del codes["trim_m"]
    with pytest.raises(ValueError):
        lane.word(codes)
