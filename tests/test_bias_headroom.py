# ------------------------------------------------------------------------------
# test_bias_headroom.py  unit headroom and drain step from pin figures
# ------------------------------------------------------------------------------

import dataclasses
import tomllib
from pathlib import Path

import pytest

from vouko import design
from vouko.measure import MeasureError
from vouko.measure import headroom

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

COUNTS = {"ref": 4, "i2": 6, "i3_comm": 8, "i3_radar": 2, "i5": 4}
VDD, STEP, SLOPE, UNIT = 1.2, 0.05, 4e-7, 12.5e-6
VDSAT_P, VDSAT_N = 0.30, 0.25

# source-drain voltage of every pmos group and the level of i1, by mode
LEVELS = {
    "comm":  {"ref": 0.55, "i2": 0.60, "i3": 0.58, "i4": 0.68, "nb": 0.44, "i1": 0.55},
    "radar": {"ref": 0.55, "i2": 0.60, "i3": 0.58, "i4": 0.68, "i5": 0.62, "nb": 0.44, "i1": 0.55},
}


def bench_figures(levels=None):
    """Figures of a bench whose units follow I = UNIT + SLOPE (VSD - VSD of i2)."""
    levels = levels or LEVELS
    figures = {"pin_step_v": STEP}
    for mode, level in levels.items():
        def current(group, units):
            return units * (UNIT + SLOPE * (level[group] - level["i2"]))

        i3_units = COUNTS[f"i3_{mode}"]
        figures |= {
            f"vdd_{mode}": VDD, f"vdsat_p_{mode}": VDSAT_P, f"vdsat_n_{mode}": VDSAT_N,
            f"v_nb_{mode}": VDD - level["nb"], f"v_i1_{mode}": level["i1"],
            f"v_i2_{mode}": VDD - level["i2"], f"v_i4_{mode}": VDD - level["i4"],
            f"i_ref_{mode}": current("ref", COUNTS["ref"]),
            f"i_i2_{mode}": current("i2", COUNTS["i2"]),
            f"i_i3_{mode}": current("i3", i3_units),
            f"i_i2_step_{mode}": COUNTS["i2"] * (UNIT + SLOPE * STEP),
        }
        if mode == "radar":
            figures["i_i5_radar"] = current("i5", COUNTS["i5"])
    return figures


def moved(mode, group, value):
    levels = {name: dict(level) for name, level in LEVELS.items()}
    levels[mode][group] = value
    return levels


def own_limit(row, key):
    text = (ROOT / "signoff" / "lna.toml").read_text()
    rows = [spec for spec in tomllib.loads(text).get("spec", []) if spec.get("name") == row]
    assert len(rows) == 1, f"row {row} of signoff/lna.toml"
    return rows[0][key]


# ------------------------------------------------------------------------------
# Inference
# ------------------------------------------------------------------------------

# unit counts of trial 109 of the sizing study
POINT_COUNTS = {"ref": 8, "i2": 6, "i3_comm": 22, "i3_radar": 6, "i5": 6}

# pmos counts of the design point on which bias_headroom_typ.log was recorded
RECORDED_PMOS = {"ref": 4, "loop": 4, "sink": 2, "i2": 6, "i3": 2, "i3_comm": 6, "i4": 4, "i5": 4}


def test_unit_counts_follow_the_design_point():
    assert headroom.counts_of(design.load(ROOT / "design" / "lna.toml")) == POINT_COUNTS


def test_slope_is_per_unit_and_volt():
    assert headroom.unit_conductance(6e-5, 6e-5 + 6 * 2e-7 * 0.05, 0.05, 6) == pytest.approx(2e-7)


@pytest.mark.parametrize("stepped, step, units", [(5.9e-5, 0.05, 6), (6e-5, 0.05, 6), (6.1e-5, 0, 6),
                                                  (6.1e-5, 0.05, 0)])
def test_a_step_without_a_rising_current_fails(stepped, step, units):
    with pytest.raises(MeasureError):
        headroom.unit_conductance(6e-5, stepped, step, units)


@pytest.mark.parametrize("mode", ["comm", "radar"])
def test_inferred_drains_follow_a_linear_unit(mode):
    drains = headroom.drain_voltages(bench_figures(), COUNTS, mode)
    level = LEVELS[mode]
    expected = {"ref": level["ref"], "loop": level["nb"], "sink": VDD - level["i1"], "i2": level["i2"],
                "i3": level["i3"], "i4": level["i4"]}
    if mode == "radar":
        expected["i5"] = level["i5"]
    assert drains == pytest.approx(expected, abs=1e-9)


# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(("radar", "i5"), ("comm", "ref")),
                                           (("comm", "ref"), ("radar", "i5"))])
def test_least_room_is_found_in_either_order(first, second):
    levels = moved(*first, VDSAT_P + 0.1 + 0.020)
    levels[second[0]][second[1]] = VDSAT_P + 0.1 + 0.030
    assert headroom.headroom_mv(headroom.rooms(bench_figures(levels), COUNTS)) == pytest.approx(20)
    levels = moved(*first, VDSAT_P + 0.1 + 0.030)
    levels[second[0]][second[1]] = VDSAT_P + 0.1 + 0.020
    assert headroom.headroom_mv(headroom.rooms(bench_figures(levels), COUNTS)) == pytest.approx(20)


def test_nmos_units_count_from_the_level_of_i1():
    levels = moved("comm", "i1", VDSAT_N + 0.1 + 0.005)
    room = headroom.rooms(bench_figures(levels), COUNTS)
    assert room["ni1_comm"] == pytest.approx(0.005)
    assert room["nsink_comm"] == pytest.approx(0.005)
    assert headroom.headroom_mv(room) == pytest.approx(5)


@pytest.mark.parametrize("offset_mv, passes", [(0.1, True), (-0.1, False)])
def test_headroom_just_inside_and_past_its_row(offset_mv, passes):
    limit = own_limit("headroom", "min")
    levels = moved("radar", "i3", VDSAT_P + 0.1 + (limit + offset_mv) / 1000)
    value = headroom.headroom_mv(headroom.rooms(bench_figures(levels), COUNTS))
    assert (value >= limit) is passes


def test_empty_rooms_fail():
    with pytest.raises(MeasureError):
        headroom.headroom_mv({})


# ------------------------------------------------------------------------------
# Drain step of the switched units
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [0.010, -0.010])
def test_drain_step_reads_either_direction(shift):
    levels = moved("radar", "i3", LEVELS["comm"]["i3"] + shift)
    assert headroom.drain_step_mv(bench_figures(levels), COUNTS) == pytest.approx(10)


@pytest.mark.parametrize("offset_mv, passes", [(-0.1, True), (0.1, False)])
def test_drain_step_just_inside_and_past_its_row(offset_mv, passes):
    limit = own_limit("i3_drain_step", "max")
    levels = moved("radar", "i3", LEVELS["comm"]["i3"] - (limit + offset_mv) / 1000)
    assert (headroom.drain_step_mv(bench_figures(levels), COUNTS) <= limit) is passes


def test_drain_step_sees_a_shorted_level_shift():
    # RSHIFT shorted: the radar drain of the i3 units drops by the whole master step
    levels = moved("radar", "i3", LEVELS["comm"]["i3"] + 0.093)
    assert headroom.drain_step_mv(bench_figures(levels), COUNTS) == pytest.approx(93)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["pin_step_v", "i_i2_step_radar", "i_i5_radar", "v_nb_comm",
                                  "vdsat_p_radar", "i_ref_comm"])
def test_missing_figure_fails(name):
    figures = bench_figures()
    del figures[name]
    with pytest.raises(MeasureError, match=name):
        headroom.rooms(figures, COUNTS)


def test_garbled_log_fails():
    text = (CASES / "bias_headroom_typ.log").read_text()
    assert "i_i3_radar = 2.485328144652e-05" in text
    text = text.replace("i_i3_radar = 2.485328144652e-05", "i_i3_radar = 2.4853281OO652e-05")
    with pytest.raises(MeasureError, match="not a figure"):
        headroom.from_log(text, design.load(ROOT / "design" / "lna.toml"))


# ------------------------------------------------------------------------------
# Recorded run
# ------------------------------------------------------------------------------

def test_recorded_run_against_hand_arithmetic():
    # extracted lna_bias, typ, signoff sim of the headroom bench
    recorded = dataclasses.replace(design.load(ROOT / "design" / "lna.toml"), pmos=RECORDED_PMOS)
    result = headroom.from_log((CASES / "bias_headroom_typ.log").read_text(), recorded)
    slope = (7.467760116913e-05 - 7.457865278786e-05) / (0.05 * 6)
    drain = 1.2 - 6.075143526906e-01 + (2.485328144652e-05 / 2 - 7.457865278786e-05 / 6) / slope
    assert result["room_pi3_radar_mv"] == pytest.approx((drain - 2.975338701739e-01 - 0.1) * 1000)
    assert result["room_pi3_radar_mv"] == pytest.approx(185.45, abs=0.01)
    assert result["i3_drain_step_mv"] == pytest.approx(2.2607, abs=1e-3)
    assert result["headroom_mv"] == pytest.approx(137.96, abs=0.01)
