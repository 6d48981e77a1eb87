# ------------------------------------------------------------------------------
# lna.py  corner and mismatch runs of the lna benches
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vouko import spice
from vouko.blocks import lna as lna_block
from vouko.measure import compression, fom, noise, sparams
from vouko.measure import lna as lna_measure
from vouko.measure.figures import MeasureError, parse
from vouko.sim import monte_carlo
from vouko.sim import bias as bias_sim
from vouko.sim.bias import SEED_SKIPPED, clear_runs

MODES      = lna_measure.MODES
BENCHES    = ("sp", "noise", "ip1db", "stage")
BENCH_DIR  = Path("benches")
EXTRACTED  = Path("build/extracted/lna.spice")
ROOT       = Path("build/sim/lna")
SCHEMATIC  = "lna.spice"

# stage outputs inside lna_core, drain pairs of each side
STAGES = (("STG1", "d1"),
          ("STG2", "d2"),
          ("STG3", "d3"),
          ("STG4", "d4"))

FILES = {"ip1db": "ip1db_full.sp"}

# ip1db is by far the longest run, so it is queued first
QUEUE = ("ip1db", "noise", "sp", "stage")

# Seconds of one run of each bench, for the estimate printed before the runs.
# Timed at commit 5f842b9 on the schematic that vouko sim lna --schematic
# writes, corner typ with nominal models, one ngspice thread a run. The slow
# and fast corners took 174 s and 177 s on the ip1db bench. The stage bench
# was timed in the same way on the tree that added it.
RUN_SECONDS = {"ip1db": 172.5,
               "noise":  11.3,
               "sp":      8.6,
               "stage":   3.1}
TIMED       = "a run on the schematic at typ"

SMALL_SIGNAL = 3


# one error class for the inputs of every simulation command
InputError = bias_sim.InputError


def pick(kind, text, allowed):
    """Names of a comma list, each one of allowed, in the order given."""
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise InputError(f"{kind} list {text!r} holds an empty name")
    for name in names:
        if name not in allowed:
            raise InputError(f"unknown {kind} {name!r}; use {', '.join(allowed)}")
    return list(dict.fromkeys(names))


# ------------------------------------------------------------------------------
# Netlist and benches
# ------------------------------------------------------------------------------

def write_schematic(root=ROOT):
    path = Path(root) / SCHEMATIC
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {lna_block.NAME} hierarchy, written by vouko sim lna\n" + lna_block.hierarchy())
    return path


def check_netlist(netlist):
    return bias_sim.check_netlist(netlist, lna_block.NAME)


def stage_probe_lines(mode):
    lines = []
    for name, node in STAGES:
        lines.append(f"let {name.lower()} = v(xdut.xcore.{node}p) - v(xdut.xcore.{node}n)")
    names = " ".join(name.lower() for name, _ in STAGES)
    lines.append(f"wrdata ip1db_stages_{mode}.txt {names}")
    return lines


def stage_bench(text):
    """The ip1db bench with the stage outputs written after each mode's port wave."""
    lines = text.splitlines()
    result, found = [], []
    for line in lines:
        result.append(line)
        match = re.fullmatch(r"\s*wrdata\s+ip1db_(\w+)\.txt\s+vout\s*", line, re.IGNORECASE)
        if match and match.group(1) in MODES:
            result += stage_probe_lines(match.group(1))
            found.append(match.group(1))
    for mode in MODES:
        if found.count(mode) != 1:
            raise InputError(f"the ip1db bench holds {found.count(mode)} lines "
                             f"'wrdata ip1db_{mode}.txt vout', the stage probes need exactly one")
    return "\n".join(result) + "\n"


def read_benches(benches, folder=BENCH_DIR):
    """Bench text by name, the ip1db bench with its stage probes.

    The ip1db bench here is the 36-level staircase, whose whole compression
    curve and stage probes the tables and plots need. Sign-off runs the
    two-pass bench, which reads only the levels around each 1 dB point."""
    texts = {}
    for bench in benches:
        path = Path(folder) / FILES.get(bench, f"{bench}.sp")
        if not path.is_file():
            raise InputError(f"bench {path} is missing")
        texts[bench] = path.read_text()
    if "ip1db" in texts:
        texts["ip1db"] = stage_bench(texts["ip1db"])
    return texts


