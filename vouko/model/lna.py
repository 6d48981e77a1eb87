# ------------------------------------------------------------------------------
# lna.py  hand model of the four-stage LNA chain
# ------------------------------------------------------------------------------

import dataclasses
import math
import re
from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np

from vouko import design as design_file
from vouko import pdk
from vouko.model import bias as bias_model
from vouko.model import gmid
from vouko.sim import corners as corner_file

NMOS, PMOS = gmid.DEVICES
MODES      = design_file.MODES
FREQUENCY  = 2.4e9
SOURCE_OHM = 50.0
KELVIN     = 273.15
BOLTZMANN  = 1.380649e-23
T_NOISE    = 290.0
STAGES     = ("stg1", "stg2", "stg3", "stg4")

# an on switch stands as 1 ohm; the core keeps every switch under 5 % of what
# it switches
SWITCH_SIEMENS = 1.0

# Units of the bias generator sit at L 4 um, past the longest table. At equal
# ID L / W the inversion level matches, so they are read at L 2 um with twice
# the current density.
UNIT_LENGTH = 2.0


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Kit passives at a corner
# ------------------------------------------------------------------------------

_PARAM = re.compile(r"(\w+)\s*=\s*'?([-+0-9.eE]+(?:\s*\*\s*[-+0-9.eE]+)*)'?")


def _value(text):
    """A kit parameter, a number or a product of numbers (0.9*1.5E-15)."""
    product = 1.0
    for factor in text.split("*"):
        product *= float(factor)
    return product


def _section(text, name):
    match = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ModelError(f"the kit's corner file holds no section {name}")
    return {key.lower(): _value(value) for key, value in _PARAM.findall(match.group(1))}


@lru_cache(maxsize=None)
def _kit_file(name):
    path = pdk.models_dir() / name
    if not path.is_file():
        raise ModelError(f"kit model file {name} is missing")
    return path.read_text()


@lru_cache(maxsize=None)
def _rppd_card():
    text = _kit_file("resistors_mod.lib")
    start = text.lower().find(".subckt rppd")
    if start < 0:
        raise ModelError("resistors_mod.lib holds no rppd subcircuit")
    body = text[start:text.lower().find(".ends", start)]
    values = {key.lower(): _value(value) for key, value in _PARAM.findall(body)}
    widening = re.search(r"weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", body)
    if widening:
        values["widening"] = float(widening.group(1))
    for key in ("rzspec", "tc1", "tc2", "tc1rc", "widening"):
        if key not in values:
            raise ModelError(f"rppd model card has no {key}")
    return values


def rppd_ohm(bar, corner):
    """Resistance of a straight rppd bar at a corner, body and both heads."""
    sheet = _section(_kit_file("cornerRES.lib"), f"res_{corner.res}").get("rsh_rppd")
    if sheet is None:
        raise ModelError(f"res_{corner.res} sets no rsh_rppd")
    card = _rppd_card()
    delta = corner.temp - 27
    body = sheet * bar.l / (bar.w + card["widening"] * 1e6) * (1 + card["tc1"] * delta + card["tc2"] * delta ** 2)
    heads = 2 * card["rzspec"] * 1e6 / bar.w * (1 + card["tc1rc"] * delta)
    return body + heads


@lru_cache(maxsize=None)
def _cmim_sidewall():
    match = re.search(r"model\s+cmim_core\s+C\s*\((.*?)\)", _kit_file("capacitors_mod.lib"), re.IGNORECASE)
    if not match:
        raise ModelError("capacitors_mod.lib holds no cmim_core model")
    values = {key.lower(): value for key, value in _PARAM.findall(match.group(1))}
    if "cjsw" not in values:
        raise ModelError("cmim_core sets no CJSW")
    return _value(values["cjsw"])


def cmim_farad(plate, corner):
    """Capacitance of a cap_cmim plate (or plates in parallel) at a corner."""
    area = _section(_kit_file("cornerCAP.lib"), f"cap_{corner.cap}").get("cap_carea")
    if area is None:
        raise ModelError(f"cap_{corner.cap} sets no cap_carea")
    one = area * plate.w * plate.l + _cmim_sidewall() * 2 * (plate.w + plate.l)
    return one * plate.count


