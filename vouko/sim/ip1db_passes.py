# ------------------------------------------------------------------------------
# ip1db_passes.py  two-pass ip1db bench against the 36-level staircase
# ------------------------------------------------------------------------------

import argparse
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from vouko import spice
from vouko.measure import MeasureError
from vouko.measure import lna as lna_measure
from vouko.sim import corners, monte_carlo
from vouko.sim import lna as lna_sim

BENCHES  = {"staircase": Path("benches/ip1db_full.sp"), "two-pass": Path("benches/ip1db.sp")}
ROOT     = Path("build/ip1db_passes")
LIMIT_DB = 0.1
FIGURES  = ("ip1db_comm_dbm", "ip1db_radar_dbm", "lift_db")


class CompareError(ValueError):
    pass


@dataclass
class Task:
    corner:  object
    bench:   str
    netlist: str
    path:    Path
    figures: dict = field(default_factory=dict)
    seconds: float = 0.0
    printed: dict = field(default_factory=dict)

    @property
    def name(self):
        return f"{self.netlist}_{self.corner.name}_{self.bench}"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def plan(corner_list, netlists):
    """Every bench at every corner on the schematic, and at typ on any further netlist."""
    found = []
    for name, path in netlists.items():
        for corner in corner_list if name == "schematic" else [corner_list[0]]:
            for bench in BENCHES:
                found.append(Task(corner, bench, name, Path(path)))

    # the longest runs first
    return sorted(found, key=lambda task: (task.netlist == "schematic", task.bench != "staircase"))


def run_task(task, texts, root):
    folder = Path(root) / task.name
    began = time.monotonic()
    result = spice.run(lna_sim.deck("ip1db", texts[task.bench], task.corner, task.path), folder)
    task.seconds = time.monotonic() - began
    task.figures = lna_measure.ip1db_figures(folder, result.log)
    figures = lna_measure.parse(result.log)
    task.printed = {name: value for name, value in figures.items() if name.startswith("ip1db_coarse")}
    return task


def run_all(tasks, jobs, root=ROOT, stream=None):
    texts = {}
    for bench, path in BENCHES.items():
        if not path.is_file():
            raise CompareError(f"bench {path} is missing")
        texts[bench] = path.read_text()
    errors = {}

    def done(task, result, error):
        if error is not None:
            errors[task.name] = error

    monte_carlo.gather(tasks, lambda task: run_task(task, texts, root), done, jobs,
                       monte_carlo.Progress("ip1db passes", len(tasks), stream, unit="runs"))
    if errors:
        name, error = next(iter(errors.items()))
        lines = str(error).strip().splitlines() or [""]
        raise CompareError(f"{len(errors)} of {len(tasks)} runs failed, first {name}: "
                           f"{type(error).__name__}: {lines[0]}")
    return tasks


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def pairs(tasks):
    """The staircase and the two-pass run of every netlist and corner."""
    found = {}
    for task in tasks:
        found.setdefault((task.netlist, task.corner.name), {})[task.bench] = task
    for key, runs in found.items():
        if set(runs) != set(BENCHES):
            raise CompareError(f"{key[0]} at {key[1]} lacks the {sorted(set(BENCHES) - set(runs))[0]} run")
    return found


def differences(found):
    """Largest difference of IP1dB and lift over every pair, by figure."""
    worst = {}
    for runs in found.values():
        for name in FIGURES:
            delta = runs["two-pass"].figures[name] - runs["staircase"].figures[name]
            if abs(delta) > abs(worst.get(name, 0.0)):
                worst[name] = delta
            worst.setdefault(name, delta)
    return worst


