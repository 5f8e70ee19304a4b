import time

import cocotb

import frames
import lanes
from loop import (CHECK_WORDS, CONTROL, SWEEP, SWEEP_AFTER_CHECK, SWEEP_HLAST, SWEEP_VSTEP, SWEEP_WORDS, START,
                  Bench, Chip)
from test_cases import SWEEP_DONE, check, state

BIT = frames.BIT_CYCLES
SLOT_BITS = 4 + 2 * 64    # slots 0 and 1 after each marker
STUCK_BITS = 150
ROUND = (16 + SLOT_BITS) * BIT
STEP_LIMIT = 400000


class Controller:
    """Markers of 16 bit times, two slots after each, and one long stuck-low spell.

    The spell starts ten bit times into the first frame after the second marker, so it cuts that
    frame in flight.
    """

    def __init__(self, chips):
        self.chips = chips
        self.phase = "slots"
        self.left = 4 * BIT
        self.markers = 0
        self.trigger = None
        self.stuck = None         # (first, last) steps of the spell

    def __call__(self, step):
        if self.stuck is None and self.markers >= 2 and self.phase == "slots":
            if self.trigger is None and any(chip.fields["bc_pull"] for chip in self.chips):
                self.trigger = step + 10 * BIT
            if step == self.trigger:
                self.stuck = (step, step + STUCK_BITS * BIT)
                self.phase, self.left = "stuck", STUCK_BITS * BIT
        self.left -= 1
        if self.left <= 0:
            if self.phase == "slots":
                self.phase, self.left = "marker", 16 * BIT
                self.markers += 1
            else:
                self.phase, self.left = "slots", SLOT_BITS * BIT
        return int(self.phase != "slots")


async def sweep_settings(bench, chip, words_log2, vstep):
    for address, value in ((CHECK_WORDS, 6), (SWEEP_WORDS, words_log2), (SWEEP_HLAST, 0), (SWEEP_VSTEP, vstep)):
        await bench.write(address, value, chip)
    await bench.write(CONTROL, START | SWEEP_AFTER_CHECK, chip)


def monitor_as(copy):
    """Monitor words replaced once the sweep runs: the data-even word (copy) or its complement."""
    def replace(chip, word, codes):
        if state(chip.fields) == SWEEP and codes["msel"] == 0 and not codes["cal_short"]:
            word = dict(word)
            word["mon"] = list(word["de"]) if copy else [1 - bit for bit in word["de"]]
        return word
    return replace


# K  TWO CHIPS ON ONE LINE
@cocotb.test()
async def k_back_channel(dut):
    tables = lanes.load_tables()
    first = Chip(dut, lanes.make_lane(tables, seed=23), "_a")
    second = Chip(dut, lanes.make_lane(tables, seed=24), "_b")
    first.filter = monitor_as(True)
    second.filter = monitor_as(False)
    first.reuse_in_sweep = second.reuse_in_sweep = True
    bench = Bench(dut, [first, second])
    controller = Controller(bench.chips)
    bench.controller.value = 0
    first.reset()
    second.reset()
    await bench.step(8)

    # Staggered power-on
    first.release()
    await bench.step(2)
    first.run()
    await bench.step(8)
    await sweep_settings(bench, first, 2, 6)
    bench.pull_plan = controller
    bench.record_line = True
    await bench.step(3001)
    second.release()
    await bench.step(2)
    second.run()
    await bench.step(8)
    await sweep_settings(bench, second, 13, 7)

    expected = {0: [(0, 0, 0), (0, 64, 0)], 1: [(0, 0, 65535)]}
    received = {0: [], 1: []}
    finished = None
    for _ in range(STEP_LIMIT // 1000):
        await bench.step(1000)
        if finished is None and all(chip.fields["status"] & SWEEP_DONE for chip in bench.chips):
            finished = bench.steps
        if finished and controller.stuck and bench.steps > max(finished, controller.stuck[1]) + ROUND:
            break

    frame_list, stray = frames.decode(bench.line)
    offset = bench.steps - len(bench.line)
    misses = [f"chip {chip.suffix}: {text}" for chip in bench.chips for text in chip.faults]
    if controller.stuck is None:
        misses.append("no frame was in flight for the stuck line")
        stuck = (0, 0)
    else:
        stuck = (controller.stuck[0] - offset, controller.stuck[1] - offset)
    for frame in frame_list:
        cut = frame.start < stuck[1] and frame.start + (frames.LINE_BITS + 1) * BIT > stuck[0]
        if cut and frame.good:
            misses.append(f"frame in slot {frame.slot} accepted from the stuck line")
        elif not cut and not frame.good:
            misses.append(f"slot {frame.slot} at {frame.start}: {frame.fault}")
        elif frame.good:
            received[frame.chip_id].append((frame.hcode, frame.vcode, frame.count))
    if stray:
        misses.append(f"{len(stray)} low cycles outside markers and slots, first at {stray[0]}")
    for chip_id, points in expected.items():
        if received[chip_id] != points:
            misses.append(f"chip {chip_id} sent {received[chip_id]}, expected {points}")
    for chip in bench.chips:
        if not chip.fields["status"] & SWEEP_DONE:
            misses.append(f"chip {chip.suffix} never finished its sweep")
    if not any(frame.start < stuck[0] < frame.start + frames.LINE_BITS * BIT for frame in frame_list):
        misses.append("the stuck line cut no frame")
    check(misses, "k", steps=bench.steps, model_calls=[chip.model_calls for chip in bench.chips],
          cpu_s=time.process_time(), received={str(key): value for key, value in received.items()},
          frames=len(frame_list), cut=sum(1 for frame in frame_list if not frame.good), stuck_steps=list(stuck))
