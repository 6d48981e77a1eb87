# ------------------------------------------------------------------------------
# lna_report.py  tables and plots of the lna runs
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from vouko.measure.lna import BAND, CENTRE, WIDE
from vouko.sim import lna
from vouko.sim.corners import LIMITS, read_limits

# ------------------------------------------------------------------------------
# Rows of the tables
# ------------------------------------------------------------------------------

#  label                  figure                         unit   format better
MODE_ROWS = (
    ("gain |Sdd21|",         "sp.gain_{mode}_db",           "dB",  ".2f", "high"),
    ("|Sdd11| in band",      "sp.s11_{mode}_db",            "dB",  ".2f", "low"),
    ("K min",                "sp.k_{mode}_min",             "",    ".3f", "high"),
    ("mu min",               "sp.mu_{mode}_min",            "",    ".3f", "high"),
    ("gain imbalance",       "sp.imbalance_{mode}_db",      "dB",  ".3f", "low"),
    ("phase imbalance",      "sp.imbalance_{mode}_deg",     "deg", ".2f", "low"),
    ("NF",                   "noise.nf_{mode}_db",          "dB",  ".2f", "low"),
    ("lower 3 dB frequency", "noise.f3db_low_{mode}_ghz",   "GHz", ".3f", "low"),
    ("upper 3 dB frequency", "noise.f3db_high_{mode}_ghz",  "GHz", ".3f", "high"),
    ("3 dB span",            "noise.bw_{mode}_ghz",         "GHz", ".3f", "high"),
    ("supply current",       "noise.idd_{mode}_ma",         "mA",  ".3f", "low"),
    ("IP1dB",                "ip1db.ip1db_{mode}_dbm",      "dBm", ".2f", "high"),
    ("FOM1",                 "noise.fom1_{mode}_db",        "dB",  ".2f", "high"),
    ("FOM2",                 "fom2_{mode}_db",              "dB",  ".2f", "high"),
)

CORNER_ROWS = (
    ("IP1dB lift",           "ip1db.lift_db",               "dB",  ".2f", "high"),
    ("power balance",        "noise.power_delta_pct",       "%",   ".2f", "low"),
    ("stage ratio",          "stage.stage_ratio_pct",       "%",   ".2f", "low"),
    ("STG1 ratio error",     "stage.err_stg1_pct",          "%",   ".2f", "low"),
    ("STG2 ratio error",     "stage.err_stg2_pct",          "%",   ".2f", "low"),
    ("STG3 ratio error",     "stage.err_stg3_pct",          "%",   ".2f", "low"),
    ("STG4 ratio error",     "stage.err_stg4_pct",          "%",   ".2f", "low"),
    ("STG4 drain step",      "stage.stg4_drain_step_mv",    "mV",  ".1f", "low"),
)

PLOTS = {"sp":     "sparams.png",
         "noise":  "noise_figure.png",
         "ip1db":  "compression.png",
         "stages": "stage_compression.png"}

STYLES = {"comm": "-", "radar": "--"}


OWN = Path("signoff/lna.toml")


class InputError(ValueError):
    pass


def limits(path=LIMITS):
    """Specification rows of the limits file, by figure name."""
    rows = read_limits(path, InputError).get("spec", [])

    spec = {}
    for row in rows:
        figure = row.get("figure")
        if not isinstance(figure, str):
            raise InputError(f"row {row.get('name', '?')} of {path} has no figure")
        for key in ("min", "max"):
            value = row.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise InputError(f"row {row.get('name', figure)} of {path}: {key} is not a number")
        spec[figure] = row
    return spec


def spec_row(spec, figure, mode=None):
    """The row of a figure; a per-mode figure falls back on the row of the block."""
    if figure in spec:
        return spec[figure]
    if mode is not None:
        return spec.get(figure.replace(f"_{mode}", "", 1))
    return None


# ------------------------------------------------------------------------------
# Text tables
# ------------------------------------------------------------------------------

