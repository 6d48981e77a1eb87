# ------------------------------------------------------------------------------
# test_measure.py  figure parsing and mirror ratio error
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from vouko.measure import MeasureError, figures, mirror

CASES = Path(__file__).parent / "cases"
SIGNOFF = Path(__file__).parent.parent / "signoff"

# seed 7 of the 1:2:2:4 bench
SEED07 = {"i_out1": -1.313955195, "i_out2": -4.63291173, "i_out3": -3.3829184775}


def case(name):
    return (CASES / name).read_text()


def ratio_limits():
    """Every ratio-error bound of the prims sign-off, locked rows and own rows."""
    rows = []
    for name in ("prims.limits.toml", "prims.toml"):
        spec = tomllib.loads((SIGNOFF / name).read_text())
        rows += [row for row in spec.get("spec", []) if row["figure"].endswith(".ratio_err_pct")]
    limits = sorted({row["max"] for row in rows})
    assert limits, "no ratio-error row in the prims sign-off"
    return limits


def currents_for(errors, ratios, i_ref=10e-6):
    """Output currents that give the stated ratio errors in percent."""
    currents = {"i_ref": i_ref}
    for name, error in errors.items():
        currents[name] = i_ref * ratios[name] * (1 + error / 100)
    return currents


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_parse_reads_figures_and_passes_over_chatter():
    values = figures.parse(case("mirror_seed07.log"))
    assert values["i_ref"] == 1e-05
    assert values["i_out3"] == 3.8646832609e-05
    assert values["ratio_out3"] == 4.0
    assert "Stack" not in values
    assert len(values) == 8


def test_parse_accepts_dotted_names_and_repeats_of_one_value():
    assert figures.parse("gain.db = 3\ngain.db = 3.0\n") == {"gain.db": 3.0}


def test_parse_rejects_a_name_printed_with_two_values():
    with pytest.raises(MeasureError, match="i_out1"):
        figures.parse("i_out1 = 1e-05\ni_out1 = 2e-05\n")


@pytest.mark.parametrize("line", ["i_out1 = 9.9e-06x", "i_out1 = nan", "i_out1 =",
                                  "i_out1 = inf", "i_out1 = 1e999", "i_out1 = 1_0"])
def test_parse_rejects_a_garbled_figure(line):
    text = case("mirror_seed07.log").replace("i_out1 = 1.9737208961e-05", line)
    with pytest.raises(MeasureError, match="i_out1"):
        figures.parse(text)


# ------------------------------------------------------------------------------
# Ratio errors
# ------------------------------------------------------------------------------

def test_ratio_errors_are_signed():
    ratios = {"i_out1": 2, "i_out2": 4}
    currents = {"i_ref": 10e-6, "i_out1": 20.2e-6, "i_out2": 39.6e-6}
    errors = mirror.ratio_errors(currents, ratios)
    assert errors["i_out1"] == pytest.approx(1.0)
    assert errors["i_out2"] == pytest.approx(-1.0)


def test_ratio_errors_of_sinking_currents():
    currents = {"i_ref": -10e-6, "i_out1": -20.2e-6}
    assert mirror.ratio_errors(currents, {"i_out1": 2})["i_out1"] == pytest.approx(1.0)


@pytest.mark.parametrize("limit", ratio_limits())
@pytest.mark.parametrize("sign", [+1, -1])
def test_just_past_the_limit(sign, limit):
    ratios = {"i_out1": 2, "i_out2": 4}
    currents = currents_for({"i_out1": sign * (limit + 0.01), "i_out2": sign * (limit - 0.01)},
                            ratios)

    errors = mirror.ratio_errors(currents, ratios)
    assert errors["i_out1"] == pytest.approx(sign * (limit + 0.01), abs=1e-9)
    assert errors["i_out2"] == pytest.approx(sign * (limit - 0.01), abs=1e-9)
    assert abs(errors["i_out1"]) > limit
    assert abs(errors["i_out2"]) <= limit

    worst = mirror.ratio_err_pct(currents, ratios)
    assert worst == pytest.approx(limit + 0.01, abs=1e-9)
    assert worst > limit


@pytest.mark.parametrize("limit", ratio_limits())
def test_just_inside_the_limit(limit):
    ratios = {"i_out1": 2, "i_out2": 4}
    currents = currents_for({"i_out1": limit - 0.01, "i_out2": -(limit - 0.01)}, ratios)
    worst = mirror.ratio_err_pct(currents, ratios)
    assert worst == pytest.approx(limit - 0.01, abs=1e-9)
    assert worst <= limit


@pytest.mark.parametrize("errors, worst", [
    ({"i_out1": 3.0, "i_out2": 5.0}, 5.0),
    ({"i_out1": 5.0, "i_out2": 3.0}, 5.0),
    ({"i_out1": 3.0, "i_out2": -5.0}, 5.0),
    ({"i_out1": -5.0, "i_out2": 3.0}, 5.0),
    ({"i_out1": 5.0, "i_out2": -3.0}, 5.0),
    ({"i_out1": -3.0, "i_out2": 5.0}, 5.0),
])
def test_worst_output_is_picked_in_either_order(errors, worst):
    ratios = {"i_out1": 2, "i_out2": 2}
    assert mirror.ratio_err_pct(currents_for(errors, ratios), ratios) == pytest.approx(worst)


@pytest.mark.parametrize("currents, ratios, reason", [
    ({"i_out1": 2e-5}, {"i_out1": 2}, "i_ref"),
    ({"i_ref": 1e-5}, {"i_out1": 2}, "i_out1"),
    ({"i_ref": 0.0, "i_out1": 2e-5}, {"i_out1": 2}, "zero"),
    ({"i_ref": 1e-5, "i_out1": -2e-5}, {"i_out1": 2}, "opposite"),
    ({"i_ref": 1e-5, "i_out1": 2e-5}, {"i_out1": 0}, "positive"),
    ({"i_ref": 1e-5, "i_out1": 2e-5}, {"i_out1": -2}, "positive"),
    ({"i_ref": 1e-5, "i_out1": 2e-5}, {}, "no output"),
])
def test_ratio_errors_reject_bad_input(currents, ratios, reason):
    with pytest.raises(MeasureError, match=reason):
        mirror.ratio_errors(currents, ratios)


# ------------------------------------------------------------------------------
# Bench logs
# ------------------------------------------------------------------------------

def test_from_log_of_a_bench():
    text = case("mirror_seed07.log")
    assert mirror.errors_from_log(text) == pytest.approx(SEED07)
    assert mirror.from_log(text) == pytest.approx(4.63291173)


@pytest.mark.parametrize("name, reason", [
    ("mirror_no_ratio.log", "design ratio"),
    ("mirror_no_current.log", "i_out2"),
])
def test_from_log_fails_on_a_missing_line(name, reason):
    with pytest.raises(MeasureError, match=reason):
        mirror.from_log(case(name))


def test_from_log_fails_on_a_current_without_ratio():
    text = case("mirror_seed07.log").replace("ratio_out3 = 4.0000000000e+00\n", "")
    with pytest.raises(MeasureError, match="i_out3"):
        mirror.from_log(text)


def test_from_log_fails_on_a_garbled_line():
    text = case("mirror_seed07.log").replace("i_out1 = 1.9737208961e-05", "i_out1 = 9.9e-06x")
    with pytest.raises(MeasureError, match="i_out1"):
        mirror.from_log(text)
