import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic" / "reset_test.sv"
FIGURES = ("unknown_outputs", "unknown_outputs_reset", "unknown_outputs_running", "reset_samples", "running_samples")


class ResetTestError(RuntimeError):
    pass


def sources(rtl):
    files = sorted(Path(rtl).glob("*.sv"))
    if not any(path.name == "rx_logic.sv" for path in files):
        raise ResetTestError(f"{rtl} holds no rx_logic.sv")
    return files


def parse(text):
    """Figures of the testbench's report; every one must be there and the run must have finished."""
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if not match:
            raise ResetTestError(f"the simulation printed no {name}")
        found[name] = int(match.group(1))
    if "$finish called" not in text:
        raise ResetTestError("the simulation did not reach its end")
    if found["reset_samples"] == 0 or found["running_samples"] == 0:
        raise ResetTestError("a window was never sampled")
    found["unknown_bits"] = re.findall(r"^unknown (\w+ \S+)$", text, re.MULTILINE)
    return found


def run(folder, rtl=ROOT / "rtl", bench=BENCH):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = Path(bench)
    if not bench.is_file():
        raise ResetTestError(f"no testbench at {bench}")
    image = folder / "reset_test.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "reset_test", str(bench)]
    command += [str(path) for path in sources(rtl)]
    try:
        build = subprocess.run(command, capture_output=True, text=True)
        (folder / "build.log").write_text(build.stdout + build.stderr)
        if build.returncode != 0 or not image.exists():
            raise ResetTestError(f"Icarus build failed, see {folder / 'build.log'}")
        simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ResetTestError(f"{error.filename} is not installed") from None
    log = simulation.stdout + simulation.stderr
    (folder / "sim.log").write_text(log)
    if simulation.returncode != 0:
        raise ResetTestError(f"the simulation stopped with {simulation.returncode}, see {folder / 'sim.log'}")
    return parse(log)


def main():
    parser = argparse.ArgumentParser(description="Reset test of rx_logic in Icarus")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic_reset"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl"))
    parser.add_argument("--bench", default=str(BENCH))
    arguments = parser.parse_args()
    try:
        found = run(arguments.folder, arguments.rtl, arguments.bench)
    except ResetTestError as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 2
    for name in found["unknown_bits"]:
        print(f"unknown in {name}")
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
