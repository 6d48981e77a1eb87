# ------------------------------------------------------------------------------
# test_rf_measure.py  S-parameter, noise and compression figures
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from vouko import spice
from vouko.measure import MeasureError
from vouko.measure import compression, noise, sparams

CASES = Path(__file__).parent / "cases"
Z0    = 50.0

# mixed-mode transform written out here, apart from the one under test
SPLIT = np.array([[1, -1, 0,  0],
                  [0,  0, 1, -1],
                  [1,  1, 0,  0],
                  [0,  0, 1,  1]]) / math.sqrt(2)


def series(ohm):
    return np.array([[1, ohm], [0, 1]], dtype=complex)


def shunt(ohm):
    return np.array([[1, 0], [1 / ohm, 1]], dtype=complex)


def two_port(*stages, z0=Z0):
    """S-matrix (1, 2, 2) of a cascade of ABCD stages."""
    (a, b), (c, d) = np.linalg.multi_dot(stages) if len(stages) > 1 else stages[0]
    total = a + b / z0 + c * z0 + d
    s = np.array([[a + b / z0 - c * z0 - d, 2 * (a * d - b * c)],
                  [2, -a + b / z0 - c * z0 + d]]) / total
    return s[np.newaxis]


def pad(loss):
    """S-matrix of a matched attenuator of voltage loss 1/loss."""
    return np.array([[[0, loss], [loss, 0]]], dtype=complex)


def single_ended(sdd, scc, sdc=None, scd=None):
    """Four-port S-matrix (1, 4, 4) from its mixed-mode blocks."""
    zero = np.zeros((2, 2))
    mixed = np.block([[sdd, zero if sdc is None else sdc],
                      [zero if scd is None else scd, scc]])
    return (SPLIT.T @ mixed @ SPLIT)[np.newaxis]


def vectors_of(s):
    return {f"s_{row + 1}_{column + 1}": s[:, row, column] for row in range(4) for column in range(4)}


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

# rf_four_port.txt and rf_two_scales.txt are written by ngspice 45 from the
# decks of the same name in tests/cases (ngspice -b rf_four_port.cir).

def test_read_wrdata_of_an_sp_run():
    frequency, vectors = sparams.read_wrdata(CASES / "rf_four_port.txt")
    assert frequency.tolist() == [1e9, 2e9, 3e9]
    assert len(vectors) == 16
    assert vectors["s_1_1"][0] == pytest.approx(-6.78882678e-03)
    assert vectors["s_1_3"].dtype == complex


def test_read_wrdata_takes_text_and_real_vectors():
    text = (" time  v(out)  v(in)  v(in)\n"
            " 0.0   1.0     2.0    3.0\n"
            " 1e-9  -1.0    4.0   -5.0\n")
    time, vectors = sparams.read_wrdata(text)
    assert time.tolist() == [0.0, 1e-9]
    assert vectors["v(out)"].tolist() == [1.0, -1.0]
    assert vectors["v(in)"].tolist() == [2 + 3j, 4 - 5j]


def edit(line, column, text):
    lines = (CASES / "rf_four_port.txt").read_text().splitlines()
    fields = lines[line].split()
    fields[column] = text
    lines[line] = " ".join(fields)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, reason", [
    (edit(2, 3, "1.5658e-0x"), "line 3 is garbled"),
    (edit(2, 3, "nan"), "line 3 is garbled"),
    (edit(2, 3, "1.7e+999"), "line 3 is garbled"),
    (edit(3, 3, "1.5658e-01 0.0"), "line 4 has 34 columns"),
    (edit(0, 0, "s_0_0"), "no scale column"),
    (edit(0, 3, "frequency"), "repeated"),
    (edit(0, 3, "s_1_1"), "s_1_1 is written twice"),
    (edit(3, 0, "1.5e9"), "does not rise"),
    ("1.0 2.0 3.0\n", "no header line"),
    (" frequency  v(out)\n", "no data"),
    (" frequency\n 1e9\n", "no vector"),
    ("\n\n", "empty"),
])
def test_read_wrdata_rejects_a_bad_file(text, reason):
    with pytest.raises(MeasureError, match=reason):
        sparams.read_wrdata(text)


