# ------------------------------------------------------------------------------
# test_model_lna.py  hand model of the LNA chain
# ------------------------------------------------------------------------------

import math
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

from vouko import cli, design, spice
from vouko.measure.figures import parse
from vouko.model import lna as model
from vouko.model import point
from vouko.sim import corners, hand
from vouko.sim import lna as lna_sim


def corner(name):
    return corners.pick([name])[0]


# ------------------------------------------------------------------------------
# Kit passives
# ------------------------------------------------------------------------------

def test_kit_value_takes_a_product():
    assert model._value("0.9*1.5E-15") == pytest.approx(1.35e-15)
    assert model._value("260.0") == 260.0


def test_cmim_against_hand_value():
    # 1.5 fF/um2 of area and 0.04 fF/um of edge at typ, 10 % more area at wcs
    plate = design.Plate(18.0, 18.0)
    assert model.cmim_farad(plate, corner("typ")) == pytest.approx((1.5 * 324 + 0.04 * 72) * 1e-15)
    assert model.cmim_farad(plate, corner("slow")) == pytest.approx((1.65 * 324 + 0.04 * 72) * 1e-15)
    assert model.cmim_farad(design.Plate(18.0, 18.0, 2), corner("fast")) == \
        pytest.approx(2 * (1.35 * 324 + 0.04 * 72) * 1e-15)


def test_missing_corner_section_fails():
    with pytest.raises(model.ModelError, match="no section res_nokit"):
        model._section(model._kit_file("cornerRES.lib"), "res_nokit")


@pytest.mark.sim
@pytest.mark.parametrize("name", ["typ", "slow", "fast"])
def test_rppd_against_simulation(tmp_path, name):
    bars = [design.Bar(2.0, 3.3), design.Bar(0.5, 9.3), design.Bar(4.0, 1.5)]
    here = corner(name)
    lines = ["* rppd bars", *here.header()]
    for index, bar in enumerate(bars):
        lines += [f"XR{index} n{index} 0 0 rppd w={bar.w}u l={bar.l}u b=0 m=1", f"I{index} 0 n{index} 1m"]
    lines += [".control", "op"]
    for index in range(len(bars)):
        lines += [f"let ohm{index} = v(n{index}) / 1e-3", f"print ohm{index}"]
    lines += [".endc", ".end"]
    figures = parse(spice.run("\n".join(lines) + "\n", tmp_path).log)
    for index, bar in enumerate(bars):
        simulated = float(figures[f"ohm{index}"])
        assert model.rppd_ohm(bar, here) == pytest.approx(simulated, rel=0.015), bar


# ------------------------------------------------------------------------------
# Network and compression laws
# ------------------------------------------------------------------------------

def test_network_common_source_gain():
    net = model.Network(1e6)
    net.admittance("g1", None, 1.0)
    net.transconductance("d1", None, "g1", None, 0.01)
    net.admittance("d1", None, 1 / 1000)
    for name in model.NODES:
        if name not in ("g1", "d1"):
            net.admittance(name, None, 1.0)
    volts = net.solve("g1", 1.0)
    assert volts[net.index["d1"]] / volts[net.index["g1"]] == pytest.approx(-10)


def test_unknown_node_fails():
    with pytest.raises(model.ModelError, match="unknown node x9"):
        model.Network(1e9).admittance("x9", None, 1.0)


def test_hard_clip_factor_against_closed_form():
    # fundamental of a sine of amplitude A clipped at L, against 1 dB
    factor = model.one_db_factor("hard")
    ratio = 1 / factor
    gain = 2 / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2))
    assert 20 * math.log10(gain) == pytest.approx(-1, abs=1e-3)


def test_one_sided_clip_is_softer_than_hard():
    assert model.one_db_factor("one-sided") > model.one_db_factor("hard") > 1


def test_unknown_clip_law_fails():
    with pytest.raises(model.ModelError, match="unknown clip law"):
        model.one_db_factor("soft")


def test_available_power():
    # 0.2 V peak across 100 ohm: (0.2)^2 / (8 x 100) = 50 uW
    assert model.available_dbm(0.1) == pytest.approx(10 * math.log10(50e-6 * 1e3))
    with pytest.raises(model.ModelError):
        model.available_dbm(0.0)


def test_first_limit_in_both_orders():
    early = model.Limit("stg3", "drain swing", "one-sided", 0.008)
    late = model.Limit("stg4", "current", "hard", 0.011)
    assert model.first([early, late]) is early
    assert model.first([late, early]) is early
    # a hard clip above the one-sided clip level still reaches 1 dB first
    close = model.Limit("stg4", "current", "hard", 0.009)
    assert model.first([early, close]) is close
    assert model.first([close, early]) is close
    with pytest.raises(model.ModelError):
        model.first([])


