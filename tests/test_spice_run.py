import pytest

from riceye import spice


DECK = """rc charge
V1 in 0 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 1p
.tran 1p 20n
.control
run
write rc.raw v(out)
.endc
"""


def test_own_cpu_time_is_returned(tmp_path):
    used = []
    log = spice.run(DECK, tmp_path, "rc", stop_time=20e-9, cpu=used)
    assert "rc charge" in log.lower()
    assert len(used) == 1
    assert 0 <= used[0] < 30


def test_time_out_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="ran past"):
        spice.run(DECK.replace(".tran 1p 20n", ".tran 1f 200n"), tmp_path, "slow", minutes=1e-4)


def test_missing_stop_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="short of"):
        spice.run(DECK, tmp_path, "rc", stop_time=40e-9)
