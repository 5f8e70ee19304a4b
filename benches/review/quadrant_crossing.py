"""Interpolator quadrant crossings: clock and divider edges counted against the code steps."""

import argparse
import json
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import review_common as common  # noqa: E402
from review_common import PERIOD, STEP, WORD, WIRE, spice  # noqa: E402

CELLS = ["clk_rx", "pi_core", "cml2cmos", "clk_div"]
BOUNDARIES = (16, 32, 48, 64)
LAUNCHES = 8
SKEW = [0.0, 2e-12, 4e-12, 6e-12, 8e-12, 10e-12]  # g0 .. g5
RELEASE = 1.5e-9
EVENTS_START = 3.0e-9
ANALYSIS_START = 2.8e-9
SPACING = 3 * PERIOD
TAIL = 2 * WORD
SLICER_CLOCK_PIN = "{6f*cscale}"
DEMUX_CLOCK_PIN = "{1.5f*cscale}"
LOGIC_PIN = "{0.6f*cscale}"
CAPACITANCE_STOP = 2.0e-9


def events(boundary):
    """(time, code, direction, launch) for each step across boundary and back, update swept over a cycle."""
    below, above = (boundary - 1) % 64, boundary % 64
    result = []
    for launch in range(LAUNCHES):
        offset = launch * PERIOD / LAUNCHES
        result.append((EVENTS_START + 2 * launch * SPACING + offset, above, "up", launch))
        result.append((EVENTS_START + (2 * launch + 1) * SPACING + offset, below, "down", launch))
    return result


def stop_time():
    return EVENTS_START + 2 * LAUNCHES * SPACING + PERIOD + TAIL


# PI_CORE INPUT LOAD

def input_capacitance(corner, folder, views):
    """Large-signal capacitance of one pi_core clock input at 6 GHz, from the current of a 100 ohm feed."""
    width = PERIOD / 2 - common.CLOCK_EDGE
    lines = [f"pi_core input capacitance, {corner}", spice.header(corner), common.netlist(["pi_core"], views),
             "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vnbias nbias_src 0 {common.nbias_voltage(corner, folder):.5f}", "Rnbias nbias_src nbias 1k"]
    for name, delay, start, other in (("ip", 0.0, 0.4, 0.7), ("in", 0.0, 0.7, 0.4),
                                      ("qp", PERIOD / 4, 0.4, 0.7), ("qn", PERIOD / 4, 0.7, 0.4)):
        lines.append(f"V{name} {name}_src 0 PULSE({start} {other} {delay:.6e} 40p 40p {width - 15e-12:.6e} "
                     f"{PERIOD:.6e})")
        lines.append(f"R{name} {name}_src {name} 100")
    lines += [common.static_code("g", 8),
              "Xpi ip in qp qn g5 g4 g3 g2 g1 g0 outp outn nbias vdd vss pi_core",
              "Cl_outp outp vss {3f*cscale}", "Cl_outn outn vss {3f*cscale}",
              ".options method=gear reltol=1e-3 rshunt=1e10",
              f".tran 1p {CAPACITANCE_STOP:.6e} 0 2p uic",
              ".save v(ip) v(ip_src)", ".control", "set filetype=binary", "run", "write capacitance.raw", ".endc",
              ".end"]
    spice.run("\n".join(lines), folder, "capacitance", minutes=20)
    data = spice.read_raw(Path(folder) / "capacitance.raw")
    time = data["time"]
    cycles = 6
    start = CAPACITANCE_STOP - cycles * PERIOD
    grid = np.linspace(start, CAPACITANCE_STOP, 64 * cycles, endpoint=False)
    rotation = np.exp(-2j * np.pi * grid / PERIOD)
    pin = 2 * np.mean(np.interp(grid, time, data["v(ip)"]) * rotation)
    source = 2 * np.mean(np.interp(grid, time, data["v(ip_src)"]) * rotation)
    admittance = (source - pin) / 100.0 / pin
    return max(0.0, float(admittance.imag / (2 * np.pi / PERIOD)))


# DECK

