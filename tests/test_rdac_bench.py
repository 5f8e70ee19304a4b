import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "rdac"))

import idac_dc  # noqa: E402
import rdac_dc  # noqa: E402
import rdac_settle  # noqa: E402

VMID = 0.53


def operating_point(gain=1.0, offset=0.0, reverse=False):
    """Taps of an ideal string at gain times 0.5 mV a unit, shifted by offset from vmid."""
    codes = np.arange(128)
    voltage = VMID + offset + (codes - 63.5) * 0.5e-3 * gain
    if reverse:
        voltage = voltage[::-1]
    data = {f"v(x2.xgroup{k // 8}.tap{k % 8})": np.array([voltage[k]]) for k in codes}
    data["v(vmid)"] = np.array([VMID])
    data["i(vdd)"] = np.array([-80e-6])
    data["i(vsense)"] = np.array([-58.7e-6])
    return data


# RDAC LINEARITY

def test_ideal_string_is_on_the_line():
    result = rdac_dc.linearity(operating_point())
    assert result["span_mv"] == pytest.approx(127.0)
    assert result["inl_lsb"] < 1e-9 and result["dnl_lsb"] < 1e-9
    assert result["common_mode_error_mv"] < 1e-9


def test_gain_error_shows_in_span_inl_and_dnl():
    result = rdac_dc.linearity(operating_point(gain=1.02))
    assert result["span_error_pct"] == pytest.approx(2.0)
    assert result["inl_lsb"] == pytest.approx(63.5 * 0.02)
    assert result["dnl_lsb"] == pytest.approx(0.02)


def test_halved_string_is_not_mistaken_for_full_scale():
    result = rdac_dc.linearity(operating_point(gain=0.5))
    assert result["span_mv"] == pytest.approx(63.5)
    assert result["inl_lsb"] == pytest.approx(31.75)


def test_reversed_taps_give_negative_span():
    result = rdac_dc.linearity(operating_point(reverse=True))
    assert result["span_mv"] == pytest.approx(-127.0)
    assert result["inl_lsb"] == pytest.approx(127.0)


def test_common_mode_offset_in_both_signs():
    assert rdac_dc.linearity(operating_point(offset=2e-3))["common_mode_error_mv"] == pytest.approx(2.0)
    assert rdac_dc.linearity(operating_point(offset=-3e-3))["common_mode_error_mv"] == pytest.approx(3.0)


def test_missing_tap_fails():
    data = operating_point()
    del data["v(x2.xgroup9.tap3)"]
    with pytest.raises(KeyError):
        rdac_dc.linearity(data)


# SETTLING

def test_exponential_settles_at_known_time():
    time = np.arange(0, 3e-9, 1e-12)
    tau = 100e-12
    signal = 0.127 * (1 - np.exp(-np.clip(time - 1e-9, 0, None) / tau))
    settle, final = rdac_settle.settling_time(time, signal, 1e-9, 3e-9, 0.5e-3)
    assert final == pytest.approx(0.127, abs=1e-6)
    assert settle == pytest.approx(tau * np.log(127 / 0.5), abs=2e-12)


def test_falling_step_settles_like_rising_step():
    time = np.arange(0, 3e-9, 1e-12)
    signal = -0.127 * (1 - np.exp(-np.clip(time - 1e-9, 0, None) / 50e-12))
    settle, final = rdac_settle.settling_time(time, signal, 1e-9, 3e-9, 0.5e-3)
    assert final == pytest.approx(-0.127, abs=1e-6)
    assert settle == pytest.approx(50e-12 * np.log(127 / 0.5), abs=2e-12)


def test_signal_still_moving_at_the_end_fails():
    time = np.arange(0, 3e-9, 1e-12)
    signal = 0.05 * time / 3e-9 + 0.01 * np.sin(2 * np.pi * time / 150e-12)
    with pytest.raises(ValueError):
        rdac_settle.settling_time(time, signal, 1e-9, 3e-9, 0.5e-3)


# IDAC COMPLIANCE

def compliance_raw(tmp_path, knee):
    volts = np.arange(0, 0.6001, 0.005)
    current = 60e-6 * (1 - np.exp(-volts / knee))
    path = tmp_path / "compliance.raw"
    header = ("Title: test\nDate: now\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: "
              f"{len(volts)}\nVariables:\n\t0\tv(iout)\tvoltage\n\t1\ti(vout)\tcurrent\nBinary:\n")
    values = np.column_stack([volts, -current]).astype(np.float64)
    path.write_bytes(header.encode() + values.tobytes())
    return path


def test_compliance_follows_the_knee(tmp_path):
    soft = idac_dc.compliance(compliance_raw(tmp_path, 0.08), 0.5)
    sharp = idac_dc.compliance(compliance_raw(tmp_path, 0.04), 0.5)
    expected = -0.08 * np.log(1 - 0.99 * (1 - np.exp(-0.5 / 0.08)))
    assert soft == pytest.approx(expected, abs=0.006)
    assert sharp < soft


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "broken.raw"
    path.write_bytes(b"Title: test\nNo. Variables: 2\n")
    with pytest.raises(Exception):
        idac_dc.compliance(path, 0.5)
