# ------------------------------------------------------------------------------
# report.py  sizing report and Pareto plot of the LNA study
# ------------------------------------------------------------------------------

import math
import textwrap
from pathlib import Path

from optuna.trial import TrialState

from vouko.opt import lna as opt

PLOT = Path("build/opt/pareto.png")
SEEDS = (11, 23, 37)

# figures of the slow-corner log, with the heading of each column
LOG_COLUMNS = (("gain",    "sp.gain_comm_db",         ".2f"),
               ("NF",      "noise.nf_comm_db",        ".2f"),
               ("lift",    "ip1db.lift_db",           ".2f"),
               ("off",     "ip1db.lift_open_db",      ".2f"),
               ("S11 c",   "sp.s11_comm_db",          ".2f"),
               ("S11 r",   "sp.s11_radar_db",         ".2f"),
               ("K",       None,                      ".3g"),
               ("step",    "sp.gain_step_db",         ".2f"),
               ("K cm",    None,                      ".3g"))

TYP_COLUMNS = (("gain",   "sp.gain_comm_db",     ".2f"),
               ("NF",     "noise.nf_comm_db",    ".2f"),
               ("lift",   "ip1db.lift_db",       ".2f"),
               ("S11",    "sp.s11_comm_db",      ".2f"),
               ("step",   "sp.gain_step_db",     ".2f"),
               ("Idd c",  "noise.idd_comm_ma",   ".2f"),
               ("Idd r",  "noise.idd_radar_ma",  ".2f"),
               ("FOM1",   "noise.fom1_comm_db",  ".2f"))


def _value(figures, figure):
    if figure == "K":
        return min(figures["sp.k_comm_min"], figures["sp.k_radar_min"])
    if figure == "K cm":
        return min(figures["sp.k_cc_comm_min"], figures["sp.k_cc_radar_min"])
    return figures.get(figure, math.nan)


