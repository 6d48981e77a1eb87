# ------------------------------------------------------------------------------
# test_bias_measure.py  ratio errors of the bias generator
# ------------------------------------------------------------------------------

import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

from vouko import design
from vouko.measure import MeasureError
from vouko.measure import bias as measure
from vouko.sim.bias import ratio_limit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

RATIOS = {"comm":  {"i1": 2.0, "i2": 1.5, "i3": 2.0, "i4": 1.0},
          "radar": {"i1": 2.0, "i2": 1.5, "i3": 0.5, "i4": 1.0, "i5": 1.0}}
MODE_RATIOS = {"i1": 1.0, "i2": 1.0, "i3": 1 / 4, "i4": 1.0}


def bench_figures(errors=None, i_ref=50e-6):
    """Bench figures whose ratios carry the given errors in percent (name: output_mode)."""
    errors = errors or {}
    values = {"i_ref_comm": i_ref, "i_ref_radar": i_ref, "i_start_comm": 1e-12,
              "i_start_radar": 1e-12, "i_i5_comm": 1e-9}
    for mode, ratios in RATIOS.items():
        for output, ratio in ratios.items():
            values[f"i_{output}_{mode}"] = i_ref * ratio * (1 + errors.get(f"{output}_{mode}", 0) / 100)
    return values


def own_limit(row, key):
    text = (ROOT / "signoff" / "lna.toml").read_text()
    rows = [spec for spec in tomllib.loads(text).get("spec", []) if spec.get("name") == row]
    assert len(rows) == 1, f"row {row} of signoff/lna.toml"
    return rows[0][key]


# ------------------------------------------------------------------------------
# Ratio errors
# ------------------------------------------------------------------------------

def test_exact_ratios_read_zero():
    errors = measure.ratio_errors(bench_figures(), RATIOS, MODE_RATIOS)
    assert set(errors) == {"i1_comm", "i2_comm", "i3_comm", "i4_comm", "i1_radar", "i2_radar",
                           "i3_radar", "i4_radar", "i5_radar", "i1_mode", "i2_mode", "i3_mode",
                           "i4_mode"}
    assert measure.ratio_err_pct(errors) == pytest.approx(0, abs=1e-9)


# ratios of trial 109 of the sizing study, pmos counts 8:8:4:6:6:16:6:6
POINT_RATIOS = {"comm":  {"i1": 2.0, "i2": 0.75, "i3": 2.75, "i4": 0.75},
                "radar": {"i1": 2.0, "i2": 0.75, "i3": 0.75, "i4": 0.75, "i5": 0.75}}
POINT_MODE_RATIOS = {"i1": 1.0, "i2": 1.0, "i3": 6 / 22, "i4": 1.0}

# pmos counts of the design point on which bias_sample01.log was recorded
RECORDED_COUNTS = {"ref": 4, "loop": 4, "sink": 2, "i2": 6, "i3": 2, "i3_comm": 6, "i4": 4, "i5": 4}


def test_ratios_of_the_design_point():
    point = design.load(ROOT / "design" / "lna.toml")
    for mode, ratios in point.ratios().items():
        assert ratios == pytest.approx(POINT_RATIOS[mode])
    assert point.mode_ratios() == pytest.approx(POINT_MODE_RATIOS)


def test_mode_ratio_sees_an_error_common_to_one_mode():
    # i3 radar 3 % high against I_ref, comm exact: the mode ratio is 3 % high too
    errors = measure.ratio_errors(bench_figures({"i3_radar": 3}), RATIOS, MODE_RATIOS)
    assert errors["i3_radar"] == pytest.approx(3)
    assert errors["i3_mode"] == pytest.approx(3)
    assert errors["i3_comm"] == pytest.approx(0, abs=1e-9)


def test_mode_ratio_of_both_modes_low_cancels():
    errors = measure.ratio_errors(bench_figures({"i4_comm": -2, "i4_radar": -2}), RATIOS, MODE_RATIOS)
    assert errors["i4_mode"] == pytest.approx(0, abs=1e-9)
    assert measure.ratio_err_pct(errors) == pytest.approx(2)


