import argparse
import os
import resource
import subprocess
import sys
import tarfile
import time
from io import BytesIO
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from riceye import spice  # noqa: E402

BUILD = ROOT / "build" / "crossed"
REFERENCE = "slow_cold"

# The cml2cmos bench only offers the locked corners on its command line, so its own
# functions are called with the corner list widened to the project's.
CML2CMOS = ("import sys; sys.path.insert(0, 'benches/cml2cmos'); import bench; "
            "bench.CORNERS = tuple(bench.spice.corners()); sys.argv[0] = 'bench.py'; bench.main()")

# BLOCKS AND THEIR SHORTEST BENCHES
# {corner} and {rscale} are filled in for each corner, and a fourth field limits a long run to
# the corners it names. Order is the run order.
RUNS = [
    ("frontend", "ctle_ac", ["benches/frontend/ctle_ac.py", "{corner}", "0.45", "--ac-only"]),
    ("frontend", "ctle_ac_cm040", ["benches/frontend/ctle_ac.py", "{corner}", "0.40", "--ac-only"]),
    ("frontend", "ctle_eye", ["benches/frontend/ctle_tran.py", "{corner}", "eye"]),
    ("frontend", "bias_gen", ["benches/frontend/bias_gen.py", "{corner}"]),
    ("clocks", "pi_quadrant0", ["benches/clocks/pi_phase.py", "--corner", "{corner}", "--first-quadrant", "--jobs", "1"]),
    ("clocks", "clock_receiver", ["benches/crossed/clock_receiver.py", "--corner", "{corner}"]),
    ("clocks", "clock_input", ["benches/clocks/input_capacitance.py", "--corner", "{corner}"]),
    ("cml2cmos", "cml2cmos", ["-c", CML2CMOS, "--corner", "{corner}"]),
    ("digital", "streams_h63", ["benches/digital/streams.py", "--corner", "{corner}", "--hcode", "63"]),
    ("digital", "flop_divider", ["benches/digital/flop_timing.py", "--corner", "{corner}"]),
    ("digital", "flop_output", ["benches/digital/flop_timing.py", "--corner", "{corner}", "--flop", "demux14_outflop",
                                "--load", "0.75e-15"]),
    ("startup", "startup", ["benches/crossed/startup.py", "--corner", "{corner}"], ("slow_cold", "fast_hot_low")),
    ("slicers", "regeneration", ["benches/slicers/regeneration.py", "--corner", "{corner}"]),
    ("slicers", "trim", ["benches/slicers/trim.py", "--corner", "{corner}", "--codes", "carries"]),
    ("rdac", "idac_dc", ["benches/rdac/idac_dc.py", "--corner", "{corner}"]),
    ("rdac", "rdac_dc", ["benches/rdac/rdac_dc.py", "--corner", "{corner}", "--rscale", "{rscale}", "--quick"]),
]


def export(commit):
    """The committed tree at commit, unpacked once under build/crossed, so every bench writes inside it."""
    commit = subprocess.run(["git", "rev-parse", commit], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    tree = BUILD / "tree" / commit[:12]
    if not (tree / ".complete").exists():
        archive = subprocess.run(["git", "archive", commit], cwd=ROOT, capture_output=True, check=True).stdout
        tree.mkdir(parents=True, exist_ok=True)
        with tarfile.open(fileobj=BytesIO(archive)) as bundle:
            bundle.extractall(tree, filter="data")
        (tree / ".complete").write_text(commit + "\n")
    return tree, commit


def run_one(tree, commit, corner, block, name, template):
    rscale = spice.corners()[corner]["params"]["rscale"]
    arguments = [word.format(corner=corner, rscale=rscale) for word in template]
    log = BUILD / "logs" / commit[:12] / corner / f"{name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["OMP_NUM_THREADS"] = "1"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    with open(log, "w") as handle:
        handle.write(f"# {' '.join([Path(sys.executable).name] + arguments)}\n# commit {commit}, corner {corner}\n")
        handle.flush()
        done = subprocess.run([sys.executable] + arguments, cwd=tree, env=environment, stdout=handle,
                              stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(log, "a") as handle:
        handle.write(f"# exit {done.returncode}, cpu_seconds = {cpu:.0f}, wall_seconds = {time.time() - started:.0f}\n")
    print(f"{corner:22s} {block:9s} {name:14s} exit {done.returncode:3d}  cpu {cpu:7.0f} s  {log.relative_to(ROOT)}",
          flush=True)
    return done.returncode, cpu


def main():
    project = sorted(spice.project_corners())
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(spice.corners()),
                        help=f"default: {REFERENCE} and every corner of {spice.PROJECT_CORNERS.name}")
    parser.add_argument("--block", action="append", choices=sorted({run[0] for run in RUNS}))
    parser.add_argument("--run", action="append", choices=[run[1] for run in RUNS])
    parser.add_argument("--commit", default="HEAD")
    arguments = parser.parse_args()
    tree, commit = export(arguments.commit)
    corners = arguments.corner or [REFERENCE] + project
    selected = [run for run in RUNS if (not arguments.block or run[0] in arguments.block)
                and (not arguments.run or run[1] in arguments.run)]
    print(f"commit {commit}, tree {tree.relative_to(ROOT)}")
    failed, total = [], 0.0
    for block, name, template, *only in selected:
        for corner in corners:
            if only and corner not in only[0]:
                continue
            code, cpu = run_one(tree, commit, corner, block, name, template)
            total += cpu
            if code:
                failed.append(f"{name} at {corner}")
    print(f"cpu_seconds = {total:.0f}")
    if failed:
        print("failed: " + ", ".join(failed))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
