# ------------------------------------------------------------------------------
# test_cli_folder.py  commands run from any folder of the checkout
# ------------------------------------------------------------------------------

import argparse
import os
import subprocess
from pathlib import Path

import pytest

from vouko import cli

ROOT = Path(__file__).resolve().parent.parent


def test_the_checkout_is_found_from_a_folder_inside_it():
    assert cli.project_root(ROOT / "doc") == ROOT
    assert cli.project_root(ROOT) == ROOT


def test_a_project_of_another_name_is_passed_over(tmp_path):
    (tmp_path / "pyproject.toml").write_text('[project]\nname = "nokit"\n')
    (tmp_path / "inner").mkdir()
    assert cli.project_root(tmp_path / "inner") is None
    (tmp_path / "pyproject.toml").write_text('[project]\nname = "vouko"\n')
    assert cli.project_root(tmp_path / "inner") == tmp_path


def test_path_options_are_anchored_at_the_top_folder():
    args = argparse.Namespace(output="build/q.gds", png="../build/q.png", gds=["a.gds", "/elsewhere/b.gds"],
                              report=None, storage="sqlite:///study.db")
    cli.anchor(args, ROOT / "doc", ROOT)
    assert args.output == "doc/build/q.gds" and args.png == "build/q.png"
    assert args.gds == ["doc/a.gds", "/elsewhere/b.gds"] and args.report is None
    assert args.storage == f"sqlite:///{ROOT / 'doc' / 'study.db'}"


def test_an_absolute_storage_url_is_left_alone():
    args = argparse.Namespace(storage="sqlite:////elsewhere/study.db")
    cli.anchor(args, ROOT / "doc", ROOT)
    assert args.storage == "sqlite:////elsewhere/study.db"


def test_build_in_a_subfolder_is_not_created(monkeypatch, capsys):
    monkeypatch.chdir(ROOT / "doc")
    code = cli.main(["prim", "mirror", "--ratio", "1:2", "--unit", "W=2u,L=1u", "-o", "build/q.gds"])
    error = capsys.readouterr().err
    assert code == 2 and "doc/build does not exist" in error and error.count("\n") == 1
    assert not (ROOT / "doc/build").exists()
    assert Path.cwd() == ROOT / "doc"


def test_a_command_reads_the_project_files_from_a_subfolder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT / "doc")
    assert cli.main(["schematic", "lna", "-o", str(tmp_path / "lna.spice")]) == 0
    assert (tmp_path / "lna.spice").read_text().count(".subckt lna ") == 1
    assert Path.cwd() == ROOT / "doc"


def test_the_installed_command_runs_from_a_subfolder(tmp_path):
    command = ROOT / ".venv/bin/vouko"
    if not command.is_file():
        pytest.fail(f"{command.relative_to(ROOT)} is missing; run make setup")
    done = subprocess.run([str(command), "schematic", "lna_core", "-o", str(tmp_path / "core.spice")],
                          cwd=ROOT / "vouko", capture_output=True, text=True, env={**os.environ, "HOME": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "core.spice").is_file()


def test_a_default_path_is_taken_from_the_top_folder():
    args = cli.build_parser().parse_args(["opt", "lna"])
    cli.anchor(args, ROOT / "doc", ROOT)
    assert args.design == "design/lna.toml"
    args = cli.build_parser().parse_args(["opt", "lna", "--design", "design/lna.toml"])
    cli.anchor(args, ROOT / "doc", ROOT)
    assert args.design == "doc/design/lna.toml"
    args = cli.build_parser().parse_args(["prim", "pair", "--w", "8u", "--l", "0.13u", "--nf", "8"])
    cli.anchor(args, ROOT / "doc", ROOT)
    assert args.output == "build/rf_pair.gds"
