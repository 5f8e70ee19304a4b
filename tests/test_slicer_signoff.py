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
