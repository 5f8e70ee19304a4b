import math
import re

import numpy as np
import pytest

from riceye import lane, mismatch, spice
from riceye.mismatch import MismatchError

ALTER = re.compile(r"^alter @n\.([a-z0-9_.]+)\[delvtrand\]=(\S+)$")


def values(lines):
    found = {}
    for line in lines:
        match = ALTER.match(line)
        assert match, line
        found[match[1]] = float(match[2])
    return found


@pytest.fixture(scope="module")
def netlist():
    return spice.leaf_netlist(lane.LEAF_CELLS)


def test_slicer_bench_and_lane_draw_alike(netlist):
    whole = values(mismatch.alter_lines(netlist, "rx_lane", "xlane", "xlane", seed=1))
    block = values(mismatch.alter_lines(netlist, "strongarm", "xlane.xsa_de", "xdut", seed=1))
    assert block["xdut.nin1"] == whole["xlane.xsa_de.nin1"]
    assert block["xdut.xup4.ncap"] == whole["xlane.xsa_de.xup4.ncap"]
    assert len(block) == sum(1 for path in whole if path.startswith("xlane.xsa_de."))
    assert block["xdut.nin1"] != whole["xlane.xsa_do.nin1"]
    assert values(mismatch.alter_lines(netlist, "rx_lane", "xlane.xsa_de", "xdut", seed=1)) == block


def test_ctle2_keeps_its_lane_sizes(netlist):
    ctle = dict(mismatch.devices(netlist, "ctle_stage", "xlane.xctle2"))
    assert ctle["xctle2.nip"] == 4 * 56
    assert ctle["xctle2.ntp"] == 4 * 25
    first = dict(mismatch.devices(netlist, "ctle_stage", "xlane.xctle1"))
    assert first["xctle1.nip"] == 4 * 18


def test_sigma_follows_one_over_root_fins():
    cells = "\n".join([".subckt rx_lane a vss",
                       "Xone a vss unit fins=1",
                       "Xfour a vss unit fins=4",
                       ".ends rx_lane",
                       ".subckt unit a vss fins=1",
                       ".param total={fins*2}",
                       "Nd a a vss vss nmos_lvt l=20n nfin={fins} nf=2 m=1",
                       ".ends unit"])
    draws = []
    for seed in range(1, 401):
        one = values(mismatch.alter_lines(cells, "rx_lane", "xlane", "xlane", seed))
        draws.append((one["xlane.xone.nd"], one["xlane.xfour.nd"]))
    draws = np.array(draws)
    sigma = draws.std(axis=0)
    assert sigma[0] == pytest.approx(15e-3 / math.sqrt(2), rel=0.12)
    assert sigma[1] == pytest.approx(15e-3 / math.sqrt(8), rel=0.12)
    assert sigma[0] / sigma[1] == pytest.approx(2.0, rel=0.2)


def test_fins_multiply_nfin_nf_and_m(netlist):
    found = dict(mismatch.devices(netlist, "strongarm", "xlane.xsa_de"))
    assert found["xsa_de.nin1"] == 20
    assert found["xsa_de.xup4.ncap"] == 16
    assert found["xsa_de.xup4.nna"] == 6


def test_value_is_the_same_for_any_bench_name(netlist):
    first = mismatch.alter_lines(netlist, "strongarm", "xlane.xsa_ee", "xdut", seed=3)
    second = mismatch.alter_lines(netlist, "strongarm", "xlane.xsa_ee", "x1.xslicer", seed=3)
    assert [line.split("=")[1] for line in first] == [line.split("=")[1] for line in second]
    assert second[0].startswith("alter @n.x1.xslicer.")


def test_seeds_differ(netlist):
    first = values(mismatch.alter_lines(netlist, "strongarm", "xlane.xsa_de", "xdut", seed=1))
    second = values(mismatch.alter_lines(netlist, "strongarm", "xlane.xsa_de", "xdut", seed=2))
    assert first.keys() == second.keys()
    assert all(first[key] != second[key] for key in first)


def test_wrong_cell_or_path_fails(netlist):
    with pytest.raises(MismatchError):
        mismatch.alter_lines(netlist, "strongarm_mon", "xlane.xsa_de", "xdut", 1)
    with pytest.raises(MismatchError):
        mismatch.alter_lines(netlist, "strongarm", "xlane.xsa_nowhere", "xdut", 1)


@pytest.mark.parametrize("garbled", [
    ".subckt rx_lane a vss\nXone a vss nosuchcell\n.ends\n",
    ".subckt rx_lane a vss\nNd a a vss vss nmos_lvt l=20n nfin=abc\n.ends\n",
    ".subckt rx_lane a vss\nNd a a vss vss nmos_lvt l=20n nfin={undefined_fins}\n.ends\n",
    ".subckt rx_lane a vss\nNd a a vss vss nmos_lvt l=20n\n.ends\n",
    ".subckt rx_lane a vss\nNd a a vss vss nmos_lvt l=20n nfin={2*(fins}\n.ends\n",
    ".subckt rx_lane a vss\nNd a a vss vss nmos_lvt l=20n nfin=2\n",
])
def test_garbled_netlist_fails(tmp_path, monkeypatch, garbled):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "rx_lane.sp").write_text("")
    monkeypatch.setattr(mismatch, "ROOT", tmp_path)
    with pytest.raises(MismatchError):
        mismatch.alter_lines(garbled, "rx_lane", "xlane", "xlane", 1)
