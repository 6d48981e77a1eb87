# ------------------------------------------------------------------------------
# test_stage_measure.py  stage currents of lna found by net
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from vouko import design
from vouko.measure import MeasureError
from vouko.measure import stage

CASES = Path(__file__).resolve().parent / "cases"
ROOT  = Path(__file__).resolve().parent.parent
NETLIST = (CASES / "stage_fingers.spice").read_text()

# drain current of each device of the case netlist, comm and radar
CURRENTS = {"xq0001": (3.0e-3, 3.0e-3), "xq0002": (3.0e-3, 3.0e-3), "xq0005": (1.0e-3, 1.0e-3),
            "xq0006": (1.0e-3, 1.0e-3), "xq0007": (1.0e-3, 0.25e-3), "xq0008": (1.0e-3, 0.25e-3),
            "xq0009": (2.0e-3, 0.5e-3), "xq0010": (2.0e-3, 2.0e-3), "xq0011": (2.0e-3, 2.0e-3),
            "xq0012": (1e-12, 2.0e-3), "xq0013": (1e-12, 2.0e-3)}
RATIOS = {"STG1": 1.0, "STG2": 1.0, "STG3": 0.25, "STG4": 2.0}


def show_text(index, currents=CURRENTS, extra=""):
    lines = []
    for name, values in currents.items():
        model = "sg13_lv_pmos" if name in ("xq0003", "xq0004") else "sg13_lv_nmos"
        lines += [f"n.xdut.xcore.{name}.n{model}:", f"    model              = xdut.xcore.{name}:sg13g2_lv_nmos_psp",
                  f"        ids           {values[index]:g}", "        vds               0.6",
                  "       vdss              0.2"]
    return "\n".join(lines) + "\n" + extra


def tables(currents=CURRENTS):
    return {mode: stage.show_list(show_text(index, currents), mode) for index, mode in enumerate(stage.MODES)}


def chosen():
    return stage.stage_devices(stage.devices(NETLIST, source="stage_fingers.spice"))


# ------------------------------------------------------------------------------
# Devices by net
# ------------------------------------------------------------------------------

def test_split_renamed_fingers_are_found_by_their_nets():
    found = chosen()
    assert [device.path for device in found[("STG3", "p")]] == ["xdut.xcore.xq0007", "xdut.xcore.xq0008"]
    assert [device.path for device in found[("STG4", "n")]] == ["xdut.xcore.xq0011", "xdut.xcore.xq0013"]
    assert [device.path for device in found[("STG1", "p")]] == ["xdut.xcore.xq0001"]
    assert found[("STG1", "p")][0].operating == "n.xdut.xcore.xq0001.nsg13_lv_nmos"


def test_a_device_keeps_the_nets_of_its_own_cell_and_its_width():
    found = {device.path: device for device in stage.devices(NETLIST)}
    assert found["xdut.xcore.xq0007"].nets == ("d3p", "g3p", "vss", "vss")
    assert found["xdut.xcore.xq0008"].w == pytest.approx(2.5)


def test_a_stage_without_a_device_fails():
    text = NETLIST.replace("XQ0009 d3n g3n", "XQ0009 d3x g3n")
    with pytest.raises(MeasureError, match="no device of STG3 on side n"):
        stage.stage_devices(stage.devices(text))


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(".ends lna_core\n", ""), "subcircuit|.subckt inside"),
    (lambda text: text.replace(".subckt lna vdd", ".subckt other vdd"), "no subcircuit lna"),
    (lambda text: text.replace("XQ0014 s4p i4 vss vss", "XQ0014 s4p i4 vss"), "3 terminals, not 4"),
    (lambda text: text.replace("Xcore vdd vss mode n3p n3n", "Xcore vdd vss mode n3p"), "which has 5 ports"),
    (lambda text: text.replace("w=2.5u l=0.13u ng=1\nXQ0009", "w={2.5u l=0.13u ng=1\nXQ0009"), "unclosed"),
])
def test_a_garbled_netlist_fails(change, words):
    with pytest.raises(MeasureError, match=words):
        stage.devices(change(NETLIST))


