# ------------------------------------------------------------------------------
# lna.py  Optuna sizing of the LNA at the typical and slow corners
# ------------------------------------------------------------------------------

import contextlib
import dataclasses
import fcntl
import math
import shutil
import sys
import time
from pathlib import Path

import optuna
from optuna.trial import TrialState

from vouko import design as design_file
from vouko import spice
from vouko.blocks import lna as lna_block
from vouko.measure import compression
from vouko.measure import lna as lna_measure
from vouko.measure.figures import MeasureError, parse
from vouko.model import point as hand_point
from vouko.sim import corners as corner_file
from vouko.sim import lift, lna_report, monte_carlo
from vouko.sim import lna as lna_sim

ROOT        = Path("build/opt")
CORNERS     = ("typ", "slow")
OPEN_CORNER = "slow"
OWN_LIMITS  = Path("signoff/lna.toml")
BENCH       = Path("benches/ip1db.sp")

# Schematic figures must clear the limit by these margins: the extraction
# allowance of gain and NF, and half a dB on the lift.
MARGIN = {"sp.gain_comm_db": 1.5, "noise.nf_comm_db": 0.3, "ip1db.lift_db": 0.5}

# the input stage stays while row 2 holds this much more at slow
NF_DECISION = 0.5

CONSTRAINED = ("sp.gain_comm_db", "noise.nf_comm_db", "ip1db.lift_db",
               "sp.s11_comm_db", "sp.s11_radar_db", "sp.k_comm_min", "sp.k_radar_min",
               "sp.gain_step_db", "sp.k_cc_comm_min", "sp.k_cc_radar_min")

# The study's ip1db bench steps 2 dB from -44 dBm with a 20 ps step ceiling,
# about a third of the full bench's time. Against the full bench it read the
# lift 0.13 dB low on the point before the study and 0.35 dB high at trial
# 109, so the chosen point is rerun on the full bench.
FULL_PLAN   = ("start = -40  step = 1  levels = 36  hold = 32", "0 10p")
STUDY_PLAN  = ("start = -44  step = 2  levels = 20  hold = 32", "0 20p")

# unit share of the gates of the switched i3 outputs, kept as the count moves
SWITCH_GATES = {"i3": ("gate_i3_n", "gate_i3_p"), "i3_comm": ("gate_i3c_n", "gate_i3c_p")}


class OptError(ValueError):
    pass


