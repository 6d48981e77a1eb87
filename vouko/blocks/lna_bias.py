# ------------------------------------------------------------------------------
# lna_bias.py  schematic of the bias generator
# ------------------------------------------------------------------------------

from vouko import design as design_file

NAME = "lna_bias"
PORTS = ("vdd", "vss", "mode", "i1", "i2", "i3", "i4", "i5", "sref", "vstart")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# drain net of every group of the two matched arrays
PMOS_DRAINS = {"ref": "d4", "loop": "nb", "sink": "y", "i2": "i2", "i3": "x3a", "i3_comm": "x3s",
               "i4": "i4", "i5": "x5"}
NMOS_DRAINS = {"sink": "y", "i1": "i1"}
PMOS_GATE, NMOS_GATE = "pb", "g"


def length(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def mos(name, drain, gate, source, device):
    body = "vdd" if device.type == "pmos" else "vss"
    return (f"X{name} {drain} {gate} {source} {body} {MODELS[device.type]} "
            f"w={length(device.w)} l={length(device.l)} ng={device.ng} m=1")


def units(bias):
    """Every matched unit as (name, array, group, drain net), in netlist order."""
    rows = []
    for array, counts, drains in (("pmos", bias.pmos, PMOS_DRAINS), ("nmos", bias.nmos, NMOS_DRAINS)):
        for group, count in counts.items():
            for index in range(1, count + 1):
                rows.append((f"{array[0].upper()}U_{group}_{index}", array, group, drains[group]))
    return rows


def netlist(bias=None):
    """The lna_bias subcircuit, each matched unit on its own line."""
    bias = design_file.load() if bias is None else bias
    device, resistor, capacitor = bias.device, bias.resistor, bias.capacitor
    lines = [f".subckt {NAME} {' '.join(PORTS)}"]

    # ------------------------------------------------------------------------------
    # Matched arrays
    # ------------------------------------------------------------------------------

    lines.append("* pmos mirror")
    for name, array, group, drain in units(bias):
        if array == "pmos":
            lines.append(mos(name, drain, PMOS_GATE, "vdd", bias.pmos_unit))
    lines.append("* nmos mirror")
    for name, array, group, drain in units(bias):
        if array == "nmos":
            lines.append(mos(name, drain, NMOS_GATE, "vss", bias.nmos_unit))

    # ------------------------------------------------------------------------------
    # Reference, drain amplifier and start-up
    # ------------------------------------------------------------------------------

    lines += [
        "* constant-gm reference",
        mos("M1", "nb", "nb", "vss", device["m1"]),
        mos("M2", "pb", "nb", "s2", device["m2"]),
        rppd("RS", "s2", "sref", resistor["source"]),
        rppd("RREF", "d4", "pb", resistor["ref"]),
        "* drain amplifier of the nmos mirror",
        mos("MAT", "t", "pb", "vdd", device["amp_tail"]),
        mos("MAA", "a", "y", "t", device["amp_input"]),
        mos("MAB", "g", "i1", "t", device["amp_input"]),
        mos("MLA", "a", "a", "vss", device["amp_load"]),
        mos("MLB", "g", "a", "vss", device["amp_load"]),
        cmim("CC", "g", "y", capacitor["comp"]),
        "* start-up",
        mos("MSP", "su", "vss", "vdd", device["start_pull"]),
        mos("MSS", "su", "nb", "vss", device["start_sense"]),
        mos("MSK", "vstart", "su", "nb", device["start_kick"]),
    ]

    # ------------------------------------------------------------------------------
    # Mode inverters and output gates
    # ------------------------------------------------------------------------------

    lines += mode_inverters(device["inv_p"], device["inv_n"])
    lines += [
        "* i3 units of both modes, level shift in radar mode",
        mos("MG3N", "x3a", "mb", "i3", device["gate_i3_n"]),
        mos("MG3P", "x3a", "md", "i3", device["gate_i3_p"]),
        rppd("RSHIFT", "x3a", "i3", resistor["shift"]),
        "* i3 units of communication mode",
        mos("MG3CN", "x3s", "mb", "i3", device["gate_i3c_n"]),
        mos("MG3CP", "x3s", "md", "i3", device["gate_i3c_p"]),
        "* i5, radar mode only",
        mos("MG5N", "x5", "md", "y5", device["gate_i5_n"]),
        mos("MG5P", "x5", "mb", "y5", device["gate_i5_p"]),
        rppd("RI5", "y5", "i5", resistor["i5"]),
    ]
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


def mode_inverters(pmos, nmos):
    """The inverter pair on the mode pin; mb is high and md low in communication mode."""
    return ["* mode inverters, mb high in communication mode",
            mos("MI1P", "mb", "mode", "vdd", pmos),
            mos("MI1N", "mb", "mode", "vss", nmos),
            mos("MI2P", "md", "mb", "vdd", pmos),
            mos("MI2N", "md", "mb", "vss", nmos)]


def rppd(name, plus, minus, bar):
    return f"X{name} {plus} {minus} vss rppd w={length(bar.w)} l={length(bar.l)} b=0 m=1"


def cmim(name, top, bottom, plate):
    return f"X{name} {top} {bottom} cap_cmim w={length(plate.w)} l={length(plate.l)} m=1"


def write(path, bias=None):
    from pathlib import Path

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {NAME}, written by vouko from design/lna.toml\n" + netlist(bias))
    return path
