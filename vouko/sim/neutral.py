# ------------------------------------------------------------------------------
# neutral.py  Cn/Cgd sweep of the LNA core on the schematic
# ------------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import math
import os
import re
import shlex
import shutil
import sys
import textwrap
import time
from pathlib import Path

import numpy as np

from vouko import design, pdk, spice
from vouko.blocks import lna_bias, lna_core
from vouko.measure import sparams
from vouko.measure import lna as lna_measure
from vouko.measure.figures import MeasureError, parse
from vouko.model import cmim
from vouko.sim import corners as corner_file
from vouko.sim import lift, monte_carlo

PROGRAM     = "python -m vouko.sim.neutral"
ROOT        = Path("build/neutral")
BENCH       = Path("benches/sp.sp")
NETLIST     = "lna.spice"
RESULTS     = "results.csv"
CGD_RUN     = "cgd"
NONE_RUN    = "none"

MODES       = lna_measure.MODES
SIDES       = lna_core.SIDES
STAGES      = design.NEUTRALISED
TARGETS     = STAGES + ("all",)
RATIOS      = "0,0.25,...,2"
CENTRE      = lna_measure.CENTRE
BAND        = lna_measure.BAND
WIDE        = lna_measure.WIDE
PER_DECADE  = 40
TEXT_WIDTH  = 78

# Devices whose Cgd each Cn cancels, with their design entries. STG4 counts
# the MC half alone, because MR is off in comm mode, which sets the ratio.
DEVICES = {"stg1": (("M1N", "stg1_n"), ("M1P", "stg1_p")),
           "stg2": (("M2", "stg2"),),
           "stg3": (("M3", "stg3"),),
           "stg4": (("M4C", "stg4_mc"),)}

# intrinsic and overlap gate-drain outputs of PSP
PARTS = ("cgd", "cgdol")

# port sources of the sp bench, as the stage-gain drive expects them
PORT = re.compile(r"^V([1-4])\s+\S+\s+0\s+dc\s+0\s+ac\s+1\s+portnum\s+\1\s+z0\s+50\s*$",
                  re.IGNORECASE | re.MULTILINE)


class NeutralError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    """argparse whose errors come back as one NeutralError line."""

    def error(self, message):
        raise NeutralError(message)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def pick_targets(text):
    names = [name.strip() for name in str(text).split(",")]
    if not all(names):
        raise NeutralError(f"target list {text!r} holds an empty name")
    for name in names:
        if name not in TARGETS:
            raise NeutralError(f"unknown target {name!r}; use {', '.join(TARGETS)}")
    if len(set(names)) != len(names):
        raise NeutralError(f"target list {text!r} names a target twice")
    return names