class TrialFailure(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Design point of a trial
# ------------------------------------------------------------------------------

def space(core, bias):
    """Every sized quantity with its bounds, around the given point."""
    return hand_point.bounds(core, bias)


def start_values(core, bias):
    """The point as a set of study parameters."""
    values = {}
    for name in space(core, bias):
        part, table, key, *rest = name.split(".")
        source = core if part == "core" else bias
        entry = getattr(source, table)[key]
        values[name] = getattr(entry, rest[0]) if rest else entry
    return values


def _scaled_gate(mos, count, base):
    if (mos.ng * count) % base:
        raise OptError(f"gate {mos} cannot follow {count} units from {base}")
    return dataclasses.replace(mos, w=round(mos.w * count / base, 4), ng=mos.ng * count // base)


def apply(core, bias, params):
    """Core and bias with the study parameters in place.

    The MR half, its sink and load4_radar follow MC, i5 follows i4, the STG4
    replica keeps the density of MC, and the gates of the switched i3 units
    keep their size per unit."""
    device, resistor = dict(core.device), dict(core.resistor)
    pmos, bias_device = dict(bias.pmos), dict(bias.device)
    known = space(core, bias)
    for name, value in params.items():
        if name not in known:
            raise OptError(f"unknown study parameter {name}")
        part, table, key, *rest = name.split(".")
        if part == "core" and table == "device":
            device[key] = hand_point._mos(device[key], value)
        elif part == "core" and table == "resistor":
            resistor[key] = design_file.Bar(resistor[key].w, hand_point._round(value))
        elif part == "bias" and table == "pmos":
            if isinstance(value, bool) or int(value) != value or value < 1:
                raise OptError(f"{name} must be a whole count of 1 or more, got {value!r}")
            pmos[key] = int(value)
    device["stg4_mr"] = dataclasses.replace(device["stg4_mc"])
    device["sink_mr"] = dataclasses.replace(device["sink_mc"], type=device["sink_mr"].type)
    resistor["load4_radar"] = resistor["load4"]
    pmos["i5"] = pmos["i4"]

    # The replica sets the STG4 gate so that s4 sits on the sink master. It
    # carries I4 alone, so its width is MC's over the sink ratio.
    replica = device["stg4_mc"].w * bias.master["i4"].w / device["sink_mc"].w
    device["replica"] = dataclasses.replace(device["replica"], w=hand_point._round(replica), ng=1)

    # The load switch keeps its share of the second load bar, in whole fingers.
    switch, base = core.device["load_switch"], core.resistor["load4_radar"].l
    fingers = max(1, round(switch.ng * base / resistor["load4_radar"].l))
    device["load_switch"] = dataclasses.replace(switch, w=round(switch.w / switch.ng * fingers, 4), ng=fingers)
    bias_device.update(_switch_gates(bias, pmos))
    return (dataclasses.replace(core, device=device, resistor=resistor),
            dataclasses.replace(bias, pmos=pmos, device=bias_device))


def drawable(bias):
    """The bias with every pmos count doubled while one of them is odd.

    The pmos array is drawn as a common centroid in two rows, which takes
    even counts only. Doubling keeps every design ratio, and each unit then
    carries half the current."""
    if all(count % 2 == 0 for count in bias.pmos.values()):
        return bias
    pmos = {name: 2 * count for name, count in bias.pmos.items()}
    return dataclasses.replace(bias, pmos=pmos, device={**bias.device, **_switch_gates(bias, pmos)})


def _switch_gates(bias, pmos):
    """Gates of the switched i3 units for new counts, at the size per unit of bias."""
    return {gate: _scaled_gate(bias.device[gate], pmos[group], bias.pmos[group])
            for group, gates in SWITCH_GATES.items() for gate in gates}


# ------------------------------------------------------------------------------
# Benches of a trial
# ------------------------------------------------------------------------------

def study_bench(text=None):
    """The ip1db bench on the study's schedule, with the stage probes."""
    text = BENCH.read_text() if text is None else text
    for full, study in zip(FULL_PLAN, STUDY_PLAN):
        if full not in text:
            raise OptError(f"{BENCH} no longer holds '{full}'")
        text = text.replace(full, study)
    return lna_sim.stage_bench(text)


def radar_bench(text):
    """The study bench with the comm transient left out."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().startswith("tran ")]
    ends = [index for index, line in enumerate(lines) if line.strip().startswith("alter vsel")]
    if len(starts) != 2 or len(ends) != 1 or not starts[0] < ends[0] < starts[1]:
        raise OptError("the ip1db bench must hold a comm tran, then 'alter vsel', then a radar tran")
    return "\n".join(lines[:starts[0]] + lines[ends[0]:]) + "\n"


def bench_texts():
    texts = lna_sim.read_benches(("sp", "noise"))
    texts["ip1db"] = study_bench()
    texts["ip1db_open"] = radar_bench(texts["ip1db"])
    return texts


def stage_order(stages):
    """Stages by their own 1 dB point, first to compress on the left."""
    reached = [(values["ip1db"], name[-1]) for name, values in stages.items() if values["ip1db"] is not None]
    return ">".join(number for _, number in sorted(reached))


def run_bench(bench, text, corner, netlist, folder):
    """Figures of one bench run in its own folder."""
    result = spice.run(lna_sim.deck(bench, text, corner, netlist), folder)
    if bench == "ip1db_open":
        plan = lna_measure.schedule(parse(result.log))
        pin, pout = lna_measure.compression_curve(folder / "ip1db_radar.txt", *plan)
        return {"ip1db.ip1db_radar_open_dbm": compression.ip1db(pin, pout)[0]}
    figures, _, stages = lna_sim.MEASURES[bench](folder, result.log)
    for mode, found in stages.items():
        figures[f"ip1db.order_{mode}"] = stage_order(found)
    return figures


def evaluate(core, bias, folder, corners, texts):
    """Figures by corner of one design point; every ngspice run in turn, in its own folder."""
    folder = Path(folder)
    netlist, opened = folder / "lna.spice", folder / "lna_open.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text("* lna hierarchy of one study trial\n" + lna_block.hierarchy(core, bias))
    opened.write_text("* lna hierarchy of one study trial, second half of STG4 held open\n"
                      + lift.hierarchy(core, bias, "open"))

    found = {}
    for corner in corners:
        figures = {}
        for bench in ("sp", "noise", "ip1db"):
            figures.update(run_bench(bench, texts[bench], corner, netlist, folder / corner.name / bench))
        if corner.name == OPEN_CORNER:
            figures.update(run_bench("ip1db_open", texts["ip1db_open"], corner, opened,
                                     folder / corner.name / "ip1db_open"))
            figures["ip1db.lift_open_db"] = figures["ip1db.ip1db_radar_open_dbm"] - figures["ip1db.ip1db_comm_dbm"]
        found[corner.name] = figures
    return found


# ------------------------------------------------------------------------------
# Constraints and objectives
# ------------------------------------------------------------------------------

def limits():
    """The limit row of every constrained figure, from the locked and the own limits."""
    rows = {**lna_report.limits(), **lna_report.limits(OWN_LIMITS)}
    found = {}
    for figure in CONSTRAINED:
        row = rows.get(figure)
        if row is None:
            raise OptError(f"no limit row holds {figure}")
        found[figure] = row
    return found


def bound(row, figure):
    """Kind and value that the schematic figure must meet, margin included."""
    margin = MARGIN.get(figure, 0.0)
    if row.get("min") is not None:
        return "min", row["min"] + margin
    if row.get("max") is not None:
        return "max", row["max"] - margin
    raise OptError(f"row {row.get('name', figure)} holds neither min nor max")


def constraint_names():
    return [f"{corner}:{figure}" for corner in CORNERS for figure in CONSTRAINED]


def violations(figures, rows):
    """One value per corner and constrained figure, at or below zero where met."""
    values = []
    for corner in CORNERS:
        for figure in CONSTRAINED:
            value = figures.get(corner, {}).get(figure)
            if value is None or not math.isfinite(value):
                raise OptError(f"{corner} holds no finite {figure}")
            kind, level = bound(rows[figure], figure)
            values.append(level - value if kind == "min" else value - level)
    return values


def objectives(figures):
    """Larger supply current of the two modes, and FOM1, both at typ."""
    typ = figures["typ"]
    return max(typ["noise.idd_comm_ma"], typ["noise.idd_radar_ma"]), typ["noise.fom1_comm_db"]


def feasible(trial):
    return trial.state == TrialState.COMPLETE and all(value <= 0 for value in trial.user_attrs["violations"])


def nf_held(trial, rows):
    """Row 2 held at slow with the decision margin after the allowance."""
    _, level = bound(rows["noise.nf_comm_db"], "noise.nf_comm_db")
    return trial.user_attrs["figures"]["slow"]["noise.nf_comm_db"] <= level - NF_DECISION


def choose(trials, rows):
    """The feasible trial of least current in steps of 0.1 mA, then highest FOM1.

    Trials that hold row 2 at slow with the decision margin come first."""
    candidates = [trial for trial in trials if feasible(trial)]
    if not candidates:
        return None
    held = [trial for trial in candidates if nf_held(trial, rows)]
    pool = held or candidates
    return min(pool, key=lambda trial: (round(trial.values[0], 1), -trial.values[1], trial.number))


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def storage_path(seed, hand=True, root=ROOT):
    return Path(root) / f"lna-seed{seed}{'' if hand else '-nohand'}.db"


def open_study(path, seed, jobs=1):
    sampler = optuna.samplers.TPESampler(seed=seed, constant_liar=jobs > 1)
    return optuna.create_study(study_name="lna", storage=f"sqlite:///{Path(path).resolve()}",
                               directions=["minimize", "maximize"], sampler=sampler, load_if_exists=True)


def finished(study):
    """Trials that ran to an end, in number order; an interrupted one is not counted."""
    return [trial for trial in study.get_trials(deepcopy=False)
            if trial.state == TrialState.COMPLETE
            or (trial.state == TrialState.FAIL and not trial.user_attrs.get("interrupted"))]


def release_stale(study):
    """Mark trials left running by a stopped process as interrupted."""
    storage = study._storage
    count = 0
    for trial in study.get_trials(deepcopy=False, states=(TrialState.RUNNING,)):
        storage.set_trial_user_attr(trial._trial_id, "interrupted", True)
        storage.set_trial_state_values(trial._trial_id, TrialState.FAIL)
        count += 1
    return count


def suggest(trial, found):
    params = {}
    for name, (low, high) in found.items():
        if name.startswith("bias.pmos."):
            params[name] = trial.suggest_int(name, int(low), int(high))
        else:
            params[name] = trial.suggest_float(name, low, high, log=True)
    return params


class StudyProgress(monte_carlo.Progress):
    """The progress line, counting on from the trials that the study already holds."""

    def __init__(self, count, done, stream=None):
        super().__init__("opt lna", count, stream, unit="trials")
        self.done = done


@contextlib.contextmanager
def held(path):
    """The study's lock, so that a second process never takes its running trials for stale ones."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".lock"), "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise OptError(f"study {path} is running in another process") from None
        yield


def optimise(trials, seed, jobs=1, hand=True, root=ROOT, fresh=False, evaluate_point=None,
             stream=None, core=None, bias=None):
    """Run the study until it holds trials finished trials; returns the study.

    A stopped study resumes from its storage with every finished trial kept."""
    path = storage_path(seed, hand, root) if isinstance(seed, int) and not isinstance(seed, bool) else None
    if path is None:
        raise OptError(f"seed must be a whole number of 0 or more, got {seed!r}")
    with held(path):
        return _optimise(trials, seed, jobs, hand, root, fresh, evaluate_point, stream, core, bias)


def _optimise(trials, seed, jobs, hand, root, fresh, evaluate_point, stream, core, bias):
    for name, value, least in (("trial count", trials, 1), ("seed", seed, 0), ("job count", jobs, 1)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise OptError(f"{name} must be a whole number of {least} or more, got {value!r}")
    core = design_file.load_core() if core is None else core
    bias = design_file.load() if bias is None else bias
    rows = limits()
    corners = corner_file.pick(list(CORNERS))
    texts = bench_texts() if evaluate_point is None else {}
    if evaluate_point is None:
        def evaluate_point(trial_core, trial_bias, folder):
            return evaluate(trial_core, trial_bias, folder, corners, texts)

    path = storage_path(seed, hand, root)
    runs = path.with_suffix("")
    if fresh:
        path.unlink(missing_ok=True)
        shutil.rmtree(runs, ignore_errors=True)
    path.parent.mkdir(parents=True, exist_ok=True)

    optuna.logging.set_verbosity(optuna.logging.ERROR)
    study = open_study(path, seed, jobs)
    release_stale(study)
    done = finished(study)
    remaining = trials - len(done)
    if remaining <= 0:
        return study

    centre, found = centre_of(study, core, bias)
    study.set_user_attr("bounds", {name: list(value) for name, value in found.items()})
    study.set_user_attr("seed", seed)
    study.set_user_attr("hand", hand)
    waiting = study.get_trials(deepcopy=False, states=(TrialState.WAITING,))
    if hand and not waiting and not any(trial.user_attrs.get("hand") for trial in done):
        study.enqueue_trial(start_values(centre, bias), user_attrs={"hand": True})

    progress = StudyProgress(trials, len(done), stream)

    def objective(trial):
        params = suggest(trial, found)
        folder = runs / f"trial{trial.number:04d}"
        shutil.rmtree(folder, ignore_errors=True)
        try:
            trial_core, trial_bias = apply(centre, bias, params)
            figures = evaluate_point(trial_core, trial_bias, folder)
            values = violations(figures, rows)
            result = objectives(figures)
        except KeyboardInterrupt:
            trial.set_user_attr("interrupted", True)
            raise
        except (spice.SpiceError, MeasureError, OptError, design_file.DesignError, KeyError) as error:
            lines = str(error).strip().splitlines() or [""]
            trial.set_user_attr("error", f"{type(error).__name__}: {lines[0]}")
            raise TrialFailure(lines[0]) from None
        trial.set_user_attr("figures", figures)
        trial.set_user_attr("violations", values)
        for name, value in zip(constraint_names(), values):
            trial.set_constraint(name, value)
        return result

    def tally(study, trial):
        progress.step(trial.state == TrialState.COMPLETE)
        best = [item for item in study.get_trials(deepcopy=False) if feasible(item)]
        if best:
            least = min(item.values[0] for item in best)
            progress.note = f"  {len(best)} feasible  least {least:.2f} mA"

    started = time.monotonic()
    progress.show()
    try:
        study.optimize(objective, n_trials=remaining, n_jobs=jobs, catch=(TrialFailure,), callbacks=[tally])
    finally:
        progress.close()
        elapsed = study.user_attrs.get("elapsed_s", 0.0) + time.monotonic() - started
        study.set_user_attr("elapsed_s", elapsed)
        study.set_user_attr("jobs", jobs)
    release_stale(study)
    return study


def centre_of(study, core=None, bias=None):
    """The hand point of the design file, sized at typ, and the bounds around it.

    A study keeps the bounds that it started with. A design file that gives
    other bounds (one that a study was applied to, say) is refused."""
    core = design_file.load_core() if core is None else core
    bias = design_file.load() if bias is None else bias
    centre = hand_point.size(corner_file.pick(["typ"])[0], core=core, bias=bias)
    found = space(centre, bias)
    stored = study.user_attrs.get("bounds")
    if stored is not None and {name: list(value) for name, value in found.items()} != stored:
        raise OptError(f"the design file no longer gives the bounds that study {study.study_name} of "
                       f"seed {study.user_attrs.get('seed')} started with; start over with --fresh")
    return centre, found


def point_of(study, trial, core=None, bias=None):
    """Core and bias of a finished trial."""
    centre, _ = centre_of(study, core, bias)
    return apply(centre, design_file.load() if bias is None else bias, trial.params)
