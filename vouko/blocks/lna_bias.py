# ------------------------------------------------------------------------------
# lna_bias.py  schematic of the bias generator
# ------------------------------------------------------------------------------

from vouko import design as design_file

NAME = "lna_bias"
PORTS = ("vdd", "vss", "mode", "i1", "i2", "i3", "i4", "sref", "vstart")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# drain net of every group of the two matched arrays
PMOS_DRAINS = {"ref": "d4", "loop": "nb", "sink": "y", "i2": "x2a", "i2_comm": "x2s",
               "i3": "i3", "i4": "x4"}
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
        "* i2 units of both modes, level shift in radar mode",
        mos("MG2N", "x2a", "mb", "i2", device["gate_i2_n"]),
        mos("MG2P", "x2a", "md", "i2", device["gate_i2_p"]),
        rppd("RSHIFT", "x2a", "i2", resistor["shift"]),
        "* i2 units of communication mode",
        mos("MG2CN", "x2s", "mb", "i2", device["gate_i2c_n"]),
        mos("MG2CP", "x2s", "md", "i2", device["gate_i2c_p"]),
        "* i4, radar mode only",
        mos("MG4N", "x4", "md", "y4", device["gate_i4_n"]),
        mos("MG4P", "x4", "mb", "y4", device["gate_i4_p"]),
        rppd("RI4", "y4", "i4", resistor["i4"]),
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
