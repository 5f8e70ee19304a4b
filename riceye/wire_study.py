"""Doubled-wire study plot from the sign-off table of figures.

python -m riceye.wire_study build/signoff/lane/spec/values.csv doc/wire_study.png
"""

import csv
import sys
from pathlib import Path

CORNERS = ("typical", "slow", "slow_cold", "fast")
PANELS = (
    ("eye height at the CDR phase", "mVppd", (("eye_height", "eye_height_wire2", "lane"),)),
    ("worst residual offset after trim", "mV", (("data_offset", "data_offset_wire2", "data"),
                                                ("edge_offset", "edge_offset_wire2", "edge"),
                                                ("monitor_offset", "monitor_offset_wire2", "monitor"))),
    ("RDAC span error after calibration", "% of full scale", (("rdac_span", "rdac_span_wire2", "span"),)),
    ("RDAC INL and DNL", "LSB", (("rdac_inl", "rdac_inl_wire2", "INL"), ("rdac_dnl", "rdac_dnl_wire2", "DNL"))),
)


class StudyError(ValueError):
    pass


def place(where):
    """Corner name and parameters of a values.csv 'where' field, such as 'slow rscale=0.8 wire_scale=2'."""
    words = where.split()
    if not words or words[0] not in CORNERS:
        raise StudyError(f"unknown corner in {where!r}")
    params = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not value:
            raise StudyError(f"garbled parameter {word!r} in {where!r}")
        params[name] = float(value)
    return words[0], params


def read_values(path):
    """{row: {(corner, wire_scale): [values]}}, every value as measured (rscale points kept apart)."""
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StudyError(f"{path} has no row, where and value columns")
        for line in reader:
            corner, params = place(line["where"])
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise StudyError(f"{line['row']} at {line['where']}: value {line['value']!r} is not a number") from None
            wire = params.get("wire_scale", 1.0)
            rows.setdefault(line["row"], {}).setdefault((corner, wire), []).append(value)
    return rows


def worst(values):
    """The value of largest magnitude, for rows judged on a magnitude."""
    return max(values, key=abs)


def pairs(rows, single, doubled, pick=worst):
    """(wire 1, wire 2) figure of each corner; a missing point fails."""
    result = {}
    for corner in CORNERS:
        try:
            result[corner] = (pick(rows[single][(corner, 1.0)]), pick(rows[doubled][(corner, 2.0)]))
        except KeyError:
            raise StudyError(f"no {single} or {doubled} figure at {corner}") from None
    return result


def plot(rows, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), dpi=90)
    for panel, (title, unit, series) in zip(axes.flat, PANELS):
        panel.set_title(title, fontsize=9)
        if not any(single in rows or doubled in rows for single, doubled, _ in series):
            panel.text(0.5, 0.5, "not run by sign-off", ha="center", va="center", transform=panel.transAxes)
            panel.set_xticks([])
            panel.set_yticks([])
            continue
        for index, (single, doubled, label) in enumerate(series):
            pick = min if single == "eye_height" else worst
            found = pairs(rows, single, doubled, pick)
            positions = [corner_index + 0.25 * (index - (len(series) - 1) / 2) for corner_index in range(len(CORNERS))]
            panel.plot(positions, [abs(found[corner][0]) for corner in CORNERS], "o", color=f"C{index}",
                       label=f"{label}, wire 1x")
            panel.plot(positions, [abs(found[corner][1]) for corner in CORNERS], "s", mfc="none", color=f"C{index}",
                       label=f"{label}, wire 2x")
        panel.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
        panel.set_ylabel(unit, fontsize=8)
        panel.grid(alpha=0.3)
        panel.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m riceye.wire_study VALUES_CSV PNG", file=sys.stderr)
        return 2
    if not Path(argv[0]).is_file():
        print(f"wire study: {argv[0]} is missing", file=sys.stderr)
        return 1
    try:
        plot(read_values(argv[0]), argv[1])
    except StudyError as error:
        print(f"wire study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
