# ------------------------------------------------------------------------------
# test_pair.py  differential pair primitive
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from vouko import check, pdk, prims
from vouko.model import cmim
from vouko.prims.pair import fingers, parse_neut, strip_nets

MIRROR = db.Trans(db.Trans.M90, 0, 0)


def example(**change):
    options = dict(w="8u", l="0.13u", nf=8, pattern="ABBA", neut="cmim:40f", name="rf_pair")
    options.update(change)
    return prims.diff_pair(**options)


@pytest.fixture(scope="module")
def pair():
    return example()


@pytest.fixture(scope="module")
def ringed():
    return example(ring=True)


def boxes(region):
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (polygon.bbox() for polygon in region.each()))


# ------------------------------------------------------------------------------
# Netlist and finger order
# ------------------------------------------------------------------------------

def test_netlist_follows_the_device_list(pair):
    lines = pair.netlist.splitlines()
    assert lines[0] == ".subckt rf_pair da db ga gb s vss"
    assert lines[-1] == ".ends rf_pair"
    devices = {line.split()[0]: line.split() for line in lines[1:-1]}

    for name, terminals in (("XA", ["da", "ga", "s", "vss"]), ("XB", ["db", "gb", "s", "vss"])):
        device = devices[name]
        assert device[1:6] == terminals + ["sg13_lv_nmos"]
        assert {"w=8u", "l=0.13u", "ng=8"} <= set(device[6:])

    dummies = [device for name, device in devices.items() if name.startswith("XD")]
    assert len(dummies) == 2
    assert all(device[1:5] == ["s", "s", "s", "vss"] for device in dummies)

    plate = cmim.plate(40)
    for name, terminals in (("XCN1", ["da", "gb"]), ("XCN2", ["db", "ga"])):
        device = devices[name]
        assert device[1:4] == terminals + ["cap_cmim"]
        assert {f"w={plate.w:g}u", f"l={plate.l:g}u"} <= set(device[4:])
    assert set(devices) == {"XA", "XB", "XCN1", "XCN2"} | {device[0] for device in dummies}


