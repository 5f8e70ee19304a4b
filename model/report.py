import argparse
import sys

from model import cdr, eye, plots, pulse, sweep, tables


def figures(loaded, channel=None, rj_ps=1.0, plot=None):
    """The model's sign-off estimates on one corner's tables, with the noise and jitter they assume."""
    response = pulse.pulse_response(loaded, channel)
    statistical = eye.statistical_eye(response, loaded.noise_mv, rj_ps)
    emulated = sweep.emulate(loaded, eye=statistical, pulse=response, rj_ps=rj_ps)
    tolerance, _ = cdr.jitter_tolerance(loaded, pulse=response, eye=statistical, rj_ps=rj_ps)
    if plot:
        plots.statistical_eye(plot, statistical, f"CTLE output, {loaded.corner} tables, model estimate\n"
                              f"{loaded.noise_mv:g} mV rms noise, {rj_ps:g} ps rms random jitter")
    return {
        "noise_mv": loaded.noise_mv,
        "rj_ps": rj_ps,
        "pulse_main_mv": response[1].max() * 1e3,
        "eye_height_1e9_mv": statistical.eye_height_at(1e-9) * 1e3,
        "eye_height_1e12_mv": statistical.eye_height_at(1e-12) * 1e3,
        "eye_width_1e9_ui": statistical.eye_width_at(1e-9),
        "eye_width_1e12_ui": statistical.eye_width_at(1e-12),
        "jtol_uipp": tolerance,
        "sweep_icode": emulated.icode,
        "sweep_ratio": emulated.ratio,
        "reported_height_mv": emulated.reported_height_mv,
        "statistical_height_mv": emulated.statistical_height_mv,
        "report_height_error_pct": emulated.report_height_error_pct,
        "reported_width_ui": emulated.reported_width_ui,
        "statistical_width_ui": emulated.statistical_width_ui,
        "report_width_error_ui": emulated.report_width_error_ui,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.report")
    parser.add_argument("tables", help="tables JSON of one corner")
    parser.add_argument("--rj-ps", type=float, default=1.0)
    parser.add_argument("--plot", help="write the statistical eye with its bathtub to this PNG")
    args = parser.parse_args(argv)
    try:
        results = figures(tables.load(args.tables), rj_ps=args.rj_ps, plot=args.plot)
    except (tables.TableError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