def test_read_wrdata_rejects_one_scale_per_vector():
    with pytest.raises(MeasureError, match="wr_singlescale"):
        sparams.read_wrdata(CASES / "rf_two_scales.txt")


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt does not exist"):
        sparams.read_wrdata(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Four-port and mixed mode
# ------------------------------------------------------------------------------

def test_four_port_places_every_vector():
    vectors = {f"S_{row}_{column}": np.array([10 * row + column, 0]) for row in range(1, 5)
               for column in range(1, 5)}
    s = sparams.four_port(vectors)
    assert s.shape == (2, 4, 4)
    assert s[0, 2, 0] == 31
    assert s[0, 0, 3] == 14


@pytest.mark.parametrize("change, reason", [
    (lambda vectors: vectors.pop("s_4_2"), "missing: s_4_2"),
    (lambda vectors: vectors.update(s_2_3=np.zeros(2)), "s_2_3 holds 2 points"),
    (lambda vectors: vectors.update(s_2_3=np.array([0, np.inf, 0])), "s_2_3 holds a non-finite"),
    (lambda vectors: vectors.update(s_2_3=np.array(["a", "b", "c"])), "s_2_3 is not"),
])
def test_four_port_rejects_bad_vectors(change, reason):
    vectors = vectors_of(np.zeros((3, 4, 4), dtype=complex))
    change(vectors)
    with pytest.raises(MeasureError, match=reason):
        sparams.four_port(vectors)


def test_symmetric_pair_gives_its_own_two_port():
    half = np.array([[0.1 + 0.2j, 0.05], [2.0 - 1.0j, -0.3j]])
    s = np.zeros((1, 4, 4), dtype=complex)
    for first, second in ((0, 2), (1, 3)):
        s[0, first, first], s[0, first, second] = half[0]
        s[0, second, first], s[0, second, second] = half[1]

    sdd, scc, sdc, scd = sparams.mixed_mode(s)
    assert np.allclose(sdd[0], half)
    assert np.allclose(scc[0], half)
    assert np.allclose(sdc, 0)
    assert np.allclose(scd, 0)


def test_one_sided_path_converts_modes():
    # only input p reaches output p: every mixed-mode transmission is half of it
    s = np.zeros((1, 4, 4), dtype=complex)
    s[0, 2, 0] = s[0, 0, 2] = 0.8j
    sdd, scc, sdc, scd = sparams.mixed_mode(s)
    for block in (sdd, scc, sdc, scd):
        assert block[0, 1, 0] == pytest.approx(0.4j)
        assert block[0, 0, 1] == pytest.approx(0.4j)
        assert block[0, 0, 0] == 0


@pytest.mark.parametrize("s", [np.zeros((4, 4)), np.zeros((1, 2, 2)), np.zeros((0, 4, 4)),
                               np.full((1, 4, 4), np.nan)])
def test_mixed_mode_rejects_a_bad_matrix(s):
    with pytest.raises(MeasureError, match="S-matri"):
        sparams.mixed_mode(s)


FOUR_PORT = """* four-port resistive network
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
V3 p3 0 dc 0 ac 1 portnum 3 z0 50
V4 p4 0 dc 0 ac 1 portnum 4 z0 50
R1 p1 p3 30
R2 p2 p4 30
R3 p1 0 200
R4 p2 0 200
R5 p1 p2 120
R6 p3 p4 400
.control
sp lin 11 1e9 3e9 0
set wr_singlescale
set wr_vecnames
wrdata sp.txt {vectors}
.endc
.end
"""


@pytest.mark.sim
def test_mixed_mode_of_an_sp_run_matches_the_half_circuits(tmp_path):
    names = " ".join(f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5))
    run = spice.run(FOUR_PORT.format(vectors=names), tmp_path)
    frequency, vectors = sparams.read_wrdata(run.folder / "sp.txt")
    sdd, scc, sdc, scd = sparams.mixed_mode(sparams.four_port(vectors))
    assert len(frequency) == 11

    # the cross resistors split at a virtual ground in differential mode
    differential = two_port(shunt(200), shunt(60), series(30), shunt(200))
    common = two_port(shunt(200), series(30))
    assert np.allclose(sdd, differential, atol=1e-4)
    assert np.allclose(scc, common, atol=1e-4)
    assert np.allclose(sdc, 0, atol=1e-4)
    assert np.allclose(scd, 0, atol=1e-4)
    assert np.allclose(sparams.rollett_k(sdd), sparams.rollett_k(differential)[0], atol=1e-4)


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("loss_db", [3.0, 6.0])
def test_pad_stability_closed_form(loss_db):
    s21 = 10 ** (-loss_db / 20)
    assert sparams.rollett_k(pad(s21))[0] == pytest.approx((1 + s21 ** 4) / (2 * s21 ** 2))
    assert sparams.mu(pad(s21))[0] == pytest.approx(1 / s21 ** 2)


def test_resistor_pad_stability():
    s = two_port(shunt(150), series(37.5), shunt(150))
    assert np.allclose(s, pad(0.5))
    assert sparams.rollett_k(s)[0] == pytest.approx(2.125)
    assert sparams.mu(s)[0] == pytest.approx(4.0)


def test_unilateral_amplifier_is_infinitely_stable():
    s = np.array([[[0.3, 0], [4.0, 0]]], dtype=complex)
    assert sparams.rollett_k(s)[0] == math.inf
    assert sparams.mu(s)[0] == math.inf


def test_unilateral_amplifier_with_gain_at_a_port_is_unstable():
    s = np.array([[[1.2, 0], [4.0, 0.5]]], dtype=complex)
    assert sparams.rollett_k(s)[0] == -math.inf
    assert sparams.mu(s)[0] < 1


def test_tiny_feedback_gives_a_finite_k():
    s = np.array([[[0, 1e-4], [10.0, 0]]], dtype=complex)
    assert sparams.rollett_k(s)[0] == pytest.approx((1 + 1e-6) / 2e-3)


@pytest.mark.parametrize("reflection, stable", [(0.26, False), (0.24, True)])
def test_k_just_either_side_of_one(reflection, stable):
    # K = 1.25 - |S11|^2 with S12 = S21 = sqrt(0.5) and S22 = 0
    s = np.array([[[math.sqrt(reflection), math.sqrt(0.5)],
                   [math.sqrt(0.5), 0]]], dtype=complex)
    k = sparams.rollett_k(s)[0]
    assert k == pytest.approx(1.25 - reflection)
    assert (k > 1) == stable
    assert (sparams.mu(s)[0] > 1) == stable


def test_stability_of_an_open_port_is_undefined():
    s = np.array([[[1.0, 0], [2.0, 1.0]]], dtype=complex)
    with pytest.raises(MeasureError, match="K is undefined"):
        sparams.rollett_k(s)


@pytest.mark.parametrize("function", [sparams.rollett_k, sparams.mu])
@pytest.mark.parametrize("s", [np.zeros((2, 2)), np.zeros((1, 4, 4)), [[["a", 0], [0, 0]]],
                               np.array([[[np.inf, 0], [0, 0]]])])
def test_stability_rejects_a_bad_matrix(function, s):
    with pytest.raises(MeasureError, match="S-matri"):
        function(s)


# ------------------------------------------------------------------------------
# Smallest, value at, largest
# ------------------------------------------------------------------------------

