# ------------------------------------------------------------------------------
# bias.py  Monte Carlo of the bias generator ratio errors
# ------------------------------------------------------------------------------

import csv
import re
import shutil
from pathlib import Path

from vouko import design, pdk, spice
from vouko.blocks.lna_bias import PORTS
from vouko.measure import bias as bias_measure
from vouko.measure.figures import parse
from vouko.sim import monte_carlo
from vouko.sim.corners import read_limits

BENCH      = Path("benches/bias.sp")
EXTRACTED  = Path("build/extracted/lna_bias.spice")
SCHEMATIC  = Path("build/lna/lna_bias.spice")
ROOT       = Path("build/mc")
RUNS       = "bias"
TABLE      = "bias_mc.csv"
PICTURE    = "bias_mc.png"
LIMITS     = Path("signoff/lna.limits.toml")
ROW        = "bias_ratio"

VDD        = 1.2
TEMP       = 27
LIBRARIES  = (("cornerMOSlv.lib", "mos_tt_mismatch"),
              ("cornerRES.lib",   "res_typ_mismatch"),
              ("cornerCAP.lib",   "cap_typ_mismatch"))
NOMINAL    = (("cornerMOSlv.lib", "mos_tt"),
              ("cornerRES.lib",   "res_typ"),
              ("cornerCAP.lib",   "cap_typ"))

# Seconds of one sample, for the estimate printed before the samples. Timed at
# commit 5f842b9 on the schematic build/lna/lna_bias.spice of make lna, sample
# 1 of seed 1 at typ.
SAMPLE_SECONDS = 0.65
TIMED          = "a sample on the schematic at typ"

SEED_SKIPPED = re.compile(r"cannot convert .*seed", re.IGNORECASE)
FOLDER       = re.compile(r"^\d{4,}$")
OUTPUTS      = tuple(port for port in PORTS if re.fullmatch(r"i\d", port))


class InputError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def header(libraries, kit=pdk.KIT):
    models = pdk.models_dir(kit)
    lines = [f".lib {models / name} {section}" for name, section in libraries]
    return lines + [f".temp {TEMP}", f".param vdd={VDD}"]


def sample_deck(netlist, seed, bench_text):
    """The signed-off bias bench as it stands, after the corner and the netlist."""
    # The seed goes in the deck as .option seed. A rndseed set in .spiceinit
    # leaves the agauss draws of ngspice 45 unseeded, and runs do not repeat.
    lines = [f"* lna_bias Monte Carlo sample, seed {seed}",
             f".option seed={seed}",
             *header(LIBRARIES),
             f".include {Path(netlist).resolve()}",
             bench_text]
    return "\n".join(lines).rstrip("\n") + "\n"


