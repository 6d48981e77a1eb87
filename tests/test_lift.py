# ------------------------------------------------------------------------------
# test_lift.py  switch states, forms and figures of the lift study
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from vouko import design
from vouko.blocks import lna_core
from vouko.design import Plate
from vouko.sim import lift

SWITCHES = ("XMT_N", "XMT_P", "XMT_G", "XMS_N", "XMS_P", "XMS_G")


def gates(text):
    """Gate net of every instance, by instance name."""
    return {tokens[0]: tokens[2] for tokens in (line.split() for line in text.splitlines())
            if tokens and tokens[0].startswith("X")}


def core_part(text):
    return ".subckt lna_core" + text.split(".subckt lna_core")[1].split(".ends lna_core")[0]


@pytest.fixture
def point():
    return design.load_core(), design.load()


# ------------------------------------------------------------------------------
# Switch states
# ------------------------------------------------------------------------------

def test_working_state_is_the_core_as_drawn(point):
    assert core_part(lift.hierarchy(*point, "half")) == core_part(lna_core.netlist(*point))


def test_open_state_holds_every_switch_and_grounds_both_lines(point):
    net = gates(lift.hierarchy(*point, "open"))
    assert [net[name] for name in SWITCHES] == ["vss", "vdd", "vdd", "vss", "vdd", "vdd"]


@pytest.mark.parametrize("state, held, working", [
    ("gate_open", ("XMT_N", "XMT_P", "XMT_G"), ("XMS_N", "XMS_P", "XMS_G")),
    ("sink_off",  ("XMS_N", "XMS_P", "XMS_G"), ("XMT_N", "XMT_P", "XMT_G")),
])
def test_one_line_held_leaves_the_other_on_the_mode(point, state, held, working):
    net = gates(lift.hierarchy(*point, state))
    assert [net[name] for name in held] == ["vss", "vdd", "vdd"]
    assert [net[name] for name in working] == ["md", "mb", "mb"]


def test_held_switch_changes_nothing_else(point):
    before = lna_core.netlist(*point).splitlines()
    after = lift.hold(lna_core.netlist(*point), lift.STATES["open"]).splitlines()
    assert len(before) == len(after)
    changed = {old.split()[0] for old, new in zip(before, after) if old != new}
    assert changed == set(SWITCHES)


def test_hold_needs_the_switch():
    with pytest.raises(lift.LiftError, match="core netlist holds no XMT_"):
        lift.hold(".subckt lna_core\n.ends lna_core\n", lift.STATES["gate_open"])


@pytest.mark.parametrize("state, form, words", [
    ("closed", "sink", "unknown state closed"),
    ("half", "bipolar", "unknown form bipolar"),
    ("sink_off", "resistor", "no separate sink switch"),
])
def test_unknown_or_undefined_cases_are_refused(point, state, form, words):
    with pytest.raises(lift.LiftError, match=words):
        lift.hierarchy(*point, state, form)


# ------------------------------------------------------------------------------
# Resistor form
# ------------------------------------------------------------------------------

def test_resistor_form_replaces_the_sinks(point):
    text = core_part(lift.hierarchy(*point, "half", "resistor"))
    names = set(gates(text))
    assert not names & {"XMKCP", "XMKCN", "XMKRP", "XMKRN", "XMM4", "XMM5", "XMFEED"}
    assert {"XRS4P", "XRS4N", "XMXD", "XMXDR", "XRI5J"} <= names
    assert gates(text)["XMXDR"] == "tr"


def test_resistor_form_scales_the_source_bars_by_the_replica(point):
    core, bias = point
    text = lift.resistor_form(lna_core.netlist(*point), core, bias)
    rows = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("XR")}

    def squares(name):
        values = dict(item.split("=") for item in rows[name][5:])
        return float(values["l"].rstrip("u")) / float(values["w"].rstrip("u"))

    form = lift.ResistorForm()
    expected = form.replica_w / core.device["stg4_mc"].w
    assert squares("XRS4P") / squares("XRXG") == pytest.approx(expected, rel=0.02)


def test_open_resistor_form_leaves_i5_unconnected(point):
    text = core_part(lift.hierarchy(*point, "open", "resistor"))
    assert "XRI5J" not in gates(text)
    assert gates(text)["XMT_N"] == "vss"


# ------------------------------------------------------------------------------
# Variants and bench
# ------------------------------------------------------------------------------

