import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import idac_mismatch  # noqa: E402


def test_table_adds_the_single_bit_steps():
    bits = np.array([40.0, 41.0, 42.0, 44.0, 48.0, 56.0, 72.0])
    current = idac_mismatch.table(bits)
    assert current[0] == 40.0
    assert current[5] == 40.0 + 1.0 + 4.0
    assert current[63] == 40.0 + 63.0


def test_table_keeps_an_uneven_bit():
    bits = np.array([40.0, 41.0, 42.0, 44.0, 48.0, 56.0, 74.0])
    current = idac_mismatch.table(bits)
    assert current[32] - current[31] == pytest.approx(3.0)


def test_ideal_code_interpolates_and_extrapolates():
    current = 10.0 + np.arange(64)
    assert idac_mismatch.ideal_code(current, 35.5) == pytest.approx(25.5)
    assert idac_mismatch.ideal_code(current, 8.0) == pytest.approx(-2.0)
    assert idac_mismatch.ideal_code(current, 75.0) == pytest.approx(65.0)


def test_ideal_code_scales_with_the_step():
    current = 10.0 + 2.0 * np.arange(64)
    assert idac_mismatch.ideal_code(current, 60.0) == pytest.approx(25.0)


def test_fins_takes_parameters_and_multipliers():
    assert idac_mismatch.fins("N1 top gate s1 vss nmos_rvt l=20n nfin={fins} ; stack", {"fins": "18"}) == 18
    assert idac_mismatch.fins("Npc1 a b c d pmos_lvt l=20n nfin=4 m=2 ; nfin=99 in a comment", {}) == 8


def test_printed_reads_only_its_own_name():
    log = "i(vout) = 5.1e-05\nv(nref) = 0.28\ni(vout) = 5.2e-05\n"
    assert list(idac_mismatch.printed(log, "i(vout)")) == [5.1e-05, 5.2e-05]
    assert len(idac_mismatch.printed("garbled", "i(vout)")) == 0


def test_every_device_of_the_mirror_is_drawn():
    devices = idac_mismatch.mismatched_devices()
    names = [name for name, _ in devices]
    assert "n.xbias.nref1" in names and "n.xbias.nrefsw" in names
    assert "n.x1.xbit0.n8" in names and "n.x1.xbase.nswitch" in names
    assert len(devices) == 9 + 63
