# ------------------------------------------------------------------------------
# ip1db_check.py  stepped compression bench against independent levels
# ------------------------------------------------------------------------------

import argparse
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vouko import spice
from vouko.blocks import lna
from vouko.measure import MeasureError, compression
from vouko.measure import lna as lna_measure
from vouko.measure.figures import parse
from vouko.measure.sparams import read_wrdata
from vouko.sim import corners, monte_carlo

BENCH       = Path("benches/ip1db_full.sp")
ROOT        = Path("build/ip1db_check")
NETLIST     = "lna.spice"
NAMES       = ("freq", "start", "step", "levels", "hold")

LEVEL_HOLD  = 48
SECOND_HOLD = 16
READ        = 5
JOBS        = 2


PARAM  = re.compile(r"^\s*\.param\b(?P<body>.*)$", re.IGNORECASE)
ASSIGN = re.compile(r"\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>[^\s{}=]+)")


class CheckError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Bench text
# ------------------------------------------------------------------------------

def _assignments(body):
    pairs, position = [], 0
    while position < len(body.rstrip()):
        match = ASSIGN.match(body, position)
        if not match:
            return None
        pairs.append((match.group("name").lower(), match.group("value")))
        position = match.end()
    return pairs


def schedule_line(bench_text):
    """Index and values of the one .param line that sets the power schedule."""
    found = []
    for index, line in enumerate(bench_text.splitlines()):
        match = PARAM.match(line)
        if match and re.search(r"\b(start|levels|hold)\s*=", match.group("body"), re.IGNORECASE):
            found.append((index, match.group("body")))
    if not found:
        raise CheckError("the bench holds no .param line that sets start, levels and hold")
    if len(found) > 1:
        lines = ", ".join(str(index + 1) for index, _ in found)
        raise CheckError(f"the schedule is set on more than one .param line (lines {lines})")

    index, body = found[0]
    pairs = _assignments(body)
    if pairs is None or tuple(name for name, _ in pairs) != NAMES:
        raise CheckError(f"line {index + 1} does not read '.param {' = ..  '.join(NAMES)} = ..' "
                         f"with plain values: {body.strip()!r}")
    return index, dict(pairs)


def rewrite(bench_text, **values):
    """The bench with some of freq, start, step, levels and hold set anew."""
    unknown = sorted(set(values) - set(NAMES))
    if unknown:
        raise CheckError(f"{unknown[0]} is not a schedule parameter")
    index, current = schedule_line(bench_text)
    current.update({name: f"{value:g}" for name, value in values.items()})

    lines = bench_text.splitlines(keepends=True)
    ending = "\n" if lines[index].endswith("\n") else ""
    lines[index] = ".param " + "  ".join(f"{name} = {current[name]}" for name in NAMES) + ending
    return "".join(lines)


def deck(bench_text, corner):
    """Title line, corner, netlist and then the rest of the bench."""
    title, _, rest = bench_text.partition("\n")
    return "\n".join([title, *corner.header(), f".include {NETLIST}", rest])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Task:
    name:   str
    start:  float
    levels: int
    hold:   int


@dataclass
class Curve:
    pin:   np.ndarray
    pout:  dict
    drift: dict


def tasks(bench_text):
    _, values = schedule_line(bench_text)
    try:
        start, step = float(values["start"]), float(values["step"])
        count, hold = int(values["levels"]), int(values["hold"])
    except ValueError:
        raise CheckError(f"the schedule {values} is not numeric") from None

    # stepped runs first, as they are the longest
    plan = [Task("stepped", start, count, hold),
            Task(f"stepped_hold{SECOND_HOLD}", start, count, SECOND_HOLD)]
    for index in range(count):
        level = start + step * index
        plan.append(Task(f"level{level:+03g}", level, 1, LEVEL_HOLD))
    return plan, step


def run_task(task, bench_text, corner, netlist_text, root):
    folder = Path(root) / task.name
    if folder.is_dir():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / NETLIST).write_text(netlist_text)
    text = rewrite(bench_text, start=task.start, levels=task.levels, hold=task.hold)
    result = spice.run(deck(text, corner), folder)
    return measure(folder, result.log, task)


def measure(folder, log, task):
    """Output power of every level and mode, and the drift of a single level."""
    plan = lna_measure.schedule(parse(log))
    freq, start, step, count, hold = plan
    if (start, count, hold) != (task.start, task.levels, task.hold):
        raise CheckError(f"{folder} printed start {start:g}, levels {count}, hold {hold}, "
                         f"not the values written into its deck")

    pout, drift = {}, {}
    for mode in lna_measure.MODES:
        wave_file = Path(folder) / f"ip1db_{mode}.txt"
        pin, pout[mode] = lna_measure.compression_curve(wave_file, *plan)

        # a single level is also read five periods earlier, to show it has settled
        if count == 1:
            times, vectors = read_wrdata(wave_file)
            stop = (hold - READ) / freq
            earlier, _ = compression.fundamental(times, np.real(vectors["vout"]), freq,
                                                 stop - READ / freq, stop)
            drift[mode] = float(pout[mode][0] - compression.output_dbm(earlier, lna_measure.LOAD_OHM))
    return Curve(pin, pout, drift)