# ------------------------------------------------------------------------------
# Devices from the gm/ID tables
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    """One transistor at its current, small-signal values in SI units."""
    name:    str
    kind:    str
    w:       float
    l:       float
    current: float
    point:   object

    @property
    def gm(self):
        return self.point.gm_id * self.current

    @property
    def gds(self):
        return self.point.gds_id * self.current

    @property
    def gmb(self):
        return self.point.gmb_gm * self.gm

    @property
    def cgg(self):
        return self.point.cgg_w * self.w * 1e-15

    @property
    def cgd(self):
        return self.point.cgd_w * self.w * 1e-15

    @property
    def cgs(self):
        return self.cgg - self.cgd

    @property
    def cdb(self):
        return self.point.cdb_w * self.w * 1e-15

    @property
    def vgs(self):
        return self.point.vgs

    def noise(self, kelvin):
        """Drain noise current density, A^2/Hz."""
        return 4 * BOLTZMANN * kelvin * self.point.gamma * self.gm


def device(name, mos, current, corner):
    kind = NMOS if mos.type == "nmos" else PMOS
    density = current / mos.w * 1e6
    try:
        point = gmid.lookup(kind, mos.l, corner.process, id_w=density)
    except gmid.GmidError as error:
        raise ModelError(f"{name}: {error}") from None
    return Device(name, kind, mos.w, mos.l, current, point)


def _idle(mos, corner):
    """A device read at the weak end of its table, for its capacitances only."""
    kind = NMOS if mos.type == "nmos" else PMOS
    weakest = gmid.span(kind, mos.l, corner.process)[1]
    return gmid.lookup(kind, mos.l, corner.process, gm_id=weakest)


def overlap(mos, corner):
    """Gate to drain capacitance of a device that is off."""
    return _idle(mos, corner).cgd_w * mos.w * 1e-15


def junction(mos, corner):
    """Drain junction capacitance of a device that is off."""
    return _idle(mos, corner).cdb_w * mos.w * 1e-15


def vgs_at(kind, l, process, current, w, lift=0.0):
    """VGS at a current, with the source lift above the bulk raising the threshold."""
    point = gmid.lookup(kind, l, process, id_w=current / w * 1e6)
    return point.vgs + point.gmb_gm * lift


def follower(kind, mos, process, current, gate):
    """Source voltage of a device whose gate and source sit above the bulk."""
    source = 0.0
    for _ in range(30):
        source = gate - vgs_at(kind, mos.l, process, current, mos.w, source)
    return source


# ------------------------------------------------------------------------------
# Bias currents
# ------------------------------------------------------------------------------

def reference_current(bias, corner):
    """I_ref of the constant-gm loop: VGS(M1) - VGS(M2) = I_ref R_S (1 + gmb/gm).

    The source of M2 sits I_ref R_S above its bulk, which raises its threshold
    by gmb/gm of that drop."""
    m1, m2 = bias.device["m1"], bias.device["m2"]
    source = rppd_ohm(bias.resistor["source"], corner)

    def excess(current):
        body = gmid.lookup(NMOS, m2.l, corner.process, id_w=current / m2.w * 1e6).gmb_gm
        return (vgs_at(NMOS, m1.l, corner.process, current, m1.w)
                - vgs_at(NMOS, m2.l, corner.process, current, m2.w) - current * source * (1 + body))

    # the span that both tables cover
    spans = [gmid.span(NMOS, mos.l, corner.process, key="id_w") for mos in (m1, m2)]
    low = max(span[0] * mos.w for span, mos in zip(spans, (m1, m2))) * 1e-6 * 1.001
    high = min(span[1] * mos.w for span, mos in zip(spans, (m1, m2))) * 1e-6 * 0.999
    if excess(low) <= 0 or excess(high) >= 0:
        raise ModelError(f"the constant-gm loop has no operating point between "
                         f"{low * 1e6:.3g} and {high * 1e6:.3g} uA")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def _channel_scale(point, vds, vds_table):
    return 1 + point.gds_id * (vds - vds_table)


