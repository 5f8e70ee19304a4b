import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
# Sign-off starts the flow after the lane points, whose last ones it then runs beside, and its
# detailed route takes 48 CPU minutes, so it gets four threads to stay off the critical path.
CORES = 4
TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
POWER_UNITS_MW = {"W": 1e3, "mW": 1.0, "uW": 1e-3, "nW": 1e-6, "pW": 1e-9}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def sections(text):
    """The '== name' sections of a timing report, as {name: text}."""
    found = {}
    name = None
    for line in text.splitlines():
        match = re.fullmatch(r"== (\w+)", line.strip())
        if match:
            name = match.group(1)
            if name in found:
                raise FlowError(f"timing report: section {name} appears twice")
            found[name] = []
        elif name:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(text, name):
    found = sections(text)
    if name not in found:
        raise FlowError(f"timing report: no section {name}")
    return found[name]


def time_unit_ns(units):
    """Nanoseconds in one time unit of report_units."""
    lines = [line.split() for line in units.splitlines() if line.split()[:1] == ["time"]]
    if len(lines) != 1 or len(lines[0]) != 2:
        raise FlowError("timing report: no single time line under units")
    match = re.fullmatch(rf"({NUMBER})?([fpnu]s)", lines[0][1])
    if not match:
        raise FlowError(f"timing report: unknown time unit {lines[0][1]}")
    scale = float(match.group(1)) if match.group(1) else 1.0
    return scale * TIME_UNITS_NS[match.group(2)]


def worst_slack(text, kind):
    """The one 'worst slack max|min X' line of a section, in the report's time unit."""
    values = []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"worst slack {kind} ({NUMBER})", line.strip())
        if not match:
            raise FlowError(f"timing report: unexpected line {line.strip()!r}")
        values.append(float(match.group(1)))
    if len(values) != 1:
        raise FlowError(f"timing report: expected one worst {kind} slack, found {len(values)}")
    return values[0]


def corner_slacks(text):
    """Worst setup and hold slack of one corner's timing report, in ns."""
    unit = time_unit_ns(section(text, "units"))
    setup = worst_slack(section(text, "setup"), "max") * unit
    hold = worst_slack(section(text, "hold"), "min") * unit
    return setup, hold


def worst_of(values):
    """The corner with the smallest value, and that value."""
    if not values:
        raise FlowError("no corner to compare")
    corner = min(values, key=lambda name: values[name])
    return corner, values[corner]


def route_violations(log, report=None):
    """Detailed-route violations after the last iteration, checked against the DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?", log)
    if not counts:
        raise FlowError("route log: no violation count")
    count = int(counts[-1])
    if report is not None:
        listed = len(re.findall(r"^\s*violation type:", report, re.M))
        if listed != count:
            raise FlowError(f"route report lists {listed} violations, the log counts {count}")
    elif count:
        raise FlowError(f"route log counts {count} violations and the DRC report is missing")
    return count


def power_mw(report):
    """Total power of each corner in the flow's final report, in mW."""
    lines = report.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().endswith(" report_power")]
    if len(starts) != 1:
        raise FlowError(f"power report: expected one report_power section, found {len(starts)}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("====="):
            break
        body.append(line)

    found = {}
    corner = None
    unit = None
    for line in body:
        words = line.split()
        match = re.fullmatch(r"Corner: (\w+)", line.strip())
        if match:
            corner = match.group(1)
            unit = None
            continue
        if corner is None or corner in found:
            continue
        label = re.search(r"Power \((\w+)\)\s*$", line)
        if label:
            unit = {"Watts": "W"}.get(label.group(1), label.group(1))
            if unit not in POWER_UNITS_MW:
                raise FlowError(f"power report: unknown unit {label.group(1)}")
        elif words[:1] == ["Total"]:
            if unit is None:
                raise FlowError(f"power report: no unit ahead of the total of {corner}")
            try:
                found[corner] = float(words[4]) * POWER_UNITS_MW[unit]
            except (IndexError, ValueError):
                raise FlowError(f"power report: garbled total line {line.strip()!r}") from None
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise FlowError(f"power report: no total for {', '.join(missing)}")
    return found


def design_figures(metrics):
    """Standard cells and their area from the flow's final metrics."""
    try:
        values = json.loads(metrics)
        return int(values["finish__design__instance__count__stdcell"]), \
            float(values["finish__design__instance__area__stdcell"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"final metrics: {error}") from None


def results(work):
    """Every figure of a finished run folder."""
    work = Path(work)
    logs = work / "logs" / "asap7" / "rx_logic" / "base"
    reports = work / "reports" / "asap7" / "rx_logic" / "base"
    figures = {}
    setups, holds = {}, {}
    for corner in CORNERS:
        setups[corner], holds[corner] = corner_slacks(read(work / f"timing_{corner}.rpt"))
    figures["setup_slack_ns"] = worst_of(setups)[1]
    figures["hold_slack_ns"] = worst_of(holds)[1]
    drc = reports / "5_route_drc.rpt"
    figures["route_violations"] = route_violations(read(logs / "5_2_route.log"),
                                                   read(drc) if drc.exists() else None)
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = setups[corner]
        figures[f"hold_slack_{corner}_ns"] = holds[corner]
    figures["cells"], figures["area_um2"] = design_figures(read(logs / "6_report.json"))
    for corner, value in power_mw(read(reports / "6_finish.rpt")).items():
        figures[f"power_{corner}_mw"] = value
    return figures


def run_flow(work, cores):
    """Runs the flow script into a run folder; returns its CPU and wall seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    log = Path(work) / "flow.log"
    Path(work).mkdir(parents=True, exist_ok=True)
    with open(log, "w") as output:
        process = subprocess.run([str(RUN_SCRIPT), str(work)], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                 env={**os.environ, "NUM_CORES": str(cores)})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if process.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {process.returncode}, see {log}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return cpu, time.monotonic() - start


def main():
    parser = argparse.ArgumentParser(description="rx_logic through the stock OpenROAD flow on asap7")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow"))
    parser.add_argument("--run", help="read this finished run folder instead of running the flow")
    parser.add_argument("--cores", type=int, default=CORES)
    arguments = parser.parse_args()

    try:
        if arguments.run:
            work = Path(arguments.run)
            cpu = wall = None
        else:
            work = Path(arguments.folder) / "work"
            cpu, wall = run_flow(work, arguments.cores)
        figures = results(work)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if cpu is not None:
        print(f"cpu_seconds = {cpu:.0f}")
        print(f"wall_seconds = {wall:.0f}")
        print(f"cores = {arguments.cores}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
