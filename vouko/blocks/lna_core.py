# ------------------------------------------------------------------------------
# lna_core.py  schematic of the three-stage LNA core
# ------------------------------------------------------------------------------

from pathlib import Path

from vouko import design as design_file
from vouko.blocks.lna_bias import cmim, mode_inverters, mos, rppd

NAME = "lna_core"
PORTS = ("vdd", "vss", "mode", "inp", "inn", "outp", "outn", "i1", "i2", "i3", "i4")
SIDES = ("p", "n")

# master diodes, one per bias output
MASTERS = {"i1": "pmos", "i2": "nmos", "i3": "nmos", "i4": "nmos"}

# drain and gate of every neutralised stage
NEUTRAL_NODES = {"stg1": ("d1", "g1"), "stg2": ("d2", "g2"), "stg3": ("d3", "g3")}


def other(side):
    return "n" if side == "p" else "p"


def netlist(core=None, bias=None):
    """The lna_core subcircuit, both sides drawn line by line."""
    core = design_file.load_core() if core is None else core
    bias = design_file.load() if bias is None else bias
    device, resistor, capacitor = core.device, core.resistor, core.capacitor
    lines = [f".subckt {NAME} {' '.join(PORTS)}"]

    # ------------------------------------------------------------------------------
    # Masters and mode inverters
    # ------------------------------------------------------------------------------

    lines.append("* master diodes fed by lna_bias")
    for output, kind in MASTERS.items():
        lines.append(mos(f"MM{output[1]}", output, output, "vdd" if kind == "pmos" else "vss",
                         bias.master[output]))
    lines += mode_inverters(device["inv_p"], device["inv_n"])

    # ------------------------------------------------------------------------------
    # Signal path, one side at a time
    # ------------------------------------------------------------------------------

    for side in SIDES:
        s = side.upper()
        lines.append(f"* side {side}: input coupling")
        for index in range(1, capacitor["input"].count + 1):
            lines.append(cmim(f"CIN{s}{index}", f"in{side}", f"g1{side}", capacitor["input"]))
        lines += [
            f"* side {side}: STG1 current-reuse inverter",
            mos(f"M1N{s}", f"d1{side}", f"g1{side}", "vss", device["stg1_n"]),
            mos(f"M1P{s}", f"d1{side}", f"gp{side}", "vdd", device["stg1_p"]),
            rppd(f"RF{s}", f"d1{side}", f"g1{side}", resistor["feedback"]),
            cmim(f"CP{s}", f"g1{side}", f"gp{side}", capacitor["pmos"]),
            rppd(f"RB1{s}", f"gp{side}", "i1", resistor["bias1"]),
            f"* side {side}: STG2 common source",
            cmim(f"C2{s}", f"d1{side}", f"g2{side}", capacitor["couple2"]),
            rppd(f"RB2{s}", f"g2{side}", "i2", resistor["bias2"]),
            mos(f"M2{s}", f"d2{side}", f"g2{side}", "vss", device["stg2"]),
            rppd(f"RL2{s}", "vdd", f"d2{side}", resistor["load2"]),
            f"* side {side}: STG3 MC half",
            cmim(f"C3{s}", f"d2{side}", f"g3{side}", capacitor["couple_mc"]),
            rppd(f"RB3{s}", f"g3{side}", "i3", resistor["bias_mc"]),
            mos(f"M3C{s}", f"d3{side}", f"g3{side}", "vss", device["stg3_mc"]),
            f"* side {side}: STG3 MR half, biased from i4 in radar mode, at vss otherwise",
            cmim(f"CS{s}", f"d2{side}", f"gr{side}", capacitor["couple_mr"]),
            rppd(f"RB4{s}", f"gr{side}", f"t{side}", resistor["bias_mr"]),
            mos(f"MTN{s}", f"t{side}", "md", "i4", device["mr_pass_n"]),
            mos(f"MTP{s}", f"t{side}", "mb", "i4", device["mr_pass_p"]),
            mos(f"MG{s}", f"gr{side}", "mb", "vss", device["mr_ground"]),
            mos(f"M3R{s}", f"d3{side}", f"gr{side}", "vss", device["stg3_mr"]),
            f"* side {side}: STG3 load and output coupling",
            rppd(f"RL3{s}", "vdd", f"d3{side}", resistor["load3"]),
            cmim(f"COUT{s}", f"d3{side}", f"out{side}", capacitor["output"]),
        ]

    # ------------------------------------------------------------------------------
    # Neutralisation
    # ------------------------------------------------------------------------------

    for stage, plate in core.neutralisation.items():
        drain, gate = NEUTRAL_NODES[stage]
        lines.append(f"* {stage} neutralisation, drain to opposite gate")
        for side in SIDES:
            lines.append(cmim(f"CN{stage[-1]}{side.upper()}", f"{drain}{side}",
                              f"{gate}{other(side)}", plate))

    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


def write(path, core=None, bias=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {NAME}, written by vouko from design/lna.toml\n" + netlist(core, bias))
    return path
