# ------------------------------------------------------------------------------
# test_lna_core.py  schematic of the LNA core and its operating point
# ------------------------------------------------------------------------------

import re
from functools import lru_cache

import pytest

from vouko import design, pdk, spice
from vouko.blocks import lna, lna_core
from vouko.measure.figures import parse
from vouko.sim import corners

# largest cap_cmim of the kit's MIM.g rule, in um2
MIM_AREA = 5625.0

DEVICE = re.compile(r"^X(\S+)\s+(.*?)\s+(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\s+(.*)$")


def devices(text):
    found = {}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            name, nets, model, params = match.groups()
            values = dict(item.split("=") for item in params.split())
            found[name] = (nets.split(), model, values)
    return found


def microns(text):
    return float(text.rstrip("u"))


def kit_parameter(library, section, name):
    text = (pdk.models_dir() / library).read_text()
    block = re.search(rf"^\.LIB {section}\b(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    value = re.search(rf"{name}\s*=\s*([0-9.eE+-]+)", block.group(1))
    return float(value.group(1))


def cmim_farad(w, l):
    area = kit_parameter("cornerCAP.lib", "cap_typ", "cap_carea")
    return area * w * l + 40e-18 * 2 * (w + l)


def rppd_ohm(w, l):
    sheet = kit_parameter("cornerRES.lib", "res_typ", "rsh_rppd")
    return sheet * l / w + 2 * 35e-6 / (w * 1e-6)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_ports_and_models():
    text = lna_core.netlist()
    assert text.splitlines()[0] == ".subckt lna_core " + " ".join(lna_core.PORTS)
    assert text.rstrip().endswith(".ends lna_core")
    for line in text.splitlines()[1:-1]:
        assert line.startswith("*") or DEVICE.match(line), line


def test_both_sides_are_drawn_alike():
    found = devices(lna_core.netlist())

    def side(letter):
        rows = {}
        for name, (nets, model, values) in found.items():
            if re.search(rf"[A-Z0-9]{letter.upper()}\d?$", name) and not name.startswith("MI"):
                key = re.sub(rf"{letter.upper()}(\d?)$", r"#\1", name)
                nets = [re.sub(rf"^(.+){letter}$", r"\1#", net) for net in nets]
                rows[key] = (nets, model, values)
        return rows

    p_side, n_side = side("p"), side("n")
    assert len(p_side) > 20
    neutral = {key for key in p_side if key.startswith("CN")}
    assert {key: row for key, row in p_side.items() if key not in neutral} == \
           {key: row for key, row in n_side.items() if key not in neutral}


def test_input_capacitor_is_two_plates_of_6_pf_per_side():
    found = devices(lna_core.netlist())
    plates = [values for name, (nets, model, values) in found.items() if name.startswith("CINP")]
    assert len(plates) == 2
    total = sum(cmim_farad(microns(values["w"]), microns(values["l"])) for values in plates)
    assert total == pytest.approx(12e-12, rel=0.05)


def test_every_capacitor_is_within_the_mim_area_rule():
    for name, (nets, model, values) in devices(lna.hierarchy()).items():
        if model == "cap_cmim":
            assert microns(values["w"]) * microns(values["l"]) <= MIM_AREA, name


def test_mr_gate_is_switched_by_the_mode():
    found = devices(lna_core.netlist())
    assert found["MGP"][0][:3] == ["grp", "mb", "vss"]
    assert found["MTNP"][0][:3] == ["tp", "md", "i4"]
    assert found["MTPP"][0][:3] == ["tp", "mb", "i4"]
    assert found["RB4P"][0][:2] == ["grp", "tp"]


@pytest.mark.parametrize("resistor, capacitor, device", [
    ("bias2", "couple2", "stg2"),
    ("bias_mc", "couple_mc", "stg3_mc"),
    ("bias_mr", "couple_mr", "stg3_mr"),
])
def test_bias_time_constants_are_about_1_ns(resistor, capacitor, device):
    core = design.load_core()
    bar, plate, mos = core.resistor[resistor], core.capacitor[capacitor], core.device[device]

    # gate capacitance taken as 1.5 fF per um of width, a bound at these densities
    gate = 1.5e-15 * mos.w
    tau = rppd_ohm(bar.w, bar.l) * (cmim_farad(plate.w, plate.l) + gate)
    assert 0.3e-9 <= tau <= 1.5e-9


# ------------------------------------------------------------------------------
# Operating point at typ
# ------------------------------------------------------------------------------

PROBES = {
    "i_stg1":   "@n.xdut.xcore.xm1np.nsg13_lv_nmos[ids]",
    "i_stg2":   "@n.xdut.xcore.xm2p.nsg13_lv_nmos[ids]",
    "i_mc":     "@n.xdut.xcore.xm3cp.nsg13_lv_nmos[ids]",
    "v_d2":     "v(xdut.xcore.d2p)",
    "i_mr":     "@n.xdut.xcore.xm3rp.nsg13_lv_nmos[ids]",
    "vgs_mr":   "@n.xdut.xcore.xm3rp.nsg13_lv_nmos[vgs]",
    "vth_mr":   "@n.xdut.xcore.xm3rp.nsg13_lv_nmos[vth]",
    "cgg_mr":   "@n.xdut.xcore.xm3rp.nsg13_lv_nmos[cgg]",
    "v_gate_mr": "v(xdut.xcore.grp)",
}


@lru_cache(maxsize=None)
def operating_point(folder):
    typ = corners.pick(["typ"])[0]
    netlist = f"{folder}/lna.spice"
    with open(netlist, "w") as handle:
        handle.write(lna.hierarchy())
    lines = ["* lna operating point in both modes", *typ.header(), f".include {netlist}",
             "Vdd vdd 0 {vdd}", "Vsel sel 0 0", "Bmode mode 0 V = v(vdd) * v(sel)",
             "R1 inp 0 50", "R2 inn 0 50", "R3 outp 0 50", "R4 outn 0 50",
             "Xdut vdd 0 mode inp inn outp outn lna", ".control", "set numdgt=8"]
    for mode, select in (("comm", 0), ("radar", 1)):
        lines += [f"alter vsel dc = {select}", "op"]
        lines += [f"let {name}_{mode} = {vector}" for name, vector in PROBES.items()]
        lines.append("print " + " ".join(f"{name}_{mode}" for name in PROBES))
    lines += [".endc", ".end"]
    return parse(spice.run("\n".join(lines) + "\n", folder).log)


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    return operating_point(str(tmp_path_factory.mktemp("lna_op")))


@pytest.mark.sim
def test_stg2_runs_near_25_ua_per_um(point):
    density = point["i_stg2_comm"] * 1e6 / design.load_core().device["stg2"].w
    assert 20 <= density <= 30


@pytest.mark.sim
@pytest.mark.xfail(strict=True, reason="listed miss: the bias outputs drop I2 to one third, but "
                   "the STG2 drain sits 0.31 V higher in radar mode and DIBL of the 0.13 um device "
                   "leaves STG2 at 0.44 of its comm current (doc/lift_study.rst)")
def test_stg2_radar_current_is_about_one_third(point):
    assert 0.25 <= point["i_stg2_radar"] / point["i_stg2_comm"] <= 0.42


@pytest.mark.sim
def test_mr_sits_near_threshold_in_radar_mode(point):
    assert abs(point["vgs_mr_radar"] - point["vth_mr_radar"]) <= 0.1
    assert point["i_mr_radar"] > 10e-6


@pytest.mark.sim
def test_mr_gate_is_at_vss_in_comm_mode(point):
    assert abs(point["v_gate_mr_comm"]) < 1e-3
    assert point["i_mr_comm"] < 1e-6


@pytest.mark.sim
def test_cs_is_five_times_the_mr_gate_capacitance(point):
    plate = design.load_core().capacitor["couple_mr"]
    assert cmim_farad(plate.w, plate.l) >= 5 * point["cgg_mr_radar"]


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------

def design_text():
    return open(design.DEFAULT).read()


def test_core_ratio_follows_the_masters():
    core, bias = design.load_core(), design.load()
    assert core.ratio("stg2", bias) == pytest.approx(core.device["stg2"].w / bias.master["i2"].w)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("[core.device]", "[core.gadget]"), "table device is missing"),
    (lambda text: text.replace("input    = { w = 63.0, l = 63.0, count = 2 }",
                               "input    = { w = 63.0, l = 63.0, count = 0 }"), "count must be"),
    (lambda text: text.replace("input    = { w = 63.0, l = 63.0, count = 2 }",
                               "input    = { w = 63.0, l = 63.0, depth = 2 }"), "unknown key depth"),
    (lambda text: text.replace("load3    = { w = 4.0, l = 3.6 }", ""), "load3 missing"),
    (lambda text: text.replace("[core.neutralisation]", "[core.neutralisation]\nstg4 = { w = 5.0, l = 5.0 }"),
     "stage stg4"),
    (lambda text: text.split("# LNA core")[0], "no \\[core\\] table"),
])
def test_garbled_core_tables_fail(tmp_path, edit, words):
    path = tmp_path / "lna.toml"
    path.write_text(edit(design_text()))
    with pytest.raises(design.DesignError, match=words):
        design.load_core(path)