# ------------------------------------------------------------------------------
# Chain
# ------------------------------------------------------------------------------

@lru_cache(maxsize=None)
def chain(name):
    return model.chain(corner(name))


def test_second_half_raises_the_radar_point():
    result = chain("typ")
    assert result.points["radar"].dbm > result.points["radar_half_off"].dbm
    assert result.lift_db > result.lift_half_off_db


def test_radar_mode_drops_stg3_and_doubles_stg4():
    comm, radar = chain("typ").modes["comm"], chain("typ").modes["radar"]
    assert radar.bias.currents["stg3"] < 0.5 * comm.bias.currents["stg3"]
    assert radar.bias.currents["stg4_mr"] == pytest.approx(comm.bias.currents["stg4_mc"])
    assert comm.bias.currents["stg4_mr"] == 0
    assert radar.gain_db < comm.gain_db
    assert radar.supply_ma > comm.supply_ma


def test_noise_shares_fall_along_the_chain():
    share = chain("typ").modes["comm"].noise_share
    assert share["stg1"] > share["stg2"] > share["stg3"]
    factor = 1 + sum(share.values())
    assert chain("typ").modes["comm"].nf_db == pytest.approx(10 * math.log10(factor))


def test_sigmas_cover_every_ratio():
    sigmas = chain("typ").sigmas
    assert {"err_i5_radar_pct", "err_i3_mode_pct", "err_i1_comm_pct"} <= set(sigmas)
    assert all(value >= 0 for value in sigmas.values())


# ------------------------------------------------------------------------------
# Hand against the schematic
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def stage_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    netlist = lna_sim.write_schematic(folder)
    return parse(spice.run(hand.stage_deck(corner("typ"), netlist), folder / "stages").log)


# At trial 109 of the sizing study the hand gain of STG2 reads 1.02 dB low in
# comm mode and 0.99 dB low in radar mode, and the chain gain 2.6 dB low
# (doc/hand_model.rst, Section 6).
STAGE_MISS = pytest.mark.xfail(strict=True, reason="hand STG2 gain 1.02 dB below the schematic in comm "
                                                   "mode at trial 109")
CASES = [pytest.param("comm", 2, marks=STAGE_MISS), ("radar", 2)] + \
        [(mode, number) for number in (3, 4) for mode in ("comm", "radar")]


@pytest.mark.sim
@pytest.mark.parametrize("mode, number", CASES)
def test_stage_gains_against_schematic(stage_figures, mode, number):
    hand_result = chain("typ").modes[mode]
    simulated = float(stage_figures[f"a{number}_{mode}_db"])
    assert hand_result.stage_gain[f"stg{number}"] == pytest.approx(simulated, abs=1.0)


@pytest.mark.sim
def test_input_resistance_against_schematic(stage_figures):
    comm = chain("typ").modes["comm"]
    assert comm.rin_ohm == pytest.approx(float(stage_figures["rin_comm_ohm"]), rel=0.15)


@pytest.mark.sim
@pytest.mark.xfail(strict=True, reason="hand chain gain 2.6 dB below the schematic at trial 109")
def test_chain_gain_against_schematic(stage_figures):
    comm = chain("typ").modes["comm"]
    assert comm.gain_db == pytest.approx(float(stage_figures["gain_comm_db"]), abs=1.5)


@pytest.mark.sim
def test_noise_figure_against_schematic(tmp_path):
    netlist = lna_sim.write_schematic(tmp_path)
    runs = lna_sim.run([corner("typ")], ["noise"], 0, 1, netlist, jobs=1, root=tmp_path / "runs")
    assert runs[0].passed, runs[0].error
    simulated = runs[0].figures["noise.nf_comm_db"]
    assert chain("typ").modes["comm"].nf_db == pytest.approx(simulated, abs=0.5)


# ------------------------------------------------------------------------------
# Design point and bounds
# ------------------------------------------------------------------------------

@lru_cache(maxsize=None)
def sized():
    return point.size(corner("typ"))


def test_sized_point_keeps_the_halves_equal_and_loads():
    core = sized()
    assert core.device["stg4_mr"] == core.device["stg4_mc"]
    assert core.device["sink_mr"] == core.device["sink_mc"]
    assert core.resistor["load4_radar"] == core.resistor["load4"]
    text = point.point_text(core)
    assert "# Written by vouko model lna --point" in text.splitlines()[3]
    import tomllib
    assert design.core(tomllib.loads(text)["core"]) == core


