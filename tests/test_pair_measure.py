# ------------------------------------------------------------------------------
# test_pair_measure.py  pair offset, neutralisation and wiring figures
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from vouko import spice
from vouko.measure import MeasureError, figures
from vouko.measure import pair
from vouko.model import cmim
from vouko.prims import diff_pair
from vouko.sim import corners

ROOT     = Path(__file__).parent.parent
CASES    = Path(__file__).parent / "cases"
SIGNOFF  = ROOT / "signoff"
BENCHES  = ROOT / "benches"

FF     = 1e-15
STEP   = 0.01
JUDGED = ("pair.offset_pct", "pair.neut_balance_pct", "pair.neut_error_pct",
          "interdigitated_pair.offset_pct")

# recorded rf_pair run at typ; the error from the request counts the wiring
# written into tests/cases/rf_pair_cells.spice
TYP       = {"offset_pct":         0.0038342,
             "neut_balance_pct":   0.28829,
             "neut_error_pct":     0.090667}
WIRING_FF = {"cross_ab_wiring_ff": 4.3247,
             "cross_ba_wiring_ff": 4.4432}


def case():
    return (CASES / "pair_typ.log").read_text()


def extracted():
    """A netlist in the form of the extracted rf_pair, with chosen wiring."""
    return (CASES / "rf_pair_cells.spice").read_text()


def without(text, name):
    """The log with the line of one figure taken out."""
    edited = re.sub(rf"^{name} = .*\n", "", text, flags=re.MULTILINE)
    assert edited != text, f"{name} is not in the log"
    return edited


def log_of(**values):
    return "".join(f"{name} = {value!r}\n" for name, value in values.items())


def spec_rows():
    rows = []
    for name in ("prims.limits.toml", "prims.toml"):
        rows += tomllib.loads((SIGNOFF / name).read_text()).get("spec", [])
    return rows


def bounds():
    """Every min and max the prims sign-off puts on the single-run pair figures."""
    found = {(row["figure"], side, row[side]) for row in spec_rows() if row["figure"] in JUDGED
             for side in ("min", "max") if side in row}
    assert {figure for figure, _, _ in found} == set(JUDGED), "a pair figure has no bound"
    return sorted(found)


def within(value, side, limit):
    return value <= limit if side == "max" else value >= limit


# ------------------------------------------------------------------------------
# Figures at a chosen value
# ------------------------------------------------------------------------------

def offset_figure(value, sign):
    i_b = 146e-6
    return abs(pair.offset_pct(i_b * (1 + sign * value / 100), i_b))


def balance_figure(value, sign):
    mean = 40 * FF
    return pair.neut(mean * (1 + sign * value / 200), mean * (1 - sign * value / 200), 40 * FF)[0]


def error_figure(value, sign):
    # the other side sits at half the error, so this side sets the figure
    requested, wiring_ab, wiring_ba = 40 * FF, 3.7 * FF, 4.0 * FF
    cross_ab = (requested + wiring_ab) * (1 + sign * value / 100)
    cross_ba = (requested + wiring_ba) * (1 - sign * value / 200)
    return pair.neut(cross_ab, cross_ba, requested, wiring_ab, wiring_ba)[1]


MEASURES = {"offset_pct":       offset_figure,
            "neut_balance_pct": balance_figure,
            "neut_error_pct":   error_figure}


# ------------------------------------------------------------------------------
# Sign-off bounds
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("figure, side, limit", bounds())
@pytest.mark.parametrize("sign", [+1, -1])
def test_just_past_the_bound(figure, side, limit, sign):
    value = limit + STEP if side == "max" else limit - STEP
    result = MEASURES[figure.split(".", 1)[1]](value, sign)
    assert result == pytest.approx(value, abs=1e-9)
    assert not within(result, side, limit)


@pytest.mark.parametrize("figure, side, limit", bounds())
@pytest.mark.parametrize("sign", [+1, -1])
def test_just_inside_the_bound(figure, side, limit, sign):
    value = limit - STEP if side == "max" else limit + STEP
    result = MEASURES[figure.split(".", 1)[1]](value, sign)
    assert result == pytest.approx(value, abs=1e-9)
    assert within(result, side, limit)


def test_post_gives_every_figure_the_sign_off_judges():
    benches = {bench["name"] for bench in tomllib.loads((SIGNOFF / "prims.toml").read_text())["bench"]
               if bench["post"].endswith("vouko.bench pair")}
    judged = {row["figure"] for row in spec_rows() if row["figure"].split(".")[0] in benches}
    given = {f"pair.{name}" for name in pair.from_log(case(), extracted())}
    given |= {f"interdigitated_pair.{name}" for name in pair.from_log(without(case(), "neut_requested"))}
    assert judged and judged <= given


def test_offset_keeps_its_sign_for_the_mismatch_row():
    result = pair.from_log(log_of(i_a=99e-6, i_b=100e-6))
    assert result["offset_signed_pct"] == pytest.approx(-1.0)
    assert result["offset_pct"] == pytest.approx(1.0)


# ------------------------------------------------------------------------------
# Worse side of the neutralisation
# ------------------------------------------------------------------------------