def mirrored(kind, master, ratio, current, vds, corner):
    """Current of a stage device that shares the VGS of a diode master.

    The table holds VDS at VDD/2, so the master (at VDS = VGS) and the stage
    device are both moved from there along gds/ID to their own drain voltages."""
    table_vds = corner.vdd / 2
    point = gmid.lookup(kind, master.l, corner.process, id_w=current / master.w * 1e6)
    scale = (_channel_scale(point, max(vds, point.vdsat), table_vds)
             / _channel_scale(point, point.vgs, table_vds))

    # below VDSsat the stage device leaves saturation
    share = min(max(vds, 0.0) / point.vdsat, 1.0)
    return current * ratio * scale * share * (2 - share)


@dataclass
class Bias:
    """Operating point of the chain, per side, in amperes and volts."""
    corner:   object
    i_ref:    float
    outputs:  dict
    currents: dict
    voltages: dict
    supply:   float


def operating_point(core, bias, corner, mode):
    """Hand operating point of every stage in one mode."""
    i_ref = reference_current(bias, corner)
    ratios = bias.ratios()[mode]
    outputs = {name: ratio * i_ref for name, ratio in ratios.items()}
    device_table, resistor, master = core.device, core.resistor, bias.master
    vdd = corner.vdd
    currents, voltages = {}, {}

    # STG1, pmos source on the i1 master, nmos self-biased through Rf
    stg1_p, stg1_n = device_table["stg1_p"], device_table["stg1_n"]
    current = outputs["i1"] * stg1_p.w / master["i1"].w
    for _ in range(20):
        drain = vgs_at(NMOS, stg1_n.l, corner.process, current, stg1_n.w)
        current = mirrored(PMOS, master["i1"], stg1_p.w / master["i1"].w, outputs["i1"], vdd - drain, corner)
    currents["stg1"] = current
    voltages["d1"] = vgs_at(NMOS, stg1_n.l, corner.process, current, stg1_n.w)

    # STG2 and STG3, diode masters and resistor loads
    for stage, output, load in (("stg2", "i2", "load2"), ("stg3", "i3", "load3")):
        mos = device_table[stage]
        ratio = mos.w / master[output].w
        current = outputs[output] * ratio
        for _ in range(20):
            drain = vdd - current * rppd_ohm(resistor[load], corner)
            current = mirrored(NMOS, master[output], ratio, outputs[output], drain, corner)
        currents[stage] = current
        voltages["d" + stage[-1]] = vdd - current * rppd_ohm(resistor[load], corner)

    # STG4, sinks set the current and the replica holds their drains at the master's
    for half, output in (("mc", "i4"), ("mr", "i5")):
        sink = device_table[f"sink_{half}"]
        currents[f"stg4_{half}"] = outputs.get(output, 0.0) * sink.w / master[output].w
    load = rppd_ohm(resistor["load4"], corner)
    if mode == "radar":
        load = 1 / (1 / load + 1 / rppd_ohm(resistor["load4_radar"], corner))
    stage4 = currents["stg4_mc"] + currents["stg4_mr"]

    # gate line of STG4: the feed copies the i1 master at a small VSD
    ratio = device_table["feed"].w / master["i1"].w

    def gate_line(feed):
        lift = feed * rppd_ohm(resistor["replica"], corner)
        return lift + vgs_at(NMOS, device_table["replica_gate"].l, corner.process, feed,
                             device_table["replica_gate"].w, lift)

    def surplus(feed):
        return mirrored(PMOS, master["i1"], ratio, outputs["i1"], vdd - gate_line(feed), corner) - feed

    low, high = outputs["i1"] * ratio * 0.05, outputs["i1"] * ratio * 1.5
    for _ in range(50):
        middle = (low + high) / 2
        if surplus(middle) > 0:
            low = middle
        else:
            high = middle
    feed = (low + high) / 2
    gate = gate_line(feed)
    voltages["g4"] = gate
    voltages["s4"] = follower(NMOS, device_table["stg4_mc"], corner.process, currents["stg4_mc"], gate)
    voltages["d4"] = vdd - stage4 * load

    # supply: both sides of every stage, the masters, the feed and the generator
    generator = i_ref * (bias.pmos["ref"] + bias.pmos["loop"] + bias.pmos["sink"]) / bias.pmos["ref"]
    supply = (2 * (currents["stg1"] + currents["stg2"] + currents["stg3"] + stage4)
              + sum(outputs.values()) + feed + generator)
    return Bias(corner, i_ref, outputs, currents, voltages, supply)