def _ratio(text, whole):
    try:
        value = float(text)
    except ValueError:
        raise NeutralError(f"ratio list {whole!r}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise NeutralError(f"ratio list {whole!r}: {text!r} must be 0 or more")
    return value


def pick_ratios(text):
    """Cn/Cgd values from a comma list, or from 'first,second,...,last'."""
    items = [item.strip() for item in str(text).split(",")]
    if not all(items):
        raise NeutralError(f"ratio list {text!r} holds an empty entry")
    if "..." in items:
        if len(items) != 4 or items[2] != "...":
            raise NeutralError(f"ratio list {text!r}: write first,second,...,last")
        first, second, last = (_ratio(item, text) for item in (items[0], items[1], items[3]))
        step = second - first
        count = (last - first) / step if step > 0 else -1
        if step <= 0 or count < 1 or abs(count - round(count)) > 1e-6:
            raise NeutralError(f"ratio list {text!r}: {last:g} is not reached in steps of "
                               f"{second - first:g} from {first:g}")
        values = [round(first + index * step, 6) for index in range(round(count) + 1)]
    else:
        values = [round(_ratio(item, text), 6) for item in items]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise NeutralError(f"ratio list {text!r} must rise strictly")
    return values


def pick_corner(name):
    if "," in str(name):
        raise NeutralError(f"one corner only, got {name!r}")
    return corner_file.pick([name])[0]


# ------------------------------------------------------------------------------
# Gate-drain capacitance
# ------------------------------------------------------------------------------

def cgd_names(mode):
    """(stage, side, log name) of every value the op run prints in one mode."""
    return [(stage, side, f"{part}_{name.lower()}{side}_{mode}")
            for stage, devices in DEVICES.items() for name, _ in devices
            for side in SIDES for part in PARTS]


def cgd_deck(corner, netlist, core):
    lines = [f"* gate-drain capacitance of the neutralised stages, corner {corner.name}",
             *corner.header(),
             f".include {Path(netlist).resolve()}",
             "Vdd   vdd  0    {vdd}",
             "Vsel  sel  0    0",
             "Bmode mode 0    V = v(vdd) * v(sel)",
             *(f"R{port:<4} {port:<4} 0    50" for port in ("inp", "inn", "outp", "outn")),
             "Xdut  vdd 0 mode inp inn outp outn lna",
             ".control"]
    models = {name: lna_bias.MODELS[core.device[entry].type]
              for devices in DEVICES.values() for name, entry in devices}
    for mode in MODES:
        if mode != MODES[0]:
            lines.append("alter vsel dc = 1")
        lines.append("op")
        names = []
        for name, model in models.items():
            for side in SIDES:
                for part in PARTS:
                    vector = f"{part}_{name.lower()}{side}_{mode}"
                    lines.append(f"let {vector} = @n.xdut.xcore.x{name.lower()}{side}.n{model}[{part}]")
                    names.append(vector)
        lines.append("print " + " ".join(names))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_cgd(log):
    """Cgd in fF by mode, stage and side, summed over the stage's devices."""
    figures = parse(log)
    result = {}
    for mode in MODES:
        table = result.setdefault(mode, {stage: dict.fromkeys(SIDES, 0.0) for stage in DEVICES})
        for stage, side, name in cgd_names(mode):
            if name not in figures:
                raise MeasureError(f"{name} is missing from the op log")
            table[stage][side] += figures[name] * 1e15
    return result


def reference(cgd):
    """Comm-mode Cgd per side of every stage, the mean of the two sides."""
    return {stage: sum(cgd[MODES[0]][stage].values()) / len(SIDES) for stage in DEVICES}


def measure_cgd(core, bias, corner, root=ROOT):
    folder = Path(root) / CGD_RUN
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    netlist = folder / NETLIST
    netlist.write_text(lift.hierarchy(dataclasses.replace(core, neutralisation={}), bias))
    run = spice.run(cgd_deck(corner, netlist, core), folder)
    return parse_cgd(run.log)


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Point:
    target:  str
    ratio:   float
    plates:  dict
    folder:  Path
    figures: dict = dataclasses.field(default_factory=dict)
    error:   str = ""


def plates(target, ratio, cgd_ff, rules=None):
    """Cn plate of every stage that the target neutralises at one ratio."""
    if target not in TARGETS:
        raise NeutralError(f"unknown target {target!r}; use {', '.join(TARGETS)}")
    if ratio == 0:
        return {}
    stages = STAGES if target == "all" else (target,)
    try:
        return {stage: cmim.plate(ratio * cgd_ff[stage], rules) for stage in stages}
    except cmim.PlateError as error:
        raise cmim.PlateError(f"{target} at Cn/Cgd {ratio:g}: {error}") from None


def plan(targets, ratios, cgd_ff, root=ROOT):
    """Every point of the sweep; points with the same plates share one folder."""
    points, folders = [], {}
    for target in targets:
        for ratio in ratios:
            chosen = plates(target, ratio, cgd_ff)
            key = tuple(sorted(chosen.items()))
            name = NONE_RUN if not chosen else f"{target}_{ratio:.2f}"
            folders.setdefault(key, Path(root) / name)
            points.append(Point(target, ratio, chosen, folders[key]))
    return points


def hierarchy(core, bias, chosen):
    return lift.hierarchy(dataclasses.replace(core, neutralisation=dict(chosen)), bias)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def gain_lines(mode):
    """Differential drive at the centre and the stage input and output of every stage."""
    # The port sources stay in place for the ac run, so their 50 ohm still
    # terminate each side. The drive is restored before the next sp.
    lines = ["* stage gains under differential drive",
             "alter v2 acphase = 180",
             "alter v3 acmag = 0",
             "alter v4 acmag = 0",
             f"ac lin 1 {CENTRE:g} {CENTRE:g}"]
    names = []
    for stage in STAGES:
        drain, gate = lna_core.NEUTRAL_NODES[stage]
        for kind, node in (("vg", gate), ("vd", drain)):
            name = f"{kind}{stage[-1]}"
            lines.append(f"let {name} = v(xdut.xcore.{node}p) - v(xdut.xcore.{node}n)")
            names.append(name)
    lines += [f"wrdata stages_{mode}.txt {' '.join(names)}",
              "alter v2 acphase = 0",
              "alter v3 acmag = 1",
              "alter v4 acmag = 1"]
    return lines


def bench(text):
    """The sp bench with the stage-gain run after each mode's wide sweep."""
    ports = sorted(match.group(1) for match in PORT.finditer(text))
    if ports != ["1", "2", "3", "4"]:
        raise NeutralError(f"{BENCH} no longer holds the four 50 ohm port sources V1 to V4 with ac 1")
    lines, found = [], []
    for line in text.splitlines():
        lines.append(line)
        match = re.fullmatch(r"\s*wrdata\s+sp_(\w+)_wide\.txt\b.*", line, re.IGNORECASE)
        if match and match.group(1) in MODES:
            lines += gain_lines(match.group(1))
            found.append(match.group(1))
    for mode in MODES:
        if found.count(mode) != 1:
            raise NeutralError(f"{BENCH} writes sp_{mode}_wide.txt {found.count(mode)} times, "
                               "the stage gains need exactly one")
    return "\n".join(lines) + "\n"


def deck(bench_text, corner, netlist, name):
    lines = [f"* sp bench with stage gains, neutralisation {name}, corner {corner.name}",
             *corner.header(), f".include {Path(netlist).resolve()}", bench_text]
    return "\n".join(lines).rstrip("\n") + "\n"


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def _db(value):
    magnitude = abs(value)
    if magnitude == 0:
        raise MeasureError("a value of zero has no level in dB")
    return float(20 * np.log10(magnitude))


def stage_gains(path):
    """|v(dK)| / |v(gK)| of every stage at the centre, in dB."""
    frequency, vectors = sparams.read_wrdata(path)
    gains = {}
    for stage in STAGES:
        names = (f"vg{stage[-1]}", f"vd{stage[-1]}")
        missing = [name for name in names if name not in vectors]
        if missing:
            raise MeasureError(f"{Path(path).name} holds no {missing[0]}")
        gate, drain = (sparams.value_at(frequency, vectors[name], CENTRE) for name in names)
        if gate == 0:
            raise MeasureError(f"{stage} carries no signal at its gate")
        gains[stage] = _db(drain / gate)
    return gains


def mode_figures(folder, mode):
    """Gain, stability and match of one mode, each minimum with its frequency."""
    folder = Path(folder)
    band, vectors = sparams.read_wrdata(folder / f"sp_{mode}_band.txt")
    band_dd = sparams.mixed_mode(sparams.four_port(vectors))[0]
    wide, vectors = sparams.read_wrdata(folder / f"sp_{mode}_wide.txt")
    wide_dd, wide_cc, _, _ = sparams.mixed_mode(sparams.four_port(vectors))

    figures = {"gain": _db(sparams.value_at(band, band_dd[:, 1, 0], CENTRE))}
    figures.update(stage_gains(folder / f"stages_{mode}.txt"))

    # stability over the wide sweep
    for name, values in (("k", sparams.rollett_k(wide_dd)), ("mu", sparams.mu(wide_dd)),
                         ("k_cc", sparams.rollett_k(wide_cc))):
        figures[name], figures[f"{name}_f"] = sparams.smallest(wide, values, *WIDE, PER_DECADE)
    figures["mu_s22"] = float(abs(sparams.value_at(wide, wide_dd[:, 1, 1], figures["mu_f"])))

    # match in band
    s11 = band_dd[:, 0, 0]
    figures["s11_low"] = _db(sparams.value_at(band, s11, BAND[0]))
    figures["s11_high"] = _db(sparams.value_at(band, s11, BAND[1]))
    figures["s11"], figures["s11_f"] = sparams.largest_db(band, s11, *BAND)
    return figures


def lowest(entries):
    """The entry of smallest value among (value, frequency, label) entries."""
    entries = list(entries)
    if not entries:
        raise MeasureError("no value to pick the smallest from")
    for value, _, label in entries:
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise MeasureError(f"{label} has no value")
    return min(entries, key=lambda entry: entry[0])


def highest(entries):
    entries = [(-value, frequency, label) for value, frequency, label in entries]
    value, frequency, label = lowest(entries)
    return -value, frequency, label


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Progress(monte_carlo.Progress):
    """One line for every finished run, with its name."""

    def __init__(self, count, stream=None):
        super().__init__("neutral", count, stream, unit="runs")
        self.name = ""

    def step(self, passed):
        self.done += 1
        self.failed += 0 if passed else 1
        self.show()

    def show(self):
        elapsed = time.monotonic() - self.start
        failed = f"  {self.failed} failed" if self.failed else ""
        name = f"  {self.name}" if self.name else ""
        self.stream.write(f"neutral  {self.done}/{self.count} runs{name}{failed}  {elapsed:.0f} s\n")
        self.stream.flush()

    def close(self):
        pass


def simulate(folder, chosen, core, bias, bench_text, corner):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    netlist = folder / NETLIST
    netlist.write_text(hierarchy(core, bias, chosen))
    spice.run(deck(bench_text, corner, netlist, folder.name), folder)
    return {mode: mode_figures(folder, mode) for mode in MODES}


def sweep(points, core, bias, corner, jobs=4, stream=None, bench_path=BENCH):
    """Run every distinct folder once and hand its figures to each of its points."""
    bench_path = Path(bench_path)
    if not bench_path.is_file():
        raise NeutralError(f"bench {bench_path} is missing")
    bench_text = bench(bench_path.read_text())
    runs = {}
    for point in points:
        runs.setdefault(point.folder, point.plates)
    progress = Progress(len(runs), stream)
    outcome = {}

    def done(folder, result, error):
        progress.name = f"{folder.name} {'failed' if error else 'done'}"
        if error is None:
            outcome[folder] = (result, "")
        else:
            lines = str(error).strip().splitlines() or [""]
            outcome[folder] = ({}, f"{type(error).__name__}: {lines[0]}".strip())

    monte_carlo.gather(list(runs),
                       lambda folder: simulate(folder, runs[folder], core, bias, bench_text, corner),
                       done, jobs, progress)
    for point in points:
        point.figures, point.error = outcome[point.folder]
    return points


# ------------------------------------------------------------------------------
# Results file
# ------------------------------------------------------------------------------

#    column suffix   figure      digits
MODE_COLUMNS = (
    ("gain_db",      "gain",     3),
    ("stg1_db",      "stg1",     3),
    ("stg2_db",      "stg2",     3),
    ("stg3_db",      "stg3",     3),
    ("stg4_db",      "stg4",     3),
    ("k_min",        "k",        4),
    ("k_ghz",        "k_f",      4),
    ("mu_min",       "mu",       4),
    ("mu_ghz",       "mu_f",     4),
    ("k_cc_min",     "k_cc",     4),
    ("k_cc_ghz",     "k_cc_f",   4),
    ("s11_1g_db",    "s11_low",  3),
    ("s11_3g_db",    "s11_high", 3),
    ("s11_db",       "s11",      3),
    ("s11_ghz",      "s11_f",    4),
    ("s22_at_mu",    "mu_s22",   4),
)


def _cell(value, digits, key):
    return f"{value / 1e9 if key.endswith('_f') else value:.{digits}f}"


def columns():
    names = ["target", "cn_cgd", "run"]
    names += [f"cn_{stage}_ff" for stage in STAGES] + [f"cn_{stage}_um" for stage in STAGES]
    names += [f"{mode}_{suffix}" for mode in MODES for suffix, _, _ in MODE_COLUMNS]
    return names + ["error"]


def write_results(points, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns())
        for point in points:
            row = [point.target, f"{point.ratio:g}", point.folder.name]
            for stage in STAGES:
                plate = point.plates.get(stage)
                row.append(f"{cmim.capacitance_ff(plate.w, plate.l):.2f}" if plate else "0")
            for stage in STAGES:
                plate = point.plates.get(stage)
                row.append(f"{plate.w:g}" if plate else "")
            for mode in MODES:
                figures = point.figures.get(mode, {})
                row += [_cell(figures[key], digits, key) if key in figures else ""
                        for _, key, digits in MODE_COLUMNS]
            writer.writerow(row + [point.error])
    return path


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

STYLES = {"comm": "-", "radar": "--"}


PANELS = (("k",    "smallest K of Sdd, 0.1 to 10 GHz"),
          ("mu",   "smallest mu of Sdd, 0.1 to 10 GHz"),
          ("k_cc", "smallest K of Scc, 0.1 to 10 GHz"))


def _series(points, mode, key):
    return np.array([point.figures[mode][key] if mode in point.figures else np.nan
                     for point in points])


def plot_target(points, target, path, run_name):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    chosen = [point for point in points if point.target == target]
    ratio = np.array([point.ratio for point in chosen])
    figure, grid = pyplot.subplots(2, 3, figsize=(15, 8.5))
    (stage_axis, gain_axis, match_axis), stability = grid[0], list(zip(grid[1], PANELS))

    for mode in MODES:
        style = {"linestyle": STYLES[mode], "marker": "."}
        for index, stage in enumerate(STAGES):
            stage_axis.plot(ratio, _series(chosen, mode, stage), color=f"C{index}",
                            label=f"{stage.upper()} {mode}", **style)
        gain_axis.plot(ratio, _series(chosen, mode, "gain"), color="k", label=mode, **style)
        match_axis.plot(ratio, _series(chosen, mode, "s11_low"), color="C4", label=f"1 GHz {mode}", **style)
        match_axis.plot(ratio, _series(chosen, mode, "s11_high"), color="C5", label=f"3 GHz {mode}", **style)
        match_axis.plot(ratio, _series(chosen, mode, "s11"), color="0.5", linewidth=0.8,
                        linestyle=STYLES[mode], marker="x", label=f"largest, 1 to 3 GHz, {mode}")
        for axis, (key, _) in stability:
            axis.plot(ratio, _series(chosen, mode, key), color="C0", label=mode, **style)

    stage_axis.set_title("stage gain |v(dK)| / |v(gK)| at 2.4 GHz")
    stage_axis.set_ylabel("dB")
    gain_axis.set_title("|Sdd21| at 2.4 GHz")
    gain_axis.set_ylabel("dB")
    match_axis.set_title("|Sdd11|")
    match_axis.set_ylabel("dB")
    match_axis.axhline(-10, color="r", linewidth=0.8, label="-10 dB")

    # log scale where the values span a wide range, linear through zero where K turns negative
    for axis, (key, title) in stability:
        axis.set_title(title)
        axis.axhline(1, color="r", linewidth=0.8, label="1")
        axis.axhline(1.5, color="orange", linewidth=0.8, label="1.5")
        values = np.concatenate([_series(chosen, mode, key) for mode in MODES])
        values = values[np.isfinite(values)]
        if len(values) and values.min() <= 0:
            axis.set_yscale("symlog", linthresh=1)
        elif len(values) and values.max() / values.min() > 5:
            axis.set_yscale("log")
    for axis in grid.flat:
        axis.set_xlabel("Cn/Cgd")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)

    label = "every stage" if target == "all" else target.upper()
    figure.suptitle(f"Cn/Cgd sweep of {label}, comm solid, radar dashed ({run_name})", fontsize=10)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def _number(value, digits=1):
    return "-" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def _k(value):
    """K and mu in few digits, very large values in powers of ten."""
    if not math.isfinite(value):
        return "inf" if value > 0 else "-"
    size = abs(value)
    if size >= 1e5:
        return f"{value:.2e}"
    return f"{value:.0f}" if size >= 100 else f"{value:.1f}" if size >= 10 else f"{value:.2f}"