@pytest.mark.parametrize("first, second", [(("i1_comm", "i1_radar"), ("i5_radar",)),
                                           (("i5_radar",), ("i1_comm", "i1_radar"))])
def test_worst_ratio_is_the_larger_in_either_order(first, second):
    # i1 moves in both modes alike, so its mode ratio stays exact
    def errors(low, high):
        values = {name: low for name in first} | {name: high for name in second}
        return measure.ratio_errors(bench_figures(values), RATIOS, MODE_RATIOS)

    assert measure.ratio_err_pct(errors(-1.5, 2.5)) == pytest.approx(2.5)
    assert measure.ratio_err_pct(errors(-2.5, 1.5)) == pytest.approx(2.5)


@pytest.mark.parametrize("error, passes", [(-0.999, True), (-1.001, False), (0.999, True), (1.001, False)])
def test_just_inside_and_past_the_row_limit(error, passes):
    limit = ratio_limit(ROOT / "signoff" / "lna.limits.toml")
    errors = measure.ratio_errors(bench_figures({"i3_radar": limit * error}), RATIOS, MODE_RATIOS)
    assert (measure.ratio_err_pct(errors) <= limit) is passes


@pytest.mark.parametrize("output", ["i3", "i5"])
def test_radar_ratio_of_a_switched_output_alone_is_seen(output):
    errors = measure.ratio_errors(bench_figures({f"{output}_radar": -5}), RATIOS, MODE_RATIOS)
    assert measure.ratio_err_pct(errors) == pytest.approx(5)


def test_start_current_is_the_larger_mode_in_percent():
    values = bench_figures()
    values["i_start_comm"], values["i_start_radar"] = 0.2e-6, 0.6e-6
    assert measure.start_pct(values) == pytest.approx(1.2)
    values["i_start_comm"], values["i_start_radar"] = 0.6e-6, 0.2e-6
    assert measure.start_pct(values) == pytest.approx(1.2)


# ------------------------------------------------------------------------------
# Off current of the radar-only output
# ------------------------------------------------------------------------------

def test_only_the_radar_only_output_has_an_off_current():
    assert set(measure.off_pct(bench_figures(), RATIOS)) == {"i5"}


@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
def test_off_current_just_inside_and_past_its_row(share, passes):
    limit = own_limit("i5_off", "max")
    values = bench_figures()
    values["i_i5_comm"] = values["i_ref_comm"] * limit / 100 * share
    assert (measure.off_pct(values, RATIOS)["i5"] <= limit) is passes


def test_off_current_of_either_sign_counts():
    values = bench_figures()
    values["i_i5_comm"] = -1e-6
    assert measure.off_pct(values, RATIOS)["i5"] == pytest.approx(2)


def test_missing_off_current_fails():
    values = bench_figures()
    del values["i_i5_comm"]
    with pytest.raises(MeasureError, match="i_i5_comm"):
        measure.off_pct(values, RATIOS)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["i_ref_radar", "i_i2_comm", "i_i5_radar", "i_i4_comm"])
def test_missing_current_fails(name):
    values = bench_figures()
    del values[name]
    with pytest.raises(MeasureError, match=name):
        measure.ratio_errors(values, RATIOS, MODE_RATIOS)


def test_missing_start_current_fails():
    values = bench_figures()
    del values["i_start_comm"]
    with pytest.raises(MeasureError, match="i_start_comm"):
        measure.start_pct(values)


def test_reversed_output_current_fails():
    values = bench_figures()
    values["i_i3_comm"] *= -1
    with pytest.raises(MeasureError, match="i_i3_comm"):
        measure.ratio_errors(values, RATIOS, MODE_RATIOS)


def test_zero_reference_fails():
    values = bench_figures()
    values["i_ref_comm"] = 0
    with pytest.raises(MeasureError, match="i_ref_comm"):
        measure.ratio_errors(values, RATIOS, MODE_RATIOS)


