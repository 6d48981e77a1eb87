# ------------------------------------------------------------------------------
# test_lna_bias_layout.py  layout of the bias generator
# ------------------------------------------------------------------------------

import json
from collections import Counter

import klayout.db as db
import pytest

from vouko import cli, design, pdk
from vouko.blocks import lna_bias
from vouko.prims.devices import Canvas
from vouko.route import Channel, RouteError


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    gds = tmp_path_factory.mktemp("lna") / "lna_bias.gds"
    assert cli.main(["block", "lna_bias", "-o", str(gds)]) == 0
    return gds


def test_build_writes_layout_schematic_and_recipe(built):
    assert built.stat().st_size > 0
    assert lna_bias.netlist() in built.with_suffix(".spice").read_text()
    assert built.with_name("lna_bias.recipe.json").is_file()


def test_every_port_is_labelled_once_on_metal(built):
    layout = db.Layout()
    layout.read(str(built))
    top = layout.top_cell()
    assert top.name == "lna_bias"
    tech = pdk.tech()
    found = Counter()
    for metal in ("Metal1", "Metal2"):
        text = layout.find_layer(*tech.layer(f"{metal}.text"))
        if text is None:
            continue
        pins = db.Region(top.shapes(layout.find_layer(*tech.layer(f"{metal}.pin"))))
        drawn = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.layer(f"{metal}.drawing"))))
        for shape in top.shapes(text).each():
            if shape.is_text():
                spot = db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))
                assert not pins.interacting(spot).is_empty(), shape.text_string
                assert not drawn.interacting(spot).is_empty(), shape.text_string
                found[shape.text_string] += 1
    assert found == Counter(lna_bias.PORTS)


def test_recipe_holds_both_arrays_with_their_unit_counts(built):
    recipe = json.loads(built.with_name("lna_bias.recipe.json").read_text())
    bias = design.load()
    assert recipe["cell"] == "lna_bias"
    arrays = {array["name"]: array for array in recipe["arrays"]}
    assert set(arrays) == {"pmos", "nmos"}
    for name, counts, drains, gate in (("pmos", bias.pmos, lna_bias.PMOS_DRAINS, lna_bias.PMOS_GATE),
                                       ("nmos", bias.nmos, lna_bias.NMOS_DRAINS, lna_bias.NMOS_GATE)):
        array = arrays[name]
        assert array["ratio"] == list(counts.values())
        assert array["nets"] == [drains[group] for group in counts]
        assert array["gate"] == gate and array["pattern"] == "centroid" and array["dummies"] == 1
        drawn = Counter(unit["group"] for unit in array["units"] if unit["group"] is not None)
        assert [drawn[index] for index in range(len(counts))] == list(counts.values())
    assert recipe["rings"] and all(ring["tap"] in ("ptap", "ntap") for ring in recipe["rings"])


def test_layout_devices_agree_with_the_schematic():
    from vouko.blocks import lna_bias_layout

    def model(tokens):
        return next(tokens[index - 1] for index, token in enumerate(tokens) if token.startswith("w="))

    cell = lna_bias_layout.build()
    dummies = [device for device in cell.devices if len(set(device.terminals)) == 1]
    drawn = Counter(model(device.line().split()) for device in cell.devices if device not in dummies)
    schematic = Counter(model(line.split()) for line in lna_bias.netlist().splitlines()
                        if line.startswith("X"))
    assert drawn == schematic
    assert len(dummies) == 2 * 2 * 2


def test_single_devices_carry_the_schematic_names_and_nets():
    from vouko.blocks import lna_bias_layout

    schematic = {}
    for line in lna_bias.netlist().splitlines():
        if line.startswith("X") and "U_" not in line.split()[0]:
            words = line.split()
            model = next(word for word in words[1:] if word.startswith(("sg13", "rppd", "cap")))
            schematic[words[0][1:]] = tuple(words[1:words.index(model)])
    drawn = {device.name: tuple(device.terminals) for device in lna_bias_layout.build().devices
             if device.name in schematic}
    assert drawn == schematic


def test_arrays_hold_every_unit_in_two_rows():
    from vouko.blocks import lna_bias_layout

    bias = design.load()
    arrays = {array["name"]: array for array in lna_bias_layout.build().recipe["arrays"]}
    for kind, counts in (("pmos", bias.pmos), ("nmos", bias.nmos)):
        array = arrays[kind]
        units = [unit for unit in array["units"] if unit["group"] is not None]
        assert array["rows"] == 2 and len(units) == sum(counts.values())
        assert Counter(unit["row"] for unit in units) == {0: len(units) // 2, 1: len(units) // 2}
    assert sum(bias.pmos.values()) == 60


def test_unroutable_net_is_named():
    canvas = Canvas("route_probe")
    channel = Channel(canvas, left=0)
    channel.add("alpha", "Metal2", 0, 1000, 1000, "below")
    channel.add("beta", "Metal2", 0, 1000, 1000, "below")
    channel.add("alpha", "Metal2", 0, 5000, 5000, "above")
    channel.add("beta", "Metal2", 0, 6000, 6000, "above")
    with pytest.raises(RouteError, match="net (alpha|beta):"):
        channel.route()