def _with_frequency(figures, key):
    return f"{_k(figures[key])} ({figures[f'{key}_f'] / 1e9:.2f})"


def stability_rows(points, target):
    rows = []
    for point in points:
        if point.target != target:
            continue
        cn = "/".join(_number(cmim.capacitance_ff(plate.w, plate.l)) for plate in point.plates.values())
        if point.error:
            rows.append([f"{point.ratio:g}", cn or "0", "failed"]
                        + ["-"] * (len(stability_head(target)) - 3))
            continue
        comm, radar = point.figures["comm"], point.figures["radar"]
        row = [f"{point.ratio:g}", cn or "0", _number(comm["gain"]), _number(radar["gain"])]
        if target != "all":
            row += [_number(comm[target]), _number(radar[target])]
        row += [_with_frequency(comm, "k"), _with_frequency(radar, "k"), _k(comm["mu"]), _k(radar["mu"]),
                _with_frequency(comm, "k_cc"), _with_frequency(radar, "k_cc")]
        rows.append(row)
    return rows


def stability_head(target):
    head = ["Cn/Cgd", "Cn (fF)", "G c", "G r"]
    if target != "all":
        head += [f"G{target[-1]} c", f"G{target[-1]} r"]
    return head + ["K c (GHz)", "K r (GHz)", "mu c", "mu r", "Kcc c (GHz)", "Kcc r (GHz)"]


