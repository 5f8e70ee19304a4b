"""The logic's own searches run in Icarus against transfers measured on transistors."""

import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TRIM_BENCH = ROOT / "benches" / "slicers" / "trim_tb.sv"
SLICERS = ("de", "do", "ee", "eo", "m")
CODES = 64
NOISE_MV = 1.0            # rms, input-referred, the model's slicer noise
MODES = {"both": 0, "data": 1, "monitor": 2}


class SearchError(RuntimeError):
    pass


# OFFSET TRIM

def transfer_array(transfers, mode):
    """(lanes, 5, 64) thresholds in microvolts from a list of {slicer: 64 thresholds in mV}."""
    needed = {"both": SLICERS, "data": SLICERS[:4], "monitor": ("m",)}[mode]
    if not len(transfers):
        raise SearchError("no transfers to search")
    table = np.zeros((len(transfers), len(SLICERS), CODES))
    for lane, transfer in enumerate(transfers):
        missing = [name for name in needed if name not in transfer]
        if missing:
            raise SearchError(f"lane {lane} has no transfer for {', '.join(missing)}")
        for index, name in enumerate(SLICERS):
            if name not in transfer:
                continue
            values = np.asarray(transfer[name], dtype=float)
            if values.shape != (CODES,):
                raise SearchError(f"lane {lane} slicer {name}: {values.size} codes, not {CODES}")
            if not np.all(np.isfinite(values)):
                raise SearchError(f"lane {lane} slicer {name}: a threshold is not a number")
            table[lane, index] = values
    return np.rint(table * 1e3).astype(int)


def parse_trim(log, lanes):
    if not re.search(r"^trim_tb finished", log, re.M):
        error = re.search(r"^trim_tb error: .*$", log, re.M)
        raise SearchError(error[0] if error else "the trim search did not reach its end")
    found = {}
    for match in re.finditer(r"^found lane (\d+) codes ((?:\d+ ){5})decisions (\d+)$", log, re.M):
        found[int(match[1])] = dict(zip(SLICERS, (int(word) for word in match[2].split())))
    missing = [lane for lane in range(lanes) if lane not in found]
    if missing:
        raise SearchError(f"the trim search reported no codes for lane {missing[0]}")
    return [found[lane] for lane in range(lanes)]


def offset_trim(transfers, mode="both", input_mv=0.0, noise_mv=NOISE_MV, seed=1, folder=None, rtl=RTL):
    """Codes that rtl/offset_trim.sv finds for each lane, as [{slicer: code}].

    transfers holds one {slicer: thresholds in mV at codes 0..63} for each lane. A decision is 1
    when input_mv plus a Gaussian draw of noise_mv rms exceeds the threshold at the code in force.
    Mode "both" runs the data and edge search and then the monitor alone, as the sequencer does.
    Mode "monitor" searches the monitor alone (msel 3) and returns only its code.
    """
    if mode not in MODES:
        raise SearchError(f"unknown search mode {mode!r}")
    table = transfer_array(transfers, mode)
    lanes = table.shape[0]
    source = Path(rtl) / "offset_trim.sv"
    if not source.is_file():
        raise SearchError(f"no {source}")
    if not TRIM_BENCH.is_file():
        raise SearchError(f"no {TRIM_BENCH}")
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        scratch = Path(scratch)
        (scratch / "transfers.txt").write_text("\n".join(str(value) for value in table.ravel()) + "\n")
        image = scratch / "trim_tb.vvp"
        command = ["iverilog", "-g2012", f"-Ptrim_tb.LANES={lanes}", "-s", "trim_tb", "-o", str(image),
                   str(TRIM_BENCH), str(source)]
        try:
            build = subprocess.run(command, capture_output=True, text=True)
            if build.returncode != 0 or not image.exists():
                raise SearchError(f"Icarus build of the trim search failed: {(build.stdout + build.stderr).strip()}")
            simulation = subprocess.run(["vvp", "-n", str(image), f"+transfers={scratch / 'transfers.txt'}",
                                         f"+input_uv={round(input_mv * 1e3)}", f"+noise_uv={round(noise_mv * 1e3)}",
                                         f"+seed={int(seed)}", f"+mode={MODES[mode]}"],
                                        capture_output=True, text=True)
        except FileNotFoundError as error:
            raise SearchError(f"{error.filename} is not installed") from None
        log = simulation.stdout + simulation.stderr
        if folder is not None:
            Path(folder, f"trim_search_{mode}.log").write_text(log)
    if simulation.returncode != 0:
        raise SearchError(f"the trim search stopped with exit code {simulation.returncode}")
    codes = parse_trim(log, lanes)
    if mode == "monitor":
        return [{"m": lane["m"]} for lane in codes]
    if mode == "data":
        return [{name: lane[name] for name in SLICERS[:4]} for lane in codes]
    return codes


def full_transfer(codes, thresholds_mv):
    """Thresholds at every code from a few measured codes, linear between them; the ends must be measured."""
    codes = np.asarray(codes, dtype=float)
    thresholds_mv = np.asarray(thresholds_mv, dtype=float)
    if codes.shape != thresholds_mv.shape or codes.ndim != 1 or codes.size < 2:
        raise SearchError("one threshold is needed for each of two or more codes")
    if codes[0] != 0 or codes[-1] != CODES - 1 or np.any(np.diff(codes) <= 0):
        raise SearchError("measured codes must rise from 0 to 63")
    if not np.all(np.isfinite(thresholds_mv)):
        raise SearchError("a measured threshold is not a number")
    return np.interp(np.arange(CODES), codes, thresholds_mv)
