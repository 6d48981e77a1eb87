# ------------------------------------------------------------------------------
# lift.py  IP1dB lift of the four-stage core, switch states and forms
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

BENCH    = Path("benches/ip1db_full.sp")
ROOT     = Path("build/lift")
NETLIST  = "lna.spice"
MODES    = ("comm", "radar")
STAGES   = ("stg1", "stg2", "stg3", "stg4")
WAVES    = ("vin", "vd1", "vd2", "vd3", "vd4")
PROBES   = WAVES + ("s4", "d4", "idd")
SIDES    = ("P", "N")

# ------------------------------------------------------------------------------
# Switch states of the STG4 second half
# ------------------------------------------------------------------------------
# Each held-open switch has its gate tied so that it never conducts, and the
# switch to vss of the same line is held on, so no gate floats.

GATE_OPEN = {"XMT_N": "vss", "XMT_P": "vdd", "XMT_G": "vdd"}
SINK_OFF  = {"XMS_N": "vss", "XMS_P": "vdd", "XMS_G": "vdd"}

STATES = {
    "half":      {},
    "open":      {**GATE_OPEN, **SINK_OFF},
    "gate_open": GATE_OPEN,
    "sink_off":  SINK_OFF,
}

FORMS = ("sink", "resistor")
I_REF = 50e-6


class LiftError(ValueError):
    pass


