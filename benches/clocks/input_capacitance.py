"""Small-signal input capacitance of the clk_rx and pi_core clock inputs at 6 GHz."""

import argparse

import numpy as np

import clocks
from clocks import spice

FREQUENCY = 6e9


def deck(corner):
    vdd = spice.corners()[corner]["vdd"]
    clock_mode = vdd - 0.15
    word = clocks.code_sources("g", 0)
    return f"""clock input capacitance
{spice.header(corner)}
{spice.leaf_netlist(["clk_rx", "pi_core"])}
Vsupply vdd 0 {{vdd}}
Vss vss 0 0
Vnbias nbias_src 0 {clocks.nbias_voltage(corner):.5f}
Rnbias nbias_src nbias 1k
{word}
* RECEIVER, ckip driven
Vckip ckip 0 dc 0.5 ac 1
Vckin ckin 0 0.5
Vckqp ckqp 0 0.5
Vckqn ckqn 0 0.5
Xrx ckip ckin ckqp ckqn rip rin rqp rqn nbias vdd vss clk_rx

* CORE, ip driven
Vip ip 0 dc {clock_mode:.4f} ac 1
Vin in 0 {clock_mode:.4f}
Vqp qp 0 {clock_mode:.4f}
Vqn qn 0 {clock_mode:.4f}
Xcore ip in qp qn g5 g4 g3 g2 g1 g0 outp outn nbias vdd vss pi_core
.option rshunt=1e10
.control
ac lin 1 {FREQUENCY} {FREQUENCY}
print imag(i(vckip)) imag(i(vip))
.endc
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args()
    log = spice.run(deck(args.corner), clocks.BUILD / args.corner, "input_capacitance", 5)
    values = {}
    for line in log.splitlines():
        for name in ("imag(i(vckip))", "imag(i(vip))"):
            if line.strip().startswith(name):
                values[name] = float(line.split("=")[1])
    if len(values) != 2:
        raise spice.SimulationError("the AC run printed no input current")
    for label, name in (("clk_rx ckip", "imag(i(vckip))"), ("pi_core ip", "imag(i(vip))")):
        capacitance = abs(values[name]) / (2 * np.pi * FREQUENCY)
        print(f"{args.corner} {label} input capacitance {capacitance * 1e15:.2f} fF")


if __name__ == "__main__":
    main()