def build_deck(corner, folder, views, boundary, load_farads):
    schedule = [(0.0, (boundary - 1) % 64)] + [(time, code) for time, code, _, _ in events(boundary)]
    load = f"{{{load_farads * 1e15:.3f}f*cscale}}"
    stop = stop_time()
    lines = [f"interpolator quadrant crossing at {boundary % 64}, {corner}", spice.header(corner),
             common.netlist(CELLS, views),
             "* BENCH SOURCES", common.bench_supplies(corner, folder),
             f"Vrst rst_src 0 {common.pwl([(0, 0), (RELEASE, 0), (RELEASE + 20e-12, 1)])}",
             "Rrst rst_src rst_n 100",
             common.code_sources("g", schedule, SKEW),
             "",
             "* CLOCK PATH",
             "Xclkrx ckip ckin ckqp ckqn ci_p ci_n cq_p cq_n nbias vdd vss clk_rx",
             "* The Q core's inputs and the M core's I inputs stay as their measured capacitance.",
             f"Cpi_q_ip ci_p vss {load}\nCpi_q_in ci_n vss {load}\nCpi_q_qp cq_p vss {load}\nCpi_q_qn cq_n vss {load}",
             "Xpi_i ci_p ci_n cq_p cq_n g5 g4 g3 g2 g1 g0 pii_p pii_n nbias vdd vss pi_core",
             f"Cpi_m_ip pii_p vss {load}\nCpi_m_in pii_n vss {load}",
             "Xbuf_i pii_p pii_n clki clkib vdd vss cml2cmos",
             "",
             "* DIVIDERS AND THE SLICER AND DEMULTIPLEXER CLOCK PINS",
             "Xdiv_i clki rst_n rst_i div_i clk1p5 vdd vss clk_div",
             "Xdiv_ib clkib rst_i rst_ib div_ib spare_ib vdd vss clk_div",
             f"Cpin_sa_i clki vss {SLICER_CLOCK_PIN}\nCpin_dmx_i clki vss {DEMUX_CLOCK_PIN}",
             f"Cpin_sa_ib clkib vss {SLICER_CLOCK_PIN}\nCpin_dmx_ib clkib vss {DEMUX_CLOCK_PIN}",
             f"Cpin_div_i div_i vss {LOGIC_PIN}\nCpin_div_ib div_ib vss {LOGIC_PIN}",
             "Cpin_c1p5 clk1p5 vss {1.5f*cscale}",
             "",
             "* WIRE LOADS"]
    wired = ["ci_p", "ci_n", "cq_p", "cq_n", "pii_p", "pii_n", "clki", "clkib", "rst_n", "rst_i", "rst_ib",
             "div_i", "div_ib", "clk1p5", "spare_ib"]
    lines += [f"Cw_{net} {net} vss {WIRE}" for net in wired]
    saved = ["v(pii_p)", "v(pii_n)", "v(clki)", "v(clkib)", "v(div_i)", "v(div_ib)", "v(rst_ib)"]
    saved += [f"v(g{bit})" for bit in range(6)]
    if "pi_core" not in views:
        saved.append("v(xpi_i.ckr)")
    lines += [".options method=gear reltol=1e-3 rshunt=1e10",
              f".tran 1p {stop:.6e} 0 2p uic",
              ".save " + " ".join(saved),
              ".control", "set filetype=binary", "run", "write quadrant.raw", ".endc", ".end"]
    return "\n".join(lines), schedule, stop


# ANALYSIS

def interval_faults(edges, period):
    """Extra edges (intervals under half a period) and missing ones (each whole period skipped)."""
    intervals = np.diff(edges)
    extra = int(np.count_nonzero(intervals < period / 2))
    missing = int(np.sum(np.maximum(0, np.round(intervals / period) - 1)))
    return extra, missing, intervals


def unwrapped_phase(schedule, times):
    """Expected delay of the interpolator output at each time, in steps, unwrapped across 63/0."""
    codes = [code for _, code in schedule]
    steps = np.concatenate([[codes[0]], codes[0] + np.cumsum(((np.diff(codes) + 32) % 64) - 32)])
    starts = np.array([start for start, _ in schedule])
    return steps[np.searchsorted(starts, times, side="right") - 1]