def match_rows(points, target):
    rows = []
    for point in points:
        if point.target != target or point.error:
            continue
        comm, radar = point.figures["comm"], point.figures["radar"]
        rows.append([f"{point.ratio:g}", _number(comm["s11_low"]), _number(radar["s11_low"]),
                     _number(comm["s11_high"]), _number(radar["s11_high"]),
                     f"{_number(comm['s11'])} ({comm['s11_f'] / 1e9:.2f})",
                     f"{_number(radar['s11'])} ({radar['s11_f'] / 1e9:.2f})"])
    return rows


MATCH_HEAD = ["Cn/Cgd", "1 GHz c", "1 GHz r", "3 GHz c", "3 GHz r", "max c (GHz)", "max r (GHz)"]


def text_table(head, rows):
    widths = [max(len(str(row[index])) for row in [head, *rows]) for index in range(len(head))]
    lines = ["  ".join(str(cell).rjust(width) for cell, width in zip(head, widths))]
    for row in rows:
        lines.append("  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)))
    return "\n".join(lines)


def _escape(text):
    """Text with its bars escaped, as |Sdd11| would read as a substitution."""
    return str(text).replace("|", "\\|")


def rst_table(head, rows):
    head, rows = [_escape(cell) for cell in head], [[_escape(cell) for cell in row] for row in rows]
    widths = [max(len(str(row[index])) for row in [head, *rows]) for index in range(len(head))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(head), rule, *(line(row) for row in rows), rule])


