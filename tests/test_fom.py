# ------------------------------------------------------------------------------
# test_fom.py  LNA figures of merit against a published table
# ------------------------------------------------------------------------------

import math

import pytest

from vouko.measure import MeasureError, fom

# Communication and radar modes of "A D-Band 13-mW Dual-Mode CMOS LNA for
# Joint Radar-Communication in 22-nm FD-SOI CMOS", Table I
COMM  = {"gain_db": 22.6, "bandwidth_ghz": 13.0, "power_mw": 12.2, "nf_db": 8.5, "ip1db_dbm": -29.0}
RADAR = {"gain_db": 17.0, "bandwidth_ghz": 12.0, "power_mw": 13.0, "nf_db": 7.7, "ip1db_dbm": -20.0}


def fom1(entry):
    return fom.fom1_db(entry["gain_db"], entry["bandwidth_ghz"], entry["power_mw"], entry["nf_db"])


def fom2(entry):
    return fom.fom2_db(entry["gain_db"], entry["ip1db_dbm"], entry["power_mw"], entry["nf_db"])


# ------------------------------------------------------------------------------
# Letter table
# ------------------------------------------------------------------------------

def test_comm_fom1_matches_the_table():
    assert fom1(COMM) == pytest.approx(7.5, abs=0.1)


def test_comm_fom2_matches_the_table():
    assert fom2(COMM) == pytest.approx(-72.8, abs=0.1)


@pytest.mark.xfail(strict=True, reason="the letter's Table I gives 1.4 dB for the radar FOM1, "
                   "while the formula of its notes gives 2.5 dB with gain as a voltage ratio")
def test_radar_fom1_matches_the_table():
    assert fom1(RADAR) == pytest.approx(1.4, abs=0.1)


def test_radar_fom1_by_the_formula():
    assert fom1(RADAR) == pytest.approx(2.52, abs=0.01)


def test_radar_fom2_matches_the_table():
    assert fom2(RADAR) == pytest.approx(-59.0, abs=0.1)


# ------------------------------------------------------------------------------
# Formula
# ------------------------------------------------------------------------------

def test_fom1_by_hand():
    # G = 10, BW = 2 GHz, P = 5 mW, F = 2
    assert fom.fom1_db(20.0, 2.0, 5.0, 10 * math.log10(2)) == pytest.approx(20 * math.log10(4))


def test_fom2_by_hand():
    # G = 10, IP1dB = 1 mW, P = 2 mW, F = 3
    assert fom.fom2_db(20.0, 0.0, 2.0, 10 * math.log10(3)) == pytest.approx(20 * math.log10(2.5))


@pytest.mark.parametrize("nf_db, passes", [(0.001, True), (0.0, False), (-0.001, False)])
def test_noise_figure_must_be_above_0_db(nf_db, passes):
    if passes:
        assert math.isfinite(fom.fom1_db(20.0, 2.0, 5.0, nf_db))
        assert math.isfinite(fom.fom2_db(20.0, -10.0, 5.0, nf_db))
    else:
        for function in (fom.fom1_db, fom.fom2_db):
            with pytest.raises(MeasureError, match="noise figure must be above 0 dB"):
                function(20.0, 2.0, 5.0, nf_db)


@pytest.mark.parametrize("arguments, reason", [
    ((20.0, 0.0, 5.0, 3.0), "bandwidth must be positive"),
    ((20.0, -1.0, 5.0, 3.0), "bandwidth must be positive"),
    ((20.0, 2.0, 0.0, 3.0), "power must be positive"),
    ((math.nan, 2.0, 5.0, 3.0), "gain must be finite"),
    ((20.0, math.inf, 5.0, 3.0), "bandwidth must be finite"),
    ((20.0, 2.0, 5.0, "3 dB"), "noise figure must be a number"),
])
def test_fom1_rejects_bad_input(arguments, reason):
    with pytest.raises(MeasureError, match=reason):
        fom.fom1_db(*arguments)


@pytest.mark.parametrize("arguments, reason", [
    ((20.0, -10.0, -5.0, 3.0), "power must be positive"),
    ((20.0, math.inf, 5.0, 3.0), "IP1dB must be finite"),
    ((20.0, None, 5.0, 3.0), "IP1dB must be a number"),
    ((20.0, -10.0, 5.0, math.nan), "noise figure must be finite"),
])
def test_fom2_rejects_bad_input(arguments, reason):
    with pytest.raises(MeasureError, match=reason):
        fom.fom2_db(*arguments)