# ------------------------------------------------------------------------------
# Currents and errors
# ------------------------------------------------------------------------------

def test_stage_currents_sum_the_fingers_and_both_sides():
    currents = stage.stage_currents(tables(), chosen())
    assert currents["comm"]["STG3"] == pytest.approx(4.0e-3)
    assert currents["radar"]["STG3"] == pytest.approx(1.0e-3)
    assert currents["radar"]["STG4"] == pytest.approx(8.0e-3)
    assert stage.stage_errors(currents, RATIOS) == pytest.approx(
        {"STG1": 0.0, "STG2": 0.0, "STG3": 0.0, "STG4": 0.0}, abs=1e-6)


@pytest.mark.parametrize("stg2, stg3, worst", [(1.05e-3, 0.26e-3, 5.0), (1.01e-3, 0.27e-3, 8.0)])
def test_the_largest_stage_error_is_taken_in_either_order(stg2, stg3, worst):
    currents = dict(CURRENTS)
    currents["xq0005"] = currents["xq0006"] = (1.0e-3, stg2)
    currents["xq0007"] = currents["xq0008"] = (1.0e-3, stg3)
    currents["xq0009"] = (2.0e-3, 2 * stg3)
    errors = stage.stage_errors(stage.stage_currents(tables(currents), chosen()), RATIOS)
    assert max(abs(value) for value in errors.values()) == pytest.approx(worst, abs=1e-6)


def test_a_stage_that_draws_nothing_fails():
    currents = dict(CURRENTS, xq0005=(1.0e-3, 0.0), xq0006=(1.0e-3, 0.0))
    with pytest.raises(MeasureError, match="STG2 draws 0 A in radar mode"):
        stage.stage_currents(tables(currents), chosen())


def test_a_device_missing_from_the_show_list_fails():
    currents = {name: value for name, value in CURRENTS.items() if name != "xq0008"}
    with pytest.raises(MeasureError, match="holds no ids of n.xdut.xcore.xq0008"):
        stage.stage_currents(tables(currents), chosen())


@pytest.mark.parametrize("extra, words", [
    ("        ids           1e-3 2e-3\n", "as '1e-3 2e-3'"),
    ("        ids           lots\n", "as 'lots'"),
    ("stray line here\n", "not a device name"),
    ("n.xdut.xcore.xq0001.nsg13_lv_nmos:\n", "twice"),
])
def test_a_garbled_show_list_fails(extra, words):
    with pytest.raises(MeasureError, match=words):
        stage.show_list(show_text(0, extra=extra), "comm")


def test_an_empty_show_list_fails():
    with pytest.raises(MeasureError, match="holds no device"):
        stage.show_list("\n", "radar")


def test_design_ratios_follow_the_bias_counts():
    core, bias = design.load_core(ROOT / "design/lna.toml"), design.load(ROOT / "design/lna.toml")
    ratios = stage.design_ratios(core, bias)
    assert ratios["STG3"] == pytest.approx(bias.pmos["i3"] / (bias.pmos["i3"] + bias.pmos["i3_comm"]))
    assert ratios["STG3"] == pytest.approx(6 / 22)
    assert ratios == pytest.approx({"STG1": 1.0, "STG2": 1.0, "STG3": 6 / 22, "STG4": 2.0})


@pytest.mark.parametrize("comm, radar, step", [(0.9776, 0.9737, 3.9), (0.9737, 0.9776, 3.9), (0.60, 0.928, 328.0)])
def test_drain_step_is_the_larger_side_in_either_sense(comm, radar, step):
    figures = {"stg4_drain_p_comm": comm, "stg4_drain_p_radar": radar,
               "stg4_drain_n_comm": 0.95, "stg4_drain_n_radar": 0.95}
    assert stage.drain_step_mv(figures) == pytest.approx(step, abs=1e-6)
    figures["stg4_drain_n_radar"] = 0.95 + 1e-3 * (step + 1)
    assert stage.drain_step_mv(figures) == pytest.approx(step + 1, abs=1e-6)