def operating_point_deck(netlist, probes):
    """Nominal operating point of the schematic in comm mode, outputs held at vdd / 2."""
    held = VDD / 2
    lines = ["* lna_bias nominal operating point",
             *header(NOMINAL),
             f".include {Path(netlist).resolve()}",
             "Vdd   vdd  0      {vdd}",
             "Vmode mode 0      0",
             "Vref  sref 0      0",
             "Vkick vdd  vstart 0"]
    for output in OUTPUTS:
        lines.append(f"V{output}   {output}   0      {held}")
    nodes = ["0" if port == "vss" else port for port in PORTS]
    lines += [f"Xdut {' '.join(nodes)} lna_bias",
              ".control",
              "set numdgt=10",
              "op"]
    for name, vector in probes.items():
        lines.append(f"let {name} = {vector}")
    lines += ["print " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def check_netlist(netlist, cell="lna_bias"):
    """The netlist path, once it is known to hold the subcircuit of the cell."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise InputError(f"netlist {netlist} is missing")
    if not re.search(rf"^\s*\.subckt\s+{cell}\b", netlist.read_text(errors="replace"),
                     re.IGNORECASE | re.MULTILINE):
        raise InputError(f"netlist {netlist} holds no subcircuit {cell}")
    return netlist


def read_bench(path=BENCH):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"bench {path} is missing")
    return path.read_text()


def clear_runs(folder):
    """Remove the sample folders of an earlier run, and nothing else."""
    folder = Path(folder)
    if folder.is_dir():
        for child in folder.iterdir():
            if child.is_dir() and FOLDER.match(child.name):
                shutil.rmtree(child)


def run_sample(netlist, seed, bench_text, folder, point):
    result = spice.run(sample_deck(netlist, seed, bench_text), folder)
    console = (Path(folder) / spice.CONSOLE).read_text(errors="replace")
    for text in (result.log, console):
        match = SEED_SKIPPED.search(text)
        if match:
            raise spice.SpiceError(f"ngspice ignored the seed in {folder}: {match.group(0)}")
    return bias_measure.from_log(result.log, point)


def run(count, seed, netlist=EXTRACTED, root=ROOT, jobs=None, stream=None, bench=BENCH):
    """Every sample of the bias bench on one netlist, one folder per sample."""
    netlist = check_netlist(netlist)
    bench_text = read_bench(bench)
    point = design.load()
    folder = Path(root) / RUNS
    clear_runs(folder)

    def simulate(index, sample_seed):
        return run_sample(netlist, sample_seed, bench_text, folder / f"{index:04d}", point)

    return monte_carlo.run(count, seed, simulate, jobs, label="bias mc", stream=stream)


def forecast(count, jobs, extracted=False):
    """The estimate of a run from SAMPLE_SECONDS, which is that of the schematic."""
    timed = f"{SAMPLE_SECONDS:g} s {TIMED}"
    if extracted:
        timed += ", so the estimate is low for the extracted netlist"
    return monte_carlo.forecast("sim bias", "samples", [SAMPLE_SECONDS] * count, jobs, timed)


def gm_over_id(netlist, folder, units=("PU_ref_1", "NU_sink_1")):
    """gm/ID in 1/V of a pmos and an nmos unit at the nominal operating point.

    The names are those of the schematic. The extracted netlist renumbers its
    devices, so it cannot be used here.
    """
    netlist = check_netlist(netlist)
    probes, kinds = {}, {}
    for unit in units:
        kind = {"P": "pmos", "N": "nmos"}[unit[0]]
        device = f"@n.xdut.x{unit.lower()}.nsg13_lv_{kind}"
        probes[f"gm_{kind}"] = f"abs({device}[gm])"
        probes[f"ids_{kind}"] = f"abs({device}[ids])"
        kinds[kind] = unit
    figures = parse(spice.run(operating_point_deck(netlist, probes), folder).log)

    result = {}
    for kind, unit in kinds.items():
        gm, ids = figures.get(f"gm_{kind}"), figures.get(f"ids_{kind}")
        if gm is None or ids is None:
            raise spice.SpiceError(f"unit {unit} gave no gm or ids in {folder}")
        if ids <= 0:
            raise spice.SpiceError(f"unit {unit} carries no current at the operating point")
        result[kind] = gm / ids
    return result


def ratio_limit(path=LIMITS, row=ROW):
    """Limit in percent of the bias ratio row, judged at mean + 3 sigma."""
    specs = read_limits(path, InputError).get("spec", [])
    for spec in specs:
        if spec.get("name") == row:
            if spec.get("statistic") != "3sigma":
                raise InputError(f"row {row} of {path} is not judged at mean + 3 sigma")
            value = spec.get("max")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise InputError(f"row {row} of {path} has no positive max")
            return float(value)
    raise InputError(f"row {row} is missing from {path}")


# ------------------------------------------------------------------------------
# Sample table
# ------------------------------------------------------------------------------

def figure_names(samples):
    names = []
    for sample in samples:
        for name in sample.figures:
            if name not in names:
                names.append(name)
    return names


def write_csv(samples, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = figure_names(samples)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "seed", "status", *names, "error"])
        for sample in samples:
            values = [f"{sample.figures[name]:.6g}" if name in sample.figures else ""
                      for name in names]
            status = "pass" if sample.passed else "failed"
            writer.writerow([sample.index, sample.seed, status, *values, sample.error])
    return path