def table(header, rows):
    """A reStructuredText simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def first_feasible(study):
    """1-based number of the first feasible trial and the count of trials run."""
    trials = opt.finished(study)
    numbers = [trial.number for trial in sorted(trials, key=lambda item: item.number) if opt.feasible(trial)]
    return (numbers[0] + 1 if numbers else None), len(trials)


def front(study):
    """Feasible trials that no other feasible trial beats in both current and FOM1."""
    pool = [trial for trial in opt.finished(study) if opt.feasible(trial)]
    kept = []
    for trial in pool:
        current, fom1 = trial.values
        if not any(other.values[0] <= current and other.values[1] >= fom1 and other.values != trial.values
                   for other in pool):
            kept.append(trial)
    return sorted(kept, key=lambda trial: trial.values[0])


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(study, chosen, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    done = [trial for trial in opt.finished(study) if trial.state == TrialState.COMPLETE]
    figure, axes = plt.subplots(figsize=(7, 4.5))
    groups = (("infeasible", [trial for trial in done if not opt.feasible(trial)], "0.75", "x"),
              ("feasible", [trial for trial in done if opt.feasible(trial)], "tab:blue", "o"),
              ("Pareto front", front(study), "tab:red", "o"))
    for label, trials, colour, marker in groups:
        if trials:
            axes.scatter([trial.values[0] for trial in trials], [trial.values[1] for trial in trials],
                         c=colour, marker=marker, s=22, label=label)
    if chosen is not None:
        axes.scatter([chosen.values[0]], [chosen.values[1]], facecolors="none", edgecolors="k", s=120,
                     label=f"chosen, trial {chosen.number}")
    axes.set_xlabel("supply current, larger mode, typ (mA)")
    axes.set_ylabel("FOM1, typ (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _cells(figures, columns):
    return [format(_value(figures, figure or name), spec) for name, figure, spec in columns]


def _minutes(seconds):
    return f"{seconds / 60:.0f} min"


def text(study, rows, command, seeding, hand_values):
    trials = opt.finished(study)
    chosen = opt.choose(trials, rows)
    feasible = [trial for trial in trials if opt.feasible(trial)]
    failed = [trial for trial in trials if trial.state == TrialState.FAIL]
    elapsed = study.user_attrs.get("elapsed_s", 0.0)
    jobs = study.user_attrs.get("jobs", "?")
    lines = []

    def add(line):
        # paragraphs are wrapped; tables, titles and comments are kept as they are
        if len(line) > 79 and not line.startswith((".. ", "=")) and "\n" not in line:
            line = textwrap.fill(line, 79)
        lines.append(line)

    rule = ".. " + "-" * 77
    for line in (rule, ".. lna_sizing.rst  sizing study of the LNA core", rule, "",
                 ".. Generated by vouko opt lna --report from the stored study. It must not be",
                 "   edited by hand.", ""):
        lines.append(line)
    title = "lna: sizing study"
    add("=" * len(title))
    add(title)
    add("=" * len(title))
    add("")

    # run
    add("1  Study")
    add("==========")
    add("")
    add(f"The study of seed {study.user_attrs.get('seed', '?')} holds {len(trials)} finished trials, of "
        f"which {len(feasible)} are feasible and {len(failed)} failed, and it ran for {_minutes(elapsed)} "
        f"on {jobs} workers. This report was written from its storage by ``{command}``. Every trial runs the sp, noise and ip1db benches on the schematic at the "
        f"typical and the whole slow corner, and the ip1db bench in radar mode with the switch network "
        f"of the second half of STG4 held open at the slow corner. The ip1db bench of the study steps "
        f"2 dB from -44 dBm with a step ceiling of 20 ps, and the chosen point is rerun on the full bench.")
    add("")
    add("A trial is feasible when every figure in the following table meets its limit at both corners.")
    add("")
    header = ["figure", "limit", "margin", "bound"]
    body = []
    for figure in opt.CONSTRAINED:
        kind, level = opt.bound(rows[figure], figure)
        limit = rows[figure]["min"] if kind == "min" else rows[figure]["max"]
        body.append([figure, f"{'>=' if kind == 'min' else '<='} {limit:g}",
                     f"{opt.MARGIN.get(figure, 0.0):g}", f"{level:g}"])
    add(table(header, body))
    add("")
    add("The objectives are the larger supply current of the two modes and FOM1, both at typ. The "
        "chosen point is the feasible trial of least current, in steps of 0.1 mA, then of highest "
        "FOM1. Trials that hold row 2 at the slow corner with the decision margin of Section 5 are "
        "preferred.")
    add("")

    # chosen point
    add("2  Chosen point")
    add("=================")
    add("")
    if chosen is None:
        add("No trial is feasible, so no point was chosen.")
        add("")
    else:
        add(f"Trial {chosen.number} was chosen. Its sizes are shown beside the hand-model point, the "
            f"centre of every range, in the following table (widths and lengths in um, counts in units).")
        add("")
        body = []
        for name, value in chosen.params.items():
            hand = hand_values.get(name)
            body.append([name, f"{value:.4g}", "-" if hand is None else f"{hand:.4g}"])
        add(table(["size", "chosen", "hand"], body))
        add("")
        odd = [name for name, value in chosen.params.items() if name.startswith("bias.pmos.") and value % 2]
        if odd:
            add("The pmos array of lna_bias is drawn as a common centroid in two rows, which takes even "
                "unit counts only, so vouko opt lna --apply writes every pmos count of lna_bias doubled. "
                "Every design ratio stays as in the trial, and each unit carries half the current, which "
                "moves the systematic ratio errors of lna_bias (doc/lna_bias.rst).")
            add("")
    add("The figures of the hand-model point and the chosen point at each corner are shown in the "
        "following table.")
    add("")
    hand_trial = next((trial for trial in trials if trial.user_attrs.get("hand")), None)
    body = []
    for label, trial in (("hand", hand_trial), ("chosen", chosen)):
        if trial is None or trial.state != TrialState.COMPLETE:
            continue
        for corner in opt.CORNERS:
            figures = trial.user_attrs["figures"][corner]
            off = figures.get("ip1db.lift_open_db")
            body.append([f"{label} {trial.number}", corner, *_cells(figures, TYP_COLUMNS),
                         "-" if off is None else format(off, ".2f")])
    add(table(["trial", "corner", *[name for name, _, _ in TYP_COLUMNS], "off"], body))
    add("")
    add("The lift is taken with the second half of STG4 working, and off with its switch network "
        "held open (slow corner only).")
    add("")

    # Pareto front
    add("3  Pareto front")
    add("=================")
    add("")
    pareto = front(study)
    add(f"The feasible trials that no other feasible trial beats in both objectives are shown in the "
        f"following table, at typ, with the lift with the second half off at slow. The plot is "
        f"written to {PLOT}.")
    add("")
    body = [[str(trial.number), *_cells(trial.user_attrs["figures"]["typ"], TYP_COLUMNS),
             format(trial.user_attrs["figures"]["slow"]["ip1db.lift_open_db"], ".2f")] for trial in pareto]
    add(table(["trial", *[name for name, _, _ in TYP_COLUMNS], "off"], body) if body else "None.")
    add("")
    if chosen is not None and chosen not in pareto:
        held = [trial for trial in pareto if opt.nf_held(trial, rows)]
        reason = ("no trial of the front holds row 2 at slow with the decision margin of Section 5"
                  if not held else "the choice takes the current in steps of 0.1 mA")
        add(f"The chosen trial {chosen.number} is not on the front, because {reason}.")
        add("")

    # lift
    add("4  Lift with the second half on and off")
    add("==========================================")
    add("")
    catching = [trial for trial in feasible if trial.user_attrs["figures"]["slow"]["ip1db.lift_open_db"] < 6]
    add(f"Of the {len(feasible)} feasible trials, {len(catching)} lift less than 6 dB at slow with the "
        f"switch network of the second half held open, so output_switch_open would fail row 3 there. "
        f"The lift with the second half off is no constraint of the study.")
    if chosen is not None:
        slow = chosen.user_attrs["figures"]["slow"]
        add(f"The chosen point lifts {slow['ip1db.lift_db']:.2f} dB with the second half on and "
            f"{slow['ip1db.lift_open_db']:.2f} dB with it off at slow.")
    add("")

    # input stage
    add("5  Input stage")
    add("================")
    add("")
    _, level = opt.bound(rows["noise.nf_comm_db"], "noise.nf_comm_db")
    decision = level - opt.NF_DECISION
    complete = [trial for trial in trials if trial.state == TrialState.COMPLETE]
    held = [trial for trial in feasible if opt.nf_held(trial, rows)]
    best_all = min((trial.user_attrs["figures"]["slow"]["noise.nf_comm_db"] for trial in complete),
                   default=math.nan)
    best_feasible = min((trial.user_attrs["figures"]["slow"]["noise.nf_comm_db"] for trial in feasible),
                        default=math.nan)
    add(f"Row 2 holds with 0.5 dB of margin at the slow corner after the allowance when the schematic "
        f"NF at slow is {decision:g} dB or less. The lowest NF at slow is {best_all:.2f} dB over every "
        f"trial and {best_feasible:.2f} dB over the feasible trials, and {len(held)} feasible trials "
        f"hold the margin.")
    if held:
        add("The current-reuse input stage is kept.")
    else:
        add("No trial holds the margin, so the noise-cancelling input stage is needed. It is reviewed "
            "as an architecture change before it is built.")
    add("")

    # seeding
    add("6  Seeding")
    add("============")
    add("")
    add("The number of trials to the first feasible point, with and without the hand-model point "
        "enqueued as the first trial, is shown in the following table. Each study runs the trial "
        "count given beside it.")
    add("")
    body = []
    for seed, entries in seeding.items():
        cells = [str(seed)]
        for entry in entries:
            if entry is None:
                cells.append("not run")
            else:
                first, count = entry
                cells.append(f"{first} of {count}" if first else f"none in {count}")
        body.append(cells)
    add(table(["seed", "with hand point", "without"], body))
    add("")

    # constraint log
    add("7  Constraint log at the slow corner")
    add("=======================================")
    add("")
    add("The number of finished trials that miss each bound at the slow corner is shown in the "
        "following table.")
    add("")
    body = []
    for figure in opt.CONSTRAINED:
        kind, level = opt.bound(rows[figure], figure)
        missed = [trial for trial in complete
                  if not (trial.user_attrs["figures"]["slow"][figure] >= level if kind == "min"
                          else trial.user_attrs["figures"]["slow"][figure] <= level)]
        body.append([figure, f"{level:g}", str(len(missed))])
    add(table(["figure", "bound", "trials missing"], body))
    add("")
    add("Every trial at the slow corner is listed in the following table. A failed trial gives its "
        "error instead.")
    add("")
    body, errors = [], []
    for trial in sorted(trials, key=lambda item: item.number):
        if trial.state != TrialState.COMPLETE:
            body.append([str(trial.number), "failed", *["-"] * (len(LOG_COLUMNS) + 1)])
            errors.append(f"Trial {trial.number} failed with ``{trial.user_attrs.get('error', 'no error kept')}``.")
            continue
        figures = trial.user_attrs["figures"]["slow"]
        body.append([str(trial.number), "yes" if opt.feasible(trial) else "no",
                     f"{trial.values[0]:.2f}", *_cells(figures, LOG_COLUMNS)])
    add(table(["trial", "feasible", "Idd", *[name for name, _, _ in LOG_COLUMNS]], body))
    add("")
    if errors:
        add(" ".join(errors))
        add("")
    return "\n".join(lines), chosen