DECADE = np.logspace(9, 10, 21)


@pytest.mark.parametrize("where", [0, 20])
def test_smallest_finds_the_minimum_in_either_order(where):
    values = np.linspace(3.0, 2.0, 21) if where == 20 else np.linspace(2.0, 3.0, 21)
    assert sparams.smallest(DECADE, values, 1e9, 1e10) == (2.0, pytest.approx(DECADE[where]))


def test_smallest_passes_over_infinite_k():
    values = np.full(21, np.inf)
    values[7] = 1.5
    assert sparams.smallest(DECADE, values, 1e9, 1e10) == (1.5, pytest.approx(DECADE[7]))
    assert sparams.smallest(DECADE, np.full(21, np.inf), 1e9, 1e10)[0] == math.inf


def test_smallest_looks_only_inside_the_band():
    values = np.full(21, 5.0)
    values[0] = 0.5
    values[5] = 1.0
    assert sparams.smallest(DECADE, values, DECADE[3], 1e10) == (1.0, pytest.approx(DECADE[5]))


@pytest.mark.parametrize("points, passes", [(20, False), (21, True)])
def test_smallest_needs_twenty_points_per_decade(points, passes):
    frequency = np.logspace(9, 10, points)
    if passes:
        assert sparams.smallest(frequency, np.ones(points), 1e9, 1e10)[0] == 1.0
    else:
        with pytest.raises(MeasureError, match="19 points per decade"):
            sparams.smallest(frequency, np.ones(points), 1e9, 1e10)


@pytest.mark.parametrize("per_decade", [0, -20, math.inf, "20"])
def test_smallest_rejects_a_bad_density(per_decade):
    with pytest.raises(MeasureError, match="points per decade must be positive"):
        sparams.smallest(DECADE, np.ones(21), 1e9, 1e10, per_decade)


def test_smallest_counts_density_across_a_band_between_points():
    frequency = np.logspace(8, 11, 61)
    assert sparams.smallest(frequency, np.ones(61), 1.1e9, 9e9)[0] == 1.0


@pytest.mark.parametrize("low, high", [(1e9 * (1 - 0.9e-6), 1e10), (1e9, 1e10 * (1 + 0.9e-6))])
def test_smallest_takes_a_sweep_end_within_rounding_of_the_band(low, high):
    assert sparams.smallest(DECADE, np.ones(21), low, high)[0] == 1.0


@pytest.mark.parametrize("low, high", [(1e9 * (1 - 1.1e-6), 1e10), (1e9, 1e10 * (1 + 1.1e-6))])
def test_smallest_fails_when_the_band_is_not_covered(low, high):
    with pytest.raises(MeasureError, match="does not cover"):
        sparams.smallest(DECADE, np.ones(21), low, high)


@pytest.mark.parametrize("frequency, values, low, high, reason", [
    (DECADE[::-1], np.ones(21), 1e9, 1e10, "does not rise"),
    (DECADE, np.ones(20), 1e9, 1e10, "20 points for 21"),
    (DECADE, np.full(21, np.nan), 1e9, 1e10, "non-finite"),
    (np.where(DECADE > 5e9, np.nan, DECADE), np.ones(21), 1e9, 1e10, "non-finite"),
    (DECADE, np.ones(21, dtype=complex), 1e9, 1e10, "real"),
    (DECADE, np.ones(21), 1e10, 1e9, "not a rising pair"),
    (DECADE, np.ones(21), "1 GHz", 1e10, "not a pair"),
    (DECADE, np.ones((21, 2)), 1e9, 1e10, "one-dimensional"),
    ([["x"]], np.ones(21), 1e9, 1e10, "not a list of numbers"),
])
def test_smallest_rejects_bad_input(frequency, values, low, high, reason):
    with pytest.raises(MeasureError, match=reason):
        sparams.smallest(frequency, values, low, high)


def test_value_at_takes_a_sweep_point():
    frequency = np.array([1e9, 2.4e9, 3e9])
    values = np.array([1 + 1j, 2 - 2j, 3j])
    assert sparams.value_at(frequency, values, 2.4e9) == 2 - 2j
    assert sparams.value_at(frequency, values, 2.4e9 * (1 + 0.9e-6)) == 2 - 2j
    assert sparams.value_at(frequency, np.arange(12).reshape(3, 2, 2), 3e9).tolist() == [[8, 9],
                                                                                      [10, 11]]


@pytest.mark.parametrize("target", [2.4e9 * (1 + 1.1e-6), 2.4e9 * (1 - 1.1e-6), 2.5e9, 4e9])
def test_value_at_does_not_interpolate(target):
    with pytest.raises(MeasureError, match="no point at"):
        sparams.value_at([1e9, 2.4e9, 3e9], [1.0, 2.0, 3.0], target)


@pytest.mark.parametrize("frequency, values, target, reason", [
    ([1e9, 2.4e9], [1.0, 2.0, 3.0], 2.4e9, "3 points for 2"),
    ([2.4e9, 1e9], [1.0, 2.0], 2.4e9, "does not rise"),
    ([1e9, 2.4e9], [1.0, np.nan], 2.4e9, "non-finite"),
    ([1e9, 2.4e9], [1.0, 2.0], -2.4e9, "positive"),
    ([1e9, 2.4e9], [1.0, 2.0], "2.4 GHz", "not a number"),
])
def test_value_at_rejects_bad_input(frequency, values, target, reason):
    with pytest.raises(MeasureError, match=reason):
        sparams.value_at(frequency, values, target)


BAND = np.linspace(2.3e9, 2.5e9, 51)


@pytest.mark.parametrize("where", [0, 50])
def test_largest_db_in_either_order(where):
    values = np.full(51, 0.01 + 0j)
    values[where] = -0.1j
    assert sparams.largest_db(BAND, values, 2.3e9, 2.5e9) == (pytest.approx(-20), BAND[where])


