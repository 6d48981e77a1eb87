# ------------------------------------------------------------------------------
# report.py  tables, histograms and the bias Monte Carlo report
# ------------------------------------------------------------------------------

import bisect
import math
import textwrap
from pathlib import Path

from vouko.sim.bias import BENCH, TEMP, VDD

BIN_WIDTH  = 0.2
BAR_WIDTH  = 50
TEXT_WIDTH = 78
RULE       = ".. " + "-" * 77


# ------------------------------------------------------------------------------
# Figure table
# ------------------------------------------------------------------------------

COLUMNS = ("figure", "mean %", "sigma %", "mean+3sigma %", "worst %", "sample")


def table_rows(spreads):
    rows = []
    for spread in spreads:
        rows.append((spread.figure, f"{spread.mean:.4f}", f"{spread.sigma:.4f}",
                     f"{spread.three_sigma:.4f}", f"{spread.worst:.4f}", str(spread.worst_sample)))
    return rows


def _widths(rows):
    return [max(len(row[column]) for row in [COLUMNS, *rows]) for column in range(len(COLUMNS))]


def _line(row, widths):
    cells = [row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])]
    return "  ".join(cells).rstrip()


def table_text(spreads):
    rows = table_rows(spreads)
    widths = _widths(rows)
    return "\n".join(_line(row, widths) for row in [COLUMNS, *rows])


def table_rst(spreads):
    rows = table_rows(spreads)
    widths = _widths(rows)
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, _line(COLUMNS, widths), rule]
    lines += [_line(row, widths) for row in rows]
    return "\n".join(lines + [rule])


# ------------------------------------------------------------------------------
# Histogram
# ------------------------------------------------------------------------------

def bins(limit, width=BIN_WIDTH):
    """Bin edges from 0 to the limit, then one bin for everything above it."""
    count = round(limit / width)
    if count < 1 or not math.isclose(count * width, limit):
        raise ValueError(f"limit {limit} is not a whole number of {width} % bins")
    return [round(index * width, 9) for index in range(count + 1)]


def histogram_counts(values, edges):
    """Samples per bin, the last bin holding every value at or above the limit."""
    counts = [0] * len(edges)
    for value in values:
        counts[max(0, bisect.bisect_right(edges, value) - 1)] += 1
    return counts


def histogram_text(values, limit, three_sigma, width=BIN_WIDTH):
    edges = bins(limit, width)
    counts = histogram_counts(values, edges)
    per_mark = max(1, math.ceil(max(counts) / BAR_WIDTH))

    heading = ("ratio_err_pct (%)", "samples")
    labels = [f"{low:.1f} to {high:.1f}" for low, high in zip(edges[:-1], edges[1:])]
    labels.append(f"{edges[-1]:.1f} and above")
    label_width = max(len(label) for label in [heading[0], *labels])
    count_width = len(heading[1])

    lines = [f"{heading[0].ljust(label_width)}  {heading[1]}  one # per {per_mark} "
             f"sample{'s' if per_mark > 1 else ''}"]
    for index, (label, count) in enumerate(zip(labels, counts)):
        bar = "#" * math.ceil(count / per_mark)
        notes = []
        if index < len(edges) - 1 and edges[index] <= three_sigma < edges[index + 1]:
            notes.append("mean + 3 sigma")
        if index == len(edges) - 1:
            notes.append("above the limit")
        note = f"  <- {', '.join(notes)}" if notes else ""
        lines.append(f"{label.ljust(label_width)}  {str(count).rjust(count_width)}  {bar}{note}".rstrip())
    return "\n".join(lines)


def write_png(values, limit, three_sigma, path, width=BIN_WIDTH):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    edges = bins(limit, width)
    top = max(edges[-1] + width, max(values) + width)
    figure, axes = pyplot.subplots(figsize=(7, 4))
    axes.hist(values, bins=edges + [top], color="tab:blue", edgecolor="white")
    axes.axvline(three_sigma, color="tab:orange", label=f"mean + 3 sigma {three_sigma:.2f} %")
    axes.axvline(limit, color="tab:red", label=f"limit {limit:g} %")
    axes.set_xlabel("ratio_err_pct (%)")
    axes.set_ylabel("samples")
    axes.set_title(f"lna_bias ratio error, {len(values)} samples")
    axes.legend(loc="upper center")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _section(number, title):
    heading = f"{number}  {title}"
    return [heading, "=" * len(heading), ""]


def _paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), TEXT_WIDTH) + [""]


def report_rst(name, command, netlist, kind, count, seed, spreads, values, limit, bias):
    """The Monte Carlo report of the bias generator as reStructuredText."""
    ratio = next(spread for spread in spreads if spread.figure == "ratio_err_pct")
    met = ratio.three_sigma <= limit
    title = "lna_bias: Monte Carlo of the ratio errors"
    p, n = bias.pmos_unit, bias.nmos_unit

    lines = [RULE,
             f".. {name}  generated by vouko sim bias",
             RULE,
             f".. command line  {command}",
             "",
             "=" * len(title), title, "=" * len(title), ""]

    lines += _section(1, "Design")
    lines += _paragraph(
        "The bias generator lna_bias sets I_ref with a constant-gm reference and copies",
        f"it to the outputs through a pmos mirror of {p.w:g} x {p.l:g} um units and an nmos",
        f"mirror of {n.w:g} x {n.l:g} um units. Every unit is its own instance and draws its",
        "own mismatch. The ratio error of an output is its current over I_ref against",
        "the design ratio, in each mode in which it conducts, and its radar over comm",
        "current against the design mode ratio. ratio_err_pct is the largest magnitude",
        "of these errors in one sample.",
        f"Row 6 of the specification limits it to {limit:g} % at mean + 3 sigma.")

    lines += _section(2, "Conditions")
    conditions = [
        ("netlist", f"{netlist} ({kind})"),
        ("bench", str(BENCH)),
        ("corner", f"tt, {VDD:g} V, {TEMP:g} C, res and cap typ, with mismatch"),
        ("samples", str(count)),
        ("seed", f"{seed}, each sample seeded from it and its index"),
    ]
    key_width = max(len(key) for key, _ in conditions)
    value_width = max(len(value) for _, value in conditions)
    rule = f"{'=' * key_width}  {'=' * value_width}"
    lines += ["The run was made under the conditions in the following table.", "", rule]
    lines += [f"{key.ljust(key_width)}  {value}" for key, value in conditions]
    lines += [rule, ""]

    lines += _section(3, "Results")
    lines += _paragraph("The spread of every figure over all samples is given in the following",
                        "table. The worst value is that of the sample of largest magnitude.")
    lines += [table_rst(spreads), ""]
    lines += _paragraph(f"ratio_err_pct reaches {ratio.three_sigma:.2f} % at mean + 3 sigma against",
                        f"the limit of {limit:g} %, so row 6 is {'met' if met else 'not met'}",
                        f"on the {kind} netlist.")

    lines += _section(4, "Distribution")
    lines += _paragraph(f"The distribution of ratio_err_pct is shown in {BIN_WIDTH:g} % bins up to",
                        "the limit in the following histogram.")
    lines += ["::", ""]
    lines += ["   " + line for line in histogram_text(values, limit, ratio.three_sigma).splitlines()]
    return "\n".join(lines) + "\n"