def test_garbled_log_fails():
    text = (CASES / "bias_sample01.log").read_text()
    assert "i_i3_radar = 2.535561e-05" in text
    text = text.replace("i_i3_radar = 2.535561e-05", "i_i3_radar = 2.5355Z1e-05")
    with pytest.raises(MeasureError, match="not a figure"):
        measure.from_log(text, design.load(ROOT / "design" / "lna.toml"))


def test_empty_error_set_fails():
    with pytest.raises(MeasureError):
        measure.ratio_err_pct({})


# ------------------------------------------------------------------------------
# Recorded run
# ------------------------------------------------------------------------------

def test_recorded_sample_against_hand_arithmetic():
    # extracted lna_bias, typ, mismatch sample 1 of vouko sim bias --seed 1
    recorded = dataclasses.replace(design.load(ROOT / "design" / "lna.toml"), pmos=RECORDED_COUNTS)
    result = measure.from_log((CASES / "bias_sample01.log").read_text(), recorded)
    i_ref, i3_comm, i3_radar = 5.078724e-05, 1.016043e-04, 2.535561e-05
    i_ref_radar, i5_radar = 5.077649e-05, 5.094384e-05
    assert result["err_i3_radar_pct"] == pytest.approx((i3_radar / i_ref_radar / 0.5 - 1) * 100)
    assert result["err_i3_radar_pct"] == pytest.approx(-0.1285, abs=1e-4)
    assert result["err_i3_mode_pct"] == pytest.approx((i3_radar / i3_comm * 4 - 1) * 100)
    assert result["err_i5_radar_pct"] == pytest.approx((i5_radar / i_ref_radar - 1) * 100)
    assert result["ratio_err_pct"] == pytest.approx(0.3296, abs=1e-4)
    assert result["i5_off_pct"] == pytest.approx(9.314360e-10 / i_ref * 100)
    assert "i4_off_pct" not in result


# ------------------------------------------------------------------------------
# Benches against the design point
# ------------------------------------------------------------------------------

def params(text):
    found = {}
    for line in re.findall(r"^\.param (.*)$", text, re.M):
        found |= dict(re.findall(r"(\w+)\s*=\s*([\d.]+)", line))
    return {name: float(value) for name, value in found.items()}


def instance(text, name):
    """Model, size and count of one kit device line of a deck."""
    lines = re.findall(rf"^{name}\s+(.*)$", text, re.M | re.I)
    assert len(lines) == 1, f"{name} appears {len(lines)} times"
    words = lines[0].split()
    model = next(word for word in words if "=" not in word and word.startswith(("sg13", "rppd", "cap")))
    values = dict(word.split("=", 1) for word in words if "=" in word)
    return model, values


def expect(model, size, count=1, ng=None):
    values = {"w": f"{size.w:g}u", "l": f"{size.l:g}u", "m": str(count)}
    if model.startswith("sg13"):
        values["ng"] = str(size.ng if ng is None else ng)
    return model, values


