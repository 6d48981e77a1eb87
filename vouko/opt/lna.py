# ------------------------------------------------------------------------------
# lna.py  Optuna sizing of the LNA at the typical and slow corners
# ------------------------------------------------------------------------------

import contextlib
import dataclasses
import fcntl
import math
import os
import shutil
import signal
import socket
import threading
import time
import uuid
from pathlib import Path

import optuna
import sqlalchemy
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
BENCH       = Path("benches/ip1db_full.sp")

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

# time of one trial, for the estimate printed before a study runs
TRIAL_CORE_MINUTES = 3.1
TRIAL_TIMED        = "vouko opt lna --trials 8 --seed 5 --jobs 8, 1486 s of processor time"

# unit share of the gates of the switched i3 outputs, kept as the count moves
SWITCH_GATES = {"i3": ("gate_i3_n", "gate_i3_p"), "i3_comm": ("gate_i3c_n", "gate_i3c_p")}


class OptError(ValueError):
    pass


class TrialFailure(RuntimeError):
    killed = False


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
    keep their size per unit. The load switch takes the kit's widest finger."""
    device, resistor = dict(core.device), dict(core.resistor)
    pmos, bias_device = dict(bias.pmos), dict(bias.device)
    known = space(core, bias)
    for name, value in params.items():
        if name not in known:
            raise OptError(f"unknown study parameter {name}")
        part, table, key, *rest = name.split(".")
        if part == "core" and table == "device":
            device[key] = hand_point._mos(device[key], value, hand_point.widest_finger(key))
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

    # The load switch keeps its share of the second load bar in whole fingers,
    # each as wide as the switch of the point cut into the fewest wide fingers.
    switch, base = core.device["load_switch"], core.resistor["load4_radar"].l
    cut = hand_point.fingers(switch.w, hand_point.widest_finger("load_switch"))
    count = max(1, round(cut * base / resistor["load4_radar"].l))
    device["load_switch"] = dataclasses.replace(switch, w=round(switch.w / cut * count, 4), ng=count)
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

@dataclasses.dataclass(frozen=True)
class Place:
    """Where a study is stored and where its trials run."""
    url:  str
    name: str
    runs: Path
    file: Path = None       # the SQLite file, where the storage is one


def stem(seed, hand=True):
    return f"lna-seed{seed}{'' if hand else '-nohand'}"


def storage_path(seed, hand=True, root=ROOT):
    return Path(root) / f"{stem(seed, hand)}.db"


def place(seed, hand=True, root=ROOT, url=None):
    """The default SQLite file under root, or the study named after the seed in a storage URL."""
    runs = Path(root) / stem(seed, hand)
    if url is None:
        path = storage_path(seed, hand, root)
        return Place(f"sqlite:///{path.resolve()}", "lna", runs, path)
    try:
        parsed = sqlalchemy.engine.make_url(url)
    except sqlalchemy.exc.ArgumentError:
        raise OptError(f"storage {url!r} is no storage URL (sqlite:///build/opt/study.db, "
                       f"postgresql://host/name)") from None
    file = None
    if parsed.get_backend_name() == "sqlite":
        if parsed.database in (None, "", ":memory:"):
            raise OptError(f"storage {url!r} is held in memory, so no second worker can share it "
                           f"and no run can resume it; name a file")
        file = Path(parsed.database)
        if not file.parent.is_dir():
            raise OptError(f"storage {url!r}: folder {file.parent} does not exist")
    return Place(url, stem(seed, hand), runs, file)


def open_study(path, seed, jobs=1, name="lna"):
    """The study in a SQLite file (a path) or in any storage URL (a str)."""
    url = f"sqlite:///{Path(path).resolve()}" if isinstance(path, Path) else path
    sampler = optuna.samplers.TPESampler(seed=seed, constant_liar=jobs > 1)
    try:
        return optuna.create_study(study_name=name, storage=url, directions=["minimize", "maximize"],
                                   sampler=sampler, load_if_exists=True)
    except ImportError as error:
        missing = getattr(error.__cause__, "name", None) or error.name or "module"
        raise OptError(f"storage {url}: its database driver ({missing}) is not installed in this "
                       f"Python") from None
    except sqlalchemy.exc.SQLAlchemyError as error:
        lines = str(error).strip().splitlines() or [""]
        raise OptError(f"storage {url} cannot be opened: {lines[0]}") from None


