import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

UI = 1 / 12e9
STEP = 2 * UI / 64
CODES = 64
VCODES = 128
ICODE_REFERENCE = 25      # icode of the tap_mv table
TRIM_MID = 32
SLICERS = ("de", "do", "ee", "eo", "m")


class TableError(ValueError):
    pass


@dataclass
class Tables:
    corner: str
    rscale: float
    frequency: np.ndarray     # Hz
    zin: np.ndarray           # ohm, differential at the pads
    ctle: np.ndarray          # CTLE output over pad differential
    ctle_cm_v: float
    vmid_v: float
    decision_offset_s: float
    trim_codes: np.ndarray
    offset_mv: dict
    ctle2_offset_mv: float
    noise_mv: float
    i_instant_s: np.ndarray
    i_delay_code0_s: float    # code 0's I pin crossing after the bench clock's rising midpoint
    m_pi_codes: np.ndarray
    m_offset_s: np.ndarray    # [len(m_pi_codes), 64]
    unit_mv_at_icode: np.ndarray
    tap_mv: np.ndarray
    aux_gain: float
    raw: dict

    def slicer_threshold_mv(self, slicer, trim):
        """Input-referred threshold of one slicer at a trim code, linear between the measured codes."""
        return np.interp(trim, self.trim_codes, self.offset_mv[slicer])

    def rdac_threshold_mv(self, vcode, icode, rscale_ratio=1.0):
        """Monitor threshold of the RDAC: the tap at icode 25, scaled by the unit at icode."""
        unit = self.unit_mv_at_icode[icode] / self.unit_mv_at_icode[ICODE_REFERENCE]
        return self.tap_mv[vcode] * unit * rscale_ratio

    def i_instant(self, code):
        """I decision instant of an unwrapped pi_code: the table repeats every 64 codes, 2 UI later."""
        code = np.asarray(code)
        return self.i_instant_s[code % CODES] + 2 * UI * (code // CODES)

    def m_offset(self, pi_code, hcode):
        """M minus I, periodic linear interpolation between the measured pi_codes."""
        pi_code = np.asarray(pi_code) % CODES
        hcode = np.asarray(hcode)
        codes = np.concatenate([self.m_pi_codes, [self.m_pi_codes[0] + CODES]])
        rows = np.concatenate([self.m_offset_s, self.m_offset_s[:1]])
        position = np.where(pi_code < codes[0], pi_code + CODES, pi_code)
        index = np.clip(np.searchsorted(codes, position, side="right") - 1, 0, len(codes) - 2)
        weight = (position - codes[index]) / (codes[index + 1] - codes[index])
        return (1 - weight) * rows[index, hcode] + weight * rows[index + 1, hcode]


# VALIDATION

def _section(data, name):
    value = data.get(name)
    if not isinstance(value, dict):
        raise TableError(f"table section '{name}' is missing")
    return value


def _number(section, key, where):
    value = section.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{where}.{key} must be a finite number, got {value!r}")
    return float(value)


def _vector(section, key, where, length=None, shape=None):
    if key not in section:
        raise TableError(f"{where}.{key} is missing")
    try:
        values = np.asarray(section[key], dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"{where}.{key} is not a numeric array: {error}") from None
    wanted = shape or ((length,) if length else None)
    if values.ndim != (len(wanted) if wanted else 1) or (wanted and values.shape != wanted):
        raise TableError(f"{where}.{key} has shape {values.shape}, expected {wanted or 'a vector'}")
    if not values.size or not np.all(np.isfinite(values)):
        raise TableError(f"{where}.{key} holds an empty or non-finite value")
    return values


def validate(data):
    """Tables from the characterisation's JSON dictionary; TableError names the first bad entry."""
    if not isinstance(data, dict):
        raise TableError("tables must be a JSON object")

    frontend = _section(data, "frontend")
    frequency = _vector(frontend, "freq_hz", "frontend")
    count = len(frequency)
    if count < 8 or frequency[0] < 0 or np.any(np.diff(frequency) <= 0):
        raise TableError("frontend.freq_hz must hold 8 or more increasing non-negative frequencies")
    if frequency[-1] < 20e9:
        raise TableError("frontend.freq_hz must reach 20 GHz for a 12 Gb/s pulse")
    zin = _vector(frontend, "zin_re", "frontend", count) + 1j * _vector(frontend, "zin_im", "frontend", count)
    ctle = _vector(frontend, "h_re", "frontend", count) + 1j * _vector(frontend, "h_im", "frontend", count)
    if np.any(zin.real <= 0):
        raise TableError("frontend.zin_re must be positive")

    slicer = _section(data, "slicer")
    trim_codes = _vector(slicer, "trim_codes", "slicer")
    if len(trim_codes) < 2 or np.any(np.diff(trim_codes) <= 0) or trim_codes[0] < 0 or trim_codes[-1] > 63:
        raise TableError("slicer.trim_codes must increase within 0 to 63")
    offsets = slicer.get("offset_mv")
    if not isinstance(offsets, dict):
        raise TableError("slicer.offset_mv is missing")
    offset_mv = {name: _vector(offsets, name, "slicer.offset_mv", len(trim_codes)) for name in SLICERS}
    noise_mv = _number(slicer, "noise_mv", "slicer")
    if noise_mv < 0:
        raise TableError("slicer.noise_mv must not be negative")

    pi = _section(data, "pi")
    i_instant = _vector(pi, "i_instant_s", "pi", CODES)
    if i_instant[-1] <= i_instant[0] or i_instant.min() < -UI / 2 or i_instant.max() > 2.5 * UI:
        raise TableError("pi.i_instant_s must rise over the codes and span about 2 UI")
    m_pi_codes = _vector(pi, "m_pi_codes", "pi")
    if np.any(np.diff(m_pi_codes) <= 0) or m_pi_codes[0] < 0 or m_pi_codes[-1] > 63:
        raise TableError("pi.m_pi_codes must increase within 0 to 63")
    m_offset = _vector(pi, "m_offset_s", "pi", shape=(len(m_pi_codes), CODES))

    rdac = _section(data, "rdac")
    unit = _vector(rdac, "unit_mv_at_icode", "rdac", CODES)
    taps = _vector(rdac, "tap_mv", "rdac", VCODES)
    if np.any(unit <= 0) or taps[-1] <= taps[0]:
        raise TableError("rdac units must be positive and the taps must rise over the codes")

    return Tables(
        corner=str(data.get("corner", "unknown")),
        rscale=float(data.get("rscale", 1.0)),
        frequency=frequency, zin=zin, ctle=ctle,
        ctle_cm_v=_number(frontend, "ctle_cm_v", "frontend"),
        vmid_v=_number(frontend, "vmid_v", "frontend"),
        decision_offset_s=_number(slicer, "decision_offset_s", "slicer"),
        trim_codes=trim_codes, offset_mv=offset_mv,
        ctle2_offset_mv=_number(slicer, "ctle2_offset_mv", "slicer"),
        noise_mv=noise_mv,
        i_instant_s=i_instant, i_delay_code0_s=_number(pi, "i_delay_code0_s", "pi"), m_pi_codes=m_pi_codes.astype(int), m_offset_s=m_offset,
        unit_mv_at_icode=unit, tap_mv=taps,
        aux_gain=_number(rdac, "aux_gain", "rdac"),
        raw=data,
    )


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read tables {path}: {error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise TableError(f"tables {path} are not valid JSON: {error}") from None
    return validate(data)
