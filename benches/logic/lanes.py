import dataclasses
import os
from pathlib import Path

import numpy as np

from model import tables as model_tables
from model.behaviour import LaneModel
from model.tables import ICODE_REFERENCE, STEP, TRIM_MID

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_TABLES = ROOT / "tests" / "cases" / "model_tables_typical.json"
SLICERS = ("de", "do", "ee", "eo", "m")


def load_tables():
    return model_tables.load(os.environ.get("LOGIC_TABLES", DEFAULT_TABLES))


def monitor_delayed(tables, steps):
    """Tables whose monitor clock sits `steps` interpolator steps later at every hcode."""
    return dataclasses.replace(tables, m_offset_s=tables.m_offset_s + steps * STEP)


def make_lane(tables, **options):
    return LaneModel(tables, **options)


# IDEAL CODES OF THE MODEL
def continuous_root(function, low, high, samples=2048):
    """Where a rising function of a continuous code crosses zero, by sampling and linear interpolation."""
    codes = np.linspace(low, high, samples)
    values = np.array([function(code) for code in codes])
    if values[0] > 0 or values[-1] < 0:
        return None
    index = int(np.argmax(values >= 0))
    if index == 0:
        return float(codes[0])
    span = values[index] - values[index - 1]
    return float(codes[index - 1] + (codes[index] - codes[index - 1]) * (-values[index - 1]) / span)


def ideal_trim(lane, slicer, icode=ICODE_REFERENCE):
    """Trim code (continuous) at which a slicer's threshold meets its input during the trim search.

    Data and edge slicers see the CTLE2 offset under cal_short; the monitor sees zero with its
    inputs tied, against its own threshold plus the RDAC at vcode 64.
    """
    tables = lane.tables
    if slicer == "m":
        rdac = tables.aux_gain * tables.rdac_threshold_mv(64, icode, lane.rscale_ratio)
        return continuous_root(lambda code: slicer_threshold(lane, "m", code) + rdac, 0, 63)
    target = lane.ctle2_offset_mv()
    return continuous_root(lambda code: slicer_threshold(lane, slicer, code) - target, 0, 63)


def slicer_threshold(lane, slicer, code):
    tables = lane.tables
    threshold = float(np.interp(code, tables.trim_codes, tables.offset_mv[slicer]))
    if slicer in lane.offsets_mv:
        threshold += lane.offsets_mv[slicer] - tables.slicer_threshold_mv(slicer, TRIM_MID)
    return threshold


def span_mv(lane, icode):
    """Full-scale span of the monitor threshold (vcode 0 to 127) at a continuous icode."""
    tables = lane.tables
    unit = np.interp(icode, np.arange(len(tables.unit_mv_at_icode)), tables.unit_mv_at_icode)
    scale = unit / tables.unit_mv_at_icode[ICODE_REFERENCE] * lane.rscale_ratio
    return tables.aux_gain * (tables.tap_mv[127] - tables.tap_mv[0]) * scale


def ideal_icode(lane):
    """Continuous icode at which the span between the two reference flips is exactly 2 vref."""
    return continuous_root(lambda code: span_mv(lane, code) - 2 * lane.vref_mv, 0, 63)


def rscale_for_icode(tables, icode, vref_mv=63.5):
    """The rscale at which the ideal icode of a lane lies at `icode`."""
    unit = np.interp(icode, np.arange(len(tables.unit_mv_at_icode)), tables.unit_mv_at_icode)
    span = tables.aux_gain * (tables.tap_mv[127] - tables.tap_mv[0]) * unit / tables.unit_mv_at_icode[ICODE_REFERENCE]
    return tables.rscale * 2 * vref_mv / span


def phase_error_steps(lane):
    """Even data instant of the next word against the nearest eye centre, in interpolator steps."""
    instant = lane.instants(0, lane.code % 64)["de"][0]
    bit = lane.nearest_bit(np.array([instant]))[0]
    return float((instant - lane.launch(bit) - lane.centre) / STEP)