def report_rst(path, command, found, jobs):
    worst = differences(found)
    met = all(abs(value) <= LIMIT_DB for value in worst.values())
    rows = []
    for (netlist, corner), runs in found.items():
        full, two = runs["staircase"], runs["two-pass"]
        for mode in lna_measure.MODES:
            name = f"ip1db_{mode}_dbm"
            rows.append((netlist, corner, f"IP1dB {mode} (dBm)", full.figures[name], two.figures[name]))
        rows.append((netlist, corner, "lift (dB)", full.figures["lift_db"], two.figures["lift_db"]))
    times = [(netlist, corner, runs["staircase"].seconds, runs["two-pass"].seconds)
             for (netlist, corner), runs in found.items()]

    title = "lna: two-pass ip1db bench against the 36-level staircase"
    lines = [".. " + "-" * 77, f".. {path.name}  two-pass ip1db bench against the staircase",
             ".. " + "-" * 77, "",
             f".. Written by python3 -m vouko.sim.ip1db_passes; rerun it to refresh this page.", "",
             "=" * len(title), title, "=" * len(title), "",
             "1  Design", "=========", "",
             "The signed-off bench benches/ip1db.sp runs two staircases a mode. A coarse",
             "staircase of 4 dB steps, 12 periods a level, brackets the 1 dB point in the",
             "control block. A fine staircase then holds -40, -39 and -38 dBm for 16",
             "periods each and five 1 dB levels from one below that estimate for 32",
             "periods each, and IP1dB is read from it as the 36-level staircase of",
             "benches/ip1db_full.sp reads its levels. Both benches were run on the same",
             f"netlists, and the two-pass figures must lie within {LIMIT_DB:g} dB of the",
             "staircase in IP1dB and lift in both modes.", "",
             "2  Conditions", "=============", "",
             "The runs were made under the conditions in the following table.", "",
             "===========  " + "=" * 62,
             f"command      {command}",
             f"tree         {tree()}",
             "netlist      schematic of lna (vouko.blocks.lna), and any probe given",
             f"runs         {sum(len(runs) for runs in found.values())}, {jobs} at a time, one ngspice "
             f"thread each",
             "folders      build/ip1db_passes, one per run",
             "===========  " + "=" * 62, "",
             "3  Results", "==========", "",
             "The figures of both benches are compared in the following table.", "",
             "==========  =====  ===================  =========  =========  ======",
             "netlist     corner figure               staircase  two-pass   diff",
             "==========  =====  ===================  =========  =========  ======"]
    for netlist, corner, figure, full, two in rows:
        lines.append(f"{netlist:<10}  {corner:<5}  {figure:<19}  {full:9.3f}  {two:9.3f}  {two - full:+6.3f}")
    lines += ["==========  =====  ===================  =========  =========  ======", ""]
    verdict = "met" if met else "NOT met"
    lines += [f"The largest difference is {max(abs(value) for value in worst.values()):.3f} dB, so the "
              f"{LIMIT_DB:g} dB bound is {verdict}.", ""]
    if any(netlist != "schematic" for netlist, _ in found):
        lines += ["The probe is the netlist of make probe, in which every finger is a device",
                  "of its own. Its figures lie below those of the schematic, because the",
                  "kit's model cards divide the outer fringe capacitance by ng, so a",
                  "single-finger device carries the whole of it (README Section 1). Only",
                  "its run times, and the agreement of the two benches on it, are taken",
                  "from it.", ""]
    lines += ["The wall time of each run, with the runs sharing the machine as the",
              "conditions give, is listed in the following table.", "",
              "==========  =====  =========  =========  =====",
              "netlist     corner staircase  two-pass   ratio",
              "==========  =====  =========  =========  =====",
              *[f"{netlist:<10}  {corner:<5}  {full:7.0f} s  {two:7.0f} s  {full / two:5.2f}"
                for netlist, corner, full, two in times],
              "==========  =====  =========  =========  =====", ""]
    return "\n".join(lines), met


def tree():
    """The commit of the working tree, marked dirty where it holds changes."""
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                              timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown, git did not run"
    return done.stdout.strip() if done.returncode == 0 else "unknown, not a git checkout"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vouko.sim.ip1db_passes",
                                     description="two-pass ip1db bench against the 36-level staircase")
    parser.add_argument("--corners", default="typ,slow,fast")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--probe", help="a further netlist of lna, run at the first corner")
    parser.add_argument("--report", help="write the comparison (.rst)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    try:
        corner_list = corners.pick(args.corners.split(","))
        netlists = {"schematic": lna_sim.write_schematic(ROOT)}
        if args.probe:
            if not Path(args.probe).is_file():
                raise CompareError(f"probe netlist {args.probe} is missing")
            netlists["probe"] = Path(args.probe)
        tasks = run_all(plan(corner_list, netlists), args.jobs)
        found = pairs(tasks)
        command = "python3 -m vouko.sim.ip1db_passes " + " ".join(argv if argv is not None else sys.argv[1:])
        text, met = report_rst(Path(args.report or "ip1db_two_pass.rst"), command, found, args.jobs)
    except (CompareError, MeasureError, spice.SpiceError, corners.CornerError) as error:
        print(f"ip1db passes: {error}", file=sys.stderr)
        return 1

    print(text)
    if args.report:
        Path(args.report).write_text(text)
        print(f"wrote {args.report}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