def run_all(corner, jobs=JOBS, bench=BENCH, root=ROOT, stream=None):
    if not Path(bench).is_file():
        raise CheckError(f"bench {bench} is missing")
    bench_text = Path(bench).read_text()
    plan, step = tasks(bench_text)
    netlist_text = lna.hierarchy()
    root = Path(root) / corner.name
    began = time.monotonic()

    results, errors = {}, {}

    def done(task, result, error):
        if error is None:
            results[task.name] = result
        else:
            errors[task.name] = error

    progress = monte_carlo.Progress("ip1db check", len(plan), stream, unit="runs")
    monte_carlo.gather(plan, lambda task: run_task(task, bench_text, corner, netlist_text, root),
                       done, jobs, progress)
    if errors:
        name, error = next(iter(errors.items()))
        raise CheckError(f"{len(errors)} of {len(plan)} runs failed, first {name}: "
                         f"{type(error).__name__}: {str(error).splitlines()[0] if str(error) else ''}")
    return plan, step, results, time.monotonic() - began


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def combine(plan, results):
    """The single-level runs joined into one curve per mode."""
    singles = [results[task.name] for task in plan if task.levels == 1]
    pin = np.concatenate([curve.pin for curve in singles])
    pout = {mode: np.concatenate([curve.pout[mode] for curve in singles])
            for mode in lna_measure.MODES}
    drift = {mode: max(abs(curve.drift[mode]) for curve in singles) for mode in lna_measure.MODES}
    return Curve(pin, pout, drift)


def compare(stepped, independent, step):
    """Per-mode figures of a stepped curve against the independent one."""
    if not np.allclose(stepped.pin, independent.pin):
        raise CheckError("the stepped and independent runs do not share their levels")
    figures = {}
    for mode in lna_measure.MODES:
        point, output = compression.ip1db(stepped.pin, stepped.pout[mode])
        reference, reference_output = compression.ip1db(independent.pin, independent.pout[mode])
        difference = stepped.pout[mode] - independent.pout[mode]

        # levels up to the one past the crossing take part in the interpolation
        below = stepped.pin < max(point, reference) + step
        figures[mode] = {"ip1db": point, "op1db": output,
                         "ip1db_independent": reference, "op1db_independent": reference_output,
                         "difference": difference,
                         "worst_below": float(np.max(np.abs(difference[below]))),
                         "worst_above": float(np.max(np.abs(difference[~below])))
                         if np.any(~below) else 0.0}
    return figures


def table(stepped, second, independent, holds):
    first, other = holds
    head = (f"{'pin':>5}  " + "  ".join(f"{f'{mode} h{first}':>10}  {f'h{other}':>7}  {'indep':>7}  "
                                        f"{f'd{first}':>6}  {f'd{other}':>6}"
                                        for mode in lna_measure.MODES))
    lines = [head, "-" * len(head)]
    for index, level in enumerate(independent.pin):
        cells = []
        for mode in lna_measure.MODES:
            first, other, reference = (curve.pout[mode][index] for curve in (stepped, second, independent))
            cells.append(f"{first:10.3f}  {other:7.3f}  {reference:7.3f}  "
                         f"{first - reference:+6.3f}  {other - reference:+6.3f}")
        lines.append(f"{level:5.0f}  " + "  ".join(cells))
    return "\n".join(lines)


def summary(views, independent, hold):
    lines = []
    for label, figures in views:
        for mode in lna_measure.MODES:
            values = figures[mode]
            lines.append(f"{label:<16} {mode:<6} IP1dB {values['ip1db']:7.3f} dBm  "
                         f"independent {values['ip1db_independent']:7.3f} dBm  "
                         f"delta {values['ip1db'] - values['ip1db_independent']:+6.3f} dB  "
                         f"OP1dB {values['op1db']:6.3f} / {values['op1db_independent']:6.3f} dBm  "
                         f"worst |d| {values['worst_below']:.3f} dB to compression, "
                         f"{values['worst_above']:.3f} dB beyond")
        lift = figures["radar"]["ip1db"] - figures["comm"]["ip1db"]
        reference = figures["radar"]["ip1db_independent"] - figures["comm"]["ip1db_independent"]
        lines.append(f"{label:<16} lift   {lift:7.3f} dB  independent {reference:7.3f} dB  "
                     f"delta {lift - reference:+6.3f} dB")
    for mode in lna_measure.MODES:
        lines.append(f"independent      {mode:<6} largest drift between periods "
                     f"{hold - 2 * READ}-{hold - READ} and {hold - READ}-{hold}: "
                     f"{independent.drift[mode]:.4f} dB")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vouko.sim.ip1db_check",
                                     description="stepped ip1db bench against one run per level")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    try:
        corner = corners.pick([args.corner])[0]
        plan, step, results, seconds = run_all(corner, args.jobs)
        independent = combine(plan, results)
        stepped, second = results[plan[0].name], results[plan[1].name]
        views = [(f"hold {plan[0].hold}", compare(stepped, independent, step)),
                 (f"hold {plan[1].hold}", compare(second, independent, step))]
    except (CheckError, MeasureError, spice.SpiceError, corners.CornerError) as error:
        print(f"ip1db check: {error}", file=sys.stderr)
        return 1

    print(f"corner {corner.name}  {len(plan)} runs  {seconds:.0f} s  "
          f"single levels held {LEVEL_HOLD} periods\n")
    print(table(stepped, second, independent, (plan[0].hold, plan[1].hold)))
    print()
    print(summary(views, independent, LEVEL_HOLD))
    return 0


if __name__ == "__main__":
    sys.exit(main())
