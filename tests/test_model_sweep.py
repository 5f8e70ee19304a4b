import copy
from pathlib import Path

import numpy as np
import pytest

from model import eye, pulse, sweep, tables
from model.tables import STEP

CASE = Path(__file__).parent / "cases" / "model_tables_typical.json"


@pytest.fixture(scope="module")
def typical():
    return tables.load(CASE)


@pytest.fixture(scope="module")
def statistical(typical):
    response = pulse.pulse_response(typical)
    return response, eye.statistical_eye(response, typical.noise_mv, 1.0)


def ideal_icode(typical, rscale):
    unit = typical.unit_mv_at_icode / typical.unit_mv_at_icode[25]
    return np.interp(1 / rscale, unit, np.arange(64))


@pytest.mark.parametrize("rscale", [0.8, 1.0, 1.2])
@pytest.mark.parametrize("offset", [-2.0, 0.0, 2.0])
def test_calibration_cancels_offset(typical, rscale, offset):
    icode, _, _, failed = sweep.calibrated_icode(typical, offset_mv=offset, rscale_ratio=rscale)
    assert not failed
    assert abs(icode - ideal_icode(typical, rscale)) <= 0.6


def test_calibration_that_clips_fails(typical):
    icode, _, _, failed = sweep.calibrated_icode(typical, rscale_ratio=2.0)
    assert failed and icode == 25


def test_partner_choice_in_both_orders():
    limit = 0.25 * 1000
    counts = [[900, 950, 990], [10, 500, 900], [900, 500, 10], [400, 300, 260], [20, 5, 900], [900, 5, 20]]
    assert list(sweep.choose_partners(counts, 1000)) == [0, 0, 2, 2, 1, 1]
    assert all(min(row) > limit for row in counts[:1] + counts[3:4])


@pytest.mark.parametrize("order", [1, -1])
def test_reported_extent_takes_the_longest_run(order):
    line = np.array([1, 1, 0, 0, 1, 1, 1, 1, 1, 0], dtype=bool)[::order]
    assert sweep.reported_extent(np.array([line, line[::-1] & False]), 2.0) == 10.0


@pytest.fixture(scope="module")
def ideal_sweep(typical, statistical):
    response, statistical_eye = statistical
    return sweep.emulate(typical, eye=statistical_eye, pulse=response)


def test_count_saturates(ideal_sweep):
    assert ideal_sweep.counts[0, 127] == 65535
    assert ideal_sweep.counts.max() == 65535


def test_partners_follow_the_bits(ideal_sweep):
    partner = ideal_sweep.partner
    assert partner[0] == 0 and partner[32] == 1 and partner[63] == 2
    assert np.all(np.diff(partner) >= 0)


def test_ideal_tables_report_the_statistical_eye(ideal_sweep):
    assert abs(ideal_sweep.report_height_error_pct) < 3.0
    assert abs(ideal_sweep.report_width_error_ui) < 0.05


def test_monitor_phase_moving_with_pi_code_narrows_the_report(typical, statistical, ideal_sweep):
    response, statistical_eye = statistical
    smeared = copy.deepcopy(typical)
    smeared.m_offset_s = smeared.m_offset_s + np.array([[0.0], [2 * STEP], [-2 * STEP]])
    result = sweep.emulate(smeared, eye=statistical_eye, pulse=response)
    assert result.reported_width_ui < ideal_sweep.reported_width_ui - 0.08