def test_largest_db_of_no_coupling_is_minus_infinity():
    assert sparams.largest_db(BAND, np.zeros(51), 2.3e9, 2.5e9)[0] == -math.inf


@pytest.mark.parametrize("points", [0, 2.5, True])
def test_largest_db_rejects_a_bad_point_count(points):
    with pytest.raises(MeasureError, match="least point count"):
        sparams.largest_db(BAND, np.ones(51), 2.3e9, 2.5e9, points)


def test_largest_db_needs_its_points_in_the_band():
    frequency = np.linspace(2.3e9, 2.5e9, 50)
    with pytest.raises(MeasureError, match="50 points"):
        sparams.largest_db(frequency, np.ones(50), 2.3e9, 2.5e9)
    assert sparams.largest_db(frequency, np.ones(50), 2.3e9, 2.5e9, points=50)[0] == 0


@pytest.mark.parametrize("low, high, reason", [(2.2e9, 2.5e9, "does not cover"),
                                               (2.3e9, 2.6e9, "does not cover"),
                                               (2.5e9, 2.3e9, "not a rising pair")])
def test_largest_db_rejects_a_band_outside_the_sweep(low, high, reason):
    with pytest.raises(MeasureError, match=reason):
        sparams.largest_db(BAND, np.ones(51), low, high)


# ------------------------------------------------------------------------------
# Output balance
# ------------------------------------------------------------------------------

def test_symmetric_four_port_is_balanced():
    s = single_ended(np.array([[0.1, 0.01], [5 - 2j, 0.2]]), np.array([[0.3, 0.0], [0.5j, 0.4]]))
    gain, phase = sparams.imbalance(s[0])
    assert gain == pytest.approx(0, abs=1e-12)
    assert phase == pytest.approx(0, abs=1e-9)


def test_common_mode_gain_does_not_read_as_imbalance():
    sdd21 = 4 * np.exp(0.7j)
    s = single_ended(np.array([[0, 0], [sdd21, 0]]), np.array([[0, 0], [0.7 * sdd21, 0]]))[0]
    assert sparams.imbalance(s) == (pytest.approx(0, abs=1e-12), pytest.approx(0, abs=1e-9))

    # port 1 driven alone reads (Sdd21 + Scc21) / 2 at output p and the difference at n
    assert abs(s[2, 0]) == pytest.approx(0.85 * abs(sdd21))
    assert abs(s[3, 0]) == pytest.approx(0.15 * abs(sdd21))


@pytest.mark.parametrize("ratio_db, skew_deg", [(1.0, 10.0), (-1.0, 10.0), (1.0, -10.0),
                                                (-1.0, -10.0), (0.5, 170.0)])
def test_designed_imbalance_reads_back(ratio_db, skew_deg):
    s = np.zeros((4, 4), dtype=complex)
    s[2, 0] = 3.0
    s[3, 1] = 3.0 * 10 ** (-ratio_db / 20) * np.exp(1j * math.radians(skew_deg))
    gain, phase = sparams.imbalance(s)
    assert gain == pytest.approx(abs(ratio_db))
    assert phase == pytest.approx(abs(skew_deg))


@pytest.mark.parametrize("s, reason", [(np.zeros((4, 4)), "no signal"),
                                       (np.zeros((2, 2)), "S-matri"),
                                       (np.full((4, 4), np.nan), "non-finite")])
def test_imbalance_rejects_a_bad_matrix(s, reason):
    with pytest.raises(MeasureError, match=reason):
        sparams.imbalance(s)


# ------------------------------------------------------------------------------
# 3 dB bandwidth
# ------------------------------------------------------------------------------

SPAN = np.linspace(1e9, 4e9, 31)


def tent(left, right, peak=2.4e9, top=20.0):
    """Gain in dB falling left and right dB per 100 MHz either side of the peak."""
    steps = (SPAN - peak) / 1e8
    return top - np.where(steps < 0, -steps * left, steps * right)


@pytest.mark.parametrize("left, right", [(0.8, 1.5), (1.5, 0.8)])
def test_bandwidth_interpolates_either_edge(left, right):
    f_low, f_high = sparams.bandwidth_3db(SPAN, tent(left, right))
    assert f_low == pytest.approx(2.4e9 - 3 / left * 1e8)
    assert f_high == pytest.approx(2.4e9 + 3 / right * 1e8)


def test_bandwidth_edge_on_a_sweep_point():
    assert sparams.bandwidth_3db(SPAN, tent(1.0, 1.0)) == (pytest.approx(2.1e9), pytest.approx(2.7e9))


@pytest.mark.parametrize("peak", [1.2e9, 3.8e9])
def test_bandwidth_fails_when_an_edge_is_outside_the_sweep(peak):
    with pytest.raises(MeasureError, match="does not fall 3 dB"):
        sparams.bandwidth_3db(SPAN, tent(0.2, 0.2, peak=peak))


@pytest.mark.parametrize("fall", [(3.01 / 14, 1.0), (1.0, 3.01 / 16)])
def test_bandwidth_just_past_3_db_at_the_sweep_ends(fall):
    f_low, f_high = sparams.bandwidth_3db(SPAN, tent(*fall))
    assert f_low == pytest.approx(2.4e9 - 3 / fall[0] * 1e8)
    assert f_high == pytest.approx(2.4e9 + 3 / fall[1] * 1e8)


@pytest.mark.parametrize("fall, side", [((2.99 / 14, 1.0), "under"), ((1.0, 2.99 / 16), "over")])
def test_bandwidth_just_short_of_3_db_fails(fall, side):
    with pytest.raises(MeasureError, match=side):
        sparams.bandwidth_3db(SPAN, tent(*fall))