# cross capacitance and its own wiring in fF, worse side first
@pytest.mark.parametrize("worse, better", [
    ((44.0, 3.0), (41.0, 0.5)),
    ((38.0, 1.0), (42.0, 1.0)),
    ((48.0, 4.0), (40.0, 0.0)),
])
@pytest.mark.parametrize("worse_first", [True, False])
def test_neut_error_is_set_by_the_worse_side(worse, better, worse_first):
    expected = abs(worse[0] / (40 + worse[1]) - 1) * 100
    assert expected > abs(better[0] / (40 + better[1]) - 1) * 100

    first, second = (worse, better) if worse_first else (better, worse)
    balance, error = pair.neut(first[0] * FF, second[0] * FF, 40 * FF, first[1] * FF, second[1] * FF)
    assert error == pytest.approx(expected)
    assert balance == pytest.approx(abs(worse[0] - better[0]) / ((worse[0] + better[0]) / 2) * 100)


def test_each_cross_capacitance_meets_its_own_wiring():
    own = pair.neut(44 * FF, 41 * FF, 40 * FF, 3 * FF, 0.5 * FF)[1]
    crossed = pair.neut(44 * FF, 41 * FF, 40 * FF, 0.5 * FF, 3 * FF)[1]
    assert own == pytest.approx((44 / 43 - 1) * 100)
    assert crossed == pytest.approx((44 / 40.5 - 1) * 100)


@pytest.mark.parametrize("cross_ab, cross_ba, netlist", [
    (44 * FF, 41 * FF, "C1 da gb 3f\nC2 db ga 0.5f\n"),
    (41 * FF, 44 * FF, "C1 da gb 0.5f\nC2 db ga 3f\n"),
])
def test_from_log_reads_the_wiring_of_each_cross_path(cross_ab, cross_ba, netlist):
    text = log_of(i_a=1e-4, i_b=1e-4, cross_ab=cross_ab, cross_ba=cross_ba, neut_requested=40 * FF)
    result = pair.from_log(text, f".subckt rf_pair da db ga gb s vss\n{netlist}.ends rf_pair\n")
    assert result["neut_error_pct"] == pytest.approx((44 / 43 - 1) * 100)
    assert result["neut_balance_pct"] == pytest.approx(3 / 42.5 * 100)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def garbled(text, old, new):
    assert old in text, f"{old!r} is not in the log"
    return text.replace(old, new)


@pytest.mark.parametrize("edit, netlist, reason", [
    (lambda text: without(text, "i_b"), "extracted", "i_b"),
    (lambda text: garbled(text, "cross_ab = 4.4284512277e-14", "cross_ab = 4.4284512277e-14fF"),
     "extracted", "cross_ab"),
    (lambda text: garbled(text, "i_a = 1.4585017418e-04", "i_a = 1.46e-04 A"), "extracted", "i_a"),
    (lambda text: without(text, "cross_ab"), "extracted", "cross_ab"),
    (lambda text: text, "none", "netlist"),
    (lambda text: text, "no value", "no two nodes"),
    (lambda text: text, "empty", "no .subckt"),
    (lambda text: text, "cut", "no .subckt"),
])
def test_from_log_rejects_missing_or_garbled_input(edit, netlist, reason):
    lines = extracted().splitlines(keepends=True)
    netlists = {"extracted": extracted(), "none": None, "no value": "C1 da gb\n", "empty": "",
                "cut": "".join(line for line in lines if not line.lower().startswith(".subckt"))}
    with pytest.raises(MeasureError, match=reason):
        pair.from_log(edit(case()), netlists[netlist])


@pytest.mark.parametrize("i_a, i_b, reason", [
    (0.0, 146e-6, "no current"),
    (146e-6, 0.0, "no current"),
    (146e-6, -146e-6, "opposite"),
    (-146e-6, 146e-6, "opposite"),
])
def test_offset_rejects_dead_or_reversed_sides(i_a, i_b, reason):
    with pytest.raises(MeasureError, match=reason):
        pair.offset_pct(i_a, i_b)


@pytest.mark.parametrize("cross_ab, cross_ba, requested, wiring_ab, wiring_ba, reason", [
    (40, 40, 0, 0, 0, "must be positive"),
    (40, 40, -40, 0, 0, "must be positive"),
    (40, 40, 40, -1, 0, "negative"),
    (40, 40, 40, 0, -1, "negative"),
    (0, 0, 40, 0, 0, "positive mean"),
    (-44, 41, 40, 0, 0, "positive mean"),
    (41, -44, 40, 0, 0, "positive mean"),
])
def test_neut_rejects_bad_input(cross_ab, cross_ba, requested, wiring_ab, wiring_ba, reason):
    with pytest.raises(MeasureError, match=reason):
        pair.neut(cross_ab * FF, cross_ba * FF, requested * FF, wiring_ab * FF, wiring_ba * FF)


@pytest.mark.parametrize("line, reason", [
    ("C1 da gb", "no two nodes"),
    ("C1 da gb 2.8x15", "not a SPICE number"),
    ("C1 da gb fF", "not a SPICE number"),
    ("C1 da gb {cwire}", "not a SPICE number"),
    ("C1 da gb 2,8f", "not a SPICE number"),
])
def test_wiring_rejects_a_capacitor_without_a_value(line, reason):
    with pytest.raises(MeasureError, match=reason):
        pair.wiring(line + "\n", "da", "gb")


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