def cgd_rows(cgd):
    rows = []
    for stage, devices in DEVICES.items():
        names = " + ".join(name for name, _ in devices)
        rows.append([stage.upper(), names] + [f"{cgd[mode][stage][side]:.2f}"
                                              for mode in MODES for side in SIDES])
    return rows


CGD_HEAD = ["stage", "devices"] + [f"{mode} {side}" for mode in MODES for side in SIDES]


# ------------------------------------------------------------------------------
# Minima
# ------------------------------------------------------------------------------

# Limits of the design point. K is held at 1.5 so that corners and
# extraction cannot take it below 1.
#           key     name                        pick     sweep  limit
FIGURES = (("k",    "K of Sdd",                 lowest,  WIDE,  1.5),
           ("mu",   "mu of Sdd",                lowest,  WIDE,  1.0),
           ("k_cc", "common-mode K",            lowest,  WIDE,  1.0),
           ("s11",  "|Sdd11| from 1 to 3 GHz",  highest, BAND,  -10.0))


# a change that the minima paragraph counts as none
STILL = {"k": "1 %", "mu": "1 %", "k_cc": "1 %", "s11": "0.1 dB"}


def _same(found, start, key):
    if not math.isclose(found[1], start[1], rel_tol=1e-6):
        return False
    if key == "s11":
        return abs(found[0] - start[0]) <= 0.1
    return math.isclose(found[0], start[0], rel_tol=0.01)


