import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from streams import PERIOD, ROOT, crossings, spice  # noqa: E402

EDGE = 15e-12
CLOCK_EDGE = 100e-12 + 2 * PERIOD
SETUP_OFFSETS = np.arange(-2, 26, 1.0)
HOLD_OFFSETS = np.arange(-14, 14, 1.0)


def build_deck(corner, buffer_delay, load):
    lines = [f"clk_div flip-flop timing, {corner}", spice.header(corner), spice.leaf_netlist(["clk_div"])]
    lines.append("Vdd vdd 0 {vdd}\nVss vss 0 0")
    lines.append(f"Vck ck_src 0 PULSE(0 {{vdd}} {100e-12 - EDGE / 2:.4e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4e} {PERIOD:.6e})")
    lines.append("Rck ck_src ck_pin 10")

    # The divider's clock buffer serves five flip-flops, so here it is copied in parallel
    # to keep the same load per stage for the 56 flip-flops of the sweep.
    lines.append("* CLOCK BUFFER AS IN THE DIVIDER")
    lines.append("Nc0n clkn ck_pin vss vss nmos_lvt l=20n nfin=2 m=12\nNc0p clkn ck_pin vdd vdd pmos_lvt l=20n nfin=2 m=12")
    lines.append("Nc1n ckp clkn vss vss nmos_lvt l=20n nfin=4 m=12\nNc1p ckp clkn vdd vdd pmos_lvt l=20n nfin=4 m=12")
    lines.append("Nc2n ckn ckp vss vss nmos_lvt l=20n nfin=5 m=12\nNc2p ckn ckp vdd vdd pmos_lvt l=20n nfin=5 m=12")
    lines.append("Cw_clkn clkn vss {0.15f*cscale}\nCw_ckp ckp vss {0.15f*cscale}\nCw_ckn ckn vss {0.15f*cscale}")

    lines.append("* SETUP: DATA RISES BEFORE THE EDGE")
    for k, offset in enumerate(SETUP_OFFSETS):
        t = CLOCK_EDGE + buffer_delay - offset * 1e-12
        lines.append(f"Vs{k} s_src{k} 0 PWL(0 0 {t - EDGE / 2:.4e} 0 {t + EDGE / 2:.4e} {{vdd}})")
        lines.append(f"Rs{k} s_src{k} s_d{k} 100")
        lines.append(f"Xs{k} s_d{k} ckp ckn s_q{k} s_qn{k} vdd vss clk_div_dff")
        lines.append(f"Cs{k} s_q{k} vss {load}")

    lines.append("* HOLD: DATA FALLS AFTER THE EDGE")
    for k, offset in enumerate(HOLD_OFFSETS):
        t = CLOCK_EDGE + buffer_delay + offset * 1e-12
        lines.append(f"Vh{k} h_src{k} 0 PWL(0 0 {CLOCK_EDGE - 100e-12:.4e} 0 {CLOCK_EDGE - 85e-12:.4e} {{vdd}} "
                     f"{t - EDGE / 2:.4e} {{vdd}} {t + EDGE / 2:.4e} 0)")
        lines.append(f"Rh{k} h_src{k} h_d{k} 100")
        lines.append(f"Xh{k} h_d{k} ckp ckn h_q{k} h_qn{k} vdd vss clk_div_dff")
        lines.append(f"Ch{k} h_q{k} vss {load}")

    probes = ["v(ck_pin)", "v(ckp)"] + [f"v(s_d{k}) v(s_q{k})" for k in range(len(SETUP_OFFSETS))]
    probes += [f"v(h_d{k}) v(h_q{k})" for k in range(len(HOLD_OFFSETS))]
    stop = CLOCK_EDGE + PERIOD * 0.9
    lines.append(f".tran 0.2p {stop:.6e} 0 0.5p uic")
    lines.append(".control\nrun\nset filetype=binary\nwrite flop.raw " + " ".join(probes) + "\n.endc\n.end")
    return "\n".join(lines), stop


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--load", type=float, default=1e-15)
    parser.add_argument("--folder", default=str(ROOT / "build" / "digital"))
    arguments = parser.parse_args()
    folder = Path(arguments.folder) / f"flop_{arguments.corner}"
    vdd = spice.corners()[arguments.corner]["vdd"]

    # first pass finds the clock buffer delay, second pass places the data around the inner edge
    buffer_delay = 20e-12
    for _ in range(2):
        deck, stop = build_deck(arguments.corner, buffer_delay, arguments.load)
        spice.run(deck, folder, "flop", minutes=10, stop_time=stop)
        data = spice.read_raw(folder / "flop.raw")
        time = data["time"]
        pin = crossings(time, data["v(ck_pin)"], vdd / 2, True)
        inner = crossings(time, data["v(ckp)"], vdd / 2, True)
        pin_edge = pin[np.argmin(abs(pin - CLOCK_EDGE))]
        inner_edge = inner[np.argmin(abs(inner - CLOCK_EDGE - buffer_delay))]
        buffer_delay = inner_edge - pin_edge

    setup_rows = []
    for k in range(len(SETUP_OFFSETS)):
        arrival = crossings(time, data[f"v(s_d{k})"], vdd / 2, True)[0]
        output = crossings(time, data[f"v(s_q{k})"], vdd / 2, True)
        output = output[output > inner_edge - 5e-12]
        setup_rows.append((1e12 * (inner_edge - arrival), 1e12 * (output[0] - inner_edge) if len(output) else None))
    captured = [row for row in setup_rows if row[1] is not None]
    clock_to_output = min(row[1] for row in captured)
    setup = min(row[0] for row in captured if row[1] <= 1.1 * clock_to_output)

    hold_rows = []
    for k in range(len(HOLD_OFFSETS)):
        release = crossings(time, data[f"v(h_d{k})"], vdd / 2, False)[-1]
        kept = data[f"v(h_q{k})"][np.searchsorted(time, inner_edge + 60e-12)] > vdd / 2
        hold_rows.append((1e12 * (release - inner_edge), bool(kept)))
    held = [row[0] for row in hold_rows if row[1]]
    if not held:
        raise SystemExit(f"{arguments.corner}: no hold offset captured the data, sweep {hold_rows}")
    hold = min(held)

    result = {"corner": arguments.corner, "load_fF": arguments.load * 1e15, "clock_buffer_ps": 1e12 * buffer_delay,
              "clock_to_output_ps": clock_to_output, "setup_ps": setup, "hold_ps": hold,
              "setup_sweep": setup_rows, "hold_sweep": hold_rows}
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    print(f"{arguments.corner}: clock buffer {result['clock_buffer_ps']:.1f} ps, clock-to-output "
          f"{clock_to_output:.1f} ps into {arguments.load * 1e15:.1f} fF, setup {setup:.1f} ps "
          f"(10% push-out), hold {hold:.1f} ps")


if __name__ == "__main__":
    main()
