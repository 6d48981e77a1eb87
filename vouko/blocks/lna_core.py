# ------------------------------------------------------------------------------
# lna_core.py  schematic of the four-stage LNA core
# ------------------------------------------------------------------------------

from pathlib import Path

from vouko import design as design_file
from vouko.blocks.lna_bias import cmim, mode_inverters, mos, rppd

NAME = "lna_core"
PORTS = ("vdd", "vss", "mode", "inp", "inn", "outp", "outn", "i1", "i2", "i3", "i4", "i5")
SIDES = ("p", "n")

# diode masters fed by lna_bias; i4 and i5 are sink masters under the replica
MASTERS = {"i1": "pmos", "i2": "nmos", "i3": "nmos"}

# drain and gate of every neutralised stage
NEUTRAL_NODES = {"stg1": ("d1", "g1"), "stg2": ("d2", "g2"), "stg3": ("d3", "g3"),
                 "stg4": ("d4", "g4")}


def other(side):
    return "n" if side == "p" else "p"


def netlist(core=None, bias=None):
    """The lna_core subcircuit, both sides drawn line by line."""
    core = design_file.load_core() if core is None else core
    bias = design_file.load() if bias is None else bias
    device, resistor, capacitor = core.device, core.resistor, core.capacitor
    lines = [f".subckt {NAME} {' '.join(PORTS)}"]

    # ------------------------------------------------------------------------------
    # Masters, STG4 replica and mode inverters
    # ------------------------------------------------------------------------------

    lines.append("* diode masters fed by lna_bias")
    for output, kind in MASTERS.items():
        lines.append(mos(f"MM{output[1]}", output, output, "vdd" if kind == "pmos" else "vss",
                         bias.master[output]))
    lines += [
        "* STG4 gate bias, a replica of one half whose source sits on the s4 target",
        mos("MFEED", "vg4", "i1", "vdd", device["feed"]),
        mos("MXG", "vg4", "vg4", "xg", device["replica_gate"]),
        rppd("RXG", "xg", "vss", resistor["replica"]),
        "* sink masters, each held at the source level of STG4 by a replica half",
        mos("MX4", "i4", "vg4", "x4", device["replica"]),
        mos("MM4", "x4", "i4", "vss", bias.master["i4"]),
        mos("MX5", "i5", "vg4", "x5", device["replica"]),
        mos("MM5", "x5", "i5", "vss", bias.master["i5"]),
    ]
    lines += mode_inverters(device["inv_p"], device["inv_n"])

    # ------------------------------------------------------------------------------
    # Switch network of the STG4 second half
    # ------------------------------------------------------------------------------

    # The gate switch and the sink switch act together, so a failure of the
    # whole network leaves MR and its sinks off and neither gate floating.
    lines += [
        "* far end of the MR bias resistors: vg4 in radar mode, vss in comm mode",
        mos("MT_N", "tr", "md", "vg4", device["mr_pass_n"]),
        mos("MT_P", "tr", "mb", "vg4", device["mr_pass_p"]),
        mos("MT_G", "tr", "mb", "vss", device["mr_ground"]),
        "* MR sink gates: i5 master in radar mode, vss in comm mode",
        mos("MS_N", "sr", "md", "i5", device["sink_pass_n"]),
        mos("MS_P", "sr", "mb", "i5", device["sink_pass_p"]),
        mos("MS_G", "sr", "mb", "vss", device["sink_ground"]),
    ]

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
            f"* side {side}: STG2 common source, fixed bias",
            cmim(f"C2{s}", f"d1{side}", f"g2{side}", capacitor["couple2"]),
            rppd(f"RB2{s}", f"g2{side}", "i2", resistor["bias2"]),
            mos(f"M2{s}", f"d2{side}", f"g2{side}", "vss", device["stg2"]),
            rppd(f"RL2{s}", "vdd", f"d2{side}", resistor["load2"]),
            f"* side {side}: STG3 common source, a third of its current in radar mode",
            cmim(f"C3{s}", f"d2{side}", f"g3{side}", capacitor["couple3"]),
            rppd(f"RB3{s}", f"g3{side}", "i3", resistor["bias3"]),
            mos(f"M3{s}", f"d3{side}", f"g3{side}", "vss", device["stg3"]),
            rppd(f"RL3{s}", "vdd", f"d3{side}", resistor["load3"]),
            f"* side {side}: STG4 MC half and its sink",
            cmim(f"C4{s}", f"d3{side}", f"g4{side}", capacitor["couple4"]),
            rppd(f"RB4{s}", f"g4{side}", "vg4", resistor["bias_mc"]),
            mos(f"M4C{s}", f"d4{side}", f"g4{side}", f"s4{side}", device["stg4_mc"]),
            mos(f"MKC{s}", f"s4{side}", "i4", "vss", device["sink_mc"]),
            f"* side {side}: STG4 MR half, coupled from the MC gate, and its sink",
            cmim(f"CS{s}", f"g4{side}", f"gr{side}", capacitor["couple_mr"]),
            rppd(f"RBR{s}", f"gr{side}", "tr", resistor["bias_mr"]),
            mos(f"M4R{s}", f"d4{side}", f"gr{side}", f"s4{side}", device["stg4_mr"]),
            mos(f"MKR{s}", f"s4{side}", "sr", "vss", device["sink_mr"]),
            f"* side {side}: STG4 load, second bar in radar mode, output coupling",
            rppd(f"RL4{s}", "vdd", f"d4{side}", resistor["load4"]),
            mos(f"MLS{s}", f"v4{side}", "mb", "vdd", device["load_switch"]),
            rppd(f"RL4R{s}", f"v4{side}", f"d4{side}", resistor["load4_radar"]),
            cmim(f"COUT{s}", f"d4{side}", f"out{side}", capacitor["output"]),
        ]
    lines += ["* STG4 differential degeneration",
              rppd("RDEG", "s4p", "s4n", resistor["degeneration"])]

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