@pytest.mark.parametrize("frequency, gain, reason", [
    (SPAN[::-1], tent(1, 1), "does not rise"),
    (SPAN, tent(1, 1)[:-1], "30 points for 31"),
    (SPAN, np.where(SPAN > 3e9, np.inf, tent(1, 1)), "non-finite"),
    (SPAN[:2], tent(1, 1)[:2], "needs 3"),
    (SPAN, tent(1, 1).astype(complex), "real dB"),
])
def test_bandwidth_rejects_bad_input(frequency, gain, reason):
    with pytest.raises(MeasureError, match=reason):
        sparams.bandwidth_3db(frequency, gain)


# ------------------------------------------------------------------------------
# Noise figure and mode power
# ------------------------------------------------------------------------------

def source_density(ohm=Z0, kelvin=noise.T0):
    return math.sqrt(4 * noise.BOLTZMANN * kelvin * ohm)


def test_noiseless_amplifier_reads_0_db():
    assert noise.noise_figure_db(source_density() * 7.5, 7.5, Z0) == pytest.approx(0, abs=1e-12)
    assert noise.noise_figure_db(source_density() * 7.5, -7.5j, Z0) == pytest.approx(0, abs=1e-12)


def test_noise_figure_of_doubled_noise_power():
    onoise = source_density() * math.sqrt(2) * np.array([3.0, 3.0])
    assert noise.noise_figure_db(onoise, np.array([3.0, 3.0]), Z0) == pytest.approx(
        [10 * math.log10(2)] * 2)


def test_source_temperature_is_replaced_by_t0():
    onoise = math.sqrt(source_density(kelvin=358.15) ** 2 + source_density() ** 2)
    assert noise.noise_figure_db(onoise, 1.0, Z0, source_kelvin=358.15) == pytest.approx(
        10 * math.log10(2))


@pytest.mark.parametrize("below_db, passes", [(0.005, True), (0.02, False)])
def test_noise_below_the_source_fails(below_db, passes):
    onoise = source_density() * 10 ** (-below_db / 20)
    if passes:
        assert noise.noise_figure_db(onoise, 1.0, Z0) == pytest.approx(-below_db)
    else:
        with pytest.raises(MeasureError, match="below that of the source"):
            noise.noise_figure_db(onoise, 1.0, Z0)


@pytest.mark.parametrize("onoise, gain, ohm, kelvin, reason", [
    (0.0, 1.0, Z0, noise.T0, "onoise must be positive"),
    (-1e-9, 1.0, Z0, noise.T0, "onoise must be positive"),
    (1e-9, 0.0, Z0, noise.T0, "gain must be positive"),
    (1e-9, -2.0, Z0, noise.T0, "gain must be positive"),
    (1e-9, 1.0, 0.0, noise.T0, "source resistance must be positive"),
    (1e-9, 1.0, Z0, -1.0, "source temperature must be 0 K or more"),
    (1e-9, 1.0, Z0, "warm", "source temperature must be a number"),
    (np.nan, 1.0, Z0, noise.T0, "onoise holds a non-finite"),
    (1e-9, np.inf, Z0, noise.T0, "gain holds a non-finite"),
    ("1e-9 V", 1.0, Z0, noise.T0, "onoise is not numeric"),
    (np.ones(3) * 1e-9, np.ones(2), Z0, noise.T0, "3 points and gain 2"),
    (np.array([]), 1.0, Z0, noise.T0, "onoise holds no value"),
])
def test_noise_figure_rejects_bad_input(onoise, gain, ohm, kelvin, reason):
    with pytest.raises(MeasureError, match=reason):
        noise.noise_figure_db(onoise, gain, ohm, kelvin)


# The resistor instance parameter temp= of ngspice 45 sets noise at temp plus
# TNOM, so the source is held at 290 K with dtemp against the circuit instead.
PAD_NOISE = """* 6 dB pad between 50 ohm ports
.temp {temp}
Vs src 0 dc 0 ac 1
Rs src in 50 {source}
Ra in 0 150
Rb in out 37.5
Rc out 0 150
Rl out 0 50 noisy=0
.control
noise v(out) Vs lin 3 1e9 3e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
ac lin 3 1e9 3e9
wrdata gain.txt v(out)
.endc
.end
"""

PAD_LOSS = 10 * math.log10(4)


def pad_noise_figure(folder, temp, source, source_kelvin=noise.T0):
    run = spice.run(PAD_NOISE.format(temp=temp, source=source), folder)
    frequency, spectra = sparams.read_wrdata(run.folder / "noise.txt")
    gain_frequency, gains = sparams.read_wrdata(run.folder / "gain.txt")
    assert np.array_equal(frequency, gain_frequency)
    assert np.allclose(gains["v(out)"], 0.25)
    return noise.noise_figure_db(spectra["onoise_spectrum"], gains["v(out)"], Z0, source_kelvin)


def pad_closed_form(kelvin):
    return 10 * math.log10(1 + (4 - 1) * kelvin / noise.T0)


@pytest.mark.sim
def test_pad_at_t0_has_its_loss_as_noise_figure(tmp_path):
    assert pad_noise_figure(tmp_path, 16.85, "") == pytest.approx([PAD_LOSS] * 3, abs=0.05)


@pytest.mark.sim
@pytest.mark.parametrize("temp", [27, 85])
def test_warm_pad_noise_figure_closed_form(tmp_path, temp):
    figure = pad_noise_figure(tmp_path, temp, f"dtemp={16.85 - temp:.2f}")
    expected = pad_closed_form(temp + 273.15)
    assert figure == pytest.approx([expected] * 3, abs=0.05)
    assert np.all(figure - PAD_LOSS > 0.1)


