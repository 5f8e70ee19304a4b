import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import streams  # noqa: E402
from streams import PERIOD, ROOT, START, spice  # noqa: E402


def one_point(corner, release, folder, words):
    ramp_start = int((release - START) / PERIOD) + 22
    measure_from = START + (ramp_start + 2) * PERIOD
    stop = measure_from + (words + 1.5) * 4 * PERIOD
    deck, edges, bits, _ = streams.build_deck(corner, release, 0, stop, ramp_start, {})
    spice.run(deck, folder, "streams", minutes=40, stop_time=stop)
    data = spice.read_raw(Path(folder) / "streams.raw")
    vdd = spice.corners()[corner]["vdd"]
    result = streams.analyse(data, edges, bits, vdd, release, measure_from)
    result["release_ps"] = release * 1e12
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--points", type=int, default=12)
    parser.add_argument("--words", type=int, default=2)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "digital"))
    arguments = parser.parse_args()

    base = 1000e-12
    releases = base + np.arange(arguments.points) * PERIOD / arguments.points
    folders = [Path(arguments.folder) / f"reset_{arguments.corner}_{k:02d}" for k in range(arguments.points)]
    with ThreadPoolExecutor(max_workers=min(arguments.jobs, 2)) as pool:
        results = list(pool.map(lambda pair: one_point(arguments.corner, pair[0], pair[1], arguments.words),
                                zip(releases, folders)))

    print(f"{'release ps':>10} {'I start':>7} " + " ".join(f"{s:>5}" for s in streams.STREAMS[1:])
          + "   phase mod 4     words   worst hop setup/hold ps")
    good = True
    for result in results:
        starts = result["start_edge"]
        hops = [h for h in result["hops"].values() if h]
        worst = (min(h["setup_ps"] for h in hops), min(h["hold_ps"] for h in hops)) if hops else (None, None)
        phases = "".join(str(result.get("start_phase", {}).get(s, "-")) for s in streams.STREAMS)
        ok = result["start_ok"] and result["words_ok"] and len(hops) == 4
        good &= ok
        print(f"{result['release_ps']:10.1f} {starts['i']:7d} "
              + " ".join(f"{starts[s] - starts['i']:+5d}" for s in streams.STREAMS[1:])
              + f"   {phases:>11} {'ok' if result['words_ok'] else 'WRONG':>9}   {worst[0]:.1f} / {worst[1]:.1f}"
              + ("" if ok else "   FAIL"))
    summary = Path(arguments.folder) / f"reset_sweep_{arguments.corner}.json"
    summary.write_text(json.dumps(results, indent=1, default=float))
    print("all points start in the same count phase" if good else "FAILED")
    sys.exit(0 if good else 1)


if __name__ == "__main__":
    main()
