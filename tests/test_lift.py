# ------------------------------------------------------------------------------
# test_lift.py  netlist variants of the lift study
# ------------------------------------------------------------------------------

import pytest

from vouko import design
from vouko.blocks import lna_core
from vouko.design import Plate
from vouko.sim import lift

SIDES = ("p", "n")


def gates(text):
    """Gate net of every instance, by instance name."""
    return {tokens[0]: tokens[2] for tokens in (line.split() for line in text.splitlines())
            if tokens and tokens[0].startswith("X")}


@pytest.fixture
def point():
    return design.load_core(), design.load()


# ------------------------------------------------------------------------------
# MR held open
# ------------------------------------------------------------------------------

def test_working_switch_follows_mode(point):
    net = gates(lna_core.netlist(*point))
    for side in SIDES:
        s = side.upper()
        assert net[f"XMTN{s}"] == "md"
        assert net[f"XMTP{s}"] == "mb"
        assert net[f"XMG{s}"] == "mb"


def test_open_switch_never_conducts(point):
    net = gates(lift.mr_open(lna_core.netlist(*point)))
    for side in SIDES:
        s = side.upper()
        assert net[f"XMTN{s}"] == "vss"
        assert net[f"XMTP{s}"] == "vdd"


def test_open_switch_ties_mr_gate_to_vss(point):
    text = lift.mr_open(lna_core.netlist(*point))
    rows = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    for side in SIDES:
        s = side.upper()
        drain, gate, source = rows[f"XMG{s}"][1:4]
        assert (drain, gate, source) == (f"gr{side}", "vdd", "vss")
        assert rows[f"XM3R{s}"][2] == f"gr{side}"


def test_open_switch_changes_nothing_else(point):
    before = lna_core.netlist(*point).splitlines()
    after = lift.mr_open(lna_core.netlist(*point)).splitlines()
    assert len(before) == len(after)
    changed = {old.split()[0] for old, new in zip(before, after) if old != new}
    assert changed == {f"X{name}{side.upper()}" for name in ("MTN", "MTP", "MG") for side in SIDES}


def test_open_switch_needs_the_switch():
    with pytest.raises(ValueError):
        lift.mr_open(".subckt lna_core\n.ends lna_core\n")


def test_hierarchy_keeps_bias_generator(point):
    working = lift.hierarchy(*point, mr=True)
    held = lift.hierarchy(*point, mr=False)
    bias_part = working.split(".subckt lna_core")[0]
    assert held.startswith(bias_part)
    assert working.count(".subckt") == held.count(".subckt") == 3


# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------

def test_change_replaces_one_entry(point):
    core, bias = point
    plate = Plate(10.0, 10.0, 1)
    changed, same_bias = lift.apply([("core.capacitor.couple_mr", plate)], core, bias)
    assert changed.capacitor["couple_mr"] == plate
    assert core.capacitor["couple_mr"] != plate
    assert {name: entry for name, entry in changed.capacitor.items() if name != "couple_mr"} == \
        {name: entry for name, entry in core.capacitor.items() if name != "couple_mr"}
    assert same_bias == bias


def test_change_of_a_field(point):
    core, bias = point
    _, changed = lift.apply([("bias.master.i4.w", 40.0)], core, bias)
    assert changed.master["i4"].w == 40.0
    assert changed.master["i4"].l == bias.master["i4"].l


def test_every_variant_builds(point):
    for name, changes in lift.VARIANTS:
        core, bias = lift.apply(changes, *point)
        assert ".subckt lna_core" in lift.hierarchy(core, bias, mr=False), name


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_unknown_variant_is_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        lift.main(["--variants", "base,nothing"])
    assert stop.value.code == 2
    assert "unknown variant nothing" in capsys.readouterr().err


def test_a_failed_run_fails_the_command(monkeypatch, tmp_path, capsys):
    def broken(*arguments):
        raise lift.spice.SpiceError("no convergence")

    monkeypatch.setattr(lift, "simulate", broken)
    assert lift.main(["--corners", "typ", "--variants", "base", "--root", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "no convergence" in captured.out
    assert "2 runs failed" in captured.err