@pytest.mark.parametrize("name, w, ng", [
    ("stg2", 5.0, 1), ("stg2", 5.01, 2), ("stg2", 10.0, 2), ("stg2", 10.01, 3),
    ("sink_mc", 5.0, 1), ("sink_mc", 5.01, 2), ("sink_mc", 10.0, 2), ("sink_mc", 10.01, 3),
    ("mr_pass_p", 10.0, 1), ("mr_pass_p", 10.01, 2), ("mr_pass_p", 20.0, 2), ("mr_pass_p", 20.01, 3),
    ("load_switch", 30.0, 3), ("load_switch", 30.01, 4), ("sink_mc", 0.15, 1), ("sink_ground", 0.15, 1),
])
def test_finger_count_at_and_past_the_widest_finger(name, w, ng):
    sized_mos = point._mos(design.load_core().device[name], w, point.widest_finger(name))
    assert (sized_mos.w, sized_mos.ng) == (w, ng)


def test_width_on_the_grid_sets_the_finger_count():
    sized_mos = point._mos(design.load_core().device["mr_pass_p"], 20.004, point.WIDE_FINGER)
    assert (sized_mos.w, sized_mos.ng) == (20.0, 2)


def test_sized_point_keeps_the_stage_finger_on_stages_and_sinks():
    core = sized()
    for name in ("stg1_n", "stg1_p", "stg2", "stg3", "stg4_mc", "stg4_mr", "sink_mc", "sink_mr"):
        assert name not in point.WIDE_DEVICES
        assert core.device[name].ng == math.ceil(core.device[name].w / point.FINGER), name


def test_sized_point_meets_its_match_target():
    worst = max(model.small_signal(sized(), design.load(), corner("typ"), "comm", frequency=frequency).s11_db
                for frequency in point.MATCH_BAND)
    assert worst <= point.Targets().match_db


def test_bounds_hold_the_point():
    core, bias = sized(), design.load()
    found = point.bounds(core, bias)
    for name, (low, high) in found.items():
        part, table, entry, *field = name.split(".")
        if part == "core":
            value = getattr(getattr(core, table)[entry], field[0])
        else:
            value = getattr(bias, table)[entry]
        assert low <= value <= high, name
    with pytest.raises(model.ModelError):
        point.bounds(core, bias, spread=1.0)


def test_bad_target_fails():
    with pytest.raises(model.ModelError, match="stg2_current_ma"):
        point.size(corner("typ"), point.Targets(stg2_current_ma=-1.0))
    with pytest.raises(model.ModelError, match="match_db"):
        point.size(corner("typ"), point.Targets(match_db=3.0))


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="is missing"):
        point.point_text(sized(), tmp_path / "none.toml")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(capsys, argv):
    code = cli.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def test_hand_only_prints_both_modes(capsys):
    code, out, err = run(capsys, ["model", "lna", "--corner", "typ", "--hand-only"])
    assert code == 0, err
    assert "lna comm mode, corner typ" in out and "lna radar mode, corner typ" in out
    assert "IP1dB lift, second half off" in out


@pytest.mark.parametrize("argv, words", [
    (["--corner", "nocorner"], "unknown corner"),
    (["--corner", "typ", "--pdk", "nokit"], "'nokit' is not supported"),
    (["--corner", "typ", "--jobs", "0"], "job count"),
    (["--corner", "typ", "--point", "/nonexistent/x.toml"], "does not exist"),
    (["--corner", "typ", "--bounds", "build/x.txt"], "must end in .toml"),
])
def test_bad_option_is_one_line(capsys, argv, words):
    code, _, err = run(capsys, ["model", "lna", "--hand-only"] + argv)
    assert code == 2 and err.count("\n") == 1
    assert words in err


# ------------------------------------------------------------------------------
# Table beside the schematic
# ------------------------------------------------------------------------------

def test_stage_deck_probes_every_stage_in_both_modes():
    deck = hand.stage_deck(corner("typ"), Path("lna.spice"))
    for mode in ("comm", "radar"):
        for number in range(1, 5):
            assert f"let a{number}_{mode}_db" in deck
        assert f"@n.xdut.xcore.xm4cp.nsg13_lv_nmos[ids]" in deck
    assert deck.count("alter vsel dc = 1") == 1


def test_table_marks_a_missing_schematic_figure():
    simulated = hand.Simulated("typ", {"sp.gain_comm_db": 17.0, "stages.a2_comm_db": "garbled"})
    table = hand.rows(chain("typ"), "comm", simulated)
    by_name = {row.quantity: row for row in table}
    assert by_name["gain |Sdd21|"].simulated == 17.0
    assert by_name["stg2 gain"].simulated is None
    assert by_name["noise figure"].simulated is None
    text = hand.format_table("t", table)
    assert "17" in text and " -" in text


