# ------------------------------------------------------------------------------
# test_cli_prims.py  pictures and cell names of the prim and block commands
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from vouko import cli

ROOT = Path(__file__).resolve().parent.parent

MIRROR = ["prim", "mirror", "--ratio", "1:2:2:4", "--unit", "W=2u,L=1u"]
PAIR   = ["prim", "pair", "--w", "4u", "--l", "0.26u", "--nf", "4", "--pattern", "interdigitated"]
BLOCK  = ["block", "lna_bias"]


def run(capsys, arguments):
    code = cli.main(arguments)
    out, err = capsys.readouterr()
    return code, out, err


@pytest.fixture
def work(tmp_path, monkeypatch):
    """An empty working folder holding only the design file that the block reads."""
    (tmp_path / "design").mkdir()
    shutil.copy(ROOT / "design" / "lna.toml", tmp_path / "design" / "lna.toml")
    monkeypatch.chdir(tmp_path)
    return tmp_path


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("command", [MIRROR, PAIR, BLOCK], ids=["mirror", "pair", "block"])
def test_picture_folder_under_build_is_created(work, capsys, command):
    code, out, err = run(capsys, command + ["-o", "build/a/x.gds", "--png", "build/b/deep/x.png"])
    assert code == 0, err
    assert err == ""
    assert (work / "build/a/x.gds").is_file()
    assert (work / "build/b/deep/x.png").stat().st_size > 0
    assert "picture  build/b/deep/x.png" in out


@pytest.mark.parametrize("command", [MIRROR, BLOCK], ids=["mirror", "block"])
def test_picture_that_cannot_be_written_is_one_line(work, capsys, command):
    # a folder named like the picture passes the path checks and fails only at the write
    (work / "build").mkdir()
    (work / "build/x.png").mkdir()
    code, out, err = run(capsys, command + ["-o", "build/x.gds", "--png", "build/x.png"])
    assert code == 1
    assert err.count("\n") == 1 and err.startswith("vouko: error: picture build/x.png")
    assert "Traceback" not in err
    assert (work / "build/x.gds").is_file() and (work / "build/x.pins.csv").is_file()
    assert "picture  " not in out


def test_picture_folder_outside_build_is_still_refused(work, capsys):
    code, _, err = run(capsys, MIRROR + ["-o", "build/x.gds", "--png", "buildx/x.png"])
    assert code == 2 and err.count("\n") == 1 and "picture" in err
    assert not (work / "build").exists() and not (work / "buildx").exists()


# ------------------------------------------------------------------------------
# Cell name from the output file
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("command", [MIRROR, PAIR], ids=["mirror", "pair"])
@pytest.mark.parametrize("stem", ["my mirror", "9mirror", "my-mirror", "mirror.v2", "m\u00e9", " m"])
def test_output_that_is_no_cell_name_writes_nothing(work, capsys, command, stem):
    code, out, err = run(capsys, command + ["-o", f"build/a/{stem}.gds", "--png", "build/b/m.png"])
    assert code == 2 and out == ""
    assert err.count("\n") == 1 and err.startswith("vouko: error: output build/a/")
    assert f"cell name {stem!r}" in err and "Traceback" not in err
    assert not (work / "build").exists()


@pytest.mark.parametrize("command", [MIRROR, PAIR], ids=["mirror", "pair"])
@pytest.mark.parametrize("stem", ["_m", "M9_a", "m"])
def test_output_that_is_a_cell_name_draws(work, capsys, command, stem):
    code, _, err = run(capsys, command + ["-o", f"build/{stem}.gds"])
    assert code == 0, err
    assert f".subckt {stem} " in (work / f"build/{stem}.spice").read_text()