@pytest.mark.sim
def test_warm_source_is_corrected_to_t0(tmp_path):
    figure = pad_noise_figure(tmp_path, 85, "", source_kelvin=358.15)
    assert figure == pytest.approx([pad_closed_form(358.15)] * 3, abs=0.05)


@pytest.mark.sim
def test_noiseless_source_gets_t0_noise(tmp_path):
    figure = pad_noise_figure(tmp_path, 85, "noisy=0", source_kelvin=0)
    assert figure == pytest.approx([pad_closed_form(358.15)] * 3, abs=0.05)


@pytest.mark.sim
def test_resistor_temp_parameter_is_offset_by_tnom(tmp_path):
    deck = ("* lone source resistor\n.temp 27\nVs src 0 dc 0 ac 1\nRs src out 50 temp=16.85\n"
            "Rl out 0 50 noisy=0\n.control\nnoise v(out) Vs lin 1 1e9 1e9\nsetplot noise1\n"
            "set wr_singlescale\nset wr_vecnames\nwrdata noise.txt onoise_spectrum\n.endc\n.end\n")
    run = spice.run(deck, tmp_path)
    _, spectra = sparams.read_wrdata(run.folder / "noise.txt")
    kelvin = (spectra["onoise_spectrum"][0] / 0.5) ** 2 / (4 * noise.BOLTZMANN * Z0)
    assert kelvin == pytest.approx(16.85 + 27 + 273.15, abs=0.01)


@pytest.mark.parametrize("comm, radar", [(12.2, 13.0), (13.0, 12.2)])
def test_power_delta_in_either_order(comm, radar):
    assert noise.power_delta_pct(comm, radar) == pytest.approx(0.8 / 12.2 * 100)


@pytest.mark.parametrize("comm, radar, reason", [(0.0, 13.0, "comm power"),
                                                 (12.2, -1.0, "radar power"),
                                                 (math.nan, 13.0, "comm power"),
                                                 (12.2, "13 mW", "radar power")])
def test_power_delta_rejects_bad_input(comm, radar, reason):
    with pytest.raises(MeasureError, match=reason):
        noise.power_delta_pct(comm, radar)


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

F_RF   = 2.4e9
PERIOD = 1 / F_RF


def uneven_time(periods, per_period=32, seed=3):
    """Transient-like time points, jittered around an even step."""
    step = PERIOD / per_period
    count = int(round(periods * per_period))
    jitter = np.random.default_rng(seed).uniform(-0.3, 0.3, count + 1) * step
    jitter[[0, -1]] = 0
    return np.arange(count + 1) * step + jitter


def test_fundamental_of_a_tone_on_uneven_points():
    time = uneven_time(10, per_period=200)
    wave = 0.2 * np.cos(2 * np.pi * F_RF * time + math.radians(40)) + 0.05 * np.cos(
        6 * np.pi * F_RF * time) + 0.3
    amplitude, phase = compression.fundamental(time, wave, F_RF, 2 * PERIOD, 7 * PERIOD)
    assert amplitude == pytest.approx(0.2, rel=1e-3)
    assert phase == pytest.approx(40, abs=0.1)


@pytest.mark.parametrize("periods, passes", [(5 + 0.9e-3, True), (5 + 1.1e-3, False),
                                             (5 - 1.1e-3, False), (0.5, False)])
def test_fundamental_needs_whole_periods(periods, passes):
    time = uneven_time(10)
    wave = np.sin(2 * np.pi * F_RF * time)
    if passes:
        assert compression.fundamental(time, wave, F_RF, PERIOD, (1 + periods) * PERIOD)[0] > 0.9
    else:
        with pytest.raises(MeasureError, match="not a whole number"):
            compression.fundamental(time, wave, F_RF, PERIOD, (1 + periods) * PERIOD)


@pytest.mark.parametrize("start", [-0.9e-3, 5 + 0.9e-3])
def test_fundamental_window_may_overrun_the_data_by_rounding(start):
    time = uneven_time(10)
    wave = np.sin(2 * np.pi * F_RF * time)
    assert compression.fundamental(time, wave, F_RF, start * PERIOD, (start + 5) * PERIOD)[0] > 0.9


@pytest.mark.parametrize("start", [-1.1e-3, 5 + 1.1e-3, 6])
def test_fundamental_window_outside_the_data_fails(start):
    time = uneven_time(10)
    wave = np.sin(2 * np.pi * F_RF * time)
    with pytest.raises(MeasureError, match="outside the data"):
        compression.fundamental(time, wave, F_RF, start * PERIOD, (start + 5) * PERIOD)


@pytest.mark.parametrize("per_period, passes", [(4, True), (3.9, False)])
def test_fundamental_needs_four_raw_samples_per_period(per_period, passes):
    time = np.arange(0, 10 * PERIOD * (1 + 1e-9), PERIOD / per_period)
    wave = np.sin(2 * np.pi * F_RF * time + 0.3)
    if passes:
        assert compression.fundamental(time, wave, F_RF, 0, 8 * PERIOD)[0] > 0
    else:
        with pytest.raises(MeasureError, match="fewer than 4 samples per period"):
            compression.fundamental(time, wave, F_RF, 0, 8 * PERIOD)


@pytest.mark.parametrize("time, wave, frequency, reason", [
    (np.arange(4.0), np.arange(3.0), F_RF, "must be equal"),
    (np.array([0, 2, 1, 3]) * PERIOD, np.zeros(4), F_RF, "does not rise"),
    (np.arange(4) * PERIOD, np.array([0, np.nan, 0, 0]), F_RF, "non-finite"),
    (np.arange(4) * PERIOD, np.zeros(4), 0.0, "frequency must be positive"),
    (np.arange(4) * PERIOD, ["a", "b", "c", "d"], F_RF, "real numbers"),
])
def test_fundamental_rejects_bad_traces(time, wave, frequency, reason):
    with pytest.raises(MeasureError, match=reason):
        compression.fundamental(time, wave, frequency, 0, PERIOD)