def test_a_missing_drain_voltage_fails():
    with pytest.raises(MeasureError, match="stg4_drain_n_radar"):
        stage.drain_step_mv({"stg4_drain_p_comm": 1.0, "stg4_drain_p_radar": 1.0, "stg4_drain_n_comm": 1.0})


# ------------------------------------------------------------------------------
# Against a second simulation through named devices
# ------------------------------------------------------------------------------

NAMED = {"STG1": ["xm1np", "xm1nn"], "STG2": ["xm2p", "xm2n"], "STG3": ["xm3p", "xm3n"],
         "STG4": ["xm4cp", "xm4cn", "xm4rp", "xm4rn"]}


def named_deck(bench):
    """The stage bench with the currents of the schematic's own stage devices printed by name."""
    lines = []
    for mode in stage.MODES:
        for stage_name, names in NAMED.items():
            terms = " + ".join(f"@n.xdut.xcore.{name}.nsg13_lv_nmos[ids]" for name in names)
            lines.append(f"let named_{stage_name.lower()}_{mode} = {terms}")
        lines.append("print " + " ".join(f"named_{name.lower()}_{mode}" for name in NAMED))
    comm, radar = lines[:5], lines[5:]
    text = bench.replace("show n : ids vds vdss > stage_comm.txt", "show n : ids vds vdss > stage_comm.txt\n"
                         + "\n".join(comm))
    return text.replace("show n : ids vds vdss > stage_radar.txt", "show n : ids vds vdss > stage_radar.txt\n"
                        + "\n".join(radar))


@pytest.mark.sim
def test_stage_errors_match_the_named_devices_at_one_mismatch_sample(tmp_path, monkeypatch):
    from vouko import spice
    from vouko.blocks import lna
    from vouko.measure.figures import parse
    from vouko.sim import corners
    from vouko.sim import lna as lna_sim

    monkeypatch.chdir(ROOT)
    netlist = tmp_path / "lna.spice"
    netlist.write_text("* lna hierarchy\n" + lna.hierarchy())
    bench = (ROOT / "benches/stage.sp").read_text()
    typ = corners.pick(["typ"])[0]
    run = spice.run(lna_sim.deck("stage", named_deck(bench), typ, netlist, seed=7), tmp_path / "run")
    lists = {mode: (tmp_path / "run" / f"stage_{mode}.txt").read_text() for mode in stage.MODES}
    core, bias = design.load_core(), design.load()
    found = stage.figures(run.log, lists, netlist.read_text(), core, bias)

    printed = parse(run.log)
    ratios = stage.design_ratios(core, bias)
    for name in NAMED:
        key = name.lower()
        named = (printed[f"named_{key}_radar"] / printed[f"named_{key}_comm"] / ratios[name] - 1) * 100
        assert found[f"err_{key}_pct"] == pytest.approx(named, abs=0.1)
        assert found[f"i_{key}_comm_ma"] == pytest.approx(printed[f"named_{key}_comm"] * 1e3, rel=1e-4)

    # the sample carries mismatch: the nominal STG4 error is -0.07 %
    assert abs(found["err_stg4_pct"] + 0.07) > 0.1


# ------------------------------------------------------------------------------
# Bias chain of STG4
# ------------------------------------------------------------------------------