def expectations(point, core):
    mos = {kind: f"sg13_lv_{kind}" for kind in ("nmos", "pmos")}
    master, device = point.master, core.device
    masters = {
        "XPm1":  expect(mos[master["i1"].type], master["i1"]),
        "XNm2":  expect(mos[master["i2"].type], master["i2"]),
        "XNm3":  expect(mos[master["i3"].type], master["i3"]),
        "XNm4":  expect(mos[master["i4"].type], master["i4"]),
        "XNm5":  expect(mos[master["i5"].type], master["i5"]),
        "XPfd":  expect(mos[device["feed"].type], device["feed"]),
        "XNxg":  expect(mos[device["replica_gate"].type], device["replica_gate"]),
        "XNx4":  expect(mos[device["replica"].type], device["replica"]),
        "XNx5":  expect(mos[device["replica"].type], device["replica"]),
        "XRrep": expect("rppd", core.resistor["replica"]),
    }
    units = {"pmos": point.pmos_unit, "nmos": point.nmos_unit}
    bias_device = point.device
    headroom = {
        "XPu":  expect("sg13_lv_pmos", units["pmos"]),
        "XNu":  expect("sg13_lv_nmos", units["nmos"]),
        "XNm1": expect(mos[bias_device["m1"].type], bias_device["m1"]),
    }
    loop = {
        "XUpb": expect("sg13_lv_pmos", units["pmos"]),
        "XUps": expect("sg13_lv_pmos", units["pmos"], point.pmos["sink"]),
        "XUns": expect("sg13_lv_nmos", units["nmos"], point.nmos["sink"]),
        "XUn1": expect("sg13_lv_nmos", units["nmos"], point.nmos["i1"]),
        "XCC":  expect("cap_cmim", point.capacitor["comp"]),
        "XMAT": expect(mos[bias_device["amp_tail"].type], bias_device["amp_tail"]),
        "XMAA": expect(mos[bias_device["amp_input"].type], bias_device["amp_input"]),
        "XMAB": expect(mos[bias_device["amp_input"].type], bias_device["amp_input"]),
        "XMLA": expect(mos[bias_device["amp_load"].type], bias_device["amp_load"]),
        "XMLB": expect(mos[bias_device["amp_load"].type], bias_device["amp_load"]),
        "XCm1": expect(mos[master["i1"].type], master["i1"]),
        "XCfd": expect(mos[device["feed"].type], device["feed"]),
        "XCxg": expect(mos[device["replica_gate"].type], device["replica_gate"]),
        "XCrp": expect("rppd", core.resistor["replica"]),
        "XCb1": expect("rppd", core.resistor["bias1"], 2),
        "XCs1": expect(mos[device["stg1_p"].type], device["stg1_p"], 2),
        "XCcp": expect("cap_cmim", core.capacitor["pmos"], 2),
    }
    return {"bias.sp": masters, "bias_kick.sp": masters, "bias_startup.sp": masters,
            "bias_headroom.sp": masters | headroom, "bias_loop.sp": masters | loop}


@pytest.mark.parametrize("bench", ["bias.sp", "bias_headroom.sp", "bias_loop.sp"])
def test_bench_output_ratios_follow_the_design_point(bench):
    point = design.load(ROOT / "design" / "lna.toml")
    found = params((ROOT / "benches" / bench).read_text())
    ratios = point.ratios()
    assert found["r1"] == pytest.approx(ratios["comm"]["i1"])
    assert found["r2"] == pytest.approx(ratios["comm"]["i2"])
    assert found["r3c"] == pytest.approx(ratios["comm"]["i3"])
    assert found["r3r"] == pytest.approx(ratios["radar"]["i3"])
    assert found["r4"] == pytest.approx(ratios["comm"]["i4"])
    assert found["r5"] == pytest.approx(ratios["radar"]["i5"])
    assert ratios["radar"]["i2"] == ratios["comm"]["i2"] and ratios["radar"]["i4"] == ratios["comm"]["i4"]


def test_bench_unit_counts_follow_the_design_point():
    point = design.load(ROOT / "design" / "lna.toml")
    headroom = params((ROOT / "benches" / "bias_headroom.sp").read_text())
    loop = params((ROOT / "benches" / "bias_loop.sp").read_text())
    assert headroom["k_ref"] == loop["k_ref"] == point.pmos["ref"]
    assert headroom["k_loop"] == point.pmos["loop"]
    assert headroom["k_i1"] == point.nmos["i1"]


@pytest.mark.parametrize("bench", ["bias.sp", "bias_kick.sp", "bias_startup.sp", "bias_headroom.sp",
                                   "bias_loop.sp"])
def test_bench_ratios_and_masters_follow_the_design_point(bench):
    point = design.load(ROOT / "design" / "lna.toml")
    core = design.load_core(ROOT / "design" / "lna.toml")
    text = (ROOT / "benches" / bench).read_text()
    for name, (model, values) in expectations(point, core)[bench].items():
        found_model, found = instance(text, name)
        assert found_model == model, f"{bench}: {name}"
        for key, value in values.items():
            assert found.get(key) == value, f"{bench}: {name} {key}={found.get(key)}, design {value}"