def stepped(amplitudes, hold=8, per_period=32):
    time = uneven_time(hold * len(amplitudes), per_period)
    index = np.minimum((time / (hold * PERIOD)).astype(int), len(amplitudes) - 1)
    return time, np.asarray(amplitudes)[index] * np.sin(2 * np.pi * F_RF * time)


def test_levels_reads_each_step():
    amplitudes = [0.1, 0.2, 0.4, 0.3]
    time, wave = stepped(amplitudes)
    read = compression.levels(time, wave, F_RF, 8 * PERIOD, 4)
    # linear interpolation of 32 raw points per period reads sinc^2(pi / 32) low
    assert read == pytest.approx(np.array(amplitudes) * np.sinc(1 / 32) ** 2, rel=1e-3)


@pytest.mark.parametrize("count, periods, reason", [
    (5, 5, "run past the data end"),
    (0, 5, "step count must be a whole number"),
    (4, 9, "do not fit in a step"),
    (4, 2.5, "read periods must be a whole number"),
])
def test_levels_rejects_bad_steps(count, periods, reason):
    time, wave = stepped([0.1, 0.2, 0.4, 0.3])
    with pytest.raises(MeasureError, match=reason):
        compression.levels(time, wave, F_RF, 8 * PERIOD, count, periods)


# ------------------------------------------------------------------------------
# Power and compression
# ------------------------------------------------------------------------------

def test_power_conversions():
    assert compression.available_dbm(2.0, 50.0) == pytest.approx(10.0)
    assert compression.output_dbm(1.0, 50.0) == pytest.approx(10.0)
    assert compression.available_dbm(np.array([2.0, 0.2]), 50.0) == pytest.approx([10.0, -10.0])


@pytest.mark.parametrize("function", [compression.available_dbm, compression.output_dbm])
@pytest.mark.parametrize("amplitude, ohm, reason", [(0.0, 50.0, "amplitude must be positive"),
                                                    (1.0, 0.0, "resistance must be positive"),
                                                    (np.nan, 50.0, "non-finite"),
                                                    (1.0, "50R", "resistance must be a number")])
def test_power_conversions_reject_bad_input(function, amplitude, ohm, reason):
    with pytest.raises(MeasureError, match=reason):
        function(amplitude, ohm)


SOURCE = 100.0
G1     = 0.01
G3     = -0.2
LEVELS = np.arange(-40.0, -4.0)


def cubic_ip1db():
    """Available input power at 1 dB compression of i = g1 v + g3 v^3 behind a matched input."""
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * abs(G1 / G3))
    return compression.available_dbm(2 * amplitude, SOURCE)


def test_cubic_ip1db_closed_form():
    emf = np.sqrt(8 * SOURCE * 1e-3 * 10 ** (LEVELS / 10))
    drive = emf / 2
    output = SOURCE * (G1 * drive + 0.75 * G3 * drive ** 3)
    point, output_point = compression.ip1db(LEVELS, compression.output_dbm(output, SOURCE))
    assert point == pytest.approx(cubic_ip1db(), abs=0.05)
    assert output_point == pytest.approx(point + 10 * math.log10(G1 ** 2 * SOURCE ** 2) - 1, abs=0.05)


def test_ip1db_after_gain_expansion():
    pin = np.arange(-30.0, -14.0)
    gain = np.array([10, 10, 10, 10.3, 10.6, 10.4, 9.8, 9.2, 8.6, 8.0, 7.0, 6, 5, 4, 3, 2])
    point, output_point = compression.ip1db(pin, pin + gain)
    assert point == pytest.approx(-23 + 0.2 / 0.6)
    assert output_point == pytest.approx(point + 9)


def test_ip1db_interpolates_the_crossing():
    pin = np.arange(-10.0, -4.0)
    gain = np.array([0.0, 0.0, 0.0, -0.5, -1.5, -2.5])
    assert compression.ip1db(pin, pin + gain) == (pytest.approx(-6.5), pytest.approx(-7.5))


@pytest.mark.parametrize("last, passes", [(-0.99, False), (-1.0, True)])
def test_ip1db_needs_a_level_at_the_crossing(last, passes):
    pin = np.arange(-10.0, -4.0)
    gain = np.array([0.0, 0.0, 0.0, -0.3, -0.6, last])
    if passes:
        assert compression.ip1db(pin, pin + gain)[0] == pytest.approx(-5.0)
    else:
        with pytest.raises(MeasureError, match="never falls 1 dB"):
            compression.ip1db(pin, pin + gain)


@pytest.mark.parametrize("count, passes", [(5, True), (4, False)])
def test_ip1db_needs_two_levels_past_the_small_signal_ones(count, passes):
    pin = np.arange(count, dtype=float)
    gain = np.array([0.0, 0.0, 0.0, -2.0, -3.0])[:count]
    if passes:
        assert compression.ip1db(pin, pin + gain)[0] == pytest.approx(2.5)
    else:
        with pytest.raises(MeasureError, match="4 levels, needs 5"):
            compression.ip1db(pin, pin + gain)