def test_change_replaces_one_entry(point):
    core, bias = point
    plate = Plate(10.0, 10.0, 1)
    changed, same_bias = lift.apply([("core.capacitor.couple_mr", plate)], core, bias)
    assert changed.capacitor["couple_mr"] == plate
    assert core.capacitor["couple_mr"] != plate
    assert same_bias == bias


def test_change_must_name_core_or_bias(point):
    with pytest.raises(lift.LiftError, match="neither core nor bias"):
        lift.apply([("views.symbol", 1)], *point)


def test_every_variant_builds(point):
    for name, changes in lift.VARIANTS.items():
        core, bias = lift.apply(changes, *point)
        assert ".subckt lna_core" in lift.hierarchy(core, bias, "open"), name


def test_bench_reads_the_operating_point_before_each_tran():
    text = lift.bench().splitlines()
    trans = [index for index, line in enumerate(text) if line.startswith("tran ")]
    assert len(trans) == 2
    for index, mode in zip(trans, lift.MODES):
        block = text[index - 7:index]
        assert block[0] == "op"
        assert block[-1] == f"print op_s4_{mode} op_d4_{mode} op_vg4_{mode} op_x4_{mode} op_x5_{mode}"
    for mode in lift.MODES:
        assert f"wrdata stages_{mode}.txt vin vd1 vd2 vd3 vd4 s4 d4 idd" in text


def test_resistor_form_bench_has_no_sink_masters():
    text = lift.bench(form="resistor")
    assert "x4" not in text.split("tran ")[0].split("op\n")[-1]


def test_short_bench_keeps_the_last_level():
    text = lift.bench(start=-30)
    assert "start = -30" in text and "levels = 26" in text


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_stack_reads_the_radar_1db_level():
    freq, hold, count = 1.0, 10, 4
    time = np.linspace(0.01, count * hold, 4000)
    level = np.minimum(time // hold, count - 1)
    result = {mode: {"time": time, "op": {"s4": 0.3, "d4": 1.0}, "ip1db": -38.2,
                     "s4": 0.3 - 0.01 * level * np.abs(np.sin(time)),
                     "d4": 1.0 - 0.02 * level * np.abs(np.sin(time))} for mode in lift.MODES}
    rows = lift.stack(result, (freq, -40, 1, count, hold))
    assert rows["level"] == -38
    assert rows["radar"]["s4_min"] == pytest.approx(0.3 - 0.02, abs=1e-3)
    assert rows["radar"]["d4_min"] == pytest.approx(1.0 - 0.04, abs=1e-3)


def test_stack_clamps_a_point_past_the_sweep():
    time = np.linspace(0.01, 40, 400)
    result = {mode: {"time": time, "op": {"s4": 0.3, "d4": 1.0}, "ip1db": 5.0,
                     "s4": np.full(time.shape, 0.3), "d4": np.full(time.shape, 1.0)}
              for mode in lift.MODES}
    assert lift.stack(result, (1.0, -40, 1, 4, 10))["level"] == -37


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("option, value, words", [
    ("--variants", "base,nothing", "unknown variant nothing"),
    ("--states", "half,shut", "unknown state shut"),
    ("--forms", "bipolar", "unknown form bipolar"),
])
def test_unknown_names_are_refused(capsys, option, value, words):
    with pytest.raises(SystemExit) as stop:
        lift.main([option, value])
    assert stop.value.code == 2
    assert words in capsys.readouterr().err


def test_a_failed_run_fails_the_command(monkeypatch, tmp_path, capsys):
    def broken(*arguments):
        raise lift.spice.SpiceError("no convergence")

    monkeypatch.setattr(lift, "simulate", broken)
    assert lift.main(["--corners", "typ", "--states", "half,open", "--root", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "no convergence" in captured.out
    assert "2 of 2 runs failed" in captured.err


# ------------------------------------------------------------------------------
# Faults of the same states
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("patch, state", [
    ("tests/faults/output_switch_open.patch", "open"),
    ("tests/faults/mr_gate_only_open.patch", "gate_open"),
])
def test_fault_patch_holds_the_switches_of_its_state(patch, state):
    held = {}
    for line in open(patch).read().splitlines():
        if line.startswith("+") and 'mos("M' in line:
            name, drain, gate = line.split('mos("')[1].split('", "')[:3]
            held[f"X{name}"] = gate
    assert held == lift.STATES[state]
