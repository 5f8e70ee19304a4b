import argparse
import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

from riceye import logic_bench

CODES = ("pi_code", "trim_de", "trim_do", "trim_ee", "trim_eo", "trim_m", "icode", "cal_fail")


class TrainingError(RuntimeError):
    pass


def train(tables, out, seed=1, folder=None):
    """Runs rx_logic's bring-up on the lane model built from `tables` and writes its codes to `out`."""
    from model import tables as model_tables

    model_tables.load(tables)
    base = Path(folder or os.environ.get("SIGNOFF_DIR") or logic_bench.ROOT / "build" / "train")
    base.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="train_", dir=base))
    out = Path(out).resolve()
    out.unlink(missing_ok=True)
    environment = {"TRAIN_TABLES": str(Path(tables).resolve()), "TRAIN_SEED": str(seed), "TRAIN_OUT": str(out)}
    try:
        results = logic_bench.simulate(work, "tb_logic", "training", ["train"], environment)
    except logic_bench.BenchError as error:
        raise TrainingError(str(error)) from None
    if not out.exists():
        raise TrainingError(f"the training run wrote no codes, see {work / 'sim.log'}")
    result = json.loads(out.read_text())
    if not logic_bench.outcomes(results).get("train"):
        raise TrainingError(f"training did not lock: status {result['status']:#04x}, see {work / 'sim.log'}")

    # The folder stays for a failed run only
    shutil.rmtree(work, ignore_errors=True)
    return result


def main():
    parser = argparse.ArgumentParser(description="Codes that rx_logic finds on the lane model")
    parser.add_argument("--tables", required=True, help="model tables JSON of the corner")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", required=True)
    parser.add_argument("--folder", help="parent of the simulation folder")
    arguments = parser.parse_args()
    try:
        result = train(arguments.tables, arguments.out, arguments.seed, arguments.folder)
    except Exception as error:
        print(f"train: {error}", file=sys.stderr)
        return 1
    for name in CODES:
        print(f"{name} = {result[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