def extreme(points, key, pick):
    """Extreme of one figure over points and modes, as (value, frequency, (point, mode))."""
    return pick((point.figures[mode][key], point.figures[mode][f"{key}_f"], (point, mode))
                for point in points if not point.error for mode in MODES)


def _level(value, key):
    return f"{_number(value)} dB" if key == "s11" else _k(value)


def _where(found, key, sweep):
    """'value at frequency in mode', with the sweep edge named where it sits there."""
    value, frequency, (_, mode) = found
    edge = ""
    if math.isclose(frequency, sweep[0], rel_tol=1e-6):
        edge = ", the lower end of the sweep,"
    elif math.isclose(frequency, sweep[1], rel_tol=1e-6):
        edge = ", the upper end of the sweep,"
    return f"{_level(value, key)} at {frequency / 1e9:.2f} GHz{edge} in {mode} mode"


def crossing(points, target, key, pick, limit):
    """First ratio of a target at which the figure is past its limit in either mode, or None."""
    for point in points:
        if point.target == target and not point.error:
            value = extreme([point], key, pick)[0]
            if (value > limit) if pick is highest else (value < limit):
                return point.ratio
    return None


def _names(targets):
    names = ["every stage" if target == "all" else target.upper() for target in targets]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def minima_text(points, targets):
    """One paragraph per figure: where it sits, which stage sets its extreme and its limit."""
    paragraphs = []
    passed = [point for point in points if not point.error]
    base = [point for point in passed if not point.plates]
    singles = [target for target in targets if target != "all"]
    for key, name, pick, sweep, limit in FIGURES:
        word = "largest" if pick is highest else "smallest"
        sentences = []
        start = extreme(base[:1], key, pick) if base else None
        if start:
            sentences.append(f"Without Cn, the {word} {name} is {_where(start, key, sweep)}.")
            point, mode = start[2]
            reflection = point.figures[mode]["mu_s22"]
            if key == "mu" and math.isclose(start[0] * reflection, 1, rel_tol=0.01):
                sentences.append(f"There |Sdd22| is {reflection:.3f} and mu is 1/|Sdd22| within 1 %, "
                                 "so the output port sets it and not a gain stage.")

        # extreme of every target over its ratios with Cn
        worst = {}
        for target in targets:
            chosen = [point for point in passed if point.target == target and point.plates]
            if chosen:
                worst[target] = extreme(chosen, key, pick)
        still = [target for target in worst if start and _same(worst[target], start, key)]
        ranked = [target for target in singles if target in worst and target not in still]
        if ranked:
            first = pick((worst[target][0], 0.0, target) for target in ranked)[2]
            sentences.append(f"Over the single-stage sweeps, the {word} {name} is set by Cn on "
                             f"{first.upper()} at Cn/Cgd {worst[first][2][0].ratio:g}, "
                             f"{_where(worst[first], key, sweep)}.")
            for target in ranked:
                if target != first:
                    sentences.append(f"Cn on {target.upper()} gives at worst {_where(worst[target], key, sweep)}, "
                                     f"at Cn/Cgd {worst[target][2][0].ratio:g}.")
        if "all" in worst and "all" not in still:
            sentences.append(f"With Cn on every stage it is {_where(worst['all'], key, sweep)}, "
                             f"at Cn/Cgd {worst['all'][2][0].ratio:g}.")
        if still:
            sentences.append(f"Cn on {_names(still)} leaves it within {STILL[key]} of the value without Cn.")

        # limit of the design point
        past = {target: crossing(points, target, key, pick, limit) for target in worst}
        crossed = [target for target in worst if past[target] is not None]
        side = "above" if pick is highest else "below"
        if crossed:
            parts = [f"from Cn/Cgd {past[target]:g} with Cn on "
                     f"{'every stage' if target == 'all' else target.upper()}" for target in crossed]
            sentences.append(f"It goes {side} {_level(limit, key)} " + ", ".join(parts[:-1])
                             + (" and " if len(parts) > 1 else "") + parts[-1] + ".")
        held = [target for target in worst if past[target] is None]
        if held:
            sentences.append(f"It stays {'at or below' if pick is highest else 'at or above'} "
                             f"{_level(limit, key)} over the whole sweep with Cn on {_names(held)}.")
        paragraphs.append(" ".join(sentences))
    return paragraphs


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

RULE = ".. " + "-" * 77


def _section(number, title):
    heading = f"{number}  {title}"
    return [heading, "=" * len(heading), ""]


def _subsection(number, title):
    heading = f"{number}  {title}"
    return [heading, "-" * len(heading), ""]


