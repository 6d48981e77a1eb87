# ------------------------------------------------------------------------------
# test_check.py  layout checker on good and faulty arrays
# ------------------------------------------------------------------------------

import json
import shutil

import klayout.db as db
import pytest

from vouko import check, cli, pdk, prims
from vouko.prims.cell import recipe_path

PITCH = 2000
ROW_PITCH = 4000
GRID = 5


# ------------------------------------------------------------------------------
# Layouts under test
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    cell = prims.mirror([1, 2, 2, 4], prims.Unit(2, 1), ring=True, name="bias_mirror")
    gds, _ = cell.write(tmp_path_factory.mktemp("built") / "bias_mirror.gds")
    return gds


@pytest.fixture
def mirror(built, tmp_path):
    """A private copy of the built bias_mirror and its recipe."""
    gds = tmp_path / built.name
    shutil.copy(built, gds)
    shutil.copy(recipe_path(built), recipe_path(gds))
    return gds


def layer(layout, name):
    return layout.layer(*pdk.tech().layer(name))


def draw_rows(layout, name, rows, moves=None, ring=False):
    """Bare units of Activ crossed by GatPoly, a letter per output and d per dummy.

    Returns the array entry of the recipe, positions taken from the drawing."""
    moves = moves or {}
    cell = layout.create_cell(name)
    activ, poly, metal = (layer(layout, f"{kind}.drawing") for kind in ("Activ", "GatPoly", "Metal1"))
    units, serial = [], 0
    for row, text in enumerate(rows):
        for slot, letter in enumerate(text.split()):
            dx, dy = moves.get((row, slot), (0, 0))
            x, y = slot * PITCH + dx, row * ROW_PITCH + dy
            cell.shapes(activ).insert(db.Box(x - 500, y - 500, x + 500, y + 500))
            cell.shapes(poly).insert(db.Box(x - 100, y - 700, x + 100, y + 700))
            serial += 1
            dummy = letter == "d"
            units.append({"name": f"{'D' if dummy else 'M'}{serial}", "row": row, "slot": slot,
                          "group": None if dummy else ord(letter) - ord("A"),
                          "net": "vss" if dummy else letter, "x": x, "y": y})

    ring_box = None
    if ring:
        core = cell.bbox().enlarged(1000, 1000)
        outer = core.enlarged(500, 500)
        ring_box = [outer.left, outer.bottom, outer.right, outer.top]
        for index in (activ, metal):
            cell.shapes(index).insert(db.Region(outer) - db.Region(core))
    return {"name": name, "cell": name, "origin": [0, 0], "units": units,
            "ring": ring, "ring_box": ring_box, "tap": "ptap", "ring_net": "vss" if ring else None}


def write(folder, layout, top, arrays, rings=()):
    gds = folder / f"{top}.gds"
    layout.write(str(gds))
    recipe = {"cell": top, "arrays": arrays, "rings": list(rings)}
    recipe_path(gds).write_text(json.dumps(recipe))
    return gds


def array_case(folder, rows, moves=None, ring=False):
    layout = db.Layout()
    layout.dbu = pdk.tech().dbu
    entry = draw_rows(layout, "row", rows, moves, ring)
    return write(folder, layout, "row", [entry])


def edit_layout(gds, change):
    layout = db.Layout()
    layout.read(str(gds))
    change(layout, layout.top_cell())
    layout.write(str(gds))


def edit_recipe(gds, change):
    path = recipe_path(gds)
    recipe = json.loads(path.read_text())
    change(recipe)
    path.write_text(json.dumps(recipe))


def messages(gds):
    return [finding.message for finding in check.check(gds).findings]


# ------------------------------------------------------------------------------
# Good layouts
# ------------------------------------------------------------------------------

def test_built_mirror_passes(built):
    report = check.check(built)
    assert report.findings == []
    assert (report.arrays, report.rings) == (1, 1)
    assert check.summary([report]) == "check-layout: PASS (1 array, 1 ring)"


def test_recipe_is_written_beside_the_gds(built):
    recipe = json.loads(recipe_path(built).read_text())
    assert recipe["cell"] == "bias_mirror" and recipe["rings"] == []
    (array,) = recipe["arrays"]
    assert array["cell"] == "bias_mirror" and array["origin"] == [0, 0]
    for key in ("units", "ratio", "rows", "dummies", "pitch", "row_pitch", "nets", "gate",
                "rail", "ring", "ring_box", "tap", "ring_net"):
        assert key in array


