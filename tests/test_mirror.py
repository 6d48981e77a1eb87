# ------------------------------------------------------------------------------
# test_mirror.py  mirror and guard-ring primitives
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from vouko import pdk, prims


def example(**change):
    options = dict(ratio=[1, 2, 2, 4], unit=prims.Unit(2, 1), pattern="centroid",
                   dummies=1, ring=True, kind="nmos", rows=1, name="bias_mirror")
    options.update(change)
    return prims.mirror(**options)


def test_netlist_follows_the_device_list():
    cell = example()
    lines = cell.netlist.splitlines()
    assert lines[0] == ".subckt bias_mirror ref out1 out2 out3 vss"
    devices = [line.split() for line in lines[1:-1]]
    drains = [d[1] for d in devices if d[0].startswith("XM")]
    assert sorted(drains) == sorted(["ref"] + ["out1"] * 2 + ["out2"] * 2 + ["out3"] * 4)
    assert all(d[2] == "ref" and d[3] == d[4] == "vss" for d in devices if d[0].startswith("XM"))
    dummies = [d for d in devices if d[0].startswith("XD")]
    assert len(dummies) == 2 and all(d[1:5] == ["vss"] * 4 for d in dummies)
    assert all("w=2u" in d and "l=1u" in d for d in devices)


@pytest.mark.parametrize("rows, ratio", [(1, [1, 2, 2, 4]), (3, [1, 2, 2, 4]), (2, [2, 4, 4, 8])])
def test_drawn_outputs_share_one_centroid(rows, ratio):
    cell = example(rows=rows, ratio=ratio)
    units = [u for u in cell.recipe["units"] if u["group"] is not None]
    centre_x = sum(u["x"] for u in units) / len(units)
    centre_y = sum(u["y"] for u in units) / len(units)
    for group in range(len(ratio)):
        members = [u for u in units if u["group"] == group]
        assert len(members) == ratio[group]
        assert sum(u["x"] for u in members) / len(members) == pytest.approx(centre_x)
        assert sum(u["y"] for u in members) / len(members) == pytest.approx(centre_y)


def test_dummies_sit_at_both_ends_of_every_row():
    cell = example(kind="pmos", ratio=[2, 4, 4, 8], rows=2, dummies=2)
    for row in (0, 1):
        slots = sorted((u["slot"], u["group"]) for u in cell.recipe["units"] if u["row"] == row)
        groups = [group for _, group in slots]
        assert groups[:2] == [None, None] and groups[-2:] == [None, None]
        assert None not in groups[2:-2]


def test_pins_are_labelled_on_metal():
    cell = example()
    assert [pin.name for pin in cell.pins] == ["ref", "out1", "out2", "out3", "vss"]
    for pin in cell.pins:
        metal = cell.region(f"{pin.layer}.drawing")
        assert metal.interacting(db.Region(pin.box)).count() == 1, pin.name
        labels = cell.region(f"{pin.layer}.pin")
        assert not labels.interacting(db.Region(pin.box)).is_empty()


def test_ring_is_one_closed_loop_around_the_devices():
    cell = example()
    activ = cell.region("Activ.drawing")
    loops = [polygon for polygon in activ.each() if polygon.holes() == 1]
    assert len(loops) == 1
    hole = db.Polygon(list(loops[0].each_point_hole(0))).bbox()
    devices = [polygon.bbox() for polygon in activ.each() if polygon.holes() == 0]
    assert len(devices) == 11
    assert all(box.inside(hole) for box in devices)


def test_pmos_ring_is_ntap_inside_one_well():
    cell = example(kind="pmos")
    assert cell.ports[-1] == "vdd"
    wells = cell.region("NWell.drawing")
    assert wells.count() == 1
    assert cell.region("Activ.drawing").bbox().inside(wells.bbox())


def test_no_ring_puts_a_tap_under_every_rail():
    cell = example(ring=False, ratio=[2, 4, 4, 8], rows=2)
    psd = cell.region("pSD.drawing")
    assert psd.count() == 2


def test_guard_ring_wraps_a_ringless_cell():
    inner = example(ring=False, name="bare")
    wrapped = prims.guard_ring(inner, "vss")
    assert wrapped.name == "bare_ring"
    assert wrapped.netlist.replace("bare_ring", "bare") == inner.netlist
    assert wrapped.pins[-1].net == "vss" and wrapped.pins[-1].layer == "Metal1"
    with pytest.raises(prims.LayoutError, match="no port"):
        prims.guard_ring(inner, "vdd")


def test_ratio_and_dummy_count_are_checked():
    with pytest.raises(prims.LayoutError):
        example(ratio=[1])
    with pytest.raises(prims.LayoutError):
        example(ratio=[1, 0])
    with pytest.raises(prims.LayoutError):
        example(dummies=-1)


# ------------------------------------------------------------------------------
# Python arguments in the units of the command line
# ------------------------------------------------------------------------------

def test_python_call_takes_micrometres_and_strings():
    numbers = prims.mirror([1, 2, 2, 4], prims.Unit(2, 1), name="m")
    strings = prims.mirror("1:2:2:4", prims.Unit("2u", "1000n"), name="m")
    assert numbers.netlist == strings.netlist
    assert "w=2u l=1u" in numbers.netlist.splitlines()[1].lower()
    assert numbers.size_um() == strings.size_um()


