"""Model bench: block characterisation at the corner, then the model's estimates on those tables."""

import math
import os
import sys
import time
from pathlib import Path

from riceye import characterise, spice

RJ_PS = 1.0
MODEL_FUNCTIONS = [("model.tables", "load"), ("model.pulse", "pulse_response"), ("model.eye", "statistical_eye"),
                   ("model.sweep", "emulate"), ("model.cdr", "jitter_tolerance")]


class ModelMissing(RuntimeError):
    pass


def model_functions():
    """The model's entry points by module and name; a missing one is named in the error."""
    import importlib

    found = {}
    for module_name, name in MODEL_FUNCTIONS:
        try:
            module = importlib.import_module(module_name)
        except ImportError as error:
            raise ModelMissing(f"{module_name} cannot be imported: {error}") from error
        if not callable(getattr(module, name, None)):
            raise ModelMissing(f"{module_name}.{name} is missing")
        found[name] = getattr(module, name)
    return found


def report_errors(height_pct, width_ui):
    """The rows take the magnitudes, since the limits hold either sign; the signed errors follow."""
    return [("report_height_error_pct", abs(height_pct)), ("report_width_error_ui", abs(width_ui)),
            ("report_height_error_signed_pct", height_pct), ("report_width_error_signed_ui", width_ui)]


def estimates(tables_path, rj_ps=RJ_PS):
    functions = model_functions()
    loaded = functions["load"](tables_path)
    response = functions["pulse_response"](loaded)
    eye = functions["statistical_eye"](response, loaded.noise_mv, rj_ps)
    emulated = functions["emulate"](loaded, eye=eye, pulse=response, rj_ps=rj_ps)
    tolerance, _ = functions["jitter_tolerance"](loaded, pulse=response, eye=eye, rj_ps=rj_ps)
    return report_errors(emulated.report_height_error_pct, emulated.report_width_error_ui) + [
        ("jtol_uipp", tolerance),
        ("eye_width_1e12_ui", eye.eye_width_at(1e-12)),
        ("eye_height_1e12_mv", eye.eye_height_at(1e-12) * 1e3),
        ("model_noise_mv", loaded.noise_mv),
        ("model_rj_ps", rj_ps),
    ]


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "model" / corner)
    started = time.process_time()
    try:
        tables = characterise.characterise(corner, folder)
    except (OSError, spice.SimulationError, ValueError) as error:
        print(f"model bench: characterisation failed at {corner}: {error}", file=sys.stderr)
        return 1
    try:
        results = estimates(folder / "tables.json")
    except ModelMissing as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    except (ValueError, ArithmeticError, AttributeError, TypeError) as error:
        print(f"model bench: the model failed on the {corner} tables: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    results += characterise.figures(tables)
    results.append(("model_bench_cpu_s", time.process_time() - started + characterise.child_seconds()))
    failed = False
    for name, value in results:
        try:
            number = float(value)
        except (TypeError, ValueError):
            number = math.nan
        if not math.isfinite(number):
            print(f"model bench: {name} is {value!r}", file=sys.stderr)
            failed = True
            continue
        print(f"{name} = {number:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