def finished(study):
    """Trials that ran to an end, in number order; an interrupted one is not counted.

    study is a study, a Ledger or a list of trials."""
    trials = study if isinstance(study, list) else study.get_trials(deepcopy=False)
    return [trial for trial in trials
            if trial.state == TrialState.COMPLETE
            or (trial.state == TrialState.FAIL and not trial.user_attrs.get("interrupted"))]


def interrupted(study):
    return [trial for trial in study.get_trials(deepcopy=False)
            if trial.state == TrialState.FAIL and trial.user_attrs.get("interrupted")]


# ------------------------------------------------------------------------------
# Workers
# ------------------------------------------------------------------------------

# Optuna takes a queued trial with SELECT ... FOR UPDATE, which SQLite
# ignores, so two workers could run one queued trial in one folder. Every
# claim of a trial therefore holds a thread lock and, on SQLite, an flock on
# the folder of the database file. The folder and not the file is locked,
# because closing any descriptor of the file would drop SQLite's own locks.
_claims = threading.Lock()


@contextlib.contextmanager
def claim(where):
    with _claims:
        if where.file is None:
            yield
            return
        handle = os.open(where.file.resolve().parent, os.O_RDONLY)
        try:
            fcntl.flock(handle, fcntl.LOCK_EX)
            yield
        finally:
            os.close(handle)


def _stat(pid):
    """Fields of /proc/PID/stat after the command name, from the state on, or None."""
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        return None


def _started(pid):
    """Start of a process in clock ticks after boot, or None where it has ended."""
    fields = _stat(pid)
    return None if fields is None else fields[19]


def worker_name(token):
    return f"{socket.gethostname()}:{os.getpid()}:{_started(os.getpid())}:{token}"


def alive(worker):
    """False for a worker of this machine whose process has ended; a worker elsewhere is taken as alive."""
    parts = worker.split(":")
    if len(parts) != 4 or not parts[1].isdigit():
        return False
    host, pid, start, _ = parts
    if host != socket.gethostname():
        return True
    return _started(int(pid)) == start


def running(study):
    return study.get_trials(deepcopy=False, states=(TrialState.RUNNING,))


class Ledger:
    """Trials of a study read straight from its storage.

    Optuna's cache of a storage does not follow a trial that another thread
    created and a later one overtook, so counts taken while workers run come
    from here."""

    def __init__(self, where):
        self.storage = optuna.storages.RDBStorage(where.url)
        self.study_id = self.storage.get_study_id_from_name(where.name)
        self.where = where

    def get_trials(self, deepcopy=False, states=None):
        return self.storage.get_all_trials(self.study_id, deepcopy=deepcopy, states=states)


def held(ledger):
    """Trials that ran to an end or run now, from one read, so that no trial ends between two counts."""
    every = ledger.get_trials()
    return len(finished(every)) + sum(trial.state == TrialState.RUNNING for trial in every)


def release_stale(ledger, worker=None):
    """Mark as interrupted every running trial whose worker has stopped, and those of worker.

    A trial with no worker is stale on SQLite, where it is claimed and named
    under one lock. On a database server it may be one that a worker
    elsewhere has claimed but not yet named, so it is left running."""
    storage = ledger.storage
    count = 0
    for trial in running(ledger):
        owner = trial.user_attrs.get("worker")
        if owner is None:
            stale = ledger.where.file is not None
        else:
            stale = owner == worker or not alive(owner)
        if stale:
            storage.set_trial_user_attr(trial._trial_id, "interrupted", True)
            storage.set_trial_state_values(trial._trial_id, TrialState.FAIL)
            count += 1
    return count


def _children():
    """Processes started by this one, the ngspice runs of its workers."""
    found = []
    for entry in Path("/proc").iterdir():
        fields = _stat(entry.name) if entry.name.isdigit() else None
        if fields is not None and fields[1] == str(os.getpid()):
            found.append(int(entry.name))
    return found


