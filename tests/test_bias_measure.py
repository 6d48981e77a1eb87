# ------------------------------------------------------------------------------
# test_bias_measure.py  ratio errors of the bias generator
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from vouko import design
from vouko.measure import MeasureError, figures
from vouko.measure import bias as measure
from vouko.sim.bias import ratio_limit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

RATIOS = {"comm":  {"i1": 2.0, "i2": 1.5, "i3": 1.5},
          "radar": {"i1": 2.0, "i2": 0.5, "i3": 1.5, "i4": 1.0}}
MODE_RATIOS = {"i1": 1.0, "i2": 1 / 3, "i3": 1.0}


def bench_figures(errors=None, i_ref=50e-6):
    """Bench figures whose ratios carry the given errors in percent (name: output_mode)."""
    errors = errors or {}
    values = {"i_ref_comm": i_ref, "i_ref_radar": i_ref, "i_start_comm": 1e-12,
              "i_start_radar": 1e-12, "i_i4_comm": 1e-9}
    for mode, ratios in RATIOS.items():
        for output, ratio in ratios.items():
            values[f"i_{output}_{mode}"] = i_ref * ratio * (1 + errors.get(f"{output}_{mode}", 0) / 100)
    return values


# ------------------------------------------------------------------------------
# Ratio errors
# ------------------------------------------------------------------------------

def test_exact_ratios_read_zero():
    errors = measure.ratio_errors(bench_figures(), RATIOS, MODE_RATIOS)
    assert set(errors) == {"i1_comm", "i2_comm", "i3_comm", "i1_radar", "i2_radar", "i3_radar",
                           "i4_radar", "i1_mode", "i2_mode", "i3_mode"}
    assert measure.ratio_err_pct(errors) == pytest.approx(0, abs=1e-9)


def test_mode_ratio_sees_an_error_common_to_one_mode():
    # i2 radar 3 % high against I_ref, comm exact: the mode ratio is 3 % high too
    errors = measure.ratio_errors(bench_figures({"i2_radar": 3}), RATIOS, MODE_RATIOS)
    assert errors["i2_radar"] == pytest.approx(3)
    assert errors["i2_mode"] == pytest.approx(3)
    assert errors["i2_comm"] == pytest.approx(0, abs=1e-9)


def test_mode_ratio_of_both_modes_low_cancels():
    errors = measure.ratio_errors(bench_figures({"i3_comm": -2, "i3_radar": -2}), RATIOS, MODE_RATIOS)
    assert errors["i3_mode"] == pytest.approx(0, abs=1e-9)
    assert measure.ratio_err_pct(errors) == pytest.approx(2)


@pytest.mark.parametrize("first, second", [(("i1_comm", "i1_radar"), ("i4_radar",)),
                                           (("i4_radar",), ("i1_comm", "i1_radar"))])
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


def test_start_current_is_the_larger_mode_in_percent():
    values = bench_figures()
    values["i_start_comm"], values["i_start_radar"] = 0.2e-6, 0.6e-6
    assert measure.start_pct(values) == pytest.approx(1.2)
    values["i_start_comm"], values["i_start_radar"] = 0.6e-6, 0.2e-6
    assert measure.start_pct(values) == pytest.approx(1.2)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["i_ref_radar", "i_i2_comm", "i_i4_radar", "i_start_comm"])
def test_missing_current_fails(name):
    values = bench_figures()
    del values[name]
    with pytest.raises(MeasureError, match=name):
        measure.ratio_errors(values, RATIOS, MODE_RATIOS)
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
    text = (CASES / "bias_sample01.log").read_text().replace("i_i2_radar = 2.5193649578e-05",
                                                            "i_i2_radar = 2.51936O9578e-05")
    with pytest.raises(MeasureError, match="not a figure"):
        measure.from_log(text, design.load(ROOT / "design" / "lna.toml"))


def test_empty_error_set_fails():
    with pytest.raises(MeasureError):
        measure.ratio_err_pct({})


# ------------------------------------------------------------------------------
# Recorded run
# ------------------------------------------------------------------------------

def test_recorded_sample_against_hand_arithmetic():
    # schematic, typ, mismatch sample 1 of the bias bench
    result = measure.from_log((CASES / "bias_sample01.log").read_text(),
                              design.load(ROOT / "design" / "lna.toml"))
    i_ref, i1 = 5.0377852477e-05, 1.0110962069e-04
    assert result["err_i1_comm_pct"] == pytest.approx((i1 / i_ref / 2 - 1) * 100)
    assert result["err_i1_comm_pct"] == pytest.approx(0.3513, abs=1e-4)
    assert result["err_i2_mode_pct"] == pytest.approx((2.5193649578e-05 / 7.5571855479e-05 * 3 - 1) * 100)
    assert result["ratio_err_pct"] == pytest.approx(0.3513, abs=1e-4)
    assert result["i4_off_pct"] == pytest.approx(8.8396299686e-10 / i_ref * 100)


# ------------------------------------------------------------------------------
# Bench against the design point
# ------------------------------------------------------------------------------

def test_bench_ratios_and_masters_follow_the_design_point():
    point = design.load(ROOT / "design" / "lna.toml")
    deck = (ROOT / "benches" / "bias.sp").read_text()
    params = dict(re.findall(r"(\w+)\s*=\s*([\d.]+)", re.search(r"^\.param (.*)$", deck, re.M).group(1)))
    ratios = point.ratios()
    assert float(params["r1"]) == pytest.approx(ratios["comm"]["i1"])
    assert float(params["r2c"]) == pytest.approx(ratios["comm"]["i2"])
    assert float(params["r2r"]) == pytest.approx(ratios["radar"]["i2"])
    assert float(params["r3"]) == pytest.approx(ratios["comm"]["i3"])
    assert float(params["r4"]) == pytest.approx(ratios["radar"]["i4"])

    for bench in ("bias.sp", "bias_startup.sp", "bias_headroom.sp"):
        text = (ROOT / "benches" / bench).read_text()
        for output, master in point.master.items():
            size = f"w={master.w:g}u l={master.l:g}u"
            model = f"sg13_lv_{master.type}"
            assert re.search(rf"{model} {re.escape(size)}", text), f"{bench}: master of {output}"