@pytest.mark.parametrize("pin, pout, small_signal, reason", [
    ([0, 1, 1, 3, 4], [0, 1, 1, 1, 1], 3, "do not rise"),
    ([0, 2, 1, 3, 4], [0, 2, 1, 1, 1], 3, "do not rise"),
    ([0, 1, 2, 3, 4], [0, 1, 2, 1], 3, "5 input levels against 4"),
    ([0, 1, 2, 3, 4], [0, 1, np.nan, 1, 1], 3, "non-finite"),
    ([0, 1, 2, 3, 4], [0, 1, 2, 1, 1], 0, "whole number of 1 or more"),
    ([0, 1, 2, 3, 4], [0, -0.5, 2, 1, 1], 3, "spread by 1 dB"),
    ([0, 1, 2, 3, 4], ["a", 1, 2, 1, 1], 3, "real numbers"),
])
def test_ip1db_rejects_bad_levels(pin, pout, small_signal, reason):
    with pytest.raises(MeasureError, match=reason):
        compression.ip1db(pin, pout, small_signal)


HOLD = 8
READ = 5


def stepped_deck():
    emf = np.sqrt(8 * SOURCE * 1e-3 * 10 ** (LEVELS / 10))
    step, ramp = HOLD * PERIOD, 1e-12
    corners = []
    for index, amplitude in enumerate(emf):
        corners += [index * step + (ramp if index else 0), amplitude, (index + 1) * step, amplitude]
    envelope = ", ".join(f"{value:.9e}" for value in corners)
    tmax = PERIOD / 16
    # ngspice raises the absolute value in x^y and pow(), so the cube is written as a product
    return f"""* cubic transconductor under stepped power
Bsrc src 0 V = pwl(time, {envelope}) * sin(2*pi*{F_RF:g}*time)
Rs src in {SOURCE:g}
Rt in 0 {SOURCE:g}
Bgm 0 out I = {G1:g}*v(in) + {G3:g}*v(in)*v(in)*v(in)
Rl out 0 {SOURCE:g}
.control
tran {tmax:.6e} {len(LEVELS) * step:.6e} 0 {tmax:.6e}
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(out)
.endc
.end
"""


@pytest.mark.sim
def test_stepped_transient_of_a_cubic_transconductor(tmp_path):
    run = spice.run(stepped_deck(), tmp_path)
    time, vectors = sparams.read_wrdata(run.folder / "tran.txt")
    amplitudes = compression.levels(time, vectors["v(out)"], F_RF, HOLD * PERIOD, len(LEVELS), READ)
    point, _ = compression.ip1db(LEVELS, compression.output_dbm(amplitudes, SOURCE))
    assert point == pytest.approx(cubic_ip1db(), abs=0.1)


# ------------------------------------------------------------------------------
# Second implementation of the mixed-mode conversion
# ------------------------------------------------------------------------------

def test_mixed_mode_agrees_with_scikit_rf():
    import skrf
    rng = np.random.default_rng(3)
    s = 0.3 * (rng.normal(size=(5, 4, 4)) + 1j * rng.normal(size=(5, 4, 4)))
    network = skrf.Network(frequency=skrf.Frequency(1, 5, 5, "GHz"), s=s.copy(), z0=50)

    # se2gmm pairs ports 1, 2 and 3, 4 and orders its result d1, d2, c1, c2
    network.se2gmm(p=2)
    dd, cc, dc, cd = sparams.mixed_mode(s)
    assert np.allclose(network.s[:, :2, :2], dd, atol=1e-12)
    assert np.allclose(network.s[:, 2:, 2:], cc, atol=1e-12)
    assert np.allclose(network.s[:, :2, 2:], dc, atol=1e-12)
    assert np.allclose(network.s[:, 2:, :2], cd, atol=1e-12)


# ------------------------------------------------------------------------------
# Compression from a fine staircase around the 1 dB point
# ------------------------------------------------------------------------------

def test_bracketed_ip1db_interpolates_against_the_given_gain():
    pin = np.arange(-27.0, -21.0)
    gain = 17.0 + np.array([-0.4, -0.6, -0.8, -1.2, -1.6, -2.0])
    point, output_point = compression.ip1db_bracketed(pin, pin + gain, 17.0)
    assert point == pytest.approx(-25 + 0.2 / 0.4)
    assert output_point == pytest.approx(point + 16.0)


@pytest.mark.parametrize("first, passes", [(-0.99, True), (-1.0, False)])
def test_bracketed_ip1db_fails_when_the_first_level_is_compressed(first, passes):
    pin = np.arange(-27.0, -23.0)
    gain = np.array([first, -1.5, -2.0, -2.5])
    if passes:
        assert compression.ip1db_bracketed(pin, pin + gain, 0.0)[0] == pytest.approx(-27 + 0.01 / 0.51)
    else:
        with pytest.raises(MeasureError, match="start past the 1 dB point"):
            compression.ip1db_bracketed(pin, pin + gain, 0.0)


@pytest.mark.parametrize("last, passes", [(-0.99, False), (-1.0, True)])
def test_bracketed_ip1db_needs_a_level_past_the_crossing(last, passes):
    pin = np.arange(-27.0, -23.0)
    gain = np.array([-0.3, -0.5, -0.7, last])
    if passes:
        assert compression.ip1db_bracketed(pin, pin + gain, 0.0)[0] == pytest.approx(-24.0)
    else:
        with pytest.raises(MeasureError, match="never falls 1 dB"):
            compression.ip1db_bracketed(pin, pin + gain, 0.0)


@pytest.mark.parametrize("pin, pout, linear, reason", [
    ([0, 1, 1], [0, 1, 1], 0.0, "do not rise"),
    ([0, 1, 2], [0, 1], 0.0, "3 input levels against 2"),
    ([0], [0], 0.0, "needs 2 or more"),
    ([0, 1, 2], [0, 1, 2], float("nan"), "small-signal gain"),
    ([0, 1, 2], [0, 1, 2], "x", "small-signal gain"),
])
def test_bracketed_ip1db_fails_on_garbled_levels(pin, pout, linear, reason):
    with pytest.raises(MeasureError, match=reason):
        compression.ip1db_bracketed(pin, pout, linear)
