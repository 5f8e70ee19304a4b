from pathlib import Path

import pytest

from riceye import wire_study

CASE = Path(__file__).parent / "cases" / "wire_study_values.csv"


def test_place_reads_corner_and_parameters():
    assert wire_study.place("slow rscale=0.8 wire_scale=2") == ("slow", {"rscale": 0.8, "wire_scale": 2.0})
    assert wire_study.place("fast") == ("fast", {})


@pytest.mark.parametrize("where", ["nokit", "", "slow wire_scale", "slow wire_scale="])
def test_place_refuses_garbled_fields(where):
    with pytest.raises(wire_study.StudyError):
        wire_study.place(where)


def test_worst_keeps_the_sign_in_either_order():
    assert wire_study.worst([0.3, -0.5]) == -0.5
    assert wire_study.worst([-0.5, 0.3]) == -0.5
    assert wire_study.worst([0.6, -0.5]) == 0.6


def test_pairs_of_the_case_file():
    rows = wire_study.read_values(CASE)
    eye = wire_study.pairs(rows, "eye_height", "eye_height_wire2", min)
    assert eye["slow"] == (80.0, 79.0)
    span = wire_study.pairs(rows, "rdac_span", "rdac_span_wire2")
    assert span["fast"] == (-0.5, -1.0)
    inl = wire_study.pairs(rows, "rdac_inl", "rdac_inl_wire2")
    assert inl["typical"] == pytest.approx((0.32, 0.52))


def test_a_missing_point_fails(tmp_path):
    text = CASE.read_text().splitlines()
    kept = [line for line in text if not line.startswith("data_offset_wire2,fast")]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(wire_study.StudyError):
        wire_study.pairs(wire_study.read_values(path), "data_offset", "data_offset_wire2")


def test_a_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\neye_height,typical,n/a,mVppd,schematic\n")
    with pytest.raises(wire_study.StudyError):
        wire_study.read_values(path)


def test_a_file_without_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,number\n")
    with pytest.raises(wire_study.StudyError):
        wire_study.read_values(path)


def test_plot_writes_a_png(tmp_path):
    path = tmp_path / "study.png"
    assert wire_study.main([str(CASE), str(path)]) == 0
    assert path.read_bytes()[:4] == b"\x89PNG"


def test_missing_table_fails(tmp_path):
    assert wire_study.main([str(tmp_path / "none.csv"), str(tmp_path / "x.png")]) == 1


def test_a_study_without_rdac_rows_marks_that_panel(tmp_path):
    kept = [line for line in CASE.read_text().splitlines() if not line.startswith("rdac_")]
    values = tmp_path / "values.csv"
    values.write_text("\n".join(kept) + "\n")
    path = tmp_path / "study.png"
    assert wire_study.main([str(values), str(path)]) == 0
    assert path.is_file()


def test_a_half_present_rdac_row_fails(tmp_path):
    kept = [line for line in CASE.read_text().splitlines() if not line.startswith("rdac_inl_wire2,slow")]
    values = tmp_path / "values.csv"
    values.write_text("\n".join(kept) + "\n")
    assert wire_study.main([str(values), str(tmp_path / "study.png")]) == 1
