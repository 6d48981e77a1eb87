# ------------------------------------------------------------------------------
# test_ip1db_check.py  schedule rewriting of the ip1db bench
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from vouko.sim import ip1db_check
from vouko.sim.ip1db_check import CheckError

BENCH    = Path(__file__).parent.parent / "benches" / "ip1db_full.sp"
SCHEDULE = ".param freq = 2.4G  start = -40  step = 1  levels = 36  hold = 16"
TEXT     = "\n".join(["* title", "", SCHEDULE,
                      ".param thold = {hold / freq}  tstop = {levels * hold / freq}",
                      ".csparam ip1db_start_dbm = {start}  ip1db_levels = {levels}",
                      ".end"]) + "\n"


def test_single_level():
    text = ip1db_check.rewrite(TEXT, start=-12, levels=1, hold=48)
    lines = text.splitlines()
    assert lines[2] == ".param freq = 2.4G  start = -12  step = 1  levels = 1  hold = 48"
    assert lines[:2] + lines[3:] == TEXT.splitlines()[:2] + TEXT.splitlines()[3:]
    assert text.endswith("\n")


def test_other_values_kept():
    text = ip1db_check.rewrite(TEXT, hold=32)
    assert text.splitlines()[2] == SCHEDULE.replace("hold = 16", "hold = 32")


def test_signed_off_bench():
    text = BENCH.read_text()
    index, values = ip1db_check.schedule_line(text)
    assert values == {"freq": "2.4G", "start": "-40", "step": "1", "levels": "36", "hold": "32"}
    rewritten = ip1db_check.rewrite(text, start=-30, levels=1, hold=48)
    assert ip1db_check.schedule_line(rewritten)[1]["start"] == "-30"


def test_deck_order():
    corner = ip1db_check.corners.Corner("typ", "tt", 1.2, 27)
    lines = ip1db_check.deck(TEXT, corner).splitlines()
    assert lines[0] == "* title"
    assert lines[7] == f".include {ip1db_check.NETLIST}"
    assert lines[8:] == TEXT.splitlines()[1:]


def test_missing_line():
    text = TEXT.replace(SCHEDULE + "\n", "")
    with pytest.raises(CheckError, match="no .param line"):
        ip1db_check.rewrite(text, start=-12)


@pytest.mark.parametrize("line", [
    ".param freq = 2.4G  start = -40  step = 1  levels = 36",
    ".param freq = 2.4G  start = -40  levels = 36  step = 1  hold = 16",
    ".param freq = 2.4G  start = {-40}  step = 1  levels = 36  hold = 16",
    ".param freq = 2.4G  start = -40  step = 1  levels = 36  hold = 16  extra = 1",
    ".param freq = 2.4G  start -40  step = 1  levels = 36  hold = 16",
])
def test_garbled_line(line):
    with pytest.raises(CheckError, match="does not read"):
        ip1db_check.rewrite(TEXT.replace(SCHEDULE, line), start=-12)


def test_line_twice():
    text = TEXT.replace(SCHEDULE, SCHEDULE + "\n.param hold = 20")
    with pytest.raises(CheckError, match="more than one"):
        ip1db_check.rewrite(text, hold=48)


def test_unknown_name():
    with pytest.raises(CheckError, match="not a schedule parameter"):
        ip1db_check.rewrite(TEXT, tstop=1e-9)


def test_a_failed_run_fails_the_check(monkeypatch, tmp_path, capsys):
    def broken(task, *arguments):
        raise ip1db_check.spice.SpiceError("timestep too small")

    monkeypatch.setattr(ip1db_check, "run_task", broken)
    monkeypatch.setattr(ip1db_check, "ROOT", tmp_path)
    assert ip1db_check.main(["--jobs", "2"]) == 1
    assert "runs failed" in capsys.readouterr().err
