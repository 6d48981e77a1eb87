# ------------------------------------------------------------------------------
# test_cli.py  vouko prim mirror on good and bad input
# ------------------------------------------------------------------------------

import json

import pytest

from vouko import cli

GOOD = ["prim", "mirror", "--ratio", "1:2:2:4", "--unit", "W=2u,L=1u", "--pattern", "centroid",
        "--dummies", "1", "--ring"]


def run(capsys, arguments):
    code = cli.main(arguments)
    out, err = capsys.readouterr()
    return code, out, err


def test_example_writes_gds_and_netlist(tmp_path, capsys):
    gds = tmp_path / "bias_mirror.gds"
    code, out, err = run(capsys, GOOD + ["-o", str(gds), "--png", str(tmp_path / "m.png")])
    assert code == 0, err
    assert gds.is_file() and gds.with_suffix(".spice").is_file()
    assert (tmp_path / "m.png").stat().st_size > 0
    assert "bias_mirror" in out and " x " in out
    assert "row 0  d D C B D A D B C D d" in out
    for pin in ("ref", "out1", "out2", "out3", "vss"):
        assert f"\n{pin} " in out
    netlist = gds.with_suffix(".spice").read_text()
    assert ".subckt bias_mirror ref out1 out2 out3 vss" in netlist


BAD = [
    (["--ratio", "1:0:2"], "zero"),
    (["--ratio", "1:x:2"], "not a whole number"),
    (["--ratio", "4"], "at least one output"),
    (["--unit", "W=-2u,L=1u"], "positive"),
    (["--unit", "W=2u,L=-1u"], "positive"),
    (["--unit", "L=1u"], "W is missing"),
    (["--unit", "W=2u"], "L is missing"),
    (["--unit", "W=2u,L=abc"], "not a length"),
    (["--unit", "W=2.001u,L=1u"], "grid"),
    (["--unit", "W=2u,L=1.0025u"], "grid"),
    (["--unit", "W=0.145u,L=1u"], "range"),
    (["--unit", "W=2u,L=0.125u"], "range"),
    (["--unit", "W=2u,L=1u,Q=3"], "unknown key"),
    (["--pattern", "zigzag"], "unknown pattern"),
    (["--dummies", "-1"], "0 or more"),
    (["--dummies", "two"], "whole number"),
    (["--rows", "0"], "1 or more"),
    (["--ratio", "1:3"], "no common centroid"),
]


@pytest.mark.parametrize("change, words", BAD)
def test_bad_input_gives_one_line_and_code_2(tmp_path, capsys, change, words):
    arguments = list(GOOD)
    for key, value in zip(change[::2], change[1::2]):
        if key in arguments:
            arguments[arguments.index(key) + 1] = value
        else:
            arguments += [key, value]
    code, out, err = run(capsys, arguments + ["-o", str(tmp_path / "x.gds")])
    assert code == 2
    assert err.count("\n") == 1 and err.startswith("vouko: error:")
    assert words in err
    assert "Traceback" not in err
    assert not (tmp_path / "x.gds").exists()


def test_missing_option_and_wrong_suffix(tmp_path, capsys):
    code, _, err = run(capsys, ["prim", "mirror", "--unit", "W=2u,L=1u", "-o", str(tmp_path / "x.gds")])
    assert code == 2 and err.count("\n") == 1
    code, _, err = run(capsys, GOOD + ["-o", str(tmp_path / "x.oas")])
    assert code == 2 and ".gds" in err


def test_missing_kit_is_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    from vouko import pdk
    pdk.tech.cache_clear()
    try:
        code, _, err = run(capsys, GOOD + ["-o", str(tmp_path / "x.gds")])
    finally:
        pdk.tech.cache_clear()
    assert code == 2 and "PDK_ROOT" in err and err.count("\n") == 1


# ------------------------------------------------------------------------------
# Output paths
# ------------------------------------------------------------------------------

SCHEMATIC = ["schematic", "lna_bias"]