def test_wrapped_mirror_passes(tmp_path):
    bare = prims.mirror([1, 2, 2, 4], prims.Unit(2, 1), ring=False, name="bare")
    gds, _ = prims.guard_ring(bare, "vss").write(tmp_path / "bare_ring.gds")
    report = check.check(gds)
    assert report.findings == [] and report.rings == 1
    assert json.loads(recipe_path(gds).read_text())["arrays"][0]["cell"] == "bare"


def test_block_recipe_from_cell_array_passes(tmp_path):
    bare = prims.mirror([1, 2, 2, 4], prims.Unit(2, 1), ring=False, name="bare")
    wrapped = prims.guard_ring(bare, "vss")
    top = wrapped.layout.create_cell("holder")
    top.insert(db.CellInstArray(wrapped.cell.cell_index(), db.Trans(db.Vector(7000, -3000))))
    recipe = {"arrays": [wrapped.array("mirror", (7000, -3000))]}
    gds, _ = prims.Cell(wrapped.layout, top, [], [], [], recipe).write(tmp_path / "holder.gds")
    report = check.check(gds)
    assert report.findings == [] and (report.arrays, report.rings) == (1, 1)


def block(folder, right_origin=(30000, 0), recorded=(30000, 0), gap=False):
    """Two arrays placed in a top cell, the left one in its own ring, and a ring round both."""
    layout = db.Layout()
    layout.dbu = pdk.tech().dbu
    left = draw_rows(layout, "left", ["d A B B A d"], ring=True)
    right = draw_rows(layout, "right", ["d A B B A d", "d B A A B d"])
    right["origin"] = list(recorded)
    top = layout.create_cell("block")
    top.insert(db.CellInstArray(layout.cell("left").cell_index(), db.Trans()))
    top.insert(db.CellInstArray(layout.cell("right").cell_index(), db.Trans(db.Vector(*right_origin))))

    core = top.bbox().enlarged(1000, 1000)
    outer = core.enlarged(500, 500)
    loop = db.Region(outer) - db.Region(core)
    if gap:
        loop -= db.Region(db.Box(outer.left - 10, 0, core.left + 10, 200))
    for name in ("Activ.drawing", "Metal1.drawing"):
        top.shapes(layer(layout, name)).insert(loop)
    ring = {"name": "outer", "tap": "ptap", "net": "vss",
            "box": [outer.left, outer.bottom, outer.right, outer.top]}
    return write(folder, layout, "block", [left, right], [ring])


def test_block_with_arrays_at_origins_passes(tmp_path):
    report = check.check(block(tmp_path))
    assert report.findings == []
    assert (report.arrays, report.rings) == (2, 2)


def test_block_array_away_from_its_origin_fails(tmp_path):
    found = messages(block(tmp_path, recorded=(32000, 0)))
    assert found == ["cell right is not placed unrotated at (32.000, 0.000) um in block"]


def test_block_ring_with_a_gap_fails(tmp_path):
    report = check.check(block(tmp_path, gap=True))
    assert [(finding.array, finding.message) for finding in report.findings] == [
        ("outer", "guard ring is not closed (the tap loop is open)")]


def test_built_block_passes_with_every_ring_tied_to_its_rail(tmp_path):
    from vouko.blocks import lna_bias_layout

    _, gds, _, _ = lna_bias_layout.write(tmp_path / "lna_bias.gds")
    report = check.check(gds)
    assert report.findings == []
    recipe = json.loads(recipe_path(gds).read_text())
    ties = [(ring["tap"], ring["net"]) for ring in recipe["rings"]]
    ties += [(array["tap"], array["ring_net"]) for array in recipe["arrays"]]
    assert len(ties) == report.rings
    assert set(ties) == {("ptap", "vss"), ("ntap", "vdd")}


