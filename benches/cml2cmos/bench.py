"""Transient and AC bench of cml2cmos at one or more corners."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from riceye import spice  # noqa: E402
import buffer_clocks as clocks  # noqa: E402

FREQUENCY = 6e9
PERIOD = 1 / FREQUENCY
STOP = 5e-9
WINDOW = 10
CORNERS = ("typical", "slow", "slow_cold", "fast")

# SLICER, DIVIDER, DEMULTIPLEXER AND WIRE LOAD ON EACH OUTPUT
LOADS = {"strongarm": 4e-15, "clk_div": 1.5e-15, "demux14": 1.5e-15}
WIRE = 2e-15


def with_mismatch(netlist, seed):
    """The netlist with a threshold shift on every kit device, sigma 15 mV / sqrt(fins)."""
    generator = np.random.default_rng(seed)
    lines = []
    for line in netlist.splitlines():
        if line.startswith("N"):
            body = line.split(";")[0].rstrip()
            fins = 1
            for word in body.split()[6:]:
                key, _, value = word.partition("=")
                if key in ("nfin", "nf", "m"):
                    fins *= int(value)
            line = f"{body} delvtrand={generator.normal(0, 0.015 / np.sqrt(fins)):.5f}"
        lines.append(line)
    return "\n".join(lines)


def load_lines(net):
    lines = [f"Cl_{name}_{net} {net} 0 {value:.4g}" for name, value in LOADS.items()]
    lines.append(f"Cl_wire_{net} {net} 0 {{{WIRE:.4g}*cscale}}")
    return "\n".join(lines)


def transient_deck(corner, swing, common_mode, source_ohms, edge, source_farads=0.0, seed=None):
    netlist = spice.leaf_netlist(["cml2cmos"])
    if seed is not None:
        netlist = with_mismatch(netlist, seed)
    source_load = ""
    if source_farads:
        source_load = f"Csp inp 0 {{{source_farads:.4g}*cscale}}\nCsn inn 0 {{{source_farads:.4g}*cscale}}\n"
    flat = PERIOD / 2 - edge
    low, high = common_mode - swing / 2, common_mode + swing / 2
    return f"""cml2cmos transient bench
{spice.header(corner)}
{netlist}

* CML SOURCE
Vsp sp 0 PULSE({low:.4g} {high:.4g} 20p {edge:.4g} {edge:.4g} {flat:.9g} {PERIOD:.9g})
Vsn sn 0 PULSE({high:.4g} {low:.4g} 20p {edge:.4g} {edge:.4g} {flat:.9g} {PERIOD:.9g})
Rsp sp inp {{{source_ohms}*rscale}}
Rsn sn inn {{{source_ohms}*rscale}}
{source_load}
* DEVICE UNDER TEST
Vdd vdd 0 {{vdd}}
Xdut inp inn clk clkb vdd 0 cml2cmos
{load_lines("clk")}
{load_lines("clkb")}

.control
set filetype=binary
tran 0.25p {STOP} 0 0.25p
write deck.raw v(sp) v(sn) v(inp) v(inn) v(clk) v(clkb) i(Vdd) v(xdut.gp) v(xdut.gn) v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn)
.endc
.end
"""


def ac_deck(corner, common_mode):
    return f"""cml2cmos input admittance bench
{spice.header(corner)}
{spice.leaf_netlist(["cml2cmos"])}

Vdd vdd 0 {{vdd}}
Vip inp 0 {common_mode} ac 1
Vin inn 0 {common_mode}
Xdut inp inn clk clkb vdd 0 cml2cmos
{load_lines("clk")}
{load_lines("clkb")}