@pytest.mark.parametrize("command", [GOOD, SCHEMATIC], ids=["prim", "schematic"])
def test_output_into_a_file_is_one_line(tmp_path, capsys, command):
    blocker = tmp_path / "plain"
    blocker.write_text("a file, not a folder\n")
    suffix = ".gds" if command is GOOD else ".spice"
    code, _, err = run(capsys, command + ["-o", str(blocker / f"x{suffix}")])
    assert code == 2 and err.count("\n") == 1 and "Traceback" not in err
    assert "is not a folder" in err
    assert blocker.read_text() == "a file, not a folder\n"


@pytest.mark.parametrize("command", [GOOD, SCHEMATIC], ids=["prim", "schematic"])
def test_output_into_a_missing_folder_is_refused(tmp_path, capsys, command):
    suffix = ".gds" if command is GOOD else ".spice"
    code, _, err = run(capsys, command + ["-o", str(tmp_path / "no" / "such" / f"x{suffix}")])
    assert code == 2 and err.count("\n") == 1
    assert "does not exist" in err
    assert not (tmp_path / "no").exists()


def test_missing_picture_folder_is_refused_before_any_file(tmp_path, capsys):
    gds = tmp_path / "x.gds"
    code, _, err = run(capsys, GOOD + ["-o", str(gds), "--png", str(tmp_path / "no" / "x.png")])
    assert code == 2 and "picture" in err
    assert not gds.exists() and not (tmp_path / "no").exists()