@pytest.mark.parametrize("tap, net, passes", [
    ("ptap", "vss", True),
    ("ntap", "vdd", True),
    ("ptap", "vdd", False),
    ("ntap", "vss", False),
    ("ptap", "a",   False),
])
def test_block_ring_is_tied_to_the_rail_of_its_tap(tmp_path, tap, net, passes):
    gds = block(tmp_path)
    edit_recipe(gds, lambda recipe: recipe["rings"][0].update(tap=tap, net=net))
    report = check.check(gds)
    wanted = [] if passes else [("outer", f"{tap} ring is tied to {net}, not to "
                                          f"{'vss' if tap == 'ptap' else 'vdd'}")]
    assert [(finding.array, finding.message) for finding in report.findings] == wanted


@pytest.mark.parametrize("net", [None, 3])
def test_block_ring_without_a_net_is_a_garbled_recipe(tmp_path, net):
    gds = block(tmp_path)
    edit_recipe(gds, lambda recipe: recipe["rings"][0].update(net=net))
    with pytest.raises(check.InputError, match=r"rings\[0\] has no net"):
        check.check(gds)


# ------------------------------------------------------------------------------
# Centroid
# ------------------------------------------------------------------------------

def test_output_moved_one_pitch_fails(tmp_path):
    assert messages(array_case(tmp_path, ["d A A B B d"])) == [
        "output A centroid off centre by (-2.000, +0.000) um, 1 more group off"]


def test_mirror_with_reference_moved_one_pitch_fails(mirror):
    def swap(recipe):
        units = recipe["arrays"][0]["units"]
        reference = next(unit for unit in units if unit["net"] == "ref")
        neighbour = next(unit for unit in units if unit["slot"] == reference["slot"] - 1)
        for key in ("group", "net"):
            reference[key], neighbour[key] = neighbour[key], reference[key]

    edit_recipe(mirror, swap)
    found = messages(mirror)
    assert len(found) == 1
    assert found[0].startswith("output ref centroid off centre by (-2.070, +0.000) um")


def test_row_a_bb_cc_dddd_fails(tmp_path):
    found = messages(array_case(tmp_path, ["d A B B C C D D D D d"]))
    assert found == ["output A centroid off centre by (-8.000, +0.000) um, 3 more groups off"]


@pytest.mark.parametrize("row, worst, offset", [
    ("d A C C B B B d", "A", "(-5.000, +0.000)"),
    ("d A A A C C B d", "B", "(+5.000, +0.000)"),
])
def test_worst_group_is_named(tmp_path, row, worst, offset):
    (found,) = messages(array_case(tmp_path, [row]))
    assert found.startswith(f"output {worst} centroid off centre by {offset} um")


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("shift, passes", [(4 * GRID, True), (4 * GRID + 1, False)])
def test_centroid_limit_is_one_grid_step(tmp_path, axis, shift, passes):
    # one of two A units moved by 4 steps puts A and B each one step off the centre
    move = (shift, 0) if axis == 0 else (0, shift)
    found = messages(array_case(tmp_path, ["d A B B A d"], moves={(0, 1): move}))
    if passes:
        assert found == []
    else:
        assert len(found) == 1 and "centroid off centre" in found[0]


# ------------------------------------------------------------------------------
# Devices against the recipe
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift, passes", [(GRID, True), (GRID + 1, False)])
def test_unit_matches_within_one_grid_step(tmp_path, shift, passes):
    gds = array_case(tmp_path, ["d A B B A d"])
    edit_recipe(gds, lambda recipe: recipe["arrays"][0]["units"][2].update(x=2 * PITCH + shift))
    found = messages(gds)
    if passes:
        assert found == []
    else:
        recorded = (2 * PITCH + shift) / 1000
        assert f"unit M3 (row 0) has no device drawn at ({recorded:.3f}, 0.000) um" in found
        assert "device at (4.000, 0.000) um is named by no recipe unit" in found


def test_array_without_units_fails(tmp_path):
    gds = array_case(tmp_path, ["d A B B A d"])
    edit_recipe(gds, lambda recipe: recipe["arrays"][0].update(units=[]))
    assert messages(gds) == ["the recipe lists no units"]


def test_device_without_unit_fails(tmp_path):
    gds = array_case(tmp_path, ["d A B B A d"])
    edit_recipe(gds, lambda recipe: recipe["arrays"][0]["units"].pop(0))
    found = messages(gds)
    assert "device at (0.000, 0.000) um is named by no recipe unit" in found
    assert "row 0 has no end dummy on the left (M2 of A is outermost)" in found


# ------------------------------------------------------------------------------
# End dummies
# ------------------------------------------------------------------------------

