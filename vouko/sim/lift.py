# ------------------------------------------------------------------------------
# lift.py  IP1dB lift of the core variants, MR on and off
# ------------------------------------------------------------------------------

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from vouko import design, spice
from vouko.blocks import lna, lna_bias, lna_core
from vouko.measure import compression, sparams
from vouko.measure import lna as lna_measure
from vouko.measure.figures import MeasureError, parse
from vouko.sim import corners as corner_file
from vouko.sim import monte_carlo

BENCH    = Path("benches/ip1db.sp")
ROOT     = Path("build/lift")
NETLIST  = "lna.spice"
MODES    = ("comm", "radar")
STAGES   = ("stg1", "stg2", "stg3")
PROBES   = ("vin", "vd1", "vd2", "vd3", "vgr", "idd")
SIDES    = ("P", "N")


# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------

def _device(name, w, ng, l=0.13):
    return (f"core.device.{name}", design.Mos("nmos", w, l, ng))


def _master(name, w, l=0.13):
    return (f"bias.master.{name}", design.Mos("nmos", w, l, 1))


def _bar(name, w, l):
    return (f"core.resistor.{name}", design.Bar(w, l))


def _plate(name, side):
    return (f"core.capacitor.{name}", design.Plate(side, side, 1))


def _counts(i2, i2_comm):
    return [("bias.pmos.i2", i2), ("bias.pmos.i2_comm", i2_comm)]


# Each change is (path, value). A path names a field of design.Bias or
# design.Core, then a dict key, then a dataclass field where the entry is one.
MR_30       = _device("stg3_mr", 30.0, 4)
MR_LOW      = _master("i4", 60.0)
CS_X4       = _plate("couple_mr", 12.6)
LOAD3_THIRD = _bar("load3", 12.0, 3.6)
MC_83       = _device("stg3_mc", 82.8, 23)

VARIANTS = [
    ("base",                 []),
    ("cs_x4",                [CS_X4]),
    ("mr_low",               [MR_LOW]),
    ("mr_low_cs_x4",         [MR_LOW, CS_X4]),
    ("mr_high",              [_master("i4", 8.0)]),
    ("mr_30",                [MR_30]),
    ("mr_30_low",            [MR_30, MR_LOW]),
    ("mr_30_cs_x4",          [MR_30, CS_X4]),
    ("mr_15_high",           [_device("stg3_mr", 15.0, 2), _master("i4", 10.0)]),
    ("load2_low",            [_bar("load2", 3.0, 4.0)]),
    ("stg2_long",            [_device("stg2", 72.0, 24, 0.26), _master("i2", 6.0, 0.26)]),
    ("mc_wide",              [_device("stg3_mc", 93.6, 26), _master("i3", 5.4)]),
    ("load3_low",            [_bar("load3", 6.0, 3.6)]),
    ("load3_low_mr_30_low",  [_bar("load3", 6.0, 3.6), MR_30, MR_LOW]),
    ("load3_third",          [LOAD3_THIRD]),
    ("load3_third_mc_83",    [LOAD3_THIRD, MC_83]),
    ("i2_1_5",               _counts(1, 5)),
    ("i2_1_5_mr_30_low",     _counts(1, 5) + [MR_30, MR_LOW]),
    ("load3_third_i2_1_5",   [LOAD3_THIRD] + _counts(1, 5)),
    ("load3_third_mc_83_i2_1_5", [LOAD3_THIRD, MC_83] + _counts(1, 5)),
]


def _set(target, keys, value):
    if not keys:
        return value
    key, rest = keys[0], keys[1:]
    if isinstance(target, dict):
        return {**target, key: _set(target[key], rest, value)}
    return dataclasses.replace(target, **{key: _set(getattr(target, key), rest, value)})


def apply(changes, core=None, bias=None):
    """Core and bias with every change of a variant in place."""
    core = design.load_core() if core is None else core
    bias = design.load() if bias is None else bias
    for path, value in changes:
        part, *keys = path.split(".")
        if part == "core":
            core = _set(core, keys, value)
        elif part == "bias":
            bias = _set(bias, keys, value)
        else:
            raise ValueError(f"change {path} names neither core nor bias")
    return core, bias