def hold(core_text, gates):
    """The core with the gate of every named instance tied as given."""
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
        raise LiftError(f"core netlist holds no {missing[0]}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Resistor form of STG4
# ------------------------------------------------------------------------------
# Each s4 returns to vss through one rppd bar shared by MC and MR, in place of
# the sinks. The gate bias comes from a diode replica on i4 with a second half
# that the MR bias switch turns on in radar mode, where i5 feeds it too, so the
# replica's source and the core current both double. With the network held
# open, i5 is left unconnected as its switch would leave it.

@dataclasses.dataclass(frozen=True)
class ResistorForm:
    source_v:     float = 0.25
    source_bar_w: float = 4.0
    replica_w:    float = 2.0
    sheet:        float = 260.0


def _bar(ohms, width, sheet):
    return design.Bar(width, round(ohms / sheet * width, 2))


def resistor_form(core_text, core, bias, form=ResistorForm(), second_half=True):
    """The core text with its sinks and sink masters replaced by the resistor form."""
    device, resistor = core.device, core.resistor
    replica_ohms = form.source_v / (bias.ratios()["comm"]["i4"] * I_REF)
    replica = design.Mos("nmos", form.replica_w, device["replica"].l, 1)
    source_ohms = replica_ohms * form.replica_w / device["stg4_mc"].w

    # the differential degeneration per side stays that of the sink form
    half = resistor["degeneration"].l / resistor["degeneration"].w * form.sheet / 2
    if source_ohms <= half:
        raise LiftError(f"source bars of {source_ohms:.0f} ohm leave no room for {half:.0f} ohm "
                        "of degeneration per side")
    across = 2 / (1 / half - 1 / source_ohms)

    dropped = {"XMFEED", "XMXG", "XRXG", "XMX4", "XMM4", "XMX5", "XMM5", "XMS_N", "XMS_P", "XMS_G",
               "XMKCP", "XMKCN", "XMKRP", "XMKRN", "XRDEG"}
    lines, found = [], set()
    for line in core_text.splitlines():
        tokens = line.split()
        if tokens and tokens[0] in dropped:
            found.add(tokens[0])
            continue
        if tokens and tokens[0] == ".ends":
            lines += [
                "* resistor form: replica with a switched second half on i4 and i5",
                lna_bias.mos("MXD", "vg4", "vg4", "xg", replica),
                lna_bias.mos("MXDR", "vg4", "tr", "xg", replica),
                lna_bias.rppd("RXG", "xg", "vss", _bar(replica_ohms, 0.5, form.sheet)),
                lna_bias.rppd("RI4J", "i4", "vg4", design.Bar(4.0, 0.5)),
                *([lna_bias.rppd("RI5J", "i5", "vg4", design.Bar(4.0, 0.5))] if second_half else []),
                "* resistor form: each s4 to vss, degeneration across",
                lna_bias.rppd("RS4P", "s4p", "vss", _bar(source_ohms, form.source_bar_w, form.sheet)),
                lna_bias.rppd("RS4N", "s4n", "vss", _bar(source_ohms, form.source_bar_w, form.sheet)),
                lna_bias.rppd("RDEG", "s4p", "s4n", _bar(across, resistor["degeneration"].w, form.sheet)),
            ]
        lines.append(line)
    missing = sorted(dropped - found)
    if missing:
        raise LiftError(f"core netlist holds no {missing[0]}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------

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
            raise LiftError(f"change {path} names neither core nor bias")
    return core, bias


# Each change is (path, value). A path names a field of design.Bias or
# design.Core, then a dict key, then a dataclass field where the entry is one.
VARIANTS = {
    "base": [],
    "stg3_third": [("bias.pmos.i3_comm", 4),
                   ("bias.device.gate_i3c_n", design.Mos("nmos", 16.0, 0.13, 4)),
                   ("bias.device.gate_i3c_p", design.Mos("pmos", 32.0, 0.13, 8))],
    "loads_before": [("core.resistor.load2", design.Bar(2.0, 4.0)),
                     ("core.resistor.load3", design.Bar(2.0, 3.5))],
    "degeneration_half": [("core.resistor.degeneration", design.Bar(4.0, 1.1))],
    "load4_130": [("core.resistor.load4", design.Bar(4.0, 2.0)),
                  ("core.resistor.load4_radar", design.Bar(4.0, 2.0))],
}


def hierarchy(core, bias, state="half", form="sink"):
    if state not in STATES:
        raise LiftError(f"unknown state {state}; the states are {', '.join(STATES)}")
    if form not in FORMS:
        raise LiftError(f"unknown form {form}; the forms are {', '.join(FORMS)}")
    core_text = lna_core.netlist(core, bias)
    if form == "resistor":
        if state in ("gate_open", "sink_off"):
            raise LiftError(f"the resistor form has no separate sink switch, so state {state} is not defined")
        core_text = resistor_form(core_text, core, bias, second_half=state == "half")
        if state == "open":
            core_text = hold(core_text, GATE_OPEN)
    else:
        core_text = hold(core_text, STATES[state])
    return lna_bias.netlist(bias) + "\n" + core_text + "\n" + lna.netlist()


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bench(start=None, form="sink"):
    """The ip1db bench with inner probes, and the operating point of STG4 before each tran."""
    text = BENCH.read_text()
    if start is not None:
        if "start = -40" not in text or "levels = 36" not in text:
            raise LiftError(f"{BENCH} no longer steps from -40 dBm in 36 levels")
        text = text.replace("start = -40", f"start = {start}")
        text = text.replace("levels = 36", f"levels = {-5 - start + 1}")

    core = "xdut.xcore"
    probes = ["let vin = v(inp) - v(inn)"]
    for stage in range(1, 5):
        probes.append(f"let vd{stage} = v({core}.d{stage}p) - v({core}.d{stage}n)")
    probes += [f"let s4 = v({core}.s4p)", f"let d4 = v({core}.d4p)", "let idd = -i(vdd)"]
    lines, found = [], 0
    for line in text.splitlines():
        if line.strip().startswith("tran "):
            mode = MODES[found] if found < len(MODES) else "extra"
            nodes = ("s4p", "d4p", "vg4") + (("x4", "x5") if form == "sink" else ())
            names = [f"op_{node.rstrip('p')}_{mode}" for node in nodes]
            lines += ["op", *(f"let {name} = v({core}.{node})" for name, node in zip(names, nodes)),
                      "print " + " ".join(names)]
        lines.append(line)
        for mode in MODES:
            if line.strip() == f"wrdata ip1db_{mode}.txt vout":
                found += 1
                lines += probes + [f"wrdata stages_{mode}.txt {' '.join(PROBES)}"]
    if found != len(MODES):
        raise LiftError(f"{BENCH} must write ip1db_comm.txt and ip1db_radar.txt once each")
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


def _window(time_axis, freq, hold, index):
    """Samples of the last five periods of level index."""
    end = (index + 1) * hold / freq
    return (time_axis > end - 5 / freq) & (time_axis <= end)


def mode_figures(folder, mode, plan, log_figures):
    freq, start, step, count, hold = plan
    pin, pout = lna_measure.compression_curve(folder / f"ip1db_{mode}.txt", *plan)
    time_axis, vectors = sparams.read_wrdata(folder / f"stages_{mode}.txt")
    missing = [name for name in PROBES if name not in vectors]
    if missing:
        raise MeasureError(f"stages_{mode}.txt holds no {missing[0]}")
    amplitude = {name: compression.levels(time_axis, np.real(vectors[name]), freq, hold / freq, count)
                 for name in WAVES}

    # quiescent supply over the first level
    current = np.real(vectors["idd"])
    first = _window(time_axis, freq, hold, 0)
    idd = float(np.trapezoid(current[first], time_axis[first]) / (time_axis[first][-1] - time_axis[first][0]))

    gains = {stage: 20 * np.log10(amplitude[WAVES[index + 1]] / amplitude[WAVES[index]])
             for index, stage in enumerate(STAGES)}
    small = {stage: float(np.mean(gain[:3])) for stage, gain in gains.items()}
    onset = {stage: _crossing(pin, gain) for stage, gain in gains.items()}

    # STG4 own 1 dB point, as the amplitude at d3 in dBV
    d3 = 20 * np.log10(amplitude["vd3"])
    try:
        stg4_input = compression.ip1db(d3, d3 + gains["stg4"])[0]
    except MeasureError:
        stg4_input = math.nan

    point, _ = compression.ip1db(pin, pout)
    order = sorted((stage for stage in STAGES if math.isfinite(onset[stage])), key=onset.get)
    operating = {name: log_figures.get(f"op_{name}_{mode}", math.nan)
                 for name in ("s4", "d4", "vg4", "x4", "x5")}
    return {"ip1db": point, "gain": float(np.mean(pout[:3] - pin[:3])), "idd": idd * 1e3,
            "stage_gain": small, "stg4_in": stg4_input, "onset": onset, "order": order,
            "op": operating, "pin": pin, "time": time_axis,
            "s4": np.real(vectors["s4"]), "d4": np.real(vectors["d4"])}


def stack(result, plan):
    """s4 and the drain at the operating point and their extremes at the radar 1 dB level."""
    freq, start, step, count, hold = plan
    point = result["radar"]["ip1db"]
    index = int(min(max(round((point - start) / step), 0), count - 1))
    rows = {}
    for mode in MODES:
        figures = result[mode]
        window = _window(figures["time"], freq, hold, index)
        rows[mode] = {"s4_op": figures["op"]["s4"], "d4_op": figures["op"]["d4"],
                      "s4_min": float(np.min(figures["s4"][window])),
                      "d4_min": float(np.min(figures["d4"][window])),
                      "d4_s4": float(np.min(figures["d4"][window] - figures["s4"][window]))}
    rows["level"] = start + index * step
    return rows


def figures(folder, log):
    log_figures = parse(log)
    plan = lna_measure.schedule(log_figures)
    modes = {mode: mode_figures(folder, mode, plan, log_figures) for mode in MODES}
    comm, radar = modes["comm"], modes["radar"]
    result = {"comm": comm, "radar": radar,
              "lift": radar["ip1db"] - comm["ip1db"],
              "step": comm["gain"] - radar["gain"],
              "dg3": comm["stage_gain"]["stg3"] - radar["stage_gain"]["stg3"],
              "dip4": radar["stg4_in"] - comm["stg4_in"]}
    result["stack"] = stack(result, plan)
    for mode in MODES:
        for name in ("time", "s4", "d4", "pin"):
            del result[mode][name]
    return result


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(name, changes, corner, state, form="sink", root=ROOT, start=None, reuse=False):
    folder = Path(root) / f"{name}_{form}_{corner.name}_{state}"
    if reuse:
        log = folder / "deck.log"
        if not log.is_file():
            raise LiftError(f"no earlier run in {folder} to read")
        return figures(folder, log.read_text(errors="replace"))
    folder.mkdir(parents=True, exist_ok=True)
    core, bias = apply(changes)
    netlist = folder / NETLIST
    netlist.write_text(hierarchy(core, bias, state, form))
    run = spice.run(deck(bench(start, form), corner, netlist.resolve()), folder)
    return figures(folder, run.log)


def run_all(entries, jobs=4, root=ROOT, start=None, stream=None, reuse=False):
    """Figures of every (variant, changes, corner, state, form); a failed run holds its error."""
    results = {}

    def done(entry, result, error):
        name, _, corner, state, form = entry
        if error is not None:
            result = {"error": f"{type(error).__name__}: {str(error).splitlines()[0] if str(error) else ''}"}
        results[name, form, corner.name, state] = result

    monte_carlo.gather(entries, lambda entry: simulate(*entry, root, start, reuse), done, jobs,
                       monte_carlo.Progress("lift", len(entries), stream, unit="runs"))
    return results


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def _number(value, digits=1):
    return "-" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def _order(result, mode):
    order = result[mode]["order"]
    return ">".join(stage[-1] for stage in order) if order else "none"


def table(results):
    head = (f"{'variant':<10} {'form':<8} {'corner':<6} {'state':<9} {'lift':>5} {'step':>5} "
            f"{'dG3':>5} {'dIP4':>5} {'IP1 c':>6} {'IP1 r':>6} {'G c':>5} {'G r':>5} "
            f"{'order c':>7} {'order r':>7} {'Idd c':>5} {'Idd r':>5}")
    lines = [head]
    for (name, form, corner, state), result in results.items():
        lead = f"{name:<10} {form:<8} {corner:<6} {state:<9}"
        if "error" in result:
            lines.append(f"{lead} {result['error']}")
            continue
        comm, radar = result["comm"], result["radar"]
        lines.append(f"{lead} {_number(result['lift']):>5} {_number(result['step']):>5} "
                     f"{_number(result['dg3']):>5} {_number(result['dip4']):>5} "
                     f"{_number(comm['ip1db']):>6} {_number(radar['ip1db']):>6} "
                     f"{_number(comm['gain']):>5} {_number(radar['gain']):>5} "
                     f"{_order(result, 'comm'):>7} {_order(result, 'radar'):>7} "
                     f"{_number(comm['idd']):>5} {_number(radar['idd']):>5}")
    return "\n".join(lines)


def stack_table(results):
    """s4, the drain and their room at the operating point and at the radar 1 dB level (V)."""
    head = (f"{'variant':<10} {'form':<8} {'corner':<6} {'state':<9} {'mode':<5} {'level':>5} "
            f"{'s4 op':>6} {'s4 min':>6} {'d4 op':>6} {'d4 min':>6} {'d4-s4':>6}")
    lines = [head]
    for (name, form, corner, state), result in results.items():
        if "error" in result:
            continue
        rows = result["stack"]
        for mode in MODES:
            row = rows[mode]
            lines.append(f"{name:<10} {form:<8} {corner:<6} {state:<9} {mode:<5} {rows['level']:>5.0f} "
                         f"{_number(row['s4_op'], 3):>6} {_number(row['s4_min'], 3):>6} "
                         f"{_number(row['d4_op'], 3):>6} {_number(row['d4_min'], 3):>6} "
                         f"{_number(row['d4_s4'], 3):>6}")
    return "\n".join(lines)


def onset_table(results):
    """Input level (dBm) at which each stage's own gain has fallen 1 dB, and the
    distance of STG2 from the IP1dB of the lna."""
    head = (f"{'variant':<10} {'form':<8} {'corner':<6} {'state':<9} {'mode':<5} "
            + " ".join(f"{stage:>6}" for stage in STAGES) + f" {'IP1':>6} {'STG2 after':>10}")
    lines = [head]
    for (name, form, corner, state), result in results.items():
        if "error" in result:
            continue
        for mode in MODES:
            figures = result[mode]
            onset = figures["onset"]
            lines.append(f"{name:<10} {form:<8} {corner:<6} {state:<9} {mode:<5} "
                         + " ".join(f"{_number(onset[stage]):>6}" for stage in STAGES)
                         + f" {_number(figures['ip1db']):>6} "
                         f"{_number(onset['stg2'] - figures['ip1db']):>10}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vouko.sim.lift")
    parser.add_argument("--corners", default="typ,slow,fast")
    parser.add_argument("--states", default=",".join(STATES))
    parser.add_argument("--forms", default="sink")
    parser.add_argument("--variants", default="base")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--start", type=int, default=None)
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs already in --root instead of simulating")
    arguments = parser.parse_args(argv)

    try:
        corners = corner_file.pick(arguments.corners.split(","))
    except corner_file.CornerError as error:
        parser.error(str(error))
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    states = arguments.states.split(",")
    forms = arguments.forms.split(",")
    variants = arguments.variants.split(",")
    for kind, wanted, known in (("state", states, STATES), ("form", forms, FORMS),
                                ("variant", variants, VARIANTS)):
        unknown = [name for name in wanted if name not in known]
        if unknown:
            parser.error(f"unknown {kind} {unknown[0]}; the list holds {', '.join(known)}")

    entries = [(name, VARIANTS[name], corner, state, form)
               for name in variants for form in forms for corner in corners for state in states
               if not (form == "resistor" and state in ("gate_open", "sink_off"))]
    results = run_all(entries, arguments.jobs, arguments.root, arguments.start, reuse=arguments.reuse)
    keys = [(name, form, corner.name, state) for name, _, corner, state, form in entries]
    results = {key: results[key] for key in keys}
    print(table(results))
    print()
    print(stack_table(results))
    print()
    print(onset_table(results))
    failed = [key for key, result in results.items() if "error" in result]
    if failed:
        print(f"lift: {len(failed)} of {len(results)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
