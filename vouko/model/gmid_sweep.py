# ------------------------------------------------------------------------------
# gmid_sweep.py  ngspice sweeps behind the gm/ID tables
# ------------------------------------------------------------------------------

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vouko import pdk, spice
from vouko.measure.figures import MeasureError
from vouko.measure.sparams import read_wrdata
from vouko.model import gmid
from vouko.model.gmid import GmidError

RUNS      = Path("build/gmid")
WAVES     = "sweep.txt"
JOBS      = 3

WIDTH     = 10      # um
FINGERS   = 2
START     = 0.20    # V
STEP      = 0.02    # V
BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# fT from gm and Cgg must repeat the fug output of PSP to this tolerance
FUG_TOLERANCE = 1e-4

OUTPUTS = ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "cgd", "cjd", "vdss", "sid", "fug")


@dataclass(frozen=True)
class Condition:
    temp: float  # C
    vdd:  float  # V

    @property
    def vds(self):
        return self.vdd / 2


CONDITIONS = {"tt": Condition(27,  1.20),
              "ss": Condition(85,  1.14),
              "ff": Condition(-40, 1.26)}


@dataclass(frozen=True)
class Slice:
    device: str
    corner: str
    l:      float  # um

    @property
    def folder_name(self):
        return f"{self.device}.{self.corner}.l{self.l:g}"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(piece, kit=pdk.KIT):
    """One dc sweep of |VGS| at the corner's |VDS|, source and bulk at ground."""
    condition = CONDITIONS[piece.corner]
    instance = f"@n.xm1.n{piece.device}"
    vectors = " ".join(f"{instance}[{name}]" for name in OUTPUTS)

    # The pmos sources are turned round, so the swept value is |VGS| for both devices.
    if piece.device == "sg13_lv_nmos":
        sources = [f"Vgs g 0 {START:g}", f"Vds d 0 {condition.vds:g}"]
    else:
        sources = [f"Vgs 0 g {START:g}", f"Vds 0 d {condition.vds:g}"]

    lines = [f"* gm/ID sweep of {piece.device}, L {piece.l:g} um, corner {piece.corner}",
             f".lib {pdk.models_dir(kit) / 'cornerMOSlv.lib'} mos_{piece.corner}",
             f".temp {condition.temp:g}",
             *sources,
             f"XM1 d g 0 0 {piece.device} w={WIDTH:g}u l={piece.l:g}u ng={FINGERS}",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"save {vectors}",
             f"dc Vgs {START:g} {condition.vdd:g} {STEP:g}",
             f"wrdata {WAVES} {vectors}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def grid(corner):
    condition = CONDITIONS[corner]
    count = round((condition.vdd - START) / STEP) + 1
    return START + STEP * np.arange(count)


def simulate(piece, runs=RUNS, kit=pdk.KIT):
    """Table rows of one slice as a 2-D array in the column order of the tables."""
    folder = Path(runs) / piece.folder_name
    spice.run(deck(piece, kit), folder, kit=kit)
    try:
        vgs, vectors = read_wrdata(folder / WAVES)
    except MeasureError as error:
        raise GmidError(f"sweep of {piece.folder_name}: {error}") from None

    # sweep grid
    expected = grid(piece.corner)
    if len(vgs) != len(expected) or not np.allclose(vgs, expected, rtol=0, atol=1e-9):
        raise GmidError(f"sweep of {piece.folder_name} gave {len(vgs)} points from {vgs[0]:g} to "
                        f"{vgs[-1]:g} V, expected {len(expected)} from {expected[0]:g} to {expected[-1]:g} V")
    instance = f"@n.xm1.n{piece.device}"
    outputs = {}
    for name in OUTPUTS:
        vector = vectors.get(f"{instance}[{name}]")
        if vector is None:
            raise GmidError(f"sweep of {piece.folder_name} wrote no {name}")
        outputs[name] = np.asarray(vector, dtype=float)

    # figures
    condition = CONDITIONS[piece.corner]
    current = np.abs(outputs["ids"])
    gm = np.abs(outputs["gm"])
    if np.any(current <= 0) or np.any(gm <= 0):
        raise GmidError(f"sweep of {piece.folder_name} holds a point without drain current or gm")
    cgg = outputs["cgg"] + outputs["cgsol"] + outputs["cgdol"]
    cgd = outputs["cgd"] + outputs["cgdol"]
    ft = gm / (2 * math.pi * cgg)
    mismatch = np.abs(ft / outputs["fug"] - 1)
    if np.any(mismatch > FUG_TOLERANCE):
        worst = int(np.argmax(mismatch))
        raise GmidError(f"sweep of {piece.folder_name}: gm / (2 pi Cgg) departs from fug by "
                        f"{mismatch[worst]:.2g} at {expected[worst]:g} V")
    kelvin = condition.temp + KELVIN

    columns = {"l":      np.full(len(expected), piece.l),
               "vgs":    np.round(expected, 9),
               "gm_id":  gm / current,
               "id_w":   current * 1e6 / WIDTH,
               "ft_ghz": ft / 1e9,
               "gds_id": np.abs(outputs["gds"]) / current,
               "gmb_gm": np.abs(outputs["gmb"]) / gm,
               "cgg_w":  cgg * 1e15 / WIDTH,
               "cgd_w":  cgd * 1e15 / WIDTH,
               "cdb_w":  np.abs(outputs["cjd"]) * 1e15 / WIDTH,
               "vdsat":  np.abs(outputs["vdss"]),
               "gamma":  outputs["sid"] / (4 * BOLTZMANN * kelvin * gm)}
    return np.column_stack([columns[name] for name in gmid.FIELDS])


# ------------------------------------------------------------------------------
# Table text
# ------------------------------------------------------------------------------

def table_text(device, corner, rows):
    """Text of one table file from the rows of its lengths, in order."""
    condition = CONDITIONS[corner]
    name = gmid.table_name(device, corner)
    rule = "# " + "-" * 78
    width = 13
    lines = [rule,
             f"# {name}  gm/ID table of {device} at corner {corner}",
             rule,
             "#",
             "# Generated by make gmid (vouko/model/gmid_sweep.py) from ngspice runs of the",
             f"# kit's models, section mos_{corner} of the kit's cornerMOSlv.lib.",
             "# It must not be edited by hand.",
             "#",
             f"# device       {device}",
             f"# corner       {corner}",
             f"# temperature  {condition.temp:g} C",
             f"# |VDS|        {condition.vds:g} V (VDD {condition.vdd:g} V / 2), source and bulk tied",
             f"# W            {WIDTH:g} um in ng {FINGERS} fingers",
             "#",
             "# Voltages and currents of the pmos are magnitudes. Cgg and Cgd include the",
             "# overlap capacitances, Cdb is the drain junction of two fingers that share",
             "# their drain, vdsat is the saturation voltage of PSP, fT is gm / (2 pi Cgg)",
             "# and gamma is the white drain noise of PSP over 4 k T gm.",
             "#",
             "".join(f"{label:>{width}}" for label in gmid.HEADER)]
    for row in rows:
        lines.append("".join(f"{value:>{width}.6g}" for value in row))
    return "\n".join(lines) + "\n"


def generate(devices=gmid.DEVICES, lengths=gmid.LENGTHS, corners=gmid.CORNERS, out=gmid.TABLES,
             jobs=JOBS, runs=RUNS, kit=pdk.KIT):
    """Run every slice and write one table per device and corner; the paths written."""
    corners = [gmid.corner_name(corner) for corner in corners]
    for device in devices:
        gmid.check_device(device)
    lengths = [gmid.check_length(length) for length in lengths]
    pieces = [Slice(device, corner, length) for device in devices for corner in corners
              for length in lengths]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(pieces, pool.map(lambda piece: simulate(piece, runs, kit), pieces)))

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device in devices:
        for corner in corners:
            rows = np.vstack([results[Slice(device, corner, length)] for length in lengths])
            path = out / gmid.table_name(device, corner)
            path.write_text(table_text(device, corner, rows))
            written.append(path)
    return written


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _list(text, known, kind, parser):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        parser.error(f"--{kind} names nothing")
    unknown = [name for name in names if name not in known]
    if unknown:
        parser.error(f"unknown {kind} {unknown[0]}; the list holds {', '.join(known)}")
    return list(dict.fromkeys(names))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vouko.model.gmid_sweep",
                                     description="ngspice sweeps behind the gm/ID tables")
    parser.add_argument("--device", default=",".join(gmid.DEVICES))
    parser.add_argument("--l", default=",".join(f"{length:g}" for length in gmid.LENGTHS))
    parser.add_argument("--corner", default=",".join(gmid.CORNERS))
    parser.add_argument("--out", default=str(gmid.TABLES))
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)

    devices = _list(args.device, gmid.DEVICES, "device", parser)
    corners = _list(args.corner, gmid.CORNERS + tuple(gmid.ALIASES), "corner", parser)
    corners = list(dict.fromkeys(gmid.corner_name(corner) for corner in corners))
    known = [f"{length:g}" for length in gmid.LENGTHS]
    lengths = []
    for text in args.l.split(","):
        try:
            length = gmid.table_length(float(text))
        except ValueError:
            length = None
        if length is None:
            parser.error(f"L {text.strip()!r} is not a table length; the tables hold {', '.join(known)} um")
        lengths.append(length)
    lengths = sorted(set(lengths))
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    start = time.monotonic()
    try:
        written = generate(devices, lengths, corners, args.out, args.jobs)
    except (GmidError, spice.SpiceError, pdk.KitError) as error:
        print(f"gmid sweep: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    print(f"{len(devices) * len(corners) * len(lengths)} runs in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
