import json
import os

import cocotb

import lanes
import words as checks
from loop import CHECK_WORDS, CONTROL, START, TIMEOUT, Bench, Chip
from model import tables as model_tables

DONE, CAL_FAIL, TIMED_OUT, LOCKED = 1 << 3, 1 << 4, 1 << 5, 1 << 6
STEP_LIMIT = 120000
STEP_WORDS_LOG2 = 14       # a failed step ends after 2^14 words, not 2^20
AVERAGE_WORDS = 256
TRACED = ("pi_code", "trim_de", "trim_do", "trim_ee", "trim_eo", "trim_m", "icode")


@cocotb.test()
async def train(dut):
    tables = model_tables.load(os.environ["TRAIN_TABLES"])
    seed = int(os.environ.get("TRAIN_SEED", "1"))
    lane = lanes.make_lane(tables, seed=seed)
    chip = Chip(dut, lane)
    bench = Bench(dut, [chip])
    bench.controller.value = 0
    await bench.power_on(chip)
    await bench.write(CHECK_WORDS, 6)
    await bench.write(TIMEOUT, STEP_WORDS_LOG2)
    await bench.write(CONTROL, START)

    # Trace of the codes against words from reset
    trace = {name: [] for name in ("word",) + TRACED}
    last = None

    def note():
        nonlocal last
        codes = {name: chip.fields[name] for name in TRACED[1:]}
        codes["pi_code"] = checks.binary(chip.fields["pi_gray"])
        values = tuple(codes[name] for name in TRACED)
        if values != last:
            trace["word"].append(chip.cycles // 2)
            for name in TRACED:
                trace[name].append(codes[name])
            last = values

    finished = False
    for _ in range(STEP_LIMIT):
        await bench.step()
        note()
        if chip.fields["status"] & DONE:
            finished = True
            break
    phases = []
    for _ in range(2 * AVERAGE_WORDS):
        await bench.step()
        note()
        phases.append(checks.binary(chip.fields["pi_gray"]))

    status = chip.fields["status"]
    mean = checks.circular_mean(phases)
    result = {
        "tables": os.environ["TRAIN_TABLES"], "seed": seed, "corner": tables.corner,
        "pi_code": int(round(mean)) % 64, "pi_code_mean": mean,
        **{name: chip.fields[name] for name in TRACED[1:]},
        "cal_fail": int(bool(status & CAL_FAIL)), "locked": int(bool(status & LOCKED)),
        "timeout": int(bool(status & TIMED_OUT)), "finished": int(finished), "status": status,
        "words": chip.cycles // 2, "faults": chip.faults, "trace": trace,
    }
    with open(os.environ["TRAIN_OUT"], "w") as file:
        json.dump(result, file, indent=1)
    assert finished and result["locked"] and not result["timeout"], f"training ended with status {status:#04x}"