def test_row_without_right_dummy_fails(tmp_path):
    assert messages(array_case(tmp_path, ["d A B B A"])) == [
        "row 0 has no end dummy on the right (M5 of A is outermost)"]


def test_second_row_without_left_dummy_fails(tmp_path):
    found = messages(array_case(tmp_path, ["d A B B A d", "A B B A d"]))
    assert any(message.startswith("row 1 has no end dummy on the left") for message in found)
    assert not any(message.startswith("row 0 has no end dummy") for message in found)


def test_mirror_with_dummy_deleted_fails(mirror):
    def delete_left_dummy(layout, top):
        first = min(top.each_inst(), key=lambda instance: instance.trans.disp.x)
        first.delete()

    edit_layout(mirror, delete_left_dummy)
    found = messages(mirror)
    assert any(message.startswith("unit D1 (row 0) has no device drawn") for message in found)
    assert any(message.startswith("row 0 has no end dummy on the left (M1 of out3")
               for message in found)


# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("layers", [["Activ.drawing"], ["Metal1.drawing"],
                                    ["Activ.drawing", "Metal1.drawing"]])
def test_mirror_ring_with_one_gap_fails(mirror, layers):
    ring_box = json.loads(recipe_path(mirror).read_text())["arrays"][0]["ring_box"]

    def cut(layout, top):
        # the left side of the ring at the height of the units, clear of the rail
        gap = db.Region(db.Box(ring_box[0] - 10, 750, -10, 1250))
        for name in layers:
            shapes = top.shapes(layer(layout, name))
            kept = db.Region(shapes) - gap
            shapes.clear()
            shapes.insert(kept)

    edit_layout(mirror, cut)
    assert messages(mirror) == ["guard ring is not closed (the tap loop is open)"]


def test_ring_cut_in_two_fails(tmp_path):
    gds = array_case(tmp_path, ["d A B B A d"], ring=True)

    def cut(layout, top):
        box = top.bbox()
        shapes = top.shapes(layer(layout, "Activ.drawing"))
        kept = db.Region(shapes) - db.Region(db.Box(box.left - 1, 1000, box.right + 1, 1200))
        shapes.clear()
        shapes.insert(kept)

    edit_layout(gds, cut)
    assert messages(gds) == ["guard ring is not closed (the tap loop is broken into 2 pieces)"]


def test_ring_missing_fails(tmp_path):
    gds = array_case(tmp_path, ["d A B B A d"])
    edit_recipe(gds, lambda recipe: recipe["arrays"][0].update(ring=True, ring_net="vss",
                                                               ring_box=[-2000, -2000, 12000, 2000]))
    assert messages(gds) == ["guard ring is not closed (no tap diffusion under Metal1 along its box)"]


def test_device_outside_ring_fails(tmp_path):
    gds = array_case(tmp_path, ["d A B B A d"], ring=True)

    def move_ring(layout, top):
        # shift only the ring, past the left dummy but clear of it
        for name in ("Activ.drawing", "Metal1.drawing"):
            shapes = top.shapes(layer(layout, name))
            ring = db.Region([polygon for polygon in db.Region(shapes).merged().each() if polygon.holes()])
            units = db.Region(shapes) - ring
            shapes.clear()
            shapes.insert(units)
            shapes.insert(ring.moved(2600, 0))

    edit_layout(gds, move_ring)
    edit_recipe(gds, lambda recipe: recipe["arrays"][0].update(
        ring_box=[value + shift for value, shift in
                  zip(recipe["arrays"][0]["ring_box"], (2600, 0, 2600, 0))]))
    assert messages(gds) == ["guard ring does not enclose D1"]


@pytest.mark.parametrize("tap, net", [("ptap", "ref"), ("ptap", "out3"), ("ptap", "vdd"), ("ntap", "vss")])
def test_mirror_ring_tied_to_another_net_fails(mirror, tap, net):
    edit_recipe(mirror, lambda recipe: recipe["arrays"][0].update(tap=tap, ring_net=net))
    rail = "vss" if tap == "ptap" else "vdd"
    assert messages(mirror) == [f"{tap} ring is tied to {net}, not to {rail}"]