def aligned(header, rows, right):
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    lines = []
    for row in [header, *rows]:
        cells = [cell.rjust(width) if column in right else cell.ljust(width)
                 for column, (cell, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())
    return "\n".join(lines)


def limit_text(row):
    if row is None:
        return "-"
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def row_name(row):
    if row is None:
        return "-"
    return f"{row.get('name', '?')} (stretch)" if row.get("stretch") else row.get("name", "?")


def verdict(row, low, high):
    if row is None:
        return "-"
    met = True
    if row.get("min") is not None:
        met = met and low >= row["min"]
    if row.get("max") is not None:
        met = met and high <= row["max"]
    return "met" if met else "missed"


def nominal_line(label, values, unit, style, row):
    value = values[0]
    return [label, format(value, style), unit, limit_text(row), row_name(row), verdict(row, value, value)]


def spread_line(label, values, unit, style, better, row):
    values = np.array(values)
    mean = float(values.mean())
    sigma = float(values.std(ddof=1)) if len(values) > 1 else math.nan
    bound = mean - 3 * sigma if better == "high" else mean + 3 * sigma
    worst = float(values.min() if better == "high" else values.max())

    if row is not None and row.get("statistic") == "3sigma" and math.isfinite(sigma):
        at, low, high = "3 sigma", mean - 3 * sigma, mean + 3 * sigma
    else:
        at, low, high = "worst", float(values.min()), float(values.max())
    show = (lambda value: "-" if not math.isfinite(value) else format(value, style))
    return [label, str(len(values)), show(mean), show(sigma), show(bound), show(worst), unit,
            limit_text(row), at if row is not None else "-", row_name(row), verdict(row, low, high)]


NOMINAL_HEADER = ["figure", "value", "unit", "limit", "row", "verdict"]
SPREAD_HEADER  = ["figure", "n", "mean", "sigma", "3 sigma", "worst", "unit", "limit", "at",
                  "row", "verdict"]


def figure_table(rows, figures, spec, count, mode=None):
    """Every row that the samples produced, with its limit and verdict."""
    lines = []
    for label, template, unit, style, better in rows:
        name = template.format(mode=mode)
        values = [sample[name] for sample in figures.values() if name in sample]
        if not values:
            continue
        row = spec_row(spec, name, mode)
        if row is not None:
            better = "high" if row.get("min") is not None else "low"
        if count == 0:
            lines.append(nominal_line(label, values, unit, style, row))
        else:
            lines.append(spread_line(label, values, unit, style, better, row))
    if not lines:
        return ""
    if count == 0:
        return aligned(NOMINAL_HEADER, lines, right={1})
    return aligned(SPREAD_HEADER, lines, right={1, 2, 3, 4, 5})


def stage_table(runs, mode, count):
    """Input-referred 1 dB point of every stage output, and the order of compression."""
    sets = [item.stages[mode] for item in runs if item.passed and mode in item.stages]
    if not sets:
        return ""
    top = sets[0][lna.STAGES[0][0]]["pin"][-1]
    above = f"above {top:g} dBm"

    points = {name: [stages[name]["ip1db"] for stages in sets] for name, _ in lna.STAGES}
    first = {name: 0 for name, _ in lna.STAGES}
    for stages in sets:
        reached = [(stages[name]["ip1db"], name) for name, _ in lna.STAGES
                   if stages[name]["ip1db"] is not None]
        if reached:
            first[min(reached)[1]] += 1

    means = {}
    for name, values in points.items():
        reached = [value for value in values if value is not None]
        if reached:
            means[name] = float(np.mean(reached))
    order = {name: str(rank) for rank, name in enumerate(sorted(means, key=means.get), start=1)}

    lines = []
    for name, node in lna.STAGES:
        reached = np.array([value for value in points[name] if value is not None])
        where = f"{node}p-{node}n"
        if count == 0:
            value = f"{reached[0]:.2f}" if len(reached) else above
            lines.append([name, where, value, order.get(name, "-")])
            continue
        if len(reached):
            sigma = f"{reached.std(ddof=1):.2f}" if len(reached) > 1 else "-"
            cells = [f"{reached.mean():.2f}", sigma, f"{reached.min():.2f}"]
        else:
            cells = [above, "-", "-"]
        lines.append([name, where, f"{len(reached)}/{len(sets)}", *cells, str(first[name]),
                      order.get(name, "-")])
    if count == 0:
        return aligned(["stage", "node", "ip1db_dbm", "order"], lines, right={2, 3})
    return aligned(["stage", "node", "in sweep", "mean_dbm", "sigma", "lowest", "first", "order"],
                   lines, right={2, 3, 4, 5, 6, 7})


def describe(corner, count, seed):
    draw = "nominal models" if count == 0 else f"{count} mismatch samples, seed {seed}"
    return (f"corner {corner.name}  {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
            f"res {corner.res}, cap {corner.cap}, {draw}")


def tables(runs, corners, modes, spec, count, seed):
    figures = lna.samples(runs)
    blocks = []
    for corner in corners:
        own = figures.get(corner.name, {})
        blocks.append(describe(corner, count, seed))
        if not own:
            blocks.append("no run of this corner passed")
            continue
        for mode in modes:
            table = figure_table(MODE_ROWS, own, spec, count, mode)
            if table:
                blocks.append(f"{corner.name} {mode}\n{table}")
            stages = stage_table([item for item in runs if item.corner.name == corner.name
                                  and item.bench == "ip1db"], mode, count)
            if stages:
                blocks.append(f"{corner.name} {mode} stage compression\n{stages}")
        table = figure_table(CORNER_ROWS, own, spec, count)
        if table:
            blocks.append(f"{corner.name} both modes\n{table}")
        chain = chain_table([item for item in runs if item.corner.name == corner.name
                             and item.bench == "stage" and item.passed])
        if chain:
            blocks.append(f"{corner.name} STG4 bias chain, at least {CHAIN_MARGIN_MV} mV beyond VDSsat\n{chain}")
    return "\n\n".join(blocks)


CHAIN_MARGIN_MV = 50


def chain_table(runs):
    """VDS, VDSsat, margin and current against design of every device of the STG4 bias chain."""
    if not runs:
        return ""
    nominal = min(runs, key=lambda item: item.index)
    rows = []
    for row in nominal.curves.get("chain", []):
        error = "" if row.error_pct is None else f"{row.error_pct:+.1f}"
        if row.current < 1e-6:
            rows.append([row.role, row.mode, f"{row.vds:.3f}", f"{row.vdsat:.3f}", "off", "", ""])
            continue
        verdict = "met" if row.margin_mv >= CHAIN_MARGIN_MV else "NOT MET"
        rows.append([row.role, row.mode, f"{row.vds:.3f}", f"{row.vdsat:.3f}", f"{row.margin_mv:.0f} {verdict}",
                     f"{row.current * 1e3:.4f}", error])
    header = ["device", "mode", "|VDS| V", "VDSsat V", "margin mV", "current mA", "against design %"]
    return aligned(header, rows, right={2, 3, 4, 5, 6})


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    return pyplot


def _passed(runs, bench, corners):
    order = [corner.name for corner in corners]
    chosen = [item for item in runs if item.passed and item.bench == bench and item.corner.name in order]
    return sorted(chosen, key=lambda item: (order.index(item.corner.name), item.index))


def _lines(runs, corners, modes):
    """Colour, style, label and transparency of every run and mode to draw."""
    colours = {corner.name: f"C{index}" for index, corner in enumerate(corners)}
    several = len({item.index for item in runs}) > 1
    seen = set()
    for item in runs:
        for mode in modes:
            key = (item.corner.name, mode)
            label = None if key in seen else f"{item.corner.name} {mode}"
            seen.add(key)
            yield item, mode, {"color": colours[item.corner.name], "linestyle": STYLES[mode],
                               "label": label, "alpha": 0.4 if several else 1.0,
                               "linewidth": 0.8 if several else 1.4}


def _save(pyplot, figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path


def _unit(row):
    unit = row.get("unit", "")
    return f" {unit}" if unit else ""


def limit_lines(spec, template, modes):
    """The rows of a figure template, merged where modes share one limit.

    Each entry is (value, label); a row with neither min nor max is left out."""
    merged = {}
    for mode in modes:
        row = spec.get(template.format(mode=mode))
        if row is None:
            continue
        for key in ("min", "max"):
            if row.get(key) is not None:
                merged.setdefault((key, float(row[key]), _unit(row)), []).append(row.get("name", mode))
    return [(value, f"{', '.join(names)}: {key} {value:g}{unit}")
            for (key, value, unit), names in merged.items()]


def _mark_frequency(axis, band=False):
    if band:
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="grey", alpha=0.08,
                     label=f"{BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz, band of the |Sdd11| rows")
    axis.axvline(CENTRE / 1e9, color="grey", linewidth=0.8, linestyle="-.",
                 label=f"{CENTRE / 1e9:g} GHz")


def _draw_limits(axis, lines, span=None, where=""):
    for value, label in lines:
        text = f"{label}{where}"
        if span is None:
            axis.axhline(value, color="tab:red", linewidth=1.0, linestyle="--", label=text)
        else:
            axis.hlines(value, span[0] / 1e9, span[1] / 1e9, color="tab:red", linewidth=1.0,
                        linestyle="--", label=text)


def _legend(axis, axes):
    handles, labels, seen = [], [], set()
    for source in axes:
        for handle, label in zip(*source.get_legend_handles_labels()):
            if label not in seen:
                seen.add(label)
                handles.append(handle)
                labels.append(label)
    axis.legend(handles, labels, loc="center", fontsize="small")


#  key     panel title      row template            span of the row
SP_PANELS = (
    ("sdd21", "|Sdd21| (dB)", "sp.gain_{mode}_db",  None),
    ("sdd11", "|Sdd11| (dB)", "sp.s11_{mode}_db",   BAND),
    ("sdd22", "|Sdd22| (dB)", None,                 None),
    ("k",     "Rollett K",    "sp.k_{mode}_min",    WIDE),
    ("mu",    "mu",           None,                 None),
)


def plot_sparams(runs, corners, modes, spec, netlist):
    pyplot = _pyplot()
    figure, grid = pyplot.subplots(2, 3, figsize=(14, 8))
    axes = {key: grid[index // 3][index % 3] for index, (key, *_) in enumerate(SP_PANELS)}
    for item, mode, style in _lines(runs, corners, modes):
        curve = item.curves[mode]
        for key, axis in axes.items():
            axis.plot(curve["frequency"] / 1e9, curve[key], **style)

    for key, title, template, span in SP_PANELS:
        axis = axes[key]
        axis.set_xscale("log")
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(title)
        axis.grid(True, which="both", alpha=0.3)
        _mark_frequency(axis, band=True)
        if template:
            where = f" at {CENTRE / 1e9:g} GHz" if span is None else \
                f", {span[0] / 1e9:g} to {span[1] / 1e9:g} GHz"
            _draw_limits(axis, limit_lines(spec, template, modes), span, where)
        if key in ("k", "mu"):
            axis.set_yscale("log")
        if key == "mu":
            axis.axhline(1, color="tab:purple", linewidth=0.8, linestyle=":",
                         label="mu = 1, unconditional stability (no row of its own)")
    legend = grid[1][2]
    legend.axis("off")
    _legend(legend, axes.values())
    figure.suptitle(f"lna mixed-mode S-parameters and stability on the {netlist} netlist, limits of the "
                    f"specification dashed")
    return figure


def plot_noise(runs, corners, modes, spec, netlist):
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(7.5, 4.8))
    for item, mode, style in _lines(runs, corners, modes):
        curve = item.curves[mode]
        axis.plot(curve["frequency"] / 1e9, curve["nf"], **style)
    _mark_frequency(axis)
    _draw_limits(axis, limit_lines(spec, "noise.nf_{mode}_db", modes), where=f" at {CENTRE / 1e9:g} GHz")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_title(f"lna noise figure on the {netlist} netlist")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize="small")
    return figure


def plot_compression(runs, corners, modes, spec, netlist):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, len(modes), figsize=(6.5 * len(modes), 4.8), squeeze=False)
    panels = {mode: axes[0][index] for index, mode in enumerate(modes)}
    lift = limit_lines(spec, "ip1db.lift_db", ["lift"])
    for item, mode, style in _lines(runs, corners, modes):
        curve, axis = item.curves[mode], panels[mode]
        style = dict(style, linestyle="-")
        axis.plot(curve["pin"], curve["pout"], marker=".", markersize=3, **style)
        axis.plot(curve["pin"], curve["pin"] + curve["gain"], color=style["color"], linestyle=":",
                  linewidth=0.8, alpha=style["alpha"])
        axis.plot(curve["ip1db"], curve["op1db"], marker="x", markersize=8, color=style["color"],
                  alpha=style["alpha"])

        # the lift row puts the radar 1 dB point right of the comm one
        if mode == "radar" and "comm" in item.curves:
            for value, label in lift:
                axis.axvline(item.curves["comm"]["ip1db"] + value, color=style["color"],
                             linestyle="--", linewidth=1.0, alpha=style["alpha"],
                             label=f"{item.corner.name} comm IP1dB + {value:g} dB ({label})")
    for mode, axis in panels.items():
        axis.set_xlabel("available input power (dBm)")
        axis.set_ylabel("output power (dBm)")
        axis.set_title(f"{mode}, small-signal line dotted, IP1dB marked x")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize="small")
    figure.suptitle(f"lna compression on the {netlist} netlist")
    return figure


