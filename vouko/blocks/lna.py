# ------------------------------------------------------------------------------
# lna.py  schematic of the top cell, core and bias generator
# ------------------------------------------------------------------------------

from pathlib import Path

from vouko import design as design_file
from vouko.blocks import lna_bias, lna_core

NAME = "lna"
PORTS = ("vdd", "vss", "mode", "inp", "inn", "outp", "outn")


def netlist():
    """The lna subcircuit alone; it instantiates lna_core and lna_bias."""
    # The reference resistor returns to vss and the start-up branch draws
    # from vdd, as both pins stay inside the top cell.
    return "\n".join([
        f".subckt {NAME} {' '.join(PORTS)}",
        "Xcore vdd vss mode inp inn outp outn i1 i2 i3 i4 i5 lna_core",
        "Xbias vdd vss mode i1 i2 i3 i4 i5 vss vdd lna_bias",
        f".ends {NAME}",
    ]) + "\n"


def hierarchy(core=None, bias=None):
    """lna with lna_bias and lna_core, for runs outside sign-off."""
    core = design_file.load_core() if core is None else core
    bias = design_file.load() if bias is None else bias
    return lna_bias.netlist(bias) + "\n" + lna_core.netlist(core, bias) + "\n" + netlist()


def write(path, core=None, bias=None):
    """The top cell alone. Sign-off takes lna_bias and lna_core from their own files."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {NAME}, written by vouko\n" + netlist())
    return path
