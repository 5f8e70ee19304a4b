import pytest

from riceye import model_bench


@pytest.mark.parametrize("height, width", [(-12.0, -0.2), (12.0, 0.2)])
def test_report_rows_take_magnitudes_of_either_sign(height, width):
    rows = dict(model_bench.report_errors(height, width))
    assert rows["report_height_error_pct"] == pytest.approx(12.0)
    assert rows["report_width_error_ui"] == pytest.approx(0.2)
    assert rows["report_height_error_signed_pct"] == height
    assert rows["report_width_error_signed_ui"] == width


def test_report_rows_keep_height_and_width_apart():
    rows = dict(model_bench.report_errors(3.0, -0.05))
    assert rows["report_height_error_pct"] == pytest.approx(3.0)
    assert rows["report_width_error_ui"] == pytest.approx(0.05)
