# ------------------------------------------------------------------------------
# test_loop.py  loop gain by Tian's method and its phase margin
# ------------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from vouko import spice
from vouko.measure import MeasureError
from vouko.measure import loop

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

GAIN, POLE1, POLE2 = 1000.0, 1e3, 1e6
FREQUENCY = np.logspace(0, 9, 361)


def closed_form(gain=GAIN, pole1=POLE1, pole2=POLE2):
    """Crossing in Hz and phase margin in degrees of gain / ((1 + jf/pole1)(1 + jf/pole2))."""
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    return crossing, margin


def runs(gain=GAIN, load=0.0, frequency=FREQUENCY):
    """Both runs of Tian's method on a cut whose driving side is 1 S with a pole at
    POLE2, fed by gain / (1 + jf/POLE1) from the loaded side, which has load S."""
    s = 2j * np.pi * frequency
    y11 = 1 + s / (2 * np.pi * POLE2)
    y12 = gain / (1 + s / (2 * np.pi * POLE1))
    y22 = load * np.ones_like(s)
    results = []
    for voltage, current in ((1, 0), (0, 1)):
        v, i = np.empty_like(s), np.empty_like(s)
        for k in range(s.size):
            # unknowns: driving side voltage, loaded side voltage, current across the cut
            matrix = np.array([[-1, 1, 0], [y11[k], y12[k], 1], [0, y22[k], -1]])
            v[k], _, i[k] = np.linalg.solve(matrix, [voltage, current, 0])
        results.append((v, i))
    return results


def own_limit(row, key):
    text = (ROOT / "signoff" / "lna.toml").read_text()
    rows = [spec for spec in tomllib.loads(text).get("spec", []) if spec.get("name") == row]
    assert len(rows) == 1, f"row {row} of signoff/lna.toml"
    return rows[0][key]


# ------------------------------------------------------------------------------
# Known loops
# ------------------------------------------------------------------------------

def test_two_pole_loop_against_its_closed_form():
    voltage_run, current_run = runs()
    gain = loop.tian(voltage_run, current_run)
    expected = GAIN / ((1 + 1j * FREQUENCY / POLE1) * (1 + 1j * FREQUENCY / POLE2))
    assert np.allclose(gain, expected, rtol=1e-9)
    margin, crossing = loop.phase_margin(FREQUENCY, gain)
    crossing_expected, margin_expected = closed_form()
    assert margin == pytest.approx(margin_expected, abs=0.1)
    assert crossing == pytest.approx(crossing_expected, rel=0.01)


def test_load_on_the_cut_is_part_of_the_loop():
    # a 1 S load halves the gain and splits the pole of the driving side
    gain = loop.tian(*runs(load=1.0))
    expected = GAIN / ((1 + 1j * FREQUENCY / POLE1) * (2 + 1j * FREQUENCY / POLE2))
    assert np.allclose(gain, expected, rtol=1e-9)
    margin, _ = loop.phase_margin(FREQUENCY, gain)
    assert margin == pytest.approx(closed_form(GAIN / 2, POLE1, 2 * POLE2)[1], abs=0.1)


@pytest.mark.parametrize("margin_deg, passes", [(45.1, True), (44.9, False)])
def test_margin_just_inside_and_past_its_row(margin_deg, passes):
    # one pole at 1 Hz and a second placed for the wanted margin at the crossing
    limit = own_limit("drain_loop_margin", "min")
    target = limit + (margin_deg - 45)
    crossing = 1e4
    pole2 = crossing / math.tan(math.radians(90 - target))
    gain = math.sqrt((1 + crossing ** 2) * (1 + (crossing / pole2) ** 2))
    frequency = np.logspace(-1, 8, 2001)
    values = gain / ((1 + 1j * frequency) * (1 + 1j * frequency / pole2))
    margin, _ = loop.phase_margin(frequency, values)
    assert bool(margin >= limit) is passes


@pytest.mark.parametrize("phases", [(-100, -120, -150), (-150, -120, -100)])
def test_smallest_margin_over_every_crossing_in_either_order(phases):
    # the gain crosses 0 dB three times, at three phases
    magnitude = np.array([10, 10, 0.5, 0.5, 2, 2, 0.5, 0.5])
    first, second, third = phases
    phase = np.array([0, first, first, second, second, third, third, third], float)
    frequency = np.logspace(0, 7, 8)
    values = magnitude * np.exp(1j * np.radians(phase))
    margin, _ = loop.phase_margin(frequency, values)
    assert margin == pytest.approx(30, abs=1e-9)


