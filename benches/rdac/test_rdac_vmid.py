import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import rdac_vmid  # noqa: E402
from rdac_common import spice  # noqa: E402


def point(ctlep=0.62, ctlen=0.60, vmid=0.611, low=0.0, high=0.0, centre=0.0):
    """An operating point whose outer taps and centre taps sit at chosen offsets from 0.61 V."""
    return {"vmid": vmid, "ctlep": ctlep, "ctlen": ctlen,
            "refp": 0.61 + high + 0.032, "refn": 0.61 + low - 0.032,
            "xrdac.xgroup0.tap0": 0.61 + low - 0.032, "xrdac.xgroup15.tap7": 0.61 + high + 0.032,
            "xrdac.xgroup7.tap7": 0.61 + centre - 0.00025, "xrdac.xgroup8.tap0": 0.61 + centre + 0.00025}


# COMMON-MODE ERRORS

def test_errors_are_against_the_ctle_output_common_mode():
    row = rdac_vmid.errors(point(vmid=0.612, low=1e-3, high=3e-3, centre=-2e-3))
    assert row["ctle_cm_v"] == pytest.approx(0.61)
    assert row["vmid_mv"] == pytest.approx(2.0)
    assert row["code0_mv"] == pytest.approx(2.0) and row["code127_mv"] == pytest.approx(2.0)
    assert row["run_code_mv"] == pytest.approx(2.0)
    assert row["code64_mv"] == pytest.approx(-2.0)


def test_error_sign_follows_the_lower_side():
    assert rdac_vmid.errors(point(vmid=0.605))["vmid_mv"] == pytest.approx(-5.0)
    assert rdac_vmid.errors(point(ctlep=0.64, ctlen=0.60))["vmid_mv"] == pytest.approx(-9.0)


def test_spread_keeps_the_sign_of_the_worst_seed():
    rows = [{"value": 1.0}, {"value": -3.0}, {"value": 2.0}]
    mean, sigma, worst = rdac_vmid.spread(rows, "value")
    assert mean == pytest.approx(0.0) and worst == -3.0
    assert rdac_vmid.spread(list(reversed(rows)), "value")[2] == -3.0
    assert sigma == pytest.approx((14 / 3) ** 0.5)


# LOG READING

def test_points_are_read_by_tag():
    lines = ["point seed1"] + [f"v({name}) = {value}" for name, value in point().items()]
    lines += ["point seed2"] + [f"v({name}) = {value}" for name, value in point(vmid=0.5).items()]
    points = rdac_vmid.read_points("\n".join(lines))
    assert points["seed1"]["vmid"] == 0.611 and points["seed2"]["vmid"] == 0.5


def test_a_point_with_a_missing_node_fails():
    lines = ["point seed1", "v(vmid) = 0.6", "v(ctlep) = 0.6"]
    with pytest.raises(spice.SimulationError):
        rdac_vmid.read_points("\n".join(lines))


# LANE LINES

def test_lane_lines_carry_the_vmid_network_and_the_rdac():
    text = rdac_vmid.lane_lines()
    names = [line.split()[0] for line in text.splitlines()]
    for name in ("Rsense_p", "Rsense_n", "Csense", "Xctle2", "Xrdac", "Cw_vmid"):
        assert name in names


def test_lane_lines_fail_without_the_network(monkeypatch):
    monkeypatch.setattr(rdac_vmid, "LANE_LINES", rdac_vmid.LANE_LINES + ("Rnokit",))
    with pytest.raises(ValueError):
        rdac_vmid.lane_lines()