@pytest.mark.parametrize("make, words", [
    (lambda: prims.Unit(2e-6, 1e-6),         "unit w=2e-06 um is outside the kit's nmos range 0.15 to "
                                             "10 um; give micrometres"),
    (lambda: prims.Unit(0.145, 1),           "unit w=0.145 um is outside the kit's nmos range 0.15 to 10 um"),
    (lambda: prims.Unit(10.005, 1),          "unit w=10.005 um is outside"),
    (lambda: prims.Unit(2, 1e-6),            "unit l=1e-06 um is outside the kit's nmos range 0.13 to "
                                             "10 um; give micrometres"),
    (lambda: prims.Unit("2x", 1),            "unit w='2x' is not a length"),
    (lambda: prims.Unit(None, 1),            "unit w=None is not a length"),
    (lambda: prims.Unit(-2, 1),              "unit w=-2 must be positive"),
    (lambda: prims.Unit(2, 1, 0),            "unit ng must be 1 or more"),
    (lambda: prims.Unit(2, 1, 1.5),          "unit ng 1.5 is not a whole number"),
    (lambda: prims.Unit(2.0005, 1),          "off the kit's"),
    (lambda: prims.Unit(0.3, 1, 4),          "minimum finger width"),
])
def test_wrong_unit_names_the_argument(make, words):
    with pytest.raises(prims.LayoutError) as caught:
        prims.mirror([1, 2], make(), name="m")
    assert words in str(caught.value)
    if "is outside" in words:
        assert str(caught.value).endswith("'2u')") == ("give micrometres" in words)


@pytest.mark.parametrize("change, words", [
    (dict(ratio="1:2:2:x"),              "ratio '1:2:2:x': 'x' is not a whole number"),
    (dict(ratio="4"),                    "at least one output"),
    (dict(ratio=[1, 2.5]),               "2.5 is not a whole number"),
    (dict(ratio=7),                      "ratio 7 is neither"),
    (dict(unit=(2000, 1000)),            "is not a prims.Unit"),
    (dict(pattern="zigzag"),             "unknown pattern 'zigzag'"),
    (dict(kind="nokit_nmos"),            "unknown kind"),
    (dict(dummies="two"),                "dummy count 'two' is not a whole number"),
    (dict(rows=0),                       "row count must be 1 or more"),
])
def test_wrong_argument_is_named(change, words):
    with pytest.raises(prims.LayoutError) as caught:
        example(**change)
    assert words in str(caught.value)


def test_guard_ring_lists_every_pin_once():
    wrapped = prims.guard_ring(example(ring=False, name="bare"), "vss")
    names = [pin.name for pin in wrapped.pins]
    assert sorted(names) == sorted(set(names)) == sorted(["ref", "out1", "out2", "out3", "vss"])


# ------------------------------------------------------------------------------
# Cell names and ring ties
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["my mirror", "9mirror", "my-mirror", "mirror.v2", "m\u00e9", "m\n", "",
                                  None, 7])
def test_name_that_is_no_spice_or_gds_name_is_refused(name):
    with pytest.raises(prims.LayoutError) as caught:
        example(name=name)
    assert f"cell name {name!r} must be a letter or _" in str(caught.value)


@pytest.mark.parametrize("name", ["_m", "M9_a", "m"])
def test_name_of_letters_digits_and_underscores_draws(name):
    assert example(name=name).netlist.startswith(f".subckt {name} ref ")


def test_guard_ring_refuses_a_cell_that_is_no_cell_name():
    layout = db.Layout()
    cell = prims.Cell(layout, layout.create_cell("my cell"), ["vss"], [], [], {})
    with pytest.raises(prims.LayoutError, match="cell name 'my cell'"):
        prims.guard_ring(cell, "vss")


@pytest.mark.parametrize("kind, net, tap, words", [
    ("nmos", "ref",  None,   "net 'ref': the ptap ring must be tied to vss"),
    ("nmos", "out1", None,   "net 'out1': the ptap ring must be tied to vss"),
    ("nmos", "vss",  "ntap", "net 'vss': the ntap ring must be tied to vdd"),
    ("pmos", "vdd",  "ptap", "net 'vdd': the ptap ring must be tied to vss"),
    ("pmos", "ref",  None,   "net 'ref': the ntap ring must be tied to vdd"),
    ("nmos", "vss",  "xtap", "unknown ring kind 'xtap'"),
])
def test_guard_ring_is_tied_to_the_rail_of_its_tap(kind, net, tap, words):
    bare = example(ring=False, kind=kind, name="bare")
    with pytest.raises(prims.LayoutError) as caught:
        prims.guard_ring(bare, net, tap)
    assert words in str(caught.value)

    # a refused call leaves no cell behind, so the good call takes the plain name
    rail = "vss" if kind == "nmos" else "vdd"
    assert prims.guard_ring(bare, rail).name == "bare_ring"


@pytest.mark.parametrize("kind, rail, tap", [("nmos", "vss", "ptap"), ("pmos", "vdd", "ntap")])
def test_guard_ring_records_its_net_and_tap(kind, rail, tap):
    wrapped = prims.guard_ring(example(ring=False, kind=kind, name="bare"), rail)
    (array,) = wrapped.recipe_file()["arrays"]
    assert (array["ring"], array["ring_net"], array["tap"]) == (True, rail, tap)
    assert example(kind=kind).recipe["ring_net"] == rail
    assert example(ring=False, kind=kind).recipe["ring_net"] is None


def test_a_cell_takes_one_ring():
    with pytest.raises(prims.LayoutError, match="bias_mirror has a guard ring already"):
        prims.guard_ring(example(), "vss")
    wrapped = prims.guard_ring(example(ring=False, name="bare"), "vss")
    with pytest.raises(prims.LayoutError, match="bare_ring has a guard ring already"):
        prims.guard_ring(wrapped, "vss")