def _paragraph(*sentences):
    return textwrap.wrap(_escape(" ".join(sentences)), TEXT_WIDTH) + [""]


def choice_rows(chosen, cgd_ff, rules=None):
    """Stage, plate, Cn and Cn/Cgd of every stage in the design file."""
    rows = []
    for stage in STAGES:
        plate = chosen.get(stage)
        if plate is None:
            rows.append([stage.upper(), "none", "0", "0"])
            continue
        value = cmim.capacitance_ff(plate.w, plate.l, rules) * plate.count
        rows.append([stage.upper(), f"{plate.w:g} x {plate.l:g} um", f"{value:.1f}",
                     f"{value / cgd_ff[stage]:.2f}"])
    return rows


def report_rst(name, command, seconds, corner, cgd, points, targets, figures_root, report_folder=Path("doc"),
               chosen=None):
    mim = cmim.constants()
    runs = len({point.folder for point in points})
    failed = len({point.folder for point in points if point.error})
    title = "lna_core: neutralisation sweep on the schematic"
    lines = [RULE, f".. {name}  generated by {PROGRAM}", RULE, f".. command line  {command}", "",
             "=" * len(title), title, "=" * len(title), ""]

    lines += _section(1, "Design")
    lines += _paragraph(
        "Every gain stage of lna_core can carry a pair of cap_cmim neutralisation capacitors Cn,",
        "each from the drain of one side to the gate of the other (CNkP from dKp to gKn, CNkN from",
        "dKn to gKp). Each Cn is one square plate. Its capacitance is",
        f"{mim.area:g} fF/um2 of area and {mim.perimeter:g} fF/um of perimeter, as read from the",
        f"kit, with the side on the {mim.grid:g} um grid between cmim_minLW ({mim.side:g} um) and",
        f"the Mim_g area rule ({mim.largest:g} um2).",
        "Cn/Cgd is Cn over the gate-drain capacitance of one side of the stage in comm mode.",
        "The target all sets every stage to the same ratio, and a ratio of 0 places no Cn.")

    lines += _section(2, "Run")
    conditions = [
        ("command", command),
        ("netlist", "lna schematic from design/lna.toml with its Cn replaced by the swept Cn alone"),
        ("bench", f"{BENCH} with an ac run at {CENTRE / 1e9:g} GHz after each wide sweep"),
        ("corner", f"{corner.name} (mos {corner.process}, res {corner.res}, cap {corner.cap}, "
                   f"{corner.vdd:g} V, {corner.temp:g} C)"),
        ("runs", f"{runs} sweep decks and one op deck, {failed} failed"),
        ("run time", f"{seconds:.0f} s"),
    ]
    lines += _paragraph("The sweep was run under the conditions in the following table.")
    lines += [rst_table(["item", "value"], [list(row) for row in conditions]), ""]
    lines += _paragraph(
        "The op deck gives Cgd. Each sweep deck runs the four-port sp of the bench from 0.1 to",
        f"10 GHz at {PER_DECADE} points a decade and from 1 to 3 GHz at 51 points, in both modes.",
        "The ac run drives the inputs differentially through the 50 ohm ports and writes the",
        "differential gate and drain voltage of every stage. The stage gain is",
        "|v(dKp) - v(dKn)| / |v(gKp) - v(gKn)|, with g1 as the input of STG1.")

    lines += _section(3, "Gate-drain capacitance")
    lines += _paragraph(
        "Cgd is the sum of the PSP outputs cgd and cgdol of the devices of each stage at the",
        "operating point. STG4 counts its MC half alone, because MR carries no current in comm",
        "mode. The values in fF per side are listed in the following table.")
    lines += [rst_table(CGD_HEAD, cgd_rows(cgd)), ""]
    lines += _paragraph("The comm-mode value, the mean of the two sides, is the reference of Cn/Cgd.")

    lines += _section(4, "Results")
    legend = [["G c, G r", "|Sdd21| at 2.4 GHz in comm and radar mode (dB)"],
              ["GK c, GK r", "gain of the swept stage K at 2.4 GHz (dB)"],
              ["K", "smallest Rollett K of Sdd from 0.1 to 10 GHz, frequency in parentheses"],
              ["mu", "smallest mu of Sdd from 0.1 to 10 GHz"],
              ["Kcc", "smallest K of the Scc two-port from 0.1 to 10 GHz"],
              ["1 GHz, 3 GHz", "|Sdd11| at 1 and 3 GHz (dB)"],
              ["max", "largest |Sdd11| from 1 to 3 GHz (dB)"]]
    lines += _paragraph("The columns of the result tables are defined in the following table.")
    lines += [rst_table(["column", "definition"], legend), ""]
    lines += _paragraph(f"Every figure of every point is also written to {figures_root / RESULTS}.")
    for index, target in enumerate(targets, start=1):
        label = "every stage" if target == "all" else target.upper()
        lines += _subsection(f"4.{index}", f"Cn on {label}")
        lines += _paragraph(f"Gain and stability against Cn/Cgd with Cn on {label} are listed in the",
                            "following table. Cn is given per side, one value per stage.")
        lines += [rst_table(stability_head(target), stability_rows(points, target)), ""]
        rows = match_rows(points, target)
        if rows:
            lines += _paragraph(f"The input match with Cn on {label} is listed in the following table.")
            lines += [rst_table(MATCH_HEAD, rows), ""]

    lines += _section(5, "Minima")
    limits = [[name, "at or below" if pick is highest else "at or above", _level(limit, key)]
              for key, name, pick, _, limit in FIGURES]
    lines += _paragraph(f"The design point at {corner.name} is held to the limits in the following table.")
    lines += [rst_table(["figure", "must be", "limit"], limits), ""]
    for paragraph in minima_text(points, targets):
        lines += _paragraph(paragraph)

    lines += _section(6, "Choice")
    if chosen is not None:
        lines += _paragraph(
            "The neutralisation of design/lna.toml at the time of the run is listed in the following",
            "table, with Cn/Cgd against the comm-mode Cgd of Section 3. The reasons for the choice are",
            "given in doc/lna_core.rst.")
        lines += [rst_table(["stage", "plate", "Cn (fF)", "Cn/Cgd"], choice_rows(chosen, reference(cgd))), ""]
    lines += _paragraph(
        f"The figures are written by the command of Section 2 to {figures_root}/, which is build",
        "output and not committed.")
    for target in targets:
        label = "every stage" if target == "all" else target.upper()
        picture = Path(os.path.relpath(Path(figures_root) / f"{target}.png", report_folder)).as_posix()
        lines += [f".. figure:: {picture}", "",
                  f"   Cn/Cgd sweep of {label}, corner {corner.name}, made by {command}.", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parser():
    result = Parser(prog=PROGRAM, description="Cn/Cgd sweep of the LNA core on the schematic")
    result.add_argument("--targets", default=",".join(TARGETS))
    result.add_argument("--ratios", default=RATIOS)
    result.add_argument("--corner", default="typ")
    result.add_argument("--jobs", default="4")
    result.add_argument("--root", default=str(ROOT))
    result.add_argument("--report", default=None, help="write the reStructuredText report here")
    return result


def options(argv):
    arguments = parser().parse_args(argv)
    arguments.targets = pick_targets(arguments.targets)
    arguments.ratios = pick_ratios(arguments.ratios)
    arguments.corner = pick_corner(arguments.corner)
    arguments.jobs = pick_jobs(arguments.jobs)
    if arguments.report is not None and not arguments.report.endswith(".rst"):
        raise NeutralError(f"report {arguments.report} must be a .rst file")
    arguments.root = Path(arguments.root)
    return arguments


def pick_jobs(text):
    if not str(text).isdigit() or int(text) < 1:
        raise NeutralError(f"--jobs must be a whole number of 1 or more, got {text!r}")
    return int(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    command = " ".join([PROGRAM, *map(shlex.quote, argv)])
    try:
        arguments = options(argv)
        core, bias = design.load_core(), design.load()
    except (NeutralError, corner_file.CornerError, design.DesignError) as error:
        print(f"neutral: {error}", file=sys.stderr)
        return 2

    start = time.monotonic()
    root, corner = arguments.root, arguments.corner
    try:
        cgd = measure_cgd(core, bias, corner, root)
    except (spice.SpiceError, MeasureError, pdk.KitError) as error:
        print(f"neutral: Cgd run failed: {str(error).splitlines()[0]}", file=sys.stderr)
        return 1
    print(f"Cgd per side at {corner.name} (fF); STG4 is the MC half alone")
    print(text_table(CGD_HEAD, cgd_rows(cgd)))
    print()

    try:
        points = plan(arguments.targets, arguments.ratios, reference(cgd), root)
        points = sweep(points, core, bias, corner, arguments.jobs)
    except (NeutralError, cmim.PlateError, pdk.KitError) as error:
        print(f"neutral: {error}", file=sys.stderr)
        return 2
    seconds = time.monotonic() - start

    write_results(points, root / RESULTS)
    run_name = f"{command}, corner {corner.name}"
    for target in arguments.targets:
        plot_target(points, target, root / f"{target}.png", run_name)
        print(f"Cn on {'every stage' if target == 'all' else target.upper()}")
        print(text_table(stability_head(target), stability_rows(points, target)))
        print()
    print(f"run time {seconds:.0f} s, results in {root / RESULTS}")

    if arguments.report:
        report = Path(arguments.report)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(report_rst(report.name, command, seconds, corner, cgd, points,
                                     arguments.targets, root, report.parent, core.neutralisation))
        print(f"report written to {report}")

    failed = {point.folder.name: point.error for point in points if point.error}
    for name, error in failed.items():
        print(f"neutral: run {name} failed: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