@pytest.mark.parametrize("change, words", [
    (dict(ring_net=None),    "ring is set but the recipe gives no ring_net"),
    (dict(ring_net=""),      "ring is set but the recipe gives no ring_net"),
    (dict(tap="xtap"),       "ring tap 'xtap' is neither ptap nor ntap"),
    (dict(tap=None),         "ring tap None is neither ptap nor ntap"),
])
def test_mirror_ring_without_net_or_tap_fails(mirror, change, words):
    edit_recipe(mirror, lambda recipe: recipe["arrays"][0].update(change))
    assert messages(mirror) == [words]


def test_ringless_array_needs_no_ring_net(tmp_path):
    gds = array_case(tmp_path, ["d A B B A d"])
    edit_recipe(gds, lambda recipe: [recipe["arrays"][0].pop(key) for key in ("tap", "ring_net")])
    assert messages(gds) == []


# ------------------------------------------------------------------------------
# Differential pairs, one unit a finger
# ------------------------------------------------------------------------------

FINGER_PITCH = 1000


def draw_fingers(layout, name, text):
    """One shared Activ row crossed by a gate per letter, A and B for the sides and d per dummy.

    Dummies at the ends of the row get an Activ island each; the rest share one."""
    cell = layout.create_cell(name)
    activ, poly = (layer(layout, f"{kind}.drawing") for kind in ("Activ", "GatPoly"))
    letters = text.split()
    inner = [slot for slot, letter in enumerate(letters) if letter != "d"]
    first, last = min(inner), max(inner)
    cell.shapes(activ).insert(db.Box(first * FINGER_PITCH - 400, -500, last * FINGER_PITCH + 400, 500))

    units = []
    for slot, letter in enumerate(letters):
        x = slot * FINGER_PITCH
        if not first <= slot <= last:
            cell.shapes(activ).insert(db.Box(x - 300, -500, x + 300, 500))
        cell.shapes(poly).insert(db.Box(x - 65, -700, x + 65, 700))
        dummy = letter == "d"
        units.append({"name": f"{'D' if dummy else letter}{slot}", "row": 0, "slot": slot,
                      "group": None if dummy else "AB".index(letter),
                      "net": "s" if dummy else f"d{letter.lower()}", "x": x, "y": 0})
    return {"name": name, "cell": name, "origin": [0, 0], "detect": "fingers", "units": units,
            "ring": False, "ring_box": None}


def finger_case(folder, text):
    layout = db.Layout()
    layout.dbu = pdk.tech().dbu
    return write(folder, layout, "pair", [draw_fingers(layout, "pair", text)])


@pytest.fixture(scope="module")
def built_pairs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pairs")
    written = {}
    for key, pattern, ring in (("plain",          "ABBA",           False),
                               ("ring",           "ABBA",           True),
                               ("interdigitated", "interdigitated", False)):
        cell = prims.diff_pair("8u", "0.13u", 8, pattern, "cmim:40f", ring=ring, name="rf_pair")
        written[key], _ = cell.write(folder / key / "rf_pair.gds")
    return written


def test_finger_row_abba_passes(tmp_path):
    report = check.check(finger_case(tmp_path, "d A B B A A B B A d"))
    assert report.findings == [] and report.arrays == 1


def test_finger_row_with_b_one_pitch_right_fails(tmp_path):
    assert messages(finger_case(tmp_path, "d A A B B A A B B d")) == [
        "output da centroid off centre by (-1.000, +0.000) um, 1 more group off"]


def test_finger_row_without_end_dummy_fails(tmp_path):
    assert messages(finger_case(tmp_path, "A B B A A B B A d")) == [
        "row 0 has no end dummy on the left (A0 of da is outermost)"]


def test_unknown_detect_is_a_garbled_recipe(tmp_path, capsys):
    gds = finger_case(tmp_path, "d A B B A d")
    edit_recipe(gds, lambda recipe: recipe["arrays"][0].update(detect="gates"))
    with pytest.raises(check.InputError, match=r"arrays\[0\] detect is not one of devices, fingers"):
        check.check(gds)
    code, out, err = run(capsys, ["check", "layout", str(gds)])
    assert code == 2 and out == ""
    assert err.count("\n") == 1 and "detect is not one of" in err


@pytest.mark.parametrize("key, rings", [("plain", 0), ("ring", 1)])
def test_built_pair_passes(built_pairs, key, rings):
    report = check.check(built_pairs[key])
    assert report.findings == []
    assert (report.arrays, report.rings) == (1, rings)