def test_folders_under_build_are_created(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, _, err = run(capsys, GOOD + ["-o", "build/deep/er/bias_mirror.gds"])
    assert code == 0, err
    assert (tmp_path / "build/deep/er/bias_mirror.gds").is_file()


def test_folder_named_like_build_is_not_created(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, _, err = run(capsys, GOOD + ["-o", "buildx/x.gds"])
    assert code == 2 and "does not exist" in err
    assert not (tmp_path / "buildx").exists()


def test_build_outside_the_working_folder_is_not_created(tmp_path, capsys, monkeypatch):
    work = tmp_path / "work"
    work.mkdir()
    monkeypatch.chdir(work)
    code, _, err = run(capsys, GOOD + ["-o", str(tmp_path / "build" / "x.gds")])
    assert code == 2 and "does not exist" in err
    assert not (tmp_path / "build").exists()


# ------------------------------------------------------------------------------
# Pin table, ring default, kit and help
# ------------------------------------------------------------------------------

def test_pin_table_is_written_beside_the_gds(tmp_path, capsys):
    gds = tmp_path / "bias_mirror.gds"
    code, out, err = run(capsys, GOOD + ["-o", str(gds)])
    assert code == 0, err
    table = (tmp_path / "bias_mirror.pins.csv").read_text().splitlines()
    assert table[0] == "pin,net,layer,left_um,bottom_um,right_um,top_um"
    assert [line.split(",")[0] for line in table[1:]] == ["ref", "out1", "out2", "out3", "vss"]
    printed = [line.split()[0] for line in out.splitlines()
               if line.split() and line.split()[0] in ("ref", "out1", "out2", "out3", "vss")]
    assert printed == ["ref", "out1", "out2", "out3", "vss"]
    assert f"pins     {tmp_path / 'bias_mirror.pins.csv'}" in out


def test_ring_default_is_the_same_in_python_and_on_the_command_line(tmp_path, capsys):
    from vouko import prims

    plain = [argument for argument in GOOD if argument != "--ring"]
    code, _, err = run(capsys, plain + ["-o", str(tmp_path / "m.gds")])
    assert code == 0, err
    recipe = json.loads((tmp_path / "m.recipe.json").read_text())
    cell = prims.mirror("1:2:2:4", prims.Unit("2u", "1u"), name="m")
    assert recipe["arrays"][0]["ring"] is False
    assert cell.recipe["ring"] is False
    assert cell.size_um() == pytest.approx(tuple(_size(tmp_path / "m.gds")))


def _size(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu


@pytest.mark.parametrize("command, suffix", [(GOOD, ".gds"), (SCHEMATIC, ".spice")],
                         ids=["prim", "schematic"])
def test_kit_not_on_the_list_is_refused(tmp_path, capsys, monkeypatch, command, suffix):
    monkeypatch.setenv("PDK", "nokit")
    output = tmp_path / f"x{suffix}"
    code, _, err = run(capsys, command + ["--pdk", "nokit", "-o", str(output)])
    assert code == 2 and err.count("\n") == 1
    assert "'nokit' is not supported" in err
    assert not output.exists()


def test_named_kit_draws(tmp_path, capsys):
    code, _, err = run(capsys, GOOD + ["--pdk", "ihp-sg13g2", "-o", str(tmp_path / "x.gds")])
    assert code == 0, err


def test_help_shows_defaults_and_says_what_sim_runs(capsys):
    with pytest.raises(SystemExit):
        cli.main(["prim", "mirror", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert "(default: centroid)" in text
    assert "every row (default: 1)" in text
    assert "rows of the array (default: 1)" in text
    assert "$PDK is not read" in text

    with pytest.raises(SystemExit):
        cli.main(["--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert "Monte Carlo" not in text

    with pytest.raises(SystemExit):
        cli.main(["sim", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert "nominal models unless --mc is given" in text


# ------------------------------------------------------------------------------
# Differential pair
# ------------------------------------------------------------------------------

PAIR = ["prim", "pair", "--w", "8u", "--l", "0.13u", "--nf", "8", "--pattern", "ABBA", "--neut", "cmim:40f"]


def test_pair_example_writes_every_file(tmp_path, capsys):
    gds = tmp_path / "rf_pair.gds"
    code, out, err = run(capsys, PAIR + ["-o", str(gds), "--png", str(tmp_path / "p.png")])
    assert code == 0, err
    for name in ("rf_pair.gds", "rf_pair.spice", "rf_pair.recipe.json", "rf_pair.pins.csv"):
        assert (tmp_path / name).is_file(), name
    assert (tmp_path / "p.png").stat().st_size > 0
    assert "row 0  d A B B A A B B A A B B A A B B A d" in out.splitlines()
    printed = [line.split()[:3] for line in out.splitlines()
               if line.split() and line.split()[0] in ("da", "db", "ga", "gb", "s", "vss")]
    assert printed == [["da", "da", "Metal2"], ["db", "db", "Metal2"], ["ga", "ga", "Metal2"],
                       ["gb", "gb", "Metal2"], ["s", "s", "Metal1"], ["vss", "vss", "Metal1"]]
    netlist = (tmp_path / "rf_pair.spice").read_text()
    assert ".subckt rf_pair da db ga gb s vss" in netlist


PAIR_BAD = [
    (["--nf", "7"],               {},               "nf=7: pattern ABBA needs an even finger count"),
    (["--nf", "0"],               {},               "finger count nf must be 1 or more"),
    (["--w", "1u"],               {},               "outside the kit's nmos range"),
    (["--neut", "cmim:0.5f"],     {},               "below the smallest cap_cmim plate"),
    (["--pattern", "zigzag"],     {},               "unknown pattern 'zigzag'"),
    (["--pdk", "nokit"],          {},               "'nokit' is not supported"),
    (["--pdk", "nokit"],          {"PDK": "nokit"}, "'nokit' is not supported"),
]


@pytest.mark.parametrize("change, environment, words", PAIR_BAD,
                         ids=["odd-nf", "zero-nf", "narrow", "small-cn", "pattern", "kit", "kit-env"])
def test_pair_bad_input_writes_nothing(tmp_path, capsys, monkeypatch, change, environment, words):
    for key, value in environment.items():
        monkeypatch.setenv(key, value)
    arguments = list(PAIR)
    for key, value in zip(change[::2], change[1::2]):
        if key in arguments:
            arguments[arguments.index(key) + 1] = value
        else:
            arguments += [key, value]
    output = tmp_path / "out"
    output.mkdir()
    code, _, err = run(capsys, arguments + ["-o", str(output / "rf_pair.gds"), "--png", str(output / "p.png")])
    assert code == 2
    assert err.count("\n") == 1 and err.startswith("vouko: error:")
    assert words in err and "Traceback" not in err
    assert list(output.iterdir()) == []


def test_pair_help_says_w_is_one_side(capsys):
    with pytest.raises(SystemExit):
        cli.main(["prim", "pair", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert "--w W width of one side" in text