# ------------------------------------------------------------------------------
# Loops without a margin to read
# ------------------------------------------------------------------------------

def test_gain_that_never_reaches_0_db_fails():
    gain = loop.tian(*runs(gain=0.5))
    with pytest.raises(MeasureError, match="never crosses 0 dB"):
        loop.phase_margin(FREQUENCY, gain)


def test_gain_still_above_0_db_at_the_end_of_the_sweep_fails():
    frequency = FREQUENCY[FREQUENCY < 1e5]
    gain = loop.tian(*runs(frequency=frequency))
    with pytest.raises(MeasureError, match="stays above 0 dB"):
        loop.phase_margin(frequency, gain)


def test_positive_feedback_fails():
    gain = loop.tian(*runs(gain=-GAIN))
    with pytest.raises(MeasureError, match="not negative feedback"):
        loop.phase_margin(FREQUENCY, gain)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_runs_of_unequal_length_fail():
    voltage_run, current_run = runs()
    with pytest.raises(MeasureError, match="differ in length"):
        loop.tian(voltage_run, (current_run[0][:-1], current_run[1][:-1]))


@pytest.mark.parametrize("spoil", ["nan", "text", "short"])
def test_garbled_runs_fail(spoil):
    (v, i), current_run = runs()
    v = v.copy()
    if spoil == "nan":
        v[7] = np.nan
    elif spoil == "text":
        v = ["1"] * v.size
    else:
        v, i = v[:1], i[:1]
    with pytest.raises(MeasureError):
        loop.tian((v, i), current_run)


@pytest.mark.parametrize("frequency", [FREQUENCY[::-1], np.where(FREQUENCY > 1e4, FREQUENCY, -1.0),
                                       FREQUENCY[:-1]])
def test_bad_frequency_fails(frequency):
    gain = loop.tian(*runs())
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, gain)


def test_garbled_bench_file_fails(tmp_path):
    text = (CASES / "loop_typ_comm_voltage.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "voltage.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        loop.mode_figures(tmp_path / "voltage.txt", CASES / "loop_typ_comm_current.txt")


def test_bench_file_without_the_cut_current_fails(tmp_path):
    lines = (CASES / "loop_typ_comm_voltage.txt").read_text().splitlines()
    cut = [" ".join(line.split()[:3]) for line in lines]
    (tmp_path / "voltage.txt").write_text("\n".join(cut) + "\n")
    with pytest.raises(MeasureError, match="i\\(vinj\\)"):
        loop.mode_figures(tmp_path / "voltage.txt", CASES / "loop_typ_comm_current.txt")


def test_missing_bench_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        loop.figures(tmp_path)


# ------------------------------------------------------------------------------
# Recorded run and ngspice
# ------------------------------------------------------------------------------

def test_recorded_run_of_the_drain_amplifier():
    # extracted lna_bias, typ, signoff sim of the loop bench, comm mode
    values = loop.mode_figures(CASES / "loop_typ_comm_voltage.txt", CASES / "loop_typ_comm_current.txt")
    assert values["pm_deg"] == pytest.approx(62.3318, abs=1e-3)
    assert values["crossing_hz"] == pytest.approx(5.07363e6, rel=1e-5)
    assert values["dc_db"] == pytest.approx(58.4086, abs=1e-3)


@pytest.mark.sim
def test_two_pole_loop_in_ngspice(tmp_path):
    run = spice.run((CASES / "loop_two_pole.cir").read_text(), tmp_path)
    values = loop.mode_figures(run.folder / "loop_comm_voltage.txt", run.folder / "loop_comm_current.txt")
    crossing, margin = closed_form()
    assert values["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert values["crossing_hz"] == pytest.approx(crossing, rel=0.01)
    assert values["dc_db"] == pytest.approx(60, abs=0.01)


@pytest.mark.sim
@pytest.mark.parametrize("corner_name", ["typ", "slow", "fast"])
def test_drain_loop_margin_on_the_schematic(tmp_path, monkeypatch, corner_name):
    # stands in for the drain_loop_margin row while the rc extraction of lna_bias is not repeatable
    from vouko.blocks import lna_bias
    from vouko.sim import corners
    from vouko.sim import lna as lna_sim

    root = Path(__file__).resolve().parent.parent
    monkeypatch.chdir(root)
    netlist = lna_bias.write(tmp_path / "lna_bias.spice")
    corner = corners.pick([corner_name])[0]
    bench = (root / "benches/bias_loop.sp").read_text()
    run = spice.run(lna_sim.deck("loop", bench, corner, netlist), tmp_path / "run")
    assert loop.figures(run.folder)["phase_margin_deg"] >= 45