# ------------------------------------------------------------------------------
# Small-signal half circuit
# ------------------------------------------------------------------------------
# One side of the differential chain. Bias nodes and vdd are AC ground, and
# Rdeg appears as Rdeg/2 from s4 to ground. Nodes are numbered as named; the
# source is a Norton current at the input pin.

NODES = ("in", "g1", "gp", "d1", "g2", "d2", "g3", "d3", "g4", "gr", "s4", "d4", "v4", "out")


class Network:
    def __init__(self, frequency):
        self.omega = 2 * math.pi * frequency
        self.index = {name: number for number, name in enumerate(NODES)}
        size = len(NODES)
        self.matrix = np.zeros((size, size), dtype=complex)
        self.noise = []

    def _node(self, name):
        if name is None:
            return None
        if name not in self.index:
            raise ModelError(f"unknown node {name}")
        return self.index[name]

    def admittance(self, a, b, value):
        a, b = self._node(a), self._node(b)
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x is not None and y is not None:
                self.matrix[x, y] += sign * value

    def resistor(self, a, b, ohm, kelvin, group):
        self.admittance(a, b, 1 / ohm)
        self.noise.append((group, a, b, 4 * BOLTZMANN * kelvin / ohm))

    def capacitor(self, a, b, farad):
        self.admittance(a, b, 1j * self.omega * farad)

    def cross_capacitor(self, drain, gate, farad):
        """A capacitor from this side's drain to the other side's gate.

        The other gate carries -v(gate) in differential mode, so the current
        into each end is jwC (v(drain) + v(gate))."""
        value = 1j * self.omega * farad
        for row in (drain, gate):
            for column in (drain, gate):
                self.matrix[self._node(row), self._node(column)] += value

    def transconductance(self, drain, source, gate, ref, gm):
        """Current gm (v_gate - v_ref) from drain to source."""
        for out, sign_out in ((drain, 1), (source, -1)):
            row = self._node(out)
            if row is None:
                continue
            for control, sign_in in ((gate, 1), (ref, -1)):
                column = self._node(control)
                if column is not None:
                    self.matrix[row, column] += sign_out * sign_in * gm

    def mos(self, dev, drain, gate, source, kelvin, group):
        self.transconductance(drain, source, gate, source, dev.gm)
        if source is not None:
            self.transconductance(drain, source, None, source, dev.gmb)
        self.admittance(drain, source, dev.gds)
        self.capacitor(gate, drain, dev.cgd)
        self.capacitor(gate, source, dev.cgs)
        self.capacitor(drain, None, dev.cdb)
        self.noise.append((group, drain, source, dev.noise(kelvin)))

    def solve(self, node, current=1.0):
        """Node voltages for a current injected into one node."""
        excitation = np.zeros(len(NODES), dtype=complex)
        excitation[self._node(node)] = current
        return np.linalg.solve(self.matrix, excitation)

    def transfer(self, a, b, probe):
        """Voltage at probe per unit current driven from node b into node a."""
        excitation = np.zeros(len(NODES), dtype=complex)
        for node, sign in ((a, 1), (b, -1)):
            if node is not None:
                excitation[self._node(node)] += sign
        return np.linalg.solve(self.matrix, excitation)[self._node(probe)]


@dataclass
class Result:
    """Hand figures of one corner and mode."""
    corner:      str
    mode:        str
    second_half: bool
    bias:        Bias
    devices:     dict
    stage_gain:  dict
    gain_db:     float
    s11_db:      float
    rin_ohm:     float
    rin_formula: float
    nf_db:       float
    noise_share: dict
    nodes:       dict = field(default_factory=dict)
    stage4_current: complex = 0j

    @property
    def supply_ma(self):
        return self.bias.supply * 1e3


def _db(value):
    return 20 * math.log10(abs(value))