def mr_open(core_text):
    """The core with MR switched off in both modes, its gate tied to vss by MG."""
    gates = {**{f"XMTN{side}": "vss" for side in SIDES},
             **{f"XMTP{side}": "vdd" for side in SIDES},
             **{f"XMG{side}": "vdd" for side in SIDES}}
    lines, found = [], set()
    for line in core_text.splitlines():
        tokens = line.split()
        if tokens and tokens[0] in gates:
            tokens[2] = gates[tokens[0]]
            found.add(tokens[0])
            line = " ".join(tokens)
        lines.append(line)
    missing = sorted(set(gates) - found)
    if missing:
        raise ValueError(f"core netlist holds no {missing[0]}")
    return "\n".join(lines) + "\n"


def hierarchy(core, bias, mr=True):
    core_text = lna_core.netlist(core, bias)
    if not mr:
        core_text = mr_open(core_text)
    return lna_bias.netlist(bias) + "\n" + core_text + "\n" + lna.netlist()


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bench(start=None):
    """The ip1db bench with inner probes after each tran, optionally from a later level."""
    text = BENCH.read_text()
    if start is not None:
        text = text.replace("start = -40", f"start = {start}")
        text = text.replace("levels = 36", f"levels = {-5 - start + 1}")

    probes = ["let vin = v(inp) - v(inn)"]
    for stage in (1, 2, 3):
        probes.append(f"let vd{stage} = v(xdut.xcore.d{stage}p) - v(xdut.xcore.d{stage}n)")
    probes.append("let vgr = v(xdut.xcore.grp) - v(xdut.xcore.grn)")
    probes.append("let idd = -i(vdd)")
    lines = []
    for line in text.splitlines():
        lines.append(line)
        for mode in MODES:
            if line.strip() == f"wrdata ip1db_{mode}.txt vout":
                lines += probes + [f"wrdata stages_{mode}.txt {' '.join(PROBES)}"]
    return "\n".join(lines) + "\n"


def deck(bench_text, corner, netlist_path):
    title, rest = bench_text.split("\n", 1)
    return "\n".join([title, *corner.header(), f".include {netlist_path}", rest])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _crossing(level, gain_db):
    """Level where a gain first falls 1 dB below its small-signal value, or nan."""
    try:
        return compression.ip1db(level, level + gain_db)[0]
    except MeasureError:
        return math.nan


def mode_figures(folder, mode, plan):
    freq, start, step, count, hold = plan
    pin, pout = lna_measure.compression_curve(folder / f"ip1db_{mode}.txt", *plan)
    time_axis, vectors = sparams.read_wrdata(folder / f"stages_{mode}.txt")
    amplitude = {name: compression.levels(time_axis, np.real(vectors[name]), freq, hold / freq, count)
                 for name in PROBES[:5]}

    # quiescent supply over the first level, whole periods only
    current = np.real(vectors["idd"])
    first = (time_axis > (hold - 5) / freq) & (time_axis <= hold / freq)
    idd = float(np.trapezoid(current[first], time_axis[first]) / (time_axis[first][-1] - time_axis[first][0]))

    gains = {stage: 20 * np.log10(amplitude[PROBES[index + 1]] / amplitude[PROBES[index]])
             for index, stage in enumerate(STAGES)}
    small = {stage: float(np.mean(gain[:3])) for stage, gain in gains.items()}
    onset = {stage: _crossing(pin, gain) for stage, gain in gains.items()}

    # STG3 own 1 dB point, as the amplitude at d2 in dBV
    d2 = 20 * np.log10(amplitude["vd2"])
    try:
        stg3_input = compression.ip1db(d2, d2 + gains["stg3"])[0]
    except MeasureError:
        stg3_input = math.nan

    point, _ = compression.ip1db(pin, pout)
    order = sorted((stage for stage in STAGES if math.isfinite(onset[stage])), key=onset.get)
    return {"ip1db": point, "gain": float(np.mean(pout[:3] - pin[:3])), "idd": idd * 1e3,
            "g2": small["stg2"], "g3": small["stg3"], "stg3_in": stg3_input,
            "mr_share": float(np.mean(amplitude["vgr"][:3] / amplitude["vd2"][:3])),
            "onset": onset, "order": order}