def analyse(data, vdd, schedule, boundary, stop, views):
    time = data["time"]
    result = {"boundary": f"{(boundary - 1) % 64}/{boundary % 64}"}
    clock = common.rising(time, data["v(clki)"], vdd / 2)
    clock = clock[clock > ANALYSIS_START]
    clockb = common.rising(time, data["v(clkib)"], vdd / 2)
    clockb = clockb[clockb > ANALYSIS_START]
    interpolator = common.rising(time, data["v(pii_p)"] - data["v(pii_n)"], 0.0)
    interpolator = interpolator[interpolator > ANALYSIS_START]

    # clock edges against the expected count
    faults = {}
    for name, edges in (("clk", clock), ("clkb", clockb), ("pi_output", interpolator)):
        extra, missing, intervals = interval_faults(edges, PERIOD)
        drift = (unwrapped_phase(schedule, [edges[-1] - 2 * PERIOD])[0]
                 - unwrapped_phase(schedule, [edges[0] - 2 * PERIOD])[0]) * STEP
        expected = int(round((edges[-1] - edges[0] - drift) / PERIOD)) + 1
        faults[name] = {"extra": extra, "missing": missing, "edges": int(len(edges)), "expected": expected,
                        "max_period_error_ps": round(1e12 * float(np.max(np.abs(intervals - PERIOD))), 2)}
    result["edges"] = faults

    # divider outputs: four clock edges between successive div4 rises
    slips = {}
    for name, output, edges in (("div_i", "v(div_i)", clock), ("div_ib", "v(div_ib)", clockb)):
        rises = common.rising(time, data[output], vdd / 2)
        rises = rises[rises > ANALYSIS_START + WORD]
        counts = [int(np.count_nonzero((edges > a) & (edges <= b))) for a, b in zip(rises[:-1], rises[1:])]
        period_error = np.abs(np.diff(rises) - WORD)
        slips[name] = {"slips": int(sum(count != 4 for count in counts)), "words": len(counts),
                       "max_word_error_ps": round(1e12 * float(period_error.max()), 2)}
    result["dividers"] = slips

    # phase step at each code change, and how near the change came to the core's register edge
    register = common.rising(time, data["v(xpi_i.ckr)"], vdd / 2) if "v(xpi_i.ckr)" in data else None
    steps = []
    for (when, code), (_, before_code) in zip(schedule[1:], schedule[:-1]):
        before = clock[clock < when][-1]
        after = clock[clock > when + 2.2 * PERIOD][0]
        cycles = round((after - before) / PERIOD)
        measured = (after - before - cycles * PERIOD) / STEP
        expected = ((code - before_code + 32) % 64) - 32
        changed = [bit for bit in range(6) if (common.gray(code) ^ common.gray(before_code)) >> bit & 1]
        launch = when + SKEW[changed[0]] + common.CODE_EDGE / 2
        row = {"time_ns": round(1e9 * when, 4), "code": code, "measured_steps": round(float(measured), 2),
               "expected_steps": expected, "changed_bit": changed[0]}
        if register is not None:
            row["launch_to_register_ps"] = round(1e12 * float(register[np.argmin(np.abs(register - launch))] - launch), 1)
        steps.append(row)
    result["steps"] = steps
    result["max_step_error"] = round(max(abs(row["measured_steps"] - row["expected_steps"]) for row in steps), 2)
    if register is not None:
        result["closest_launch_to_register_ps"] = min((row["launch_to_register_ps"] for row in steps), key=abs)
    return result