def small_signal(core, bias, corner, mode, second_half=True, frequency=FREQUENCY, point=None):
    """Gain, match, noise and stage gains of one mode at one frequency.

    An operating point may be handed in where only passives change, such as Rf."""
    point = operating_point(core, bias, corner, mode) if point is None else dataclasses.replace(point)
    if mode == "comm" or not second_half:
        point.currents = {**point.currents, "stg4_mr": 0.0}
    table, resistor, capacitor = core.device, core.resistor, core.capacitor
    kelvin = corner.temp + KELVIN
    radar = mode == "radar"

    devices = {
        "stg1_n":  device("stg1_n", table["stg1_n"], point.currents["stg1"], corner),
        "stg1_p":  device("stg1_p", table["stg1_p"], point.currents["stg1"], corner),
        "stg2":    device("stg2", table["stg2"], point.currents["stg2"], corner),
        "stg3":    device("stg3", table["stg3"], point.currents["stg3"], corner),
        "stg4_mc": device("stg4_mc", table["stg4_mc"], point.currents["stg4_mc"], corner),
        "sink_mc": device("sink_mc", table["sink_mc"], point.currents["stg4_mc"], corner),
    }
    mr_on = point.currents["stg4_mr"] > 0
    if mr_on:
        devices["stg4_mr"] = device("stg4_mr", table["stg4_mr"], point.currents["stg4_mr"], corner)
        devices["sink_mr"] = device("sink_mr", table["sink_mr"], point.currents["stg4_mr"], corner)

    net = Network(frequency)
    ohm = {name: rppd_ohm(bar, corner) for name, bar in resistor.items()}
    farad = {name: cmim_farad(plate, corner) for name, plate in capacitor.items()}

    # input pin, coupling and STG1
    net.capacitor("in", "g1", farad["input"])
    net.resistor("g1", "d1", ohm["feedback"], kelvin, "stg1")
    net.capacitor("g1", "gp", farad["pmos"])
    net.resistor("gp", None, ohm["bias1"], kelvin, "stg1")
    net.mos(devices["stg1_n"], "d1", "g1", None, kelvin, "stg1")
    net.mos(devices["stg1_p"], "d1", "gp", None, kelvin, "stg1")

    # STG2 and STG3
    for stage, before, gate, drain in (("stg2", "d1", "g2", "d2"), ("stg3", "d2", "g3", "d3")):
        number = stage[-1]
        net.capacitor(before, gate, farad[f"couple{number}"])
        net.resistor(gate, None, ohm[f"bias{number}"], kelvin, stage)
        net.mos(devices[stage], drain, gate, None, kelvin, stage)
        net.resistor(drain, None, ohm[f"load{number}"], kelvin, stage)

    # STG4 with Rdeg/2 per side, the MR half on Cs and its bias bar
    net.capacitor("d3", "g4", farad["couple4"])
    net.resistor("g4", None, ohm["bias_mc"], kelvin, "stg4")
    net.mos(devices["stg4_mc"], "d4", "g4", "s4", kelvin, "stg4")
    net.mos(devices["sink_mc"], "s4", None, None, kelvin, "stg4")
    net.resistor("s4", None, ohm["degeneration"] / 2, kelvin, "stg4")
    net.capacitor("g4", "gr", farad["couple_mr"])
    net.resistor("gr", None, ohm["bias_mr"], kelvin, "stg4")
    if mr_on:
        net.mos(devices["stg4_mr"], "d4", "gr", "s4", kelvin, "stg4")
        net.mos(devices["sink_mr"], "s4", None, None, kelvin, "stg4")
    else:
        # MR off, its overlaps and drain junction only
        net.capacitor("gr", "d4", overlap(table["stg4_mr"], corner))
        net.capacitor("gr", "s4", overlap(table["stg4_mr"], corner))
        net.capacitor("d4", None, junction(table["stg4_mr"], corner))
    net.resistor("d4", None, ohm["load4"], kelvin, "stg4")
    net.resistor("d4", "v4", ohm["load4_radar"], kelvin, "stg4")
    if radar:
        # switch on, its resistance held below 5 % of the bar
        net.admittance("v4", None, SWITCH_SIEMENS)
    else:
        # switch off, the bar hangs on its drain junction
        net.capacitor("v4", None, junction(table["load_switch"], corner))
    net.capacitor("d4", "out", farad["output"])
    for stage, plate in core.neutralisation.items():
        number = stage[-1]
        net.cross_capacitor(f"d{number}", f"g{number}", cmim_farad(plate, corner))
    net.admittance("out", None, 1 / SOURCE_OHM)
    net.admittance("in", None, 1 / SOURCE_OHM)

    # signal: Norton source of EMF 1 V behind 50 ohm
    volts = net.solve("in", 1 / SOURCE_OHM)
    node = net.index
    stage_gain = {
        "stg1": volts[node["d1"]] / volts[node["g1"]],
        "stg2": volts[node["d2"]] / volts[node["g2"]],
        "stg3": volts[node["d3"]] / volts[node["g3"]],
        "stg4": volts[node["d4"]] / volts[node["g4"]],
    }
    output = volts[node["out"]]
    gain = 2 * output
    stage4 = devices["stg4_mc"].gm * (volts[node["g4"]] - volts[node["s4"]])
    if mr_on:
        stage4 += devices["stg4_mr"].gm * (volts[node["gr"]] - volts[node["s4"]])

    # match: the pin sees the source EMF of 1 V through 50 ohm
    pin = volts[node["in"]]
    z_pin = SOURCE_OHM * pin / (1 - pin)
    s11 = (z_pin - SOURCE_OHM) / (z_pin + SOURCE_OHM)
    z_gate = z_pin - 1 / (1j * net.omega * farad["input"])
    gm1 = devices["stg1_n"].gm + devices["stg1_p"].gm
    load1 = 1 / (devices["stg1_n"].gds + devices["stg1_p"].gds + 1 / ohm["bias2"])
    formula = (ohm["feedback"] + load1) / (1 + gm1 * load1)

    # noise at the output port, every source against the 50 ohm source at 290 K
    source = abs(output) ** 2 * 4 * BOLTZMANN * T_NOISE * SOURCE_OHM
    share = {stage: 0.0 for stage in STAGES}
    for group, a, b, density in net.noise:
        share[group] += abs(net.transfer(a, b, "out")) ** 2 * density
    # output termination noise is no part of the amplifier's noise figure
    total = source + sum(share.values())
    factor = total / source

    return Result(
        corner=corner.name, mode=mode, second_half=second_half, bias=point, devices=devices,
        stage_gain={name: _db(value) for name, value in stage_gain.items()},
        gain_db=_db(gain), s11_db=_db(s11), rin_ohm=z_gate.real, rin_formula=formula,
        nf_db=10 * math.log10(factor),
        noise_share={name: value / source for name, value in share.items()},
        nodes={name: volts[index] for name, index in node.items()}, stage4_current=stage4,
    )


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------
# Each stage is limited by its current or by the swing that its drain and its
# sinks allow. A limit is a signal level at which the stage clips, and the
# 1 dB point of the fundamental lies a fixed factor above it: a hard clip for
# the STG4 current, because its sinks fix the sum of both sides' currents, and
# a one-sided clip for a node that reaches triode on one half cycle only.