@pytest.mark.parametrize("nf", [2, 4, 8])
def test_abba_fingers_share_one_centroid(nf):
    cell = example(nf=nf)
    assert cell.recipe["detect"] == "fingers"
    assert cell.recipe["order"] == "ABBA" * (nf // 2)

    units = sorted(cell.recipe["units"], key=lambda unit: unit["x"])
    sides = "".join(unit["name"][0] for unit in units if unit["group"] is not None)
    assert sides == "ABBA" * (nf // 2)

    centres = []
    for group, net in enumerate(("da", "db")):
        members = [unit for unit in units if unit["group"] == group]
        assert len(members) == nf and all(unit["net"] == net for unit in members)
        centres.append(sum(unit["x"] for unit in members) / nf)
    assert centres[0] == pytest.approx(centres[1])


@pytest.mark.parametrize("pattern, end, drain", [("ABBA", "da", 0), ("interdigitated", "s", 1)])
def test_strip_ends_follow_the_pattern(pattern, end, drain):
    nets = strip_nets(fingers(8, pattern))
    assert len(nets) == 17
    assert nets[0] == nets[-1] == end
    assert set(nets[1 - drain::2]) == {"s"}
    assert "s" not in nets[drain::2]


@pytest.mark.parametrize("order", ["ABAB", "ABBAB", "AABAB"])
def test_order_with_mixed_drain_is_refused(order):
    with pytest.raises(prims.LayoutError, match=f"finger order {order}"):
        strip_nets(list(order))


@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_dummies_sit_at_both_ends(dummies):
    cell = example(dummies=dummies)
    units = sorted(cell.recipe["units"], key=lambda unit: unit["slot"])
    groups = [unit["group"] for unit in units]
    assert len(units) == 16 + 2 * dummies
    assert groups[:dummies] == groups[len(groups) - dummies:] == [None] * dummies
    assert None not in groups[dummies:len(groups) - dummies]

    lines = [line.split() for line in cell.netlist.splitlines()[1:-1]]
    tied = [line for line in lines if line[0].startswith("XD")]
    assert len(tied) == (2 if dummies else 0)
    assert all(line[1:4] == ["s", "s", "s"] and f"ng={dummies}" in line for line in tied)

    # one Activ island at each end besides the shared row
    islands = cell.region("Activ.drawing").interacting(cell.region("GatPoly.drawing"))
    assert islands.count() == (3 if dummies else 1)


# ------------------------------------------------------------------------------
# Cross capacitors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("layer", ["MIM.drawing", "Metal3.drawing"])
def test_cross_capacitors_are_mirror_images(pair, layer):
    region = pair.region(layer)
    assert not region.is_empty()
    assert boxes(region) == boxes(region.transformed(MIRROR))


def test_one_capacitor_each_side_of_the_axis(pair):
    plates = boxes(pair.region("MIM.drawing"))
    assert len(plates) == 2
    assert plates[0][2] < 0 < plates[1][0]


def test_cross_columns_have_one_length(pair):
    columns = pair.region("Metal3.drawing").interacting(pair.region("Metal4.drawing"))
    assert columns.count() == 4
    assert len({polygon.bbox().height() for polygon in columns.each()}) == 1


# ------------------------------------------------------------------------------
# Pins and ring
# ------------------------------------------------------------------------------

def test_pins_are_on_metal_and_labelled_in_the_top_cell(pair):
    layers = {"da": "Metal2", "db": "Metal2", "ga": "Metal2", "gb": "Metal2", "s": "Metal1", "vss": "Metal1"}
    assert [(pin.name, pin.layer) for pin in pair.pins] == list(layers.items())
    for pin in pair.pins:
        metal = pair.region(f"{pin.layer}.drawing")
        assert metal.interacting(db.Region(pin.box)).count() == 1, pin.name
        number, datatype = pdk.tech().layer(f"{pin.layer}.text")
        texts = pair.cell.shapes(pair.layout.find_layer(number, datatype))
        assert any(shape.text.string == pin.name and pin.box.contains(shape.text.trans.disp.to_p())
                   for shape in texts.each()), pin.name
        number, datatype = pdk.tech().layer(f"{pin.layer}.pin")
        marks = db.Region(pair.cell.shapes(pair.layout.find_layer(number, datatype)))
        assert not marks.interacting(db.Region(pin.box)).is_empty(), pin.name


def test_ring_is_one_closed_loop_around_every_device(ringed, tmp_path):
    gds, _ = ringed.write(tmp_path / "rf_pair.gds")
    report = check.check(gds)
    assert report.findings == [] and report.rings == 1

    activ = ringed.region("Activ.drawing")
    loops = [polygon for polygon in activ.each() if polygon.holes()]
    assert len(loops) == 1 and loops[0].holes() == 1
    hole = db.Region(db.Polygon(list(loops[0].each_point_hole(0))))
    inner = (activ - db.Region(loops[0])) + ringed.region("MIM.drawing")
    assert (inner - hole).is_empty()
    assert (db.Region(loops[0]) - ringed.region("pSD.drawing")).is_empty()


def test_guard_ring_wraps_a_ringless_pair(pair, tmp_path):
    wrapped = prims.guard_ring(pair, "vss")
    assert [pin.name for pin in wrapped.pins] == ["da", "db", "ga", "gb", "s", "vss"]
    gds, _ = wrapped.write(tmp_path / "rf_pair_ring.gds")
    report = check.check(gds)
    assert report.findings == [] and report.rings == 1
    assert wrapped.recipe["ring_net"] == "vss"


@pytest.mark.parametrize("net", ["s", "da", "ga"])
def test_guard_ring_on_a_signal_is_refused(pair, net):
    with pytest.raises(prims.LayoutError, match=f"net '{net}': the ptap ring must be tied to vss"):
        prims.guard_ring(pair, net)


def test_ringed_pair_takes_no_second_ring(ringed):
    with pytest.raises(prims.LayoutError, match="rf_pair has a guard ring already"):
        prims.guard_ring(ringed, "vss")


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("neut, c_ff", [
    ("cmim:40f",   40.0),
    ("cmim:0.04p", 40.0),
    ("CMIM:40fF",  40.0),
    (40,           40.0),
    ("none",       None),
    (None,         None),
])
def test_neut_takes_a_capacitance_or_none(neut, c_ff):
    if c_ff is None:
        assert parse_neut(neut) is None
    else:
        assert parse_neut(neut) == pytest.approx(c_ff)


@pytest.mark.parametrize("neut", ["40f", "cmim:40", "cmim:-1f", True])
def test_neut_without_a_unit_or_sign_is_refused(neut):
    with pytest.raises(prims.LayoutError, match="neut"):
        parse_neut(neut)


@pytest.mark.parametrize("change, words", [
    (dict(nf=7),                 "nf=7: pattern ABBA needs an even finger count"),
    (dict(nf=0),                 "finger count nf must be 1 or more"),
    (dict(w="1u"),               "w=1 um over nf=8 fingers gives 0.125 um a finger, outside"),
    (dict(w="8.02u"),            "w=8.02 um over nf=8 fingers is off the kit's"),
    (dict(l="0.12u"),            "l=0.12 um is outside the kit's nmos range"),
    (dict(neut="cmim:0.5f"),     "neut 'cmim:0.5f': 0.5 fF is below the smallest cap_cmim plate"),
    (dict(neut="cmim:9p"),       "neut 'cmim:9p': 9000 fF is above the largest cap_cmim plate"),
    (dict(pattern="zigzag"),     "unknown pattern 'zigzag'"),
    (dict(name="rf pair"),       "cell name 'rf pair'"),
    (dict(name="9pair"),         "cell name '9pair'"),
    (dict(name="rf-pair"),       "cell name 'rf-pair'"),
    (dict(name=None),            "cell name None"),
])
def test_wrong_argument_is_named(change, words):
    with pytest.raises(prims.LayoutError) as caught:
        example(**change)
    assert words in str(caught.value)
