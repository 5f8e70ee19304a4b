import json

import pytest

from model.tables import TableError
from riceye import train


def test_missing_tables_fail_before_simulation(tmp_path):
    with pytest.raises(TableError):
        train.train(tmp_path / "absent.json", tmp_path / "codes.json", folder=tmp_path)
    assert not (tmp_path / "codes.json").exists()


def test_garbled_tables_fail(tmp_path):
    tables = json.loads(open(train.logic_bench.ROOT / "tests" / "cases" / "model_tables_typical.json").read())
    del tables["rdac"]["tap_mv"]
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(tables))
    with pytest.raises(TableError):
        train.train(path, tmp_path / "codes.json", folder=tmp_path)
    path.write_text("{ not json")
    with pytest.raises(TableError):
        train.train(path, tmp_path / "codes.json", folder=tmp_path)


def test_command_fails_on_bad_tables(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["train", "--tables", str(tmp_path / "absent.json"), "--out",
                                     str(tmp_path / "codes.json")])
    assert train.main() == 1
    assert "train:" in capsys.readouterr().err