def run_boundary(task):
    """Simulate and score one boundary; CPU time is that of this worker's ngspice child."""
    corner, folder, views, boundary, load_farads, minutes = task
    views = set(views)
    deck, schedule, stop = build_deck(corner, folder, views, boundary, load_farads)
    digests = common.cell_digests(CELLS, views)
    name = f"crossing_{boundary % 64}"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, folder, name, minutes=minutes)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    raw = Path(folder) / f"{name}.raw"
    (Path(folder) / "quadrant.raw").replace(raw)
    data = spice.read_raw(raw)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{name} stopped at {data['time'][-1]:.4e} s, short of {stop:.4e} s")
    result = analyse(data, common.vdd_of(corner), schedule, boundary, stop, views)
    result["cpu_seconds"] = round((after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), 1)
    result["cells"] = digests
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", choices=sorted(spice.corners()))
    parser.add_argument("--behavioural", default="none", help="'all' or a comma list of cells to take from "
                        "tests/behavioural")
    parser.add_argument("--boundary", type=int, action="append", choices=BOUNDARIES)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--minutes", type=float, default=60)
    arguments = parser.parse_args()
    views = common.parse_views(arguments.behavioural, CELLS)
    tag = "behavioural" if views else "transistor"
    folder = Path(arguments.folder or common.BUILD / f"quadrant_{arguments.corner}_{tag}")
    folder.mkdir(parents=True, exist_ok=True)
    boundaries = arguments.boundary or list(BOUNDARIES)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    load = input_capacitance(arguments.corner, folder / "capacitance", views)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    load_cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    tasks = [(arguments.corner, folder / f"crossing_{boundary % 64}", sorted(views), boundary, load, arguments.minutes)
             for boundary in boundaries]
    with ProcessPoolExecutor(max_workers=max(1, min(2, arguments.jobs))) as pool:
        results = list(pool.map(run_boundary, tasks))
    cpu = load_cpu + sum(r["cpu_seconds"] for r in results)

    # an extra edge shows both as a short interval and in the count, so each is taken once
    extra_or_missing = sum(max(r["edges"][name]["extra"] + r["edges"][name]["missing"],
                               abs(r["edges"][name]["edges"] - r["edges"][name]["expected"]))
                           for r in results for name in ("clk", "clkb"))
    slips = sum(r["dividers"][name]["slips"] for r in results for name in ("div_i", "div_ib"))
    summary = {"corner": arguments.corner, "views": sorted(views) or "transistors", "folder": str(folder),
               "same_cells_in_every_run": all(r["cells"] == results[0]["cells"] for r in results),
               "pi_core_input_ff": round(load * 1e15, 2), "cpu_seconds": round(cpu, 1),
               "extra_or_missing_clock_edges": extra_or_missing, "divider_slips": slips,
               "boundaries": results}
    (folder / "result.json").write_text(json.dumps(summary, indent=1))

    print(f"{'crossing':>8} {'clk':>11} {'clkb':>11} {'pi out':>11} {'div_i':>6} {'div_ib':>6} "
          f"{'step err':>8} {'max period err ps':>17} {'closest launch ps':>17}")
    for r in results:
        edges = r["edges"]
        cells = [f"{edges[n]['edges']}/{edges[n]['expected']}" for n in ("clk", "clkb", "pi_output")]
        print(f"{r['boundary']:>8} {cells[0]:>11} {cells[1]:>11} {cells[2]:>11} "
              f"{r['dividers']['div_i']['slips']:>6} {r['dividers']['div_ib']['slips']:>6} {r['max_step_error']:>8} "
              f"{edges['clk']['max_period_error_ps']:>17} {r.get('closest_launch_to_register_ps', '-'):>17}")
    print(f"pi_core input capacitance = {summary['pi_core_input_ff']} fF")
    if not summary["same_cells_in_every_run"]:
        print("the cells changed between runs: " + json.dumps([r["cells"] for r in results]))
    print("cpu_seconds by run: capacitance " + f"{load_cpu:.1f}, "
          + ", ".join(f"{r['boundary']} {r['cpu_seconds']}" for r in results))
    print(f"cpu_seconds = {summary['cpu_seconds']}")
    print(f"extra_or_missing_clock_edges = {summary['extra_or_missing_clock_edges']}")
    print(f"divider_slips = {summary['divider_slips']}")


if __name__ == "__main__":
    main()
