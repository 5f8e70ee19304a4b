import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import monitor_path as bench  # noqa: E402


def test_partner_changes_move_with_the_monitor_offset():
    assert bench.change_codes(0.0) == pytest.approx([16.0, 48.0])
    assert bench.change_codes(4 * bench.common.STEP) == pytest.approx([12.0, 44.0])
    assert bench.change_codes(-3 * bench.common.STEP) == pytest.approx([19.0, 51.0])


def test_plan_scores_the_zones_anchors_and_the_top_code():
    plan = bench.sweep_plan([16.0, 48.0], 4, 2, 8)
    codes = bench.sweep_codes()
    scored = sorted({code for code, cycles in zip(codes, plan) if cycles > 1})
    assert scored == [0, 8, 14, 15, 16, 17, 18, 24, 32, 40, 46, 47, 48, 49, 50, 56, 63]
    assert set(plan) == {1, 4}


def test_schedule_steps_one_code_at_a_time_and_holds_scored_codes():
    plan = bench.sweep_plan([16.0, 48.0], 4, 2, 8)
    for first, last in [(0, 40), (41, 126)]:
        entries, stop = bench.schedule(first, last, plan)
        codes = [code for _, code, _ in entries]
        assert max(abs(b - a) for a, b in zip(codes[:-1], codes[1:])) == 1
        times = np.array([time for time, _, _ in entries])
        held = np.diff(np.append(times[1:], stop - bench.TAIL_WORDS * bench.WORD))
        for (time, code, entry), length in zip(entries[1:], held):
            assert length == pytest.approx((4 if entry >= 0 else 1) * bench.PERIOD)
            assert entry < 0 or bench.sweep_codes()[entry] == code
    assert bench.schedule(0, 40, plan)[0][0] == (0.0, 0, 0)
    assert bench.schedule(41, 126, plan)[0][0][2] == -1


def test_split_covers_the_sweep_and_breaks_at_unscored_entries():
    plan = bench.sweep_plan([16.0, 48.0], 4, 5, 8)
    pieces = bench.split(3, plan)
    assert pieces[0][0] == 0 and pieces[-1][1] == len(bench.sweep_codes()) - 1
    for (_, end), (start, _) in zip(pieces[:-1], pieces[1:]):
        assert end == start and plan[end] == 1
