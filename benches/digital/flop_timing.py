import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from streams import PERIOD, ROOT, crossings, spice  # noqa: E402

EDGE = 15e-12
CLOCK_EDGE = 100e-12 + 2 * PERIOD
SETUP_OFFSETS = np.arange(-2, 46, 1.0)
HOLD_OFFSETS = np.arange(-14, 14, 1.0)
FLOPS = ["clk_div_flop", "demux14_outflop"]
SENSES = ["r", "f"]


def instance(name, data, output, flop):
    if flop == "demux14_outflop":
        return f"X{name} {data} ckp ckn vss {output} vdd vss demux14_outflop"
    return f"X{name} {data} ckp {output} vdd vss {flop}"


def build_deck(corner, buffer_delay, load, flop):
    lines = [f"{flop} flip-flop timing, {corner}", spice.header(corner), spice.leaf_netlist(["clk_div", "demux14"])]
    lines.append("Vdd vdd 0 {vdd}\nVss vss 0 0")
    lines.append(f"Vck ck_src 0 PULSE(0 {{vdd}} {100e-12 - EDGE / 2:.4e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4e} {PERIOD:.6e})")
    lines.append("Rck ck_src ck_pin 10")

    # The divider's clock buffer serves four flip-flops, so here it is copied in parallel
    # to keep the same load per stage for the 112 flip-flops of the sweep.
    lines.append("* CLOCK BUFFER AS IN THE DIVIDER")
    lines.append("Nc0n ckn ck_pin vss vss nmos_lvt l=20n nfin=2 m=28\nNc0p ckn ck_pin vdd vdd pmos_lvt l=20n nfin=2 m=28")
    lines.append("Nc1n ckp ckn vss vss nmos_lvt l=20n nfin=4 m=28\nNc1p ckp ckn vdd vdd pmos_lvt l=20n nfin=4 m=28")
    lines.append("Cw_ckn ckn vss {0.15f*cscale}\nCw_ckp ckp vss {0.15f*cscale}")

    # A true single-phase flop has its hard setup on a falling input and its hard hold on a
    # rising input, so both directions are swept.
    for sense in SENSES:
        low, high = ("0", "{vdd}") if sense == "r" else ("{vdd}", "0")
        lines.append(f"* SETUP: DATA {'RISES' if sense == 'r' else 'FALLS'} BEFORE THE EDGE")
        for k, offset in enumerate(SETUP_OFFSETS):
            t = CLOCK_EDGE + buffer_delay - offset * 1e-12
            lines.append(f"Vs{sense}{k} s{sense}_src{k} 0 PWL(0 {low} {t - EDGE / 2:.4e} {low} {t + EDGE / 2:.4e} {high})")
            lines.append(f"Rs{sense}{k} s{sense}_src{k} s{sense}_d{k} 100")
            lines.append(instance(f"s{sense}{k}", f"s{sense}_d{k}", f"s{sense}_q{k}", flop))
            lines.append(f"Cs{sense}{k} s{sense}_q{k} vss {load}")

        lines.append(f"* HOLD: DATA {'FALLS' if sense == 'r' else 'RISES'} AFTER THE EDGE")
        for k, offset in enumerate(HOLD_OFFSETS):
            t = CLOCK_EDGE + buffer_delay + offset * 1e-12
            lines.append(f"Vh{sense}{k} h{sense}_src{k} 0 PWL(0 {low} {CLOCK_EDGE - 100e-12:.4e} {low} "
                         f"{CLOCK_EDGE - 85e-12:.4e} {high} {t - EDGE / 2:.4e} {high} {t + EDGE / 2:.4e} {low})")
            lines.append(f"Rh{sense}{k} h{sense}_src{k} h{sense}_d{k} 100")
            lines.append(instance(f"h{sense}{k}", f"h{sense}_d{k}", f"h{sense}_q{k}", flop))
            lines.append(f"Ch{sense}{k} h{sense}_q{k} vss {load}")

    probes = ["v(ck_pin)", "v(ckp)"]
    for sense in SENSES:
        probes += [f"v(s{sense}_d{k}) v(s{sense}_q{k})" for k in range(len(SETUP_OFFSETS))]
        probes += [f"v(h{sense}_d{k}) v(h{sense}_q{k})" for k in range(len(HOLD_OFFSETS))]
    stop = CLOCK_EDGE + PERIOD * 0.9
    lines.append(f".tran 0.2p {stop:.6e} 0 0.5p uic")
    lines.append(".control\nrun\nset filetype=binary\nwrite flop.raw " + " ".join(probes) + "\n.endc\n.end")
    return "\n".join(lines), stop


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--flop", default="clk_div_flop", choices=FLOPS)
    parser.add_argument("--load", type=float, default=1e-15)
    parser.add_argument("--folder", default=str(ROOT / "build" / "digital"))
    arguments = parser.parse_args()
    folder = Path(arguments.folder) / f"flop_{arguments.flop}_{arguments.corner}"
    vdd = spice.corners()[arguments.corner]["vdd"]

    # first pass finds the clock buffer delay, second pass places the data around the inner edge
    buffer_delay = 20e-12
    for _ in range(2):
        deck, stop = build_deck(arguments.corner, buffer_delay, arguments.load, arguments.flop)
        spice.run(deck, folder, "flop", minutes=10, stop_time=stop)
        data = spice.read_raw(folder / "flop.raw")
        time = data["time"]
        pin = crossings(time, data["v(ck_pin)"], vdd / 2, True)
        inner = crossings(time, data["v(ckp)"], vdd / 2, True)
        pin_edge = pin[np.argmin(abs(pin - CLOCK_EDGE))]
        inner_edge = inner[np.argmin(abs(inner - CLOCK_EDGE - buffer_delay))]
        buffer_delay = inner_edge - pin_edge

    # both flops invert, so a captured 1 is a falling output
    setup_rows, hold_rows, setup, hold, clock_to_output = {}, {}, {}, {}, {}
    for sense in SENSES:
        rising = sense == "r"
        rows = []
        for k in range(len(SETUP_OFFSETS)):
            arrival = crossings(time, data[f"v(s{sense}_d{k})"], vdd / 2, rising)[0]
            output = crossings(time, data[f"v(s{sense}_q{k})"], vdd / 2, not rising)
            output = output[output > inner_edge - 5e-12]
            rows.append((1e12 * (inner_edge - arrival), 1e12 * (output[0] - inner_edge) if len(output) else None))
        captured = [row for row in rows if row[1] is not None]
        clock_to_output[sense] = min(row[1] for row in captured)
        setup[sense] = min(row[0] for row in captured if row[1] <= 1.1 * clock_to_output[sense])
        setup_rows[sense] = rows

        rows = []
        for k in range(len(HOLD_OFFSETS)):
            release = crossings(time, data[f"v(h{sense}_d{k})"], vdd / 2, not rising)[-1]
            level = data[f"v(h{sense}_q{k})"][np.searchsorted(time, inner_edge + 60e-12)]
            rows.append((1e12 * (release - inner_edge), bool(level < vdd / 2 if rising else level > vdd / 2)))
        held = [row[0] for row in rows if row[1]]
        if not held:
            raise SystemExit(f"{arguments.corner}: no hold offset kept the data, sweep {rows}")
        hold[sense] = min(held)
        hold_rows[sense] = rows

    result = {"corner": arguments.corner, "flop": arguments.flop, "load_fF": arguments.load * 1e15,
              "clock_buffer_ps": 1e12 * buffer_delay, "clock_to_output_ps": clock_to_output,
              "setup_ps": setup, "hold_ps": hold, "setup_sweep": setup_rows, "hold_sweep": hold_rows}
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    print(f"{arguments.corner} {arguments.flop}: clock buffer {result['clock_buffer_ps']:.1f} ps, into "
          f"{arguments.load * 1e15:.2f} fF, (capturing 1 / capturing 0) clock-to-output {clock_to_output['r']:.1f} / "
          f"{clock_to_output['f']:.1f} ps, setup {setup['r']:.1f} / {setup['f']:.1f} ps (10% push-out), "
          f"hold {hold['r']:.1f} / {hold['f']:.1f} ps")


if __name__ == "__main__":
    main()