CHAIN_NETS = {"mm1": ("sg13_lv_pmos", ("i1", "i1", "vdd", "vdd"), 5.0),
              "mfeed": ("sg13_lv_pmos", ("vg4", "i1", "vdd", "vdd"), 5.0),
              "mxg": ("sg13_lv_nmos", ("vg4", "vg4", "xg", "vss"), 4.0),
              "mx4": ("sg13_lv_nmos", ("i4", "vg4", "x4", "vss"), 1.05),
              "mx5": ("sg13_lv_nmos", ("i5", "vg4", "x5", "vss"), 1.05),
              "mm4": ("sg13_lv_nmos", ("x4", "i4", "vss", "vss"), 3.0),
              "mm5": ("sg13_lv_nmos", ("x5", "i5", "vss", "vss"), 3.0),
              "mkcp": ("sg13_lv_nmos", ("s4p", "i4", "vss", "vss"), 90.0),
              "mkcn": ("sg13_lv_nmos", ("s4n", "i4", "vss", "vss"), 90.0),
              "mkrp": ("sg13_lv_nmos", ("s4p", "sr", "vss", "vss"), 90.0),
              "mkrn": ("sg13_lv_nmos", ("s4n", "sr", "vss", "vss"), 90.0)}


def chain_case(sink=3.3e-3, feed=(0.30, 0.25)):
    found = [stage.Device(f"xdut.xcore.{name}", model, nets, w)
             for name, (model, nets, w) in CHAIN_NETS.items()]
    tables = {}
    for mode in stage.MODES:
        on = mode == "radar"
        values = {"mm1": 0.1e-3, "mfeed": 0.1e-3, "mxg": 0.1e-3, "mx4": 0.1e-3, "mm4": 0.1e-3,
                  "mx5": 0.1e-3 if on else 0.0, "mm5": 0.1e-3 if on else 0.0, "mkcp": sink, "mkcn": 3.0e-3,
                  "mkrp": 3.0e-3 if on else 0.0, "mkrn": 3.0e-3 if on else 0.0}
        tables[mode] = {device.operating: {"ids": values[device.path.split(".")[-1]], "vds": feed[0] if
                                           device.path.endswith("mfeed") else 0.4, "vdss": feed[1]}
                        for device in found}
    return tables, found


def test_the_chain_takes_design_currents_from_width_and_series():
    tables, found = chain_case()
    rows = {(row.role, row.mode): row for row in stage.chain_rows(tables, found)}
    assert rows[("sink MC p", "comm")].design == pytest.approx(0.1e-3 * 90 / 3)
    assert rows[("sink MC p", "comm")].error_pct == pytest.approx(10.0)
    assert rows[("sink MC n", "radar")].error_pct == pytest.approx(0.0)
    assert rows[("replica i4", "comm")].design == pytest.approx(0.1e-3)
    assert rows[("feed", "radar")].design == pytest.approx(0.1e-3)
    assert rows[("sink MR p", "comm")].design is None and rows[("sink MR p", "radar")].error_pct == pytest.approx(0.0)
    assert rows[("replica i5", "comm")].design is None


@pytest.mark.parametrize("vds, met", [(0.30001, True), (0.29999, False)])
def test_the_chain_margin_is_50_mv_beyond_vdsat(vds, met):
    from vouko.sim import lna_report

    tables, found = chain_case(feed=(vds, 0.25))

    class Run:
        index, curves = 0, {"chain": stage.chain_rows(tables, found)}

    feed = [line for line in lna_report.chain_table([Run()]).splitlines() if line.startswith("feed")]
    assert len(feed) == 2 and all(("NOT MET" not in line) is met for line in feed)


def test_a_chain_device_missing_from_the_netlist_fails():
    tables, found = chain_case()
    with pytest.raises(MeasureError, match="as feed"):
        stage.chain_rows(tables, [device for device in found if not device.path.endswith("mfeed")])


def test_a_chain_without_its_reference_fails():
    tables, found = chain_case()
    with pytest.raises(MeasureError, match="no reference device"):
        stage.chain_rows(tables, [device for device in found if not device.path.endswith("mm4")])


def test_a_chain_device_without_vdsat_fails():
    tables, found = chain_case()
    del tables["radar"]["n.xdut.xcore.mkcp.nsg13_lv_nmos"]["vdss"]
    with pytest.raises(MeasureError, match="lacks ids, vds or vdss of the sink MC p"):
        stage.chain_rows(tables, found)