_THETA = np.linspace(0, 2 * math.pi, 4096, endpoint=False)


def _clip_hard(x):
    return np.clip(x, -1, 1)


def _clip_one_sided(x):
    return np.maximum(x, -1)


@lru_cache(maxsize=None)
def one_db_factor(law):
    """Amplitude of the 1 dB point over the clip level of a transfer law."""
    transfer = {"hard": _clip_hard, "one-sided": _clip_one_sided}.get(law)
    if transfer is None:
        raise ModelError(f"unknown clip law {law}")
    target = 10 ** (-1 / 20)
    low, high = 0.5, 20.0
    for _ in range(60):
        middle = (low + high) / 2
        fundamental = 2 * np.mean(transfer(middle * np.sin(_THETA)) * np.sin(_THETA)) / middle
        if fundamental > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def saturation_voltage(dev):
    return dev.point.vdsat


@dataclass(frozen=True)
class Limit:
    stage: str
    cause: str
    law:   str
    emf:   float

    @property
    def point_emf(self):
        return self.emf * one_db_factor(self.law)

    @property
    def dbm(self):
        return available_dbm(self.point_emf)


def available_dbm(emf):
    """Available power of the 100 ohm differential source whose side EMF peaks at emf."""
    if not emf > 0:
        raise ModelError(f"a source amplitude must be positive, got {emf}")
    watts = (2 * emf) ** 2 / (8 * 2 * SOURCE_OHM)
    return 10 * math.log10(watts * 1e3)