def test_interdigitated_pair_is_not_common_centroid(built_pairs):
    found = messages(built_pairs["interdigitated"])
    assert len(found) == 1
    assert found[0].startswith("output da centroid off centre by (-")


# ------------------------------------------------------------------------------
# Inputs that cannot be checked
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(check.InputError, match="no such GDS file"):
        check.check(tmp_path / "absent.gds")


def test_garbage_gds_fails(tmp_path):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(check.InputError, match="not a readable GDS"):
        check.check(gds)


def test_missing_recipe_fails(mirror):
    recipe_path(mirror).unlink()
    with pytest.raises(check.InputError, match="recipe bias_mirror.recipe.json is missing"):
        check.check(mirror)


@pytest.mark.parametrize("text, words", [
    ("{\"cell\": \"bias_mirror\", ", "not a readable recipe"),
    ("[1, 2]", "not a JSON object"),
    ("{\"cell\": \"bias_mirror\", \"rings\": []}", "no arrays"),
])
def test_garbled_recipe_fails(mirror, text, words):
    recipe_path(mirror).write_text(text)
    with pytest.raises(check.InputError, match=words):
        check.check(mirror)


def test_recipe_without_unit_position_fails(mirror):
    edit_recipe(mirror, lambda recipe: recipe["arrays"][0]["units"][3].pop("x"))
    with pytest.raises(check.InputError, match=r"arrays\[0\] units\[3\] has no number x"):
        check.check(mirror)


@pytest.mark.parametrize("key", ["cell", "array"])
def test_recipe_naming_missing_cell_fails(mirror, key):
    def rename(recipe):
        if key == "cell":
            recipe["cell"] = "lna_bias"
        else:
            recipe["arrays"][0]["cell"] = "lna_bias"

    edit_recipe(mirror, rename)
    with pytest.raises(check.InputError, match="cell lna_bias is not in bias_mirror.gds"):
        check.check(mirror)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(capsys, arguments):
    code = cli.main(arguments)
    out, err = capsys.readouterr()
    return code, out, err


def test_command_passes_the_built_mirror(built, capsys):
    code, out, err = run(capsys, ["check", "layout", str(built)])
    assert code == 0 and err == ""
    assert out == "check-layout: PASS (1 array, 1 ring)\n"


def test_command_lists_findings(tmp_path, capsys):
    gds = array_case(tmp_path, ["d A B B C C D D D D"])
    code, out, _ = run(capsys, ["check", "layout", str(gds)])
    assert code == 1
    assert out.splitlines() == [
        "check-layout: row row: row 0 has no end dummy on the right (M10 of D is outermost)",
        "check-layout: row row: output A centroid off centre by (-8.000, +0.000) um, 3 more groups off",
        "check-layout: FAIL (2 findings)",
    ]


@pytest.mark.parametrize("content", [None, b"\x00garbage\xff" * 40])
def test_command_input_error_is_one_line(built, tmp_path, capsys, content):
    bad = tmp_path / "bad.gds"
    if content is not None:
        bad.write_bytes(content)
    code, out, err = run(capsys, ["check", "layout", str(built), str(bad)])
    assert code == 2 and out == ""
    assert err.count("\n") == 1 and err.startswith("vouko: error: check-layout:")
    assert "Traceback" not in err


# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="listed miss: the checker takes the tap of a ring from the recipe "
                                       "and never reads the ring's implant from the GDS")
def test_a_recipe_that_names_the_other_tap_is_caught_from_the_gds(mirror):
    edit_recipe(mirror, lambda recipe: recipe["arrays"][0].update(tap="ntap", ring_net="vdd"))
    assert messages(mirror) != []


@pytest.mark.xfail(strict=True, reason="listed miss: a ring that guard_ring draws around a block is not "
                                       "recorded in the block's recipe, so the checker never sees it")
def test_a_ring_around_a_block_is_checked(tmp_path):
    from vouko.blocks import lna_bias_layout

    block = lna_bias_layout.build()
    ringed = prims.guard_ring(block, "vss")
    gds, _ = ringed.write(tmp_path / "lna_bias_ringed.gds")
    assert check.check(gds).rings == check.check(lna_bias_layout.write(tmp_path / "plain.gds")[1]).rings + 1