def plot_stages(runs, corners, modes, spec, netlist):
    pyplot = _pyplot()
    names = [corner.name for corner in corners if any(item.corner.name == corner.name for item in runs)]
    figure, axes = pyplot.subplots(len(names), len(modes), figsize=(6.5 * len(modes), 4 * len(names)),
                                   squeeze=False)
    colours = {name: f"C{index}" for index, (name, _) in enumerate(lna.STAGES)}
    alpha = 0.4 if len({item.index for item in runs}) > 1 else 1.0
    seen = set()
    for item in runs:
        for column, mode in enumerate(modes):
            row = names.index(item.corner.name)
            axis = axes[row][column]
            for name, stage in item.stages[mode].items():
                label = None if (row, column, name) in seen else name
                seen.add((row, column, name))
                axis.plot(stage["pin"], stage["gain"], color=colours[name], label=label, alpha=alpha)
                if stage["ip1db"] is not None:
                    axis.plot(stage["ip1db"], np.interp(stage["ip1db"], stage["pin"], stage["gain"]),
                              marker="o", color=colours[name], alpha=alpha)
    for row, name in enumerate(names):
        for column, mode in enumerate(modes):
            axis = axes[row][column]
            axis.set_title(f"{name} {mode}, 1 dB points marked, inner nodes with no row")
            axis.set_xlabel("available input power (dBm)")
            axis.set_ylabel("node level over input power (dB)")
            axis.grid(True, alpha=0.3)
            axis.legend()
    figure.suptitle(f"lna stage compression on the {netlist} netlist")
    return figure


def write_plots(runs, corners, modes, spec, netlist, root=lna.ROOT):
    """Every plot the passed runs allow; a plot left over from an earlier run is removed.

    netlist names the netlist in every title, schematic or extracted."""
    root = Path(root)
    written = {}
    for key, bench, draw in (("sp", "sp", plot_sparams), ("noise", "noise", plot_noise),
                             ("ip1db", "ip1db", plot_compression), ("stages", "ip1db", plot_stages)):
        chosen = _passed(runs, bench, corners)
        if chosen:
            written[key] = _save(_pyplot(), draw(chosen, corners, modes, spec, netlist), root / PLOTS[key])
    for key, name in PLOTS.items():
        if key not in written:
            (root / name).unlink(missing_ok=True)
    return list(written.values())
