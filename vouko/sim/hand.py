# ------------------------------------------------------------------------------
# hand.py  hand model of the LNA beside the schematic
# ------------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vouko import spice
from vouko.blocks import lna as lna_block
from vouko.measure import sparams
from vouko.measure.figures import MeasureError, figure, parse
from vouko.model import lna as model
from vouko.sim import lna as lna_sim
from vouko.sim import monte_carlo

ROOT  = Path("build/model/lna")
MODES = model.MODES

# stage devices of side p inside lna_core, with their kit model
PROBES = {
    "stg1":    ("xm1np", "nsg13_lv_nmos"),
    "stg2":    ("xm2p", "nsg13_lv_nmos"),
    "stg3":    ("xm3p", "nsg13_lv_nmos"),
    "stg4_mc": ("xm4cp", "nsg13_lv_nmos"),
    "stg4_mr": ("xm4rp", "nsg13_lv_nmos"),
}
NODES = ("d1", "d2", "d3", "d4", "s4")


def _node(name, side):
    return f"v(xdut.xcore.{name}{side})"


def _differential(name):
    return f"({_node(name, 'p')} - {_node(name, 'n')})"


def stage_deck(corner, netlist):
    """Operating point and a differential ac run at 2.4 GHz, both modes."""
    lines = [f"* hand model check of lna, corner {corner.name}", *corner.header(),
             f".include {Path(netlist).resolve()}",
             "Vdd   vdd  0    {vdd}",
             "Vsel  sel  0    0",
             "Bmode mode 0    V = v(vdd) * v(sel)",
             "Vsp   sp   0    dc 0 ac 1",
             "Vsn   sn   0    dc 0 ac 1 180",
             "Rsp   sp   inp  50",
             "Rsn   sn   inn  50",
             "Rlp   outp 0    50",
             "Rln   outn 0    50",
             "Xdut  vdd 0 mode inp inn outp outn lna",
             ".control"]
    for index, mode in enumerate(MODES):
        if index:
            lines.append("alter vsel dc = 1")
        lines += ["op", f"let idd_{mode}_ma = -i(vdd) * 1e3", f"print idd_{mode}_ma"]
        for stage, (instance, model_name) in PROBES.items():
            lines += [f"let id_{stage}_{mode}_ma = @n.xdut.xcore.{instance}.{model_name}[ids] * 1e3",
                      f"print id_{stage}_{mode}_ma"]
        for name in NODES:
            lines += [f"let v_{name}_{mode} = {_node(name, 'p')}", f"print v_{name}_{mode}"]
        lines.append(f"ac lin 1 {model.FREQUENCY:g} {model.FREQUENCY:g}")
        for number in range(1, 5):
            lines += [f"let a{number}_{mode}_db = db({_differential(f'd{number}')} / {_differential(f'g{number}')})",
                      f"print a{number}_{mode}_db"]
        current = "((v(sp) - v(inp)) - (v(sn) - v(inn))) / 50"
        lines += [f"let gain_{mode}_db = db(v(outp) - v(outn))", f"print gain_{mode}_db",
                  f"let rin_{mode}_ohm = real({_differential('g1')} / ({current}))", f"print rin_{mode}_ohm"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Simulated figures
# ------------------------------------------------------------------------------

@dataclass
class Simulated:
    corner:  str
    figures: dict = field(default_factory=dict)
    errors:  list = field(default_factory=list)


def own_points(stages):
    """Input level at which each stage's own gain, node over the node before
    it, has fallen 1 dB; a stage that holds over the sweep is left out.

    The gain from the input to a node falls with every stage before it, so the
    own gain of each stage is taken apart first."""
    points, before = {}, None
    for name, stage in stages.items():
        own = np.asarray(stage["gain"]) - (0 if before is None else np.asarray(before))
        point = lna_sim.stage_point(stage["pin"], own + np.asarray(stage["pin"]))
        if point is not None:
            points[name.lower()] = float(point)
        before = stage["gain"]
    return points


def first_stage(stages):
    """The stage whose own gain falls 1 dB first, or none."""
    points = own_points(stages)
    return min(points, key=points.get) if points else "none"


def band_s11_db(folder, mode):
    """|Sdd11| at 2.4 GHz from the band sweep of the sp bench, which holds that point."""
    frequency, vectors = sparams.read_wrdata(Path(folder) / f"sp_{mode}_band.txt")
    dd = sparams.mixed_mode(sparams.four_port(vectors))[0]
    return float(20 * np.log10(abs(sparams.value_at(frequency, dd[:, 0, 0], model.FREQUENCY))))


def run_stages(corner, netlist, folder):
    result = spice.run(stage_deck(corner, netlist), folder)
    return parse(result.log)


def simulate(corners, netlist, jobs=None, root=ROOT, benches=("sp", "noise", "ip1db"), stream=None):
    """Stage deck and the lna benches at every corner, each in its own folder."""
    netlist = lna_sim.check_netlist(netlist)
    results = {corner.name: Simulated(corner.name) for corner in corners}

    runs = lna_sim.run(corners, benches, 0, 1, netlist, jobs=jobs, root=Path(root) / "benches", stream=stream)
    for item in runs:
        target = results[item.corner.name]
        if item.passed:
            target.figures.update(item.figures)
            if item.bench == "sp":
                for mode in MODES:
                    try:
                        target.figures[f"sp.s11_{mode}_at_db"] = band_s11_db(item.folder, mode)
                    except MeasureError as error:
                        target.errors.append(f"sp: {error}")
            if item.bench == "ip1db":
                for mode, stages in item.stages.items():
                    target.figures[f"ip1db.first_{mode}"] = first_stage(stages)
                    for name, level in own_points(stages).items():
                        target.figures[f"ip1db.own_{name}_{mode}_dbm"] = level
        else:
            target.errors.append(f"{item.bench}: {item.error}")

    stages = [(corner, Path(root) / corner.name / "stages") for corner in corners]

    def done(item, figures, error):
        corner, _ = item
        if error is None:
            results[corner.name].figures.update({f"stages.{name}": value for name, value in figures.items()})
        else:
            line = (str(error).strip().splitlines() or [""])[0]
            results[corner.name].errors.append(f"stages: {type(error).__name__}: {line}")

    monte_carlo.gather(stages, lambda item: run_stages(item[0], netlist, item[1]), done,
                       jobs or monte_carlo.default_jobs(),
                       monte_carlo.Progress("model lna", len(stages), stream, unit="runs"))
    return results


# ------------------------------------------------------------------------------
# Hand against schematic
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    quantity: str
    unit:     str
    hand:     object
    simulated: object = None


def _number(figures, name):
    try:
        return figure(figures, name)
    except MeasureError:
        return None


def rows(chain, mode, simulated):
    """Lines of the table of one corner and mode."""
    hand = chain.modes[mode]
    point = hand.bias
    sim = simulated.figures if simulated is not None else {}
    found = lambda name: _number(sim, name) if sim else None
    table = [Row("I_ref", "uA", point.i_ref * 1e6)]
    for stage in ("stg1", "stg2", "stg3", "stg4_mc", "stg4_mr"):
        table.append(Row(f"{stage} current, one side", "mA", point.currents[stage] * 1e3,
                         found(f"stages.id_{stage}_{mode}_ma")))
    for name in ("d1", "d2", "d3", "d4", "s4"):
        table.append(Row(f"V({name})", "V", point.voltages[name], found(f"stages.v_{name}_{mode}")))
    for number, stage in enumerate(model.STAGES, start=1):
        table.append(Row(f"{stage} gain", "dB", hand.stage_gain[stage], found(f"stages.a{number}_{mode}_db")))
    table += [
        Row("gain |Sdd21|", "dB", hand.gain_db, found(f"sp.gain_{mode}_db")),
        Row("|Sdd11| at 2.4 GHz", "dB", hand.s11_db, found(f"sp.s11_{mode}_at_db")),
        Row("STG1 input resistance", "ohm", hand.rin_ohm, found(f"stages.rin_{mode}_ohm")),
        Row("STG1 input resistance, (Rf + RL)/(1 + gm RL)", "ohm", hand.rin_formula),
        Row("noise figure", "dB", hand.nf_db, found(f"noise.nf_{mode}_db")),
    ]
    for stage in model.STAGES:
        table.append(Row(f"{stage} noise share, F - 1", "", hand.noise_share[stage]))
    limit = chain.points[mode]
    for stage in ("stg3", "stg4"):
        own = model.first([item for item in chain.limits[mode] if item.stage == stage])
        table.append(Row(f"{stage} own 1 dB point, at the input", "dBm", own.dbm,
                         found(f"ip1db.own_{stage}_{mode}_dbm")))
    table += [
        Row("IP1dB", "dBm", limit.dbm, found(f"ip1db.ip1db_{mode}_dbm")),
        Row("first to compress", "", f"{limit.stage} {limit.cause}",
            sim.get(f"ip1db.first_{mode}") if sim else None),
        Row("supply current", "mA", hand.supply_ma, found(f"noise.idd_{mode}_ma")),
    ]
    return table


def chain_rows(chain, simulated):
    sim = simulated.figures if simulated is not None else {}
    found = lambda name: _number(sim, name) if sim else None
    table = [
        Row("IP1dB lift, second half on", "dB", chain.lift_db, found("ip1db.lift_db")),
        Row("IP1dB lift, second half off", "dB", chain.lift_half_off_db),
        Row("stg4 gain, radar, second half off", "dB", chain.half_off.stage_gain["stg4"]),
        Row("gain |Sdd21|, radar, second half off", "dB", chain.half_off.gain_db),
        Row("radar gain step", "dB", chain.gain_step_db,
            (found("sp.gain_comm_db") - found("sp.gain_radar_db"))
            if found("sp.gain_comm_db") is not None and found("sp.gain_radar_db") is not None else None),
    ]
    for name, sigma in chain.sigmas.items():
        table.append(Row(f"sigma of {name.removeprefix('err_').removesuffix('_pct')}", "%", sigma))
    return table


def _cell(value, width=10):
    if value is None:
        return f"{'-':>{width}}"
    if isinstance(value, str):
        return f"{value:>{width}}"
    if not math.isfinite(value):
        return f"{'nan':>{width}}"
    return f"{value:>{width}.3g}" if abs(value) < 1e4 else f"{value:>{width}.4g}"


def format_table(title, table):
    width = max(len(row.quantity) for row in table) + 2
    lines = [title, f"{'quantity':<{width}}{'unit':<6}{'hand':>10}{'schematic':>11}"]
    for row in table:
        lines.append(f"{row.quantity:<{width}}{row.unit:<6}{_cell(row.hand)} {_cell(row.simulated)}")
    return "\n".join(lines)


def report(chains, simulated, stream=None):
    stream = stream or sys.stdout
    for chain in chains:
        sim = simulated.get(chain.corner.name) if simulated else None
        for mode in MODES:
            print(format_table(f"\nlna {mode} mode, corner {chain.corner.name}", rows(chain, mode, sim)),
                  file=stream)
        print(format_table(f"\nlna both modes, corner {chain.corner.name}", chain_rows(chain, sim)), file=stream)
        if sim is not None and sim.errors:
            for error in sim.errors:
                print(f"schematic run failed: {error}", file=stream)