def limits(result, corner):
    """Every clip limit of the chain, referred to the source EMF of one side."""
    point, devices, nodes = result.bias, result.devices, result.nodes
    voltages, currents = point.voltages, point.currents
    found = []

    def per_emf(node):
        return abs(nodes[node])

    # STG1 output swing towards either rail
    room = min(voltages["d1"] - saturation_voltage(devices["stg1_n"]),
               corner.vdd - voltages["d1"] - saturation_voltage(devices["stg1_p"]))
    found.append(Limit("stg1", "drain swing", "one-sided", room / per_emf("d1")))

    # STG2 and STG3, the drain reaching triode. Past cut-off of one side these
    # pseudo-differential stages expand, as STG3 does in radar mode, so their
    # current is no compression limit.
    for stage in ("stg2", "stg3"):
        dev, gate, drain = devices[stage], "g" + stage[-1], "d" + stage[-1]
        room = voltages[drain] - saturation_voltage(dev)
        found.append(Limit(stage, "drain swing", "one-sided", room / (per_emf(drain) + per_emf(gate))))

    # STG4, sink current, MC drain and sink compliance
    side = currents["stg4_mc"] + currents["stg4_mr"]
    found.append(Limit("stg4", "current", "hard", side / abs(result.stage4_current)))
    room = voltages["d4"] - voltages["s4"] - saturation_voltage(devices["stg4_mc"])
    found.append(Limit("stg4", "drain swing", "one-sided", room / (per_emf("d4") + per_emf("s4"))))
    room = voltages["s4"] - saturation_voltage(devices["sink_mc"])
    found.append(Limit("stg4", "sink swing", "one-sided", room / per_emf("s4")))
    return found


def first(found):
    """The limit that the source reaches first."""
    if not found:
        raise ModelError("no compression limit to choose from")
    return min(found, key=lambda limit: limit.point_emf)


def ip1db(result, corner):
    """Input 1 dB point of the chain."""
    return first(limits(result, corner))


# ------------------------------------------------------------------------------
# Bias ratio sigma
# ------------------------------------------------------------------------------

def unit_gm_over_id(bias, corner):
    """gm/ID of one pmos and one nmos unit of the bias mirrors at I_ref / ref."""
    current = reference_current(bias, corner) / bias.pmos["ref"]
    values = {}
    for kind, unit in (("pmos", bias.pmos_unit), ("nmos", bias.nmos_unit)):
        device_name = PMOS if kind == "pmos" else NMOS
        length = min(unit.l, UNIT_LENGTH)
        density = current / unit.w * 1e6 * unit.l / length
        values[kind] = gmid.lookup(device_name, length, corner.process, id_w=density).gm_id
    return values


def ratio_sigmas(bias, corner):
    """Hand sigma in percent of every bias ratio, from the kit's Pelgrom terms."""
    return bias_model.ratio_sigmas(bias, unit_gm_over_id(bias, corner))


# ------------------------------------------------------------------------------
# Whole chain
# ------------------------------------------------------------------------------

@dataclass
class Chain:
    """Hand figures of one corner, both modes, with the second half on and off."""
    corner:   object
    modes:    dict
    half_off: object
    points:   dict
    sigmas:   dict
    limits:   dict = field(default_factory=dict)

    @property
    def lift_db(self):
        return self.points["radar"].dbm - self.points["comm"].dbm

    @property
    def lift_half_off_db(self):
        return self.points["radar_half_off"].dbm - self.points["comm"].dbm

    @property
    def gain_step_db(self):
        return self.modes["comm"].gain_db - self.modes["radar"].gain_db


def chain(corner, core=None, bias=None):
    core = design_file.load_core() if core is None else core
    bias = design_file.load() if bias is None else bias
    modes = {mode: small_signal(core, bias, corner, mode) for mode in MODES}
    half_off = small_signal(core, bias, corner, "radar", second_half=False)
    found = {mode: limits(result, corner) for mode, result in modes.items()}
    found["radar_half_off"] = limits(half_off, corner)
    points = {name: first(items) for name, items in found.items()}
    return Chain(corner, modes, half_off, points, ratio_sigmas(bias, corner), found)
