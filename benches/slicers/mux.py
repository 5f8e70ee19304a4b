"""mon_mux: select function, series resistance, and loss at 6 GHz into the monitor slicer.

python benches/slicers/mux.py --corner slow [--common-mode 0.54]

The CTLE net sits at the lane's CTLE output common mode of the corner behind CTLE2's output
resistance, unless --common-mode sets a common mode and the old 600 ohm source.
"""
import sys

import numpy as np

import slicer_deck as bench

CTLE_DIFFERENTIAL = 0.05
REFERENCE_DIFFERENTIAL = 0.0635
EXPECTED = {0: ("ctlep", "ctlen"), 1: ("vrefp", "vrefn"), 2: ("vrefn", "vrefp"), 3: ("middle", "middle")}
REFERENCE_OHMS = 1000


def deck(corner, select, analysis, name):
    high, low = (1 if select & 2 else 0), (1 if select & 1 else 0)
    reference_p = bench.INPUT_CM + REFERENCE_DIFFERENTIAL / 2
    reference_n = bench.INPUT_CM - REFERENCE_DIFFERENTIAL / 2
    lines = ["* mon_mux bench", bench.header(corner), bench.netlist(["mon_mux", "strongarm_mon"]),
             "Vdd vdd 0 {vdd}",
             f"Vcp cp 0 dc {bench.INPUT_CM + CTLE_DIFFERENTIAL / 2} ac 0.5", f"Rcp cp ctlep {bench.CTLE_OHMS}",
             f"Vcn cn 0 dc {bench.INPUT_CM - CTLE_DIFFERENTIAL / 2} ac -0.5", f"Rcn cn ctlen {bench.CTLE_OHMS}",
             f"Vrp rp 0 {reference_p}", f"Rrp rp vrefp {REFERENCE_OHMS}", "Crp vrefp 0 {200f*cscale}",
             f"Vrn rn 0 {reference_n}", f"Rrn rn vrefn {REFERENCE_OHMS}", "Crn vrefn 0 {200f*cscale}",
             f"Vs1 s1 0 {'{vdd}' if high else 0}", f"Vs0 s0 0 {'{vdd}' if low else 0}",
             "X1 ctlep ctlen vrefp vrefn s1 s0 outp outn vdd 0 mon_mux",
             "Vclk clk 0 0", f"Vref refp 0 {bench.INPUT_CM}", "Vrefn refn 0 " + f"{bench.INPUT_CM}",
             "Vt5 t5 0 {vdd}", "Vt4 t4 0 0", "Vt3 t3 0 0", "Vt2 t2 0 0", "Vt1 t1 0 0", "Vt0 t0 0 0",
             "X2 outp outn refp refn clk t5 t4 t3 t2 t1 t0 dp dn vdd 0 strongarm_mon",
             f"Cdp dp 0 {bench.OUTPUT_LOAD}", f"Cdn dn 0 {bench.OUTPUT_LOAD}",
             analysis, ".control", "run",
             f"write {name}.raw v(outp) v(outn) v(ctlep) v(ctlen) v(vrefp) v(vrefn) i(vcp)", ".endc"]
    return "\n".join(lines) + "\n"


def monitor_kickback(corner):
    """Differential kickback of the clocked monitor alone on the CTLE net (10 fF of route a side) through the mux."""
    differentials = [0.02, -0.02] * 4
    text, stop = bench.slicer_deck(corner, "strongarm_mon", differentials, [32] * len(differentials),
                                   [0.0] * len(differentials), title="monitor kickback through mon_mux",
                                   probes="v(ctlep) v(ctlen)", time_step=0.5e-12)
    name = f"mux_kickback_{corner}"
    data = bench.run(text.replace("{NAME}", name), name, stop)
    time = data["time"]
    sources = np.interp(time, *bench.staircase(differentials))
    error = np.abs(data["v(ctlep)"] - data["v(ctlen)"] - sources)
    worst = 0.0
    for cycle in range(2, len(differentials)):
        window = (time >= bench.edge_time(cycle) - 10e-12) & \
                 (time <= bench.edge_time(cycle) + bench.PERIOD / 2 + bench.SETTLE)
        worst = max(worst, np.max(error[window]))
    return worst


def main(argv):
    corner = bench.corner_argument(argv)
    bench.lane_drive(corner, argv)
    failures = 0
    for select, (want_p, want_n) in EXPECTED.items():
        name = f"mux_op_{select}_{corner}"
        data = bench.run(deck(corner, select, ".op", name), name, None)
        nodes = {node: float(data[f"v({node})"][0]) for node in ("ctlep", "ctlen", "vrefp", "vrefn")}
        nodes["middle"] = (nodes["vrefp"] + nodes["vrefn"]) / 2
        error = max(abs(float(data["v(outp)"][0]) - nodes[want_p]), abs(float(data["v(outn)"][0]) - nodes[want_n]))
        print(f"mux_select{select}_error_mv = {error * 1e3:.3f}")
        if select == 3:
            print(f"mux_select3_differential_uv = {(data['v(outp)'][0] - data['v(outn)'][0]) * 1e6:.3f}")
        failures += error > 1e-3

    name = f"mux_ac_{corner}"
    data = bench.run(deck(corner, 0, ".ac lin 1 6e9 6e9", name), name, None)
    gain = abs(data["v(outp)"][0] - data["v(outn)"][0]) / abs(data["v(ctlep)"][0] - data["v(ctlen)"][0])
    print(f"mux_loss_6ghz_db = {-20 * np.log10(gain):.3f}")
    load = abs((data["i(vcp)"][0]).imag) / (2 * np.pi * 6e9)
    print(f"ctle_pin_capacitance_with_monitor_ff = {load * 1e15:.3f}")

    name = f"mux_resistance_{corner}"
    text = deck(corner, 0, ".op", name).replace("X2 outp", "Itest 0 outp 1u\nX2 outp")
    with_current = bench.run(text, name, None)
    without = bench.run(deck(corner, 0, ".op", name + "_base"), name + "_base", None)
    resistance = (float(with_current["v(outp)"][0]) - float(with_current["v(ctlep)"][0])
                  - float(without["v(outp)"][0]) + float(without["v(ctlep)"][0])) / 1e-6
    print(f"mux_series_resistance_ohm = {resistance:.0f}")
    print(f"monitor_kickback_on_ctle_net_differential_mv = {monitor_kickback(corner) * 1e3:.2f}")
    if failures:
        raise SystemExit(f"{failures} select states do not route as specified")


if __name__ == "__main__":
    main(sys.argv)