def figures(folder, log):
    plan = lna_measure.schedule(parse(log))
    modes = {mode: mode_figures(folder, mode, plan) for mode in MODES}
    comm, radar = modes["comm"], modes["radar"]
    return {"comm": comm, "radar": radar,
            "lift": radar["ip1db"] - comm["ip1db"],
            "dg2": comm["g2"] - radar["g2"],
            "dip3": radar["stg3_in"] - comm["stg3_in"]}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(name, changes, corner, mr, root=ROOT, start=None):
    folder = Path(root) / f"{name}_{corner.name}_{'mr' if mr else 'open'}"
    folder.mkdir(parents=True, exist_ok=True)
    core, bias = apply(changes)
    netlist = folder / NETLIST
    netlist.write_text(hierarchy(core, bias, mr))
    run = spice.run(deck(bench(start), corner, netlist.resolve()), folder)
    return figures(folder, run.log)


def jobs_for(variants, corners):
    """(name, changes, corner, mr) of every run, MR off at typ only."""
    runs = []
    for corner in corners:
        for name, changes in variants:
            runs.append((name, changes, corner, True))
            if corner.name == "typ":
                runs.append((name, changes, corner, False))
    return runs


def run_all(variants, corners, jobs=4, root=ROOT, start=None, stream=None):
    """Figures of every run by (variant, corner, MR working); a failed run holds its error."""
    runs = jobs_for(variants, corners)
    results = {}

    def done(entry, result, error):
        name, _, corner, mr = entry
        if error is not None:
            result = {"error": f"{type(error).__name__}: {str(error).splitlines()[0] if str(error) else ''}"}
        results[name, corner.name, mr] = result

    monte_carlo.gather(runs, lambda entry: simulate(*entry, root, start), done, jobs,
                       monte_carlo.Progress("lift", len(runs), stream, unit="runs"))
    return results


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def _number(value, digits=1):
    return "-" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def _order(result, mode):
    order = result[mode]["order"]
    return ">".join(stage[-1] for stage in order) if order else "none"


def table(results, variants, corners):
    head = (f"{'variant':<12} {'corner':<6} {'lift':>5} {'open':>5} {'dG2':>5} {'dIP3':>5} "
            f"{'IP1 c':>6} {'IP1 r':>6} {'G c':>5} {'G r':>5} {'order c':>7} {'order r':>7} "
            f"{'Idd c':>5} {'Idd r':>5} {'share':>5}")
    lines = [head]
    for corner in corners:
        for name, _ in variants:
            on = results.get((name, corner.name, True), {})
            off = results.get((name, corner.name, False), {})
            if "error" in on or not on:
                lines.append(f"{name:<12} {corner.name:<6} {on.get('error', 'not run')}")
                continue
            comm, radar = on["comm"], on["radar"]
            lines.append(f"{name:<12} {corner.name:<6} {_number(on['lift']):>5} "
                         f"{_number(off.get('lift')):>5} {_number(on['dg2']):>5} "
                         f"{_number(on['dip3']):>5} {_number(comm['ip1db']):>6} "
                         f"{_number(radar['ip1db']):>6} {_number(comm['gain']):>5} "
                         f"{_number(radar['gain']):>5} {_order(on, 'comm'):>7} "
                         f"{_order(on, 'radar'):>7} {_number(comm['idd']):>5} "
                         f"{_number(radar['idd']):>5} {_number(100 * radar['mr_share'], 0):>5}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vouko.sim.lift")
    parser.add_argument("--corners", default="typ,slow")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--variants", default="")
    parser.add_argument("--start", type=int, default=None)
    parser.add_argument("--root", default=str(ROOT))
    arguments = parser.parse_args(argv)

    try:
        corners = corner_file.pick(arguments.corners.split(","))
    except corner_file.CornerError as error:
        parser.error(str(error))
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    variants = VARIANTS
    if arguments.variants:
        wanted = arguments.variants.split(",")
        known = [name for name, _ in VARIANTS]
        unknown = [name for name in wanted if name not in known]
        if unknown:
            parser.error(f"unknown variant {unknown[0]}; the list holds {', '.join(known)}")
        variants = [entry for entry in VARIANTS if entry[0] in wanted]

    results = run_all(variants, corners, arguments.jobs, arguments.root, arguments.start)
    print(table(results, variants, corners))
    failed = [key for key, result in results.items() if "error" in result]
    if failed:
        print(f"lift: {len(failed)} of {len(results)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