.control
ac lin 1 {FREQUENCY} {FREQUENCY}
print imag(i(Vip)) real(i(Vip))
.endc
.end
"""


def run_transient(corner, folder, swing=0.30, common_mode=0.55, source_ohms=700, edge=20e-12, name=None,
                  seed=None, source_farads=0.0):
    name = name or f"transient_{corner}"
    run_folder = Path(folder) / name
    deck = transient_deck(corner, swing, common_mode, source_ohms, edge, source_farads, seed)
    spice.run(deck, run_folder, "deck", minutes=10, stop_time=STOP)
    data = spice.read_raw(run_folder / "deck.raw")
    vdd = spice.corners()[corner]["vdd"]
    time = data["time"]
    start = STOP - WINDOW * PERIOD
    figures = clocks.clock_figures(time, data["v(clk)"], data["v(clkb)"], data["v(inp)"] - data["v(inn)"],
                                   vdd, PERIOD, start)
    current = -data["i(vdd)"]
    figures["supply_current"] = clocks.average(time, current, start, start + (WINDOW - 1) * PERIOD)
    figures["power"] = figures["supply_current"] * vdd

    # large-signal input capacitance at the fundamental, from the current through the source resistor
    rscale = spice.corners()[corner]["params"]["rscale"]
    pin = clocks.fundamental(time, data["v(inp)"], FREQUENCY, start, WINDOW - 1)
    source = clocks.fundamental(time, data["v(sp)"], FREQUENCY, start, WINDOW - 1)
    cscale = spice.corners()[corner]["params"]["cscale"]
    admittance = (source - pin) / (source_ohms * rscale) / pin - 2j * np.pi * FREQUENCY * source_farads * cscale
    figures["input_capacitance_large_signal"] = float(admittance.imag / (2 * np.pi * FREQUENCY))
    figures["input_swing_pp"] = float(np.ptp(data["v(inp)"][time > start]))
    figures["gate_swing_pp"] = float(np.ptp(data["v(xdut.gp)"][time > start]))
    figures["gate_bias"] = clocks.average(time, data["v(xdut.gp)"], start, start + (WINDOW - 1) * PERIOD)
    earlier = start - WINDOW * PERIOD
    figures["gate_bias_drift"] = figures["gate_bias"] - clocks.average(time, data["v(xdut.gp)"], earlier,
                                                                       earlier + (WINDOW - 1) * PERIOD)
    figures["gate_bias_unbalance"] = figures["gate_bias"] - clocks.average(time, data["v(xdut.gn)"], start,
                                                                           start + (WINDOW - 1) * PERIOD)
    figures["clk_low"] = float(data["v(clk)"][time > start].min())
    figures["clk_high"] = float(data["v(clk)"][time > start].max())
    return figures, data


def run_ac(corner, folder, common_mode=0.55):
    log = spice.run(ac_deck(corner, common_mode), Path(folder) / f"ac_{corner}", "deck", minutes=5)
    values = {}
    for line in log.splitlines():
        if "=" in line and ("imag(" in line or "real(" in line):
            key, value = line.split("=")
            values[key.strip().split("(")[0]] = float(value)
    if set(values) != {"imag", "real"}:
        raise spice.SimulationError("AC run printed no input current")
    # ngspice's branch current flows into the source's positive node, so the pin draws -i
    return -values["imag"] / (2 * np.pi * FREQUENCY)


def report(corner, figures, small_signal):
    ps = 1e12
    return {
        "corner": corner,
        "duty_error_clk_ps": round(figures["duty_error_clk"] * ps, 2),
        "duty_error_clkb_ps": round(figures["duty_error_clkb"] * ps, 2),
        "rise_spacing_error_ps": round(figures["rise_spacing_error"] * ps, 2),
        "skew_clk_rise_to_clkb_fall_ps": round(figures["skew_clk_rise"] * ps, 2),
        "skew_clk_fall_to_clkb_rise_ps": round(figures["skew_clk_fall"] * ps, 2),
        "delay_rise_ps": round(figures["delay_rise"] * ps, 2),
        "delay_fall_ps": round(figures["delay_fall"] * ps, 2),
        "rise_20_80_ps": round(figures["rise_clk"] * ps, 2),
        "fall_80_20_ps": round(figures["fall_clk"] * ps, 2),
        "supply_current_ua": round(figures["supply_current"] * 1e6, 1),
        "power_uw": round(figures["power"] * 1e6, 1),
        "input_capacitance_ff": round(small_signal * 1e15, 2),
        "input_capacitance_6ghz_large_signal_ff": round(figures["input_capacitance_large_signal"] * 1e15, 2),
        "input_swing_pp_mv": round(figures["input_swing_pp"] * 1e3, 1),
        "gate_swing_pp_mv": round(figures["gate_swing_pp"] * 1e3, 1),
        "gate_bias_mv": round(figures["gate_bias"] * 1e3, 1),
        "gate_bias_drift_mv": round(figures["gate_bias_drift"] * 1e3, 2),
        "gate_bias_p_less_n_mv": round(figures["gate_bias_unbalance"] * 1e3, 2),
        "clk_low_mv": round(figures["clk_low"] * 1e3, 1),
        "clk_high_mv": round(figures["clk_high"] * 1e3, 1),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--swing", type=float, default=0.30, help="single-ended swing, V peak to peak")
    parser.add_argument("--common-mode", type=float, default=0.55)
    parser.add_argument("--source-ohms", type=float, default=700.0)
    parser.add_argument("--edge", type=float, default=20e-12, help="source 0-100 %% edge time, s")
    parser.add_argument("--source-farads", type=float, default=0.0, help="source's own load on each pin, F")
    parser.add_argument("--slicer-farads", type=float, default=LOADS["strongarm"], help="slicer clock pin load, F")
    parser.add_argument("--folder", default=str(ROOT / "build" / "cml2cmos"))
    parser.add_argument("--tag", default="")
    parser.add_argument("--plot", action="store_true")
    parser.add_argument("--mismatch-seeds", type=int, default=0, help="also run this many fixed mismatch seeds")
    arguments = parser.parse_args()
    LOADS["strongarm"] = arguments.slicer_farads

    results = []
    for corner in arguments.corner or ["typical"]:
        name = f"transient_{corner}{arguments.tag}"
        figures, data = run_transient(corner, arguments.folder, arguments.swing, arguments.common_mode,
                                      arguments.source_ohms, arguments.edge, name,
                                      source_farads=arguments.source_farads)
        small_signal = run_ac(corner, arguments.folder, arguments.common_mode)
        row = report(corner, figures, small_signal)
        row.update(swing=arguments.swing, common_mode=arguments.common_mode, source_ohms=arguments.source_ohms,
                   edge_ps=round(arguments.edge * 1e12, 1), source_ff=round(arguments.source_farads * 1e15, 1),
                   slicer_ff=round(arguments.slicer_farads * 1e15, 2))
        results.append(row)
        print(json.dumps(row))
        if arguments.plot:
            plot(data, Path(arguments.folder) / f"{name}.png")
        if arguments.mismatch_seeds:
            row = mismatch_summary(corner, arguments, name)
            results.append(row)
            print(json.dumps(row))
    Path(arguments.folder, f"results{arguments.tag}.json").write_text(json.dumps(results, indent=1))


def mismatch_summary(corner, arguments, name):
    keys = ("duty_error_clk", "duty_error_clkb", "rise_spacing_error", "skew_clk_rise", "delay_rise")
    samples = {key: [] for key in keys}
    for seed in range(1, arguments.mismatch_seeds + 1):
        figures, _ = run_transient(corner, arguments.folder, arguments.swing, arguments.common_mode,
                                   arguments.source_ohms, arguments.edge, f"{name}_seed{seed}", seed,
                                   arguments.source_farads)
        for key in keys:
            samples[key].append(figures[key])
    row = {"corner": corner, "mismatch_seeds": arguments.mismatch_seeds}
    for key in keys:
        values = np.array(samples[key]) * 1e12
        row[f"{key}_mean_ps"] = round(float(values.mean()), 2)
        row[f"{key}_sigma_ps"] = round(float(values.std(ddof=1)), 2)
        row[f"{key}_worst_ps"] = round(float(values[np.argmax(np.abs(values))]), 2)
    return row


def plot(data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    time = data["time"] * 1e12
    shown = time > (STOP - 3 * PERIOD) * 1e12
    figure, axes = plt.subplots(3, 1, figsize=(9, 9), sharex=True)
    for key in ("v(inp)", "v(inn)"):
        axes[0].plot(time[shown], data[key][shown], label=key)
    for key in ("v(xdut.gp)", "v(xdut.gn)", "v(xdut.ap)", "v(xdut.an)"):
        axes[1].plot(time[shown], data[key][shown], label=key)
    for key in ("v(xdut.bp)", "v(xdut.bn)", "v(clk)", "v(clkb)"):
        axes[2].plot(time[shown], data[key][shown], label=key)
    for axis in axes:
        axis.legend(loc="upper right", fontsize=7)
        axis.grid(True)
    axes[-1].set_xlabel("time (ps)")
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    main()