def test_report_lists_failed_runs(capsys):
    import io
    stream = io.StringIO()
    simulated = {"typ": hand.Simulated("typ", errors=["ip1db: SpiceError: no convergence"])}
    hand.report([chain("typ")], simulated, stream)
    assert "schematic run failed: ip1db: SpiceError: no convergence" in stream.getvalue()


def test_cross_capacitor_equal_to_cgd_cancels_the_feedthrough():
    # a gate driven through 1 kohm, a drain on 1 kohm and gm 0: with Cn equal to
    # Cgd no signal reaches the drain
    for cn, reaches in ((1e-12, False), (0.0, True)):
        net = model.Network(1e9)
        net.admittance("g1", None, 1e-3)
        net.admittance("d1", None, 1e-3)
        net.capacitor("g1", "d1", 1e-12)
        if cn:
            net.cross_capacitor("d1", "g1", cn)
        for name in model.NODES:
            if name not in ("g1", "d1"):
                net.admittance(name, None, 1.0)
        volts = net.solve("g1", 1e-3)
        assert (abs(volts[net.index["d1"]]) > 1e-6) == reaches


def _stage(pin, own_drop_from):
    """Cumulative gain of a stage chain where one stage loses 0.5 dB a level from a point on."""
    own = np.where(pin < own_drop_from, 0.0, -(pin - own_drop_from) * 0.5)
    return own


@pytest.mark.parametrize("early, late", [("STG3", "STG4"), ("STG4", "STG3")])
def test_first_stage_takes_the_own_gain_apart(early, late):
    pin = np.arange(-40.0, -4.0)
    drops = {early: -30.0, late: -20.0}
    stages, total = {}, np.zeros_like(pin)
    for name in ("STG1", "STG2", "STG3", "STG4"):
        own = _stage(pin, drops[name]) if name in drops else np.zeros_like(pin)
        total = total + own + 10
        stages[name] = {"pin": pin, "gain": total.copy()}
    # STG4's cumulative gain falls with STG3 too; only its own gain may count
    assert hand.first_stage(stages) == early.lower()
    points = hand.own_points(stages)
    assert set(points) == {"stg3", "stg4"}
    # 1 dB at 0.5 dB a level lies two levels past the onset
    assert points[early.lower()] == pytest.approx(-28.0, abs=0.2)
    assert points[late.lower()] == pytest.approx(-18.0, abs=0.2)


def test_first_stage_without_compression_is_none():
    pin = np.arange(-40.0, -4.0)
    stages = {name: {"pin": pin, "gain": np.full_like(pin, 10.0)} for name in ("STG1", "STG2")}
    assert hand.first_stage(stages) == "none"


def test_point_and_bounds_are_written(tmp_path, capsys):
    point_file, bounds_file = tmp_path / "point.toml", tmp_path / "bounds.toml"
    code, out, err = run(capsys, ["model", "lna", "--corner", "typ", "--hand-only",
                                  "--point", str(point_file), "--bounds", str(bounds_file)])
    assert code == 0, err
    import tomllib
    assert design.core(tomllib.loads(point_file.read_text())["core"]).device["stg4_mr"] == sized().device["stg4_mc"]
    assert "core.device.stg3.w" in tomllib.loads(bounds_file.read_text())["bounds"]


def test_unreachable_match_takes_the_best_rf():
    # no bar meets -40 dB, so the sizing falls back on the best match it found
    strict = point.size(corner("typ"), point.Targets(match_db=-40.0))
    worst = max(model.small_signal(strict, design.load(), corner("typ"), "comm", frequency=frequency).s11_db
                for frequency in point.MATCH_BAND)
    assert worst > -40.0
    assert strict.resistor["feedback"].l <= sized().resistor["feedback"].l


@pytest.mark.parametrize("text, words", [
    (".subckt rppd 1 2 bn\n.param w=0.5e-6 rzspec=35e-6\n.ends rppd\n", "has no tc1"),
    ("* no resistor here\n", "holds no rppd subcircuit"),
])
def test_garbled_rppd_card_fails(monkeypatch, text, words):
    kit_file = model._kit_file
    model._rppd_card.cache_clear()
    monkeypatch.setattr(model, "_kit_file", lambda name: text if name == "resistors_mod.lib" else kit_file(name))
    try:
        with pytest.raises(model.ModelError, match=words):
            model.rppd_ohm(design.Bar(2.0, 3.3), corner("typ"))
    finally:
        model._rppd_card.cache_clear()
