# ------------------------------------------------------------------------------
# test_lna_core.py  schematic of the LNA core and its operating point
# ------------------------------------------------------------------------------

import re
from functools import lru_cache

import pytest

from vouko import design, pdk, spice
from vouko.blocks import lna, lna_core
from vouko.measure.figures import parse
from vouko.model import point as hand_point
from vouko.prims import pair
from vouko.prims.devices import LayoutError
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


def test_switch_network_follows_the_mode():
    found = devices(lna_core.netlist())
    assert found["MT_N"][0][:3] == ["tr", "md", "vg4"]
    assert found["MT_P"][0][:3] == ["tr", "mb", "vg4"]
    assert found["MT_G"][0][:3] == ["tr", "mb", "vss"]
    assert found["MS_N"][0][:3] == ["sr", "md", "i5"]
    assert found["MS_P"][0][:3] == ["sr", "mb", "i5"]
    assert found["MS_G"][0][:3] == ["sr", "mb", "vss"]


@pytest.mark.parametrize("side", ["p", "n"])
def test_stg4_halves_share_source_drain_and_load(side):
    found = devices(lna_core.netlist())
    s = side.upper()
    assert found[f"M4C{s}"][0][:3] == [f"d4{side}", f"g4{side}", f"s4{side}"]
    assert found[f"M4R{s}"][0][:3] == [f"d4{side}", f"gr{side}", f"s4{side}"]
    assert found[f"MKC{s}"][0][:3] == [f"s4{side}", "i4", "vss"]
    assert found[f"MKR{s}"][0][:3] == [f"s4{side}", "sr", "vss"]
    assert found[f"CS{s}"][0] == [f"g4{side}", f"gr{side}"]
    assert found[f"RBR{s}"][0][:2] == [f"gr{side}", "tr"]
    assert found[f"MLS{s}"][0][:3] == [f"v4{side}", "mb", "vdd"]
    assert found["RDEG"][0][:2] == ["s4p", "s4n"]


def test_halves_and_sinks_are_equal():
    core = design.load_core()
    assert core.device["stg4_mc"] == core.device["stg4_mr"]
    assert core.device["sink_mc"] == core.device["sink_mr"]
    assert core.resistor["load4"] == core.resistor["load4_radar"]


def test_replica_runs_at_the_density_of_mc():
    core, bias = design.load_core(), design.load()
    ratios = bias.ratios()["comm"]
    replica = ratios["i4"] / core.device["replica"].w
    mc = ratios["i4"] * core.ratio("sink_mc", bias) / core.device["stg4_mc"].w
    assert replica == pytest.approx(mc, rel=0.02)