def test_wiring_counts_every_piece_of_a_net():
    netlist = "C1 da__label4xt5 gb__label5xt0 1f\nC2 da gb__label5xt1 2f\nC3 da__x gb 4f\n"
    assert pair.wiring(netlist, "da", "gb") == pytest.approx(7 * FF)


def test_wiring_counts_both_node_orders():
    netlist = "C1 da gb 1f\nc2 gb__a da__b 2f\n"
    assert pair.wiring(netlist, "da", "gb") == pytest.approx(3 * FF)
    assert pair.wiring(netlist, "gb", "da") == pytest.approx(3 * FF)


def test_wiring_leaves_out_other_nets_and_elements():
    netlist = "\n".join([
        "* C0 da gb 9f",
        "C1 da ga 1f",
        "C2 db gb 1f",
        "C3 da vss 1f",
        "C4 da_x gb 1f",
        "C5 da__a da__b 1f",
        "R1 da gb 1k",
        "XCN1 da gb cap_cmim w=5.11u l=5.11u m=1",
        "C6 da gb 2f",
    ]) + "\n"
    assert pair.wiring(netlist, "da", "gb") == pytest.approx(2 * FF)


@pytest.mark.parametrize("value", ["2.8e-15", "2.8f", "2.8fF", "0.0028p", "2800a", "2.8F"])
def test_wiring_reads_spice_values(value):
    assert pair.wiring(f"C1 da gb {value}\n", "da", "gb") == pytest.approx(2.8 * FF)


def test_wiring_joins_continuation_lines():
    assert pair.wiring("C1 da gb\n+ 2.8f\n", "da", "gb") == pytest.approx(2.8 * FF)


@pytest.mark.parametrize("drain, gate, expected", [("da", "gb", 4.3247), ("db", "ga", 4.4432)])
def test_wiring_of_the_pair_netlist(drain, gate, expected):
    assert pair.wiring(extracted(), drain, gate) / FF == pytest.approx(expected, abs=1e-3)


# ------------------------------------------------------------------------------
# Bench log
# ------------------------------------------------------------------------------

def test_from_log_of_the_typ_run():
    result = pair.from_log(case(), extracted())
    assert {name: result[name] for name in TYP} == pytest.approx(TYP, rel=1e-4)
    assert {name: result[name] for name in WIRING_FF} == pytest.approx(WIRING_FF, abs=1e-3)
    assert result["offset_signed_pct"] == pytest.approx(TYP["offset_pct"], rel=1e-4)


def test_from_log_without_a_request_needs_no_netlist():
    result = pair.from_log(without(case(), "neut_requested"))
    assert set(result) == {"offset_pct", "offset_signed_pct"}
    assert result["offset_pct"] == pytest.approx(TYP["offset_pct"], rel=1e-4)


# ------------------------------------------------------------------------------
# Post
# ------------------------------------------------------------------------------

def post(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, "-m", "vouko.bench", "pair"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_post_prints_the_figures(tmp_path):
    (tmp_path / "run.log").write_text(case())
    (tmp_path / "cells.spice").write_text(extracted())
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr

    lines = result.stdout.splitlines()
    assert lines and all(re.fullmatch(r"[a-z_]+ = \S+", line) for line in lines)
    printed = figures.parse(result.stdout)
    assert {name: printed[name] for name in TYP} == pytest.approx(TYP, rel=1e-4)


def test_post_names_a_missing_netlist(tmp_path):
    (tmp_path / "run.log").write_text(case())
    result = post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    error = result.stderr.strip()
    assert "netlist" in error and "\n" not in error


def test_post_fails_without_a_run_log(tmp_path):
    (tmp_path / "cells.spice").write_text(extracted())
    result = post(tmp_path)
    assert result.returncode == 1
    assert "run.log" in result.stderr


# ------------------------------------------------------------------------------
# Hand check in ngspice
# ------------------------------------------------------------------------------

@pytest.mark.sim
def test_bench_cross_capacitance_matches_the_plate(tmp_path):
    cell = diff_pair("8u", "0.13u", 8, "ABBA", "cmim:40f", name="rf_pair")
    netlist = tmp_path / "rf_pair.spice"
    netlist.write_text(cell.netlist)
    corner = corners.load(SIGNOFF / "prims.limits.toml")["typ"]
    deck = "\n".join(["* rf_pair cross capacitance hand check",
                      *corner.header(),
                      f".include {netlist}",
                      (BENCHES / "pair.sp").read_text()])

    result = pair.from_log(spice.run(deck, tmp_path / "run").log, cell.netlist)
    plate_ff = cmim.capacitance_ff(*cell.recipe["plate_um"])
    assert result["cross_ab_ff"] == pytest.approx(plate_ff, rel=0.1)
    assert result["cross_ba_ff"] == pytest.approx(plate_ff, rel=0.1)
    assert result["offset_pct"] < 0.1