def stop_runs():
    """End the ngspice runs of this process, which a signal to the process alone leaves running."""
    for pid in _children():
        with contextlib.suppress(ProcessLookupError):
            os.kill(pid, signal.SIGTERM)


def suggest(trial, found):
    params = {}
    for name, (low, high) in found.items():
        if name.startswith("bias.pmos."):
            params[name] = trial.suggest_int(name, int(low), int(high))
        else:
            params[name] = trial.suggest_float(name, low, high, log=True)
    return params


class StudyProgress(monte_carlo.Progress):
    """The progress line, counting the finished trials of the whole study."""

    def __init__(self, count, done, stream=None):
        super().__init__("opt lna", count, stream, unit="trials")
        self.done = done


class Interrupted(KeyboardInterrupt):
    """A stopped study, with its storage."""

    def __init__(self, where):
        super().__init__(where.url)
        self.where = where


def estimate(remaining, jobs):
    """Core-minutes and wall minutes of the trials still to run, with no more jobs than cores."""
    lanes = max(1, min(jobs, os.cpu_count() or 1))
    return remaining * TRIAL_CORE_MINUTES, math.ceil(remaining / lanes) * TRIAL_CORE_MINUTES


def optimise(trials, seed, jobs=1, hand=True, root=ROOT, fresh=False, evaluate_point=None,
             stream=None, core=None, bias=None, url=None):
    """Run the study until it holds trials finished trials; returns the study.

    A stopped study resumes from its storage with every finished trial kept.
    Several processes can work on one study at once, each with its jobs."""
    for name, value, least in (("trial count", trials, 1), ("seed", seed, 0), ("job count", jobs, 1)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise OptError(f"{name} must be a whole number of {least} or more, got {value!r}")
    where = place(seed, hand, root, url)
    core = design_file.load_core() if core is None else core
    bias = design_file.load() if bias is None else bias
    rows = limits()
    corners = corner_file.pick(list(CORNERS))
    texts = bench_texts() if evaluate_point is None else {}
    if evaluate_point is None:
        def evaluate_point(trial_core, trial_bias, folder):
            return evaluate(trial_core, trial_bias, folder, corners, texts)

    # storage
    optuna.logging.set_verbosity(optuna.logging.ERROR)
    if where.file is not None:
        where.file.parent.mkdir(parents=True, exist_ok=True)
    with claim(where):
        study = open_study(where.url, seed, jobs, where.name)
        ledger = Ledger(where)
        if fresh:
            release_stale(ledger)
            busy = running(ledger)
            if busy:
                raise OptError(f"study {where.url} has {len(busy)} trials running in other workers; "
                               f"it cannot start over while they run")
            optuna.delete_study(study_name=where.name, storage=where.url)
            shutil.rmtree(where.runs, ignore_errors=True)
            study = open_study(where.url, seed, jobs, where.name)
            ledger = Ledger(where)
    where.runs.mkdir(parents=True, exist_ok=True)

    with claim(where):
        release_stale(ledger)
        if len(finished(ledger)) >= trials:
            return open_study(where.url, seed, jobs, where.name)
        centre, found = centre_of(study, core, bias)
        study.set_user_attr("bounds", {name: list(value) for name, value in found.items()})
        study.set_user_attr("seed", seed)
        study.set_user_attr("hand", hand)

        # the hand point once, unless it ran to an end, runs now or waits
        placed = [trial for trial in ledger.get_trials()
                  if trial.user_attrs.get("hand") and not trial.user_attrs.get("interrupted")]
        if hand and not placed:
            study.enqueue_trial(start_values(centre, bias), user_attrs={"hand": True})
        remaining = trials - held(ledger)

    core_minutes, wall = estimate(max(remaining, 0), jobs)
    progress = StudyProgress(trials, len(finished(ledger)), stream)
    progress.stream.write(f"opt lna: {max(remaining, 0)} trials to run on {jobs} jobs, about "
                          f"{core_minutes:.0f} core-minutes and {wall:.0f} min ({TRIAL_CORE_MINUTES:g} "
                          f"core-minutes a trial in {TRIAL_TIMED})\n")
    token = uuid.uuid4().hex[:8]
    worker = worker_name(token)
    stop, abandoned = threading.Event(), threading.Event()
    crashes = []

    def objective(trial):
        params = suggest(trial, found)
        folder = where.runs / f"trial{trial.number:04d}"
        shutil.rmtree(folder, ignore_errors=True)
        try:
            trial_core, trial_bias = apply(centre, bias, params)
            figures = evaluate_point(trial_core, trial_bias, folder)
            values = violations(figures, rows)
            result = objectives(figures)
        except (spice.SpiceError, MeasureError, OptError, design_file.DesignError, KeyError) as error:
            lines = str(error).strip().splitlines() or [""]
            failure = TrialFailure(f"{type(error).__name__}: {lines[0]}")
            failure.killed = getattr(error, "killed", False)
            raise failure from None
        trial.set_user_attr("figures", figures)
        trial.set_user_attr("violations", values)
        for name, value in zip(constraint_names(), values):
            trial.set_constraint(name, value)
        return result

    counting = threading.Lock()

    def tally(told):
        with counting:
            done = finished(ledger)
            best = [item for item in done if feasible(item)]
            if best:
                least = min(item.values[0] for item in best)
                progress.note = f"  {len(best)} feasible  least {least:.2f} mA"
            passed = told.state == TrialState.COMPLETE
            progress.done = len(done) - 1
            progress.failed = sum(item.state == TrialState.FAIL for item in done) - (0 if passed else 1)
            progress.step(passed)

    def settle(trial, values=None, **attrs):
        """Store the end of a trial, unless the run was abandoned and the trial marked meanwhile."""
        try:
            for key, value in attrs.items():
                trial.set_user_attr(key, value)
            if values is None:
                return study.tell(trial, state=TrialState.FAIL)
            return study.tell(trial, values)
        except (ValueError, optuna.exceptions.UpdateFinishedTrialError):
            if abandoned.is_set():
                return None
            raise

    def work():
        while not stop.is_set():
            with claim(where):
                release_stale(ledger)
                if held(ledger) >= trials:
                    return
                trial = study.ask()
                trial.set_user_attr("worker", worker)
            try:
                values = objective(trial)
            except TrialFailure as error:
                # an ngspice run ended by a signal is a stop, never a result of the point
                if stop.is_set() or error.killed:
                    told = settle(trial, interrupted=True)
                else:
                    told = settle(trial, error=str(error))
            except BaseException as error:
                settle(trial, interrupted=True, error=f"{type(error).__name__}: {error}")
                crashes.append(error)
                stop.set()
                return
            else:
                told = settle(trial, values)
            if told is not None and not abandoned.is_set():
                tally(told)

    def interrupt(number, frame):
        stop.set()
        raise KeyboardInterrupt

    started = time.monotonic()
    progress.show()
    threads = [threading.Thread(target=work, name=f"opt-lna-{index}", daemon=True) for index in range(jobs)]
    handler = None
    if threading.current_thread() is threading.main_thread():
        handler = signal.signal(signal.SIGINT, interrupt)
    try:
        for thread in threads:
            thread.start()
        for thread in threads:
            while thread.is_alive():
                thread.join(1.0)
    except KeyboardInterrupt:
        # The workers are left to end on their own. Their trials are marked
        # below, and a worker that ends later stores nothing.
        stop.set()
        abandoned.set()
        stop_runs()
        raise Interrupted(where) from None
    finally:
        if handler is not None:
            signal.signal(signal.SIGINT, handler)
        progress.close()
        with claim(where):
            release_stale(ledger, worker)
        elapsed = study.user_attrs.get("elapsed_s", 0.0) + time.monotonic() - started
        study.set_user_attr("elapsed_s", elapsed)
        study.set_user_attr("jobs", jobs)
    if crashes:
        raise crashes[0]
    return open_study(where.url, seed, jobs, where.name)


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
