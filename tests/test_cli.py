# ------------------------------------------------------------------------------
# test_cli.py  vouko prim mirror on good and bad input
# ------------------------------------------------------------------------------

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