@pytest.mark.parametrize("resistor, capacitor, device", [
    ("bias2", "couple2", "stg2"),
    ("bias3", "couple3", "stg3"),
    ("bias_mc", "couple4", "stg4_mc"),
    ("bias_mr", "couple_mr", "stg4_mr"),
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

CORE = "xdut.xcore"
PROBES = {
    "i_stg1":  f"@n.{CORE}.xm1np.nsg13_lv_nmos[ids]",
    "i_stg2":  f"@n.{CORE}.xm2p.nsg13_lv_nmos[ids]",
    "i_stg3":  f"@n.{CORE}.xm3p.nsg13_lv_nmos[ids]",
    "i_mc":    f"@n.{CORE}.xm4cp.nsg13_lv_nmos[ids]",
    "i_mr":    f"@n.{CORE}.xm4rp.nsg13_lv_nmos[ids]",
    "i_i4":    f"@n.{CORE}.xmm4.nsg13_lv_nmos[ids]",
    "v_d4":    f"v({CORE}.d4p)",
    "v_s4":    f"v({CORE}.s4p)",
    "v_x4":    f"v({CORE}.x4)",
    "v_gr":    f"v({CORE}.grp)",
    "v_sr":    f"v({CORE}.sr)",
    "v_g4":    f"v({CORE}.g4p)",
    "v_v4":    f"v({CORE}.v4p)",
    "v_vdd":   "v(vdd)",
    "gds_tn":  f"@n.{CORE}.xmt_n.nsg13_lv_nmos[gds]",
    "gds_tp":  f"@n.{CORE}.xmt_p.nsg13_lv_pmos[gds]",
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
@pytest.mark.xfail(strict=True, reason="trial 109 of the sizing study runs STG2 at 17 uA/um; the band of 20 to "
                                       "30 uA/um is the resolution of finding 1 of the second review, whose "
                                       "concern was 150 uA/um (doc/design_review.rst)")
def test_stg2_runs_near_25_ua_per_um(point):
    density = point["i_stg2_comm"] * 1e6 / design.load_core().device["stg2"].w
    assert 20 <= density <= 30


@pytest.mark.sim
def test_stg2_keeps_its_bias(point):
    assert point["i_stg2_radar"] == pytest.approx(point["i_stg2_comm"], rel=0.01)


@pytest.mark.sim
def test_stg3_drops_toward_class_b(point):
    # the budget takes 0.9 of 2.0 mA; the STG3 drain rises in radar mode and
    # its 0.13 um device then carries more than the third of its master
    assert 0.3 <= point["i_stg3_radar"] / point["i_stg3_comm"] <= 0.5


@pytest.mark.sim
def test_mr_is_off_in_comm_mode(point):
    assert abs(point["v_gr_comm"]) < 1e-3
    assert abs(point["v_sr_comm"]) < 1e-3
    assert point["i_mr_comm"] < 1e-6


@pytest.mark.sim
def test_mr_carries_the_current_of_mc_in_radar_mode(point):
    assert point["i_mr_radar"] == pytest.approx(point["i_mc_radar"], rel=0.05)
    assert point["v_gr_radar"] == pytest.approx(point["v_g4_radar"], abs=1e-3)


@pytest.mark.sim
def test_stg4_drain_holds_between_modes(point):
    assert abs(point["v_d4_radar"] - point["v_d4_comm"]) <= 0.05


@pytest.mark.sim
def test_load_switch_is_below_5_percent_of_its_bar(point):
    # one current runs through the switch and the bar
    ratio = (point["v_vdd_radar"] - point["v_v4_radar"]) / (point["v_v4_radar"] - point["v_d4_radar"])
    assert 0 < ratio < 0.05


@pytest.mark.sim
def test_mr_bias_switch_is_below_5_percent_of_its_resistors(point):
    bar = design.load_core().resistor["bias_mr"]
    # both sides' bias resistors meet on tr
    switched = rppd_ohm(bar.w, bar.l) / 2
    assert 1 / (point["gds_tn_radar"] + point["gds_tp_radar"]) < 0.05 * switched


@pytest.mark.sim
def test_replica_places_s4_on_its_master(point):
    for mode in ("comm", "radar"):
        assert point[f"v_s4_{mode}"] == pytest.approx(point[f"v_x4_{mode}"], abs=0.05)


@pytest.mark.sim
def test_sinks_set_the_current_of_mc(point):
    core, bias = design.load_core(), design.load()
    expected = point["i_i4_comm"] * core.ratio("sink_mc", bias)
    assert point["i_mc_comm"] == pytest.approx(expected, rel=0.15)


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------

def design_text():
    return open(design.DEFAULT).read()


def test_core_ratio_follows_the_masters():
    core, bias = design.load_core(), design.load()
    assert core.ratio("stg2", bias) == pytest.approx(core.device["stg2"].w / bias.master["i2"].w)
    assert core.ratio("sink_mr", bias) == pytest.approx(core.device["sink_mr"].w / bias.master["i5"].w)


def test_wide_finger_is_the_widest_that_the_kit_and_the_pair_take():
    tech, wide = pdk.tech(), hand_point.WIDE_FINGER
    assert wide / tech.dbu == tech.size("nmos_maxW") == tech.size("pmos_maxW")
    assert pair.drawn_side(2 * wide, 0.13, 2)[0] * tech.dbu == pytest.approx(wide)
    with pytest.raises(LayoutError, match="outside the kit's nmos range"):
        pair.drawn_side(2 * wide + 0.01, 0.13, 2)


def test_every_core_device_has_the_fewest_fingers_of_its_kind():
    device = design.load_core().device
    stages = ("stg1_n", "stg1_p", "stg2", "stg3", "stg4_mc", "stg4_mr", "sink_mc", "sink_mr")
    for name in stages + hand_point.WIDE_DEVICES:
        assert device[name].ng == hand_point.fingers(device[name].w, hand_point.widest_finger(name)), name
    assert all(device[name].w / device[name].ng <= hand_point.WIDE_FINGER for name in hand_point.WIDE_DEVICES)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("[core.device]", "[core.gadget]"), "table device is missing"),
    (lambda text: text.replace("input     = { w = 63.0, l = 63.0, count = 2 }",
                               "input     = { w = 63.0, l = 63.0, count = 0 }"), "count must be"),
    (lambda text: text.replace("input     = { w = 63.0, l = 63.0, count = 2 }",
                               "input     = { w = 63.0, l = 63.0, depth = 2 }"), "unknown key depth"),
    (lambda text: re.sub(r"^load3 .*$", "", text, flags=re.MULTILINE), "load3 missing"),
    (lambda text: text.replace("[core.neutralisation]", "[core.neutralisation]\nstg5 = { w = 5.0, l = 5.0 }"),
     "stage stg5"),
    (lambda text: text.split("# LNA core")[0], "no \\[core\\] table"),
])
def test_garbled_core_tables_fail(tmp_path, edit, words):
    path = tmp_path / "lna.toml"
    path.write_text(edit(design_text()))
    with pytest.raises(design.DesignError, match=words):
        design.load_core(path)