def deck(bench, bench_text, corner, netlist, seed=None):
    """Title, corner models, netlist and bench; a seed selects the mismatch sections."""
    draw = "nominal models" if seed is None else f"mismatch seed {seed}"
    lines = [f"* lna {bench} bench, corner {corner.name}, {draw}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += corner.header(mismatch=seed is not None)
    lines += [f".include {Path(netlist).resolve()}", bench_text]
    return "\n".join(lines).rstrip("\n") + "\n"


# ------------------------------------------------------------------------------
# Measurements of one run
# ------------------------------------------------------------------------------

def _db(values):
    return 20 * np.log10(np.abs(values))


def measure_sp(folder, log):
    figures = {f"sp.{name}": value for name, value in lna_measure.sp_figures(folder).items()}
    curves = {}
    for mode in MODES:
        band, wide = folder / f"sp_{mode}_band.txt", folder / f"sp_{mode}_wide.txt"
        values = lna_measure.sp_mode(band, wide)
        figures[f"sp.imbalance_{mode}_db"] = values["imbalance_db"]
        figures[f"sp.imbalance_{mode}_deg"] = values["imbalance_deg"]

        frequency, vectors = sparams.read_wrdata(wide)
        dd = sparams.mixed_mode(sparams.four_port(vectors))[0]
        curves[mode] = {"frequency": frequency,
                        "sdd21":     _db(dd[:, 1, 0]),
                        "sdd11":     _db(dd[:, 0, 0]),
                        "sdd22":     _db(dd[:, 1, 1]),
                        "k":         sparams.rollett_k(dd),
                        "mu":        sparams.mu(dd)}
    return figures, curves, {}


def measure_noise(folder, log):
    figures = {f"noise.{name}": value for name, value in lna_measure.noise_figures(folder, log).items()}
    curves = {}
    for mode in MODES:
        low, high = lna_measure.band_edges(Path(folder) / f"noise_wide_{mode}.txt")
        figures[f"noise.f3db_low_{mode}_ghz"] = low / 1e9
        figures[f"noise.f3db_high_{mode}_ghz"] = high / 1e9

        frequency, spectra = sparams.read_wrdata(folder / f"noise_{mode}.txt")
        grid, gains = sparams.read_wrdata(folder / f"noise_gain_{mode}.txt")
        if len(grid) != len(frequency) or not np.allclose(grid, frequency):
            raise MeasureError(f"noise_{mode}.txt and noise_gain_{mode}.txt have different sweeps")
        nf = noise.noise_figure_db(spectra["onoise_spectrum"], gains["gain"], lna_measure.SOURCE_OHM,
                                   source_kelvin=0)
        curves[mode] = {"frequency": frequency, "nf": np.atleast_1d(nf)}
    return figures, curves, {}


def stage_point(pin, level_db):
    """Input power of the 1 dB point of one node, or None if it holds within the sweep."""
    gain = np.asarray(level_db) - np.asarray(pin)
    if np.all(gain > np.mean(gain[:SMALL_SIGNAL]) - 1):
        return None
    return compression.ip1db(pin, level_db, SMALL_SIGNAL)[0]


def measure_stages(wave_file, freq, start, step, count, hold):
    time, vectors = sparams.read_wrdata(wave_file)
    pin = start + step * np.arange(count)
    stages = {}
    for name, _ in STAGES:
        if name.lower() not in vectors:
            raise MeasureError(f"{Path(wave_file).name} holds no {name.lower()}")
        amplitude = compression.levels(time, np.real(vectors[name.lower()]), freq, hold / freq, count)
        if np.any(amplitude <= 0):
            raise MeasureError(f"{name} carries no signal at some level")
        level = 20 * np.log10(amplitude)
        stages[name] = {"pin": pin, "gain": level - pin, "ip1db": stage_point(pin, level)}
    return stages


def measure_ip1db(folder, log):
    figures = {f"ip1db.{name}": value for name, value in lna_measure.ip1db_figures(folder, log).items()}
    plan = lna_measure.schedule(parse(log))
    curves, stages = {}, {}
    for mode in MODES:
        pin, pout = lna_measure.compression_curve(folder / f"ip1db_{mode}.txt", *plan)
        point, output = compression.ip1db(pin, pout, SMALL_SIGNAL)
        curves[mode] = {"pin": pin, "pout": pout, "ip1db": point, "op1db": output,
                        "gain": figures[f"ip1db.gain_tran_{mode}_db"]}
        stages[mode] = measure_stages(folder / f"ip1db_stages_{mode}.txt", *plan)
    return figures, curves, stages


INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def measure_stage(folder, log):
    """Stage currents, the STG4 drain step and the STG4 bias chain, from the netlist that the deck includes."""
    from vouko import design
    from vouko.measure import stage as stage_measure

    folder = Path(folder)
    included = INCLUDE.findall((folder / spice.DECK).read_text())
    if len(included) != 1:
        raise MeasureError(f"the stage deck in {folder} includes {len(included)} netlists, not one")
    netlist = Path(included[0]).read_text(errors="replace")
    try:
        core, bias = design.load_core(), design.load()
    except design.DesignError as error:
        raise MeasureError(str(error)) from None
    found, chain = stage_measure.measure(log, stage_measure.read_lists(folder), netlist, core, bias)
    return {f"stage.{name}": value for name, value in found.items()}, {"chain": chain}, {}


MEASURES = {"sp": measure_sp, "noise": measure_noise, "ip1db": measure_ip1db, "stage": measure_stage}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    corner:  object
    bench:   str
    index:   int
    seed:    int | None
    folder:  Path
    figures: dict = field(default_factory=dict)
    curves:  dict = field(default_factory=dict)
    stages:  dict = field(default_factory=dict)
    error:   str = ""

    @property
    def passed(self):
        return not self.error


def simulate(run, bench_text, netlist, watch=None):
    result = spice.run(deck(run.bench, bench_text, run.corner, netlist, run.seed), run.folder,
                       watch=watch)
    if run.seed is not None:
        console = (run.folder / spice.CONSOLE).read_text(errors="replace")
        for text in (result.log, console):
            match = SEED_SKIPPED.search(text)
            if match:
                raise spice.SpiceError(f"ngspice ignored the seed: {match.group(0)}")
    return MEASURES[run.bench](run.folder, result.log)


def plan(corners, benches, count, seed, root=ROOT):
    """Every run, longest bench first; sample 0 is the nominal run of --mc 0."""
    indices = [0] if count == 0 else range(1, count + 1)
    runs = []
    for bench in sorted(benches, key=QUEUE.index):
        for corner in corners:
            for index in indices:
                draw = None if count == 0 else monte_carlo.sample_seed(seed, index)
                folder = Path(root) / corner.name / bench / f"{index:04d}"
                runs.append(Run(corner, bench, index, draw, folder))
    return runs


def run(corners, benches, count, seed, netlist, jobs=None, root=ROOT, stream=None, folder=BENCH_DIR):
    """Every bench at every corner and sample, each run in its own folder.

    Every run comes back. A run that failed carries the error and no figures."""
    netlist = check_netlist(netlist)
    texts = read_benches(benches, folder)
    jobs = monte_carlo.default_jobs() if jobs is None else jobs
    runs = plan(corners, benches, count, seed, root)
    for corner in corners:
        for bench in benches:
            clear_runs(Path(root) / corner.name / bench)

    def done(item, result, error):
        if error is None:
            item.figures, item.curves, item.stages = result
        else:
            lines = str(error).strip().splitlines() or [""]
            item.error = f"{type(error).__name__}: {lines[0]}".strip()

    analyses = sum(spice.marks(texts[item.bench]) for item in runs)
    progress = monte_carlo.Progress("sim lna", len(runs), stream, unit="runs", analyses=analyses)

    def work(item):
        return simulate(item, texts[item.bench], netlist,
                        watch=lambda ended: progress.seen(item.folder, ended))

    monte_carlo.gather(runs, work, done, jobs, progress)
    return runs


def forecast(corners, benches, count, seed, jobs, extracted=False):
    """The estimate of a run from the times of RUN_SECONDS, which are those of the schematic."""
    seconds = [RUN_SECONDS[item.bench] for item in plan(corners, benches, count, seed)]
    times = ", ".join(f"{bench} {RUN_SECONDS[bench]:.0f} s" for bench in QUEUE)
    timed = f"{times} {TIMED}"
    if extracted:
        timed += ", so the estimate is low for the extracted netlist"
    return monte_carlo.forecast("sim lna", "runs", seconds, jobs, timed)


# ------------------------------------------------------------------------------
# Figures by corner and sample
# ------------------------------------------------------------------------------

def fom2_inputs(mode):
    return (f"sp.gain_{mode}_db", f"ip1db.ip1db_{mode}_dbm", f"noise.idd_{mode}_ma",
            f"noise.nf_{mode}_db")


def samples(runs):
    """Figures of every corner and sample over its benches, with FOM2 where all three ran."""
    merged = {}
    for item in runs:
        if item.passed:
            merged.setdefault(item.corner.name, {}).setdefault(item.index, {}).update(item.figures)

    vdd = {item.corner.name: item.corner.vdd for item in runs}
    for corner, by_index in merged.items():
        for figures in by_index.values():
            for mode in MODES:
                names = fom2_inputs(mode)
                if all(name in figures for name in names):
                    gain, point, current, nf = (figures[name] for name in names)
                    figures[f"fom2_{mode}_db"] = fom.fom2_db(gain, point, current * vdd[corner], nf)
    return merged
