import argparse
import json
import os
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from riceye import logic_reset

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
CASES = ("a_trims_converge", "b_monitor_trim_shorted", "c_range_calibration", "d_calibration_fails",
         "e_calibration_rounding", "f_cdr_lock", "g_prbs_planted_errors", "h_eye_sweep", "i_sequencer_timeout",
         "j_register_access", "k_back_channel")
# Three simulators at once, so the bench takes as long as its longest group (the sweep)
GROUPS = {
    "single": ("tb_logic", "test_cases", [name for name in CASES[:10] if name != "h_eye_sweep"]),
    "sweep": ("tb_logic", "test_cases", ["h_eye_sweep"]),
    "chips": ("tb_two_chips", "test_back_channel", ["k_back_channel"]),
}
SCHEDULE = (("single", "sweep", "chips"),)


class BenchError(RuntimeError):
    pass


def sources(top):
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "rx_logic.sv" for path in rtl):
        raise BenchError("rtl/rx_logic.sv is missing")
    return rtl + [BENCH / "chip_slot.sv", BENCH / f"{top}.sv"]


def simulate(folder, top, module, cases, extra_env=None):
    """Builds one testbench top in Icarus and runs the named cocotb tests; returns the results file."""
    from cocotb_tools.runner import get_runner

    for path in (str(BENCH), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(top), hdl_toplevel=top, build_dir=folder / "build", always=True,
                     timescale=("1ps", "1ps"), log_file=folder / "build.log")
    except (subprocess.CalledProcessError, RuntimeError) as error:
        raise BenchError(f"Icarus build of {top} failed, see {folder / 'build.log'}") from error
    results = folder / "results.xml"
    try:
        runner.test(test_module=module, hdl_toplevel=top, build_dir=folder / "build", test_dir=folder,
                    testcase=cases, results_xml=str(results), extra_env=extra_env or {},
                    log_file=folder / "sim.log")
    except (SystemExit, RuntimeError) as error:
        if not results.exists():
            raise BenchError(f"the simulation of {top} stopped ({error}), see {folder / 'sim.log'}") from None
    return results


def outcomes(results):
    """Pass (True) or fail (False) of every test case in a cocotb results file."""
    try:
        tree = ElementTree.parse(results)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {results}: {error}") from None
    found = {}
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        found[case.get("name")] = not failed
    return found


def seconds(results):
    """Wall time of every test case in a cocotb results file."""
    found = {}
    for case in ElementTree.parse(results).iter("testcase"):
        try:
            found[case.get("name")] = float(case.get("time"))
        except (TypeError, ValueError):
            pass
    return found


def run_group(name, folder):
    top, module, cases = GROUPS[name]
    group_folder = Path(folder) / name
    figures = group_folder / "figures.jsonl"
    group_folder.mkdir(parents=True, exist_ok=True)
    figures.unlink(missing_ok=True)
    results = simulate(group_folder, top, module, cases, {"LOGIC_FIGURES": str(figures)})
    return outcomes(results)


def figures_of(folder):
    found = {}
    for name in GROUPS:
        path = Path(folder) / name / "figures.jsonl"
        if path.exists():
            for line in path.read_text().splitlines():
                entry = json.loads(line)
                found[entry["case"]] = entry
    return found


def main():
    parser = argparse.ArgumentParser(description="Logic bench: rx_logic closed around the lane model in Icarus")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic"))
    parser.add_argument("--group", choices=sorted(GROUPS), help="run one group in this process")
    arguments = parser.parse_args()

    if arguments.group:
        try:
            found = run_group(arguments.group, arguments.folder)
        except BenchError as error:
            print(f"logic bench: {error}", file=sys.stderr)
            return 2
        print(json.dumps(found))
        return 0

    found = {}
    for batch in SCHEDULE:
        processes = {name: subprocess.Popen([sys.executable, "-m", "riceye.logic_bench", "--folder", arguments.folder,
                                             "--group", name], cwd=ROOT, stdout=subprocess.PIPE, text=True)
                     for name in batch}
        for name, process in processes.items():
            output, _ = process.communicate()
            if process.returncode != 0:
                print(f"logic bench: group {name} could not run", file=sys.stderr)
                return 2
            try:
                found.update(json.loads(output.strip().splitlines()[-1]))
            except (ValueError, IndexError):
                print(f"logic bench: group {name} gave no results", file=sys.stderr)
                return 2
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    missing = [name for name in CASES if name not in found]
    if missing:
        print(f"logic bench: no result for {', '.join(missing)}", file=sys.stderr)
        return 2

    figures = figures_of(arguments.folder)
    times = {}
    for name in GROUPS:
        path = Path(arguments.folder) / name / "results.xml"
        if path.exists():
            times.update(seconds(path))
    for name in CASES:
        entry = figures.get(name[0], {})
        misses = entry.get("misses", [])
        print(f"{name:26s} {'pass' if found[name] else 'FAIL'}  {times.get(name, float('nan')):6.1f} s")
        for text in misses[:6]:
            print(f"    {text}")
    print(f"failures = {sum(not found[name] for name in CASES)}")

    # RESET TEST
    try:
        reset = logic_reset.run(Path(arguments.folder) / "reset")
    except logic_reset.ResetTestError as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 2
    for name in reset["unknown_bits"]:
        print(f"unknown in {name}")
    for name in logic_reset.FIGURES:
        print(f"{name} = {reset[name]}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
