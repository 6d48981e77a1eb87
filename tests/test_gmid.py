# ------------------------------------------------------------------------------
# test_gmid.py  gm/ID tables, their lookup and their sweeps
# ------------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from vouko import pdk, spice
from vouko.measure.sparams import read_wrdata
from vouko.model import gmid, gmid_sweep
from vouko.model.gmid import GmidError

NMOS  = "sg13_lv_nmos"
PMOS  = "sg13_lv_pmos"
SHORT = 0.13
EDGE  = 1e-6


def row(block, index):
    return {name: float(column[index]) for name, column in block.items()}


def falling_index(block, vgs):
    return int(np.argmin(np.abs(block["vgs"] - vgs)))


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

def test_exact_row_comes_back():
    block = gmid.sweep(NMOS, SHORT, "tt")
    expected = row(block, falling_index(block, 0.6))
    point = gmid.lookup(NMOS, SHORT, "tt", gm_id=expected["gm_id"])
    assert dataclasses.asdict(point) == {"device": NMOS, "corner": "tt", **expected}


def test_midpoint_lies_between_neighbours():
    block = gmid.sweep(PMOS, 0.5, "ss")
    index = falling_index(block, 0.7)
    before, after = row(block, index), row(block, index + 1)
    point = dataclasses.asdict(gmid.lookup(PMOS, 0.5, "ss", gm_id=(before["gm_id"] + after["gm_id"]) / 2))
    for name in gmid.FIELDS:
        low, high = sorted((before[name], after[name]))
        assert low * (1 - 1e-12) <= point[name] <= high * (1 + 1e-12), name


def test_range_ends():
    block = gmid.sweep(NMOS, SHORT, "tt")
    low, high = gmid.span(NMOS, SHORT, "tt")
    assert (low, high) == (block["gm_id"][-1], block["gm_id"].max())

    gmid.lookup(NMOS, SHORT, "tt", gm_id=low * (1 + EDGE))
    gmid.lookup(NMOS, SHORT, "tt", gm_id=high * (1 - EDGE))
    for outside in (low * (1 - EDGE), high * (1 + EDGE)):
        with pytest.raises(GmidError, match=f"outside {low:g} to {high:g} 1/V"):
            gmid.lookup(NMOS, SHORT, "tt", gm_id=outside)


def test_id_w_and_gm_id_agree():
    by_gm_id = gmid.lookup(NMOS, 0.26, "ff", gm_id=12.5)
    by_id_w = gmid.lookup(NMOS, 0.26, "ff", id_w=by_gm_id.id_w)
    for name in gmid.FIELDS:
        assert getattr(by_id_w, name) == pytest.approx(getattr(by_gm_id, name), rel=1e-9), name


def test_length_between_table_lengths():
    short, middle, long = (gmid.lookup(NMOS, l, "tt", gm_id=12) for l in (0.13, 0.18, 0.26))
    assert middle.l == 0.18
    for name in ("vgs", "id_w", "ft_ghz", "gds_id", "cgg_w", "gamma"):
        values = sorted((getattr(short, name), getattr(long, name)))
        assert values[0] <= getattr(middle, name) <= values[1], name


def test_project_corner_names():
    assert gmid.lookup(PMOS, 1, "slow", gm_id=15) == gmid.lookup(PMOS, 1, "ss", gm_id=15)


@pytest.mark.parametrize("arguments, words", [
    ({"device": "sg13_hv_nmos"},       "unknown device"),
    ({"corner": "sf"},                 "unknown corner"),
    ({"kit": "nokit"},                 "kit 'nokit'"),
    ({"l": 0.1},                       "outside 0.13 to 2 um"),
    ({"l": 3},                         "outside 0.13 to 2 um"),
    ({"gm_id": None},                  "exactly one"),
    ({"id_w": 10},                     "exactly one"),
])
def test_bad_requests_fail(arguments, words):
    request = {"device": NMOS, "l": SHORT, "corner": "tt", "gm_id": 10, **arguments}
    with pytest.raises(GmidError, match=words):
        gmid.lookup(**request)


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

def committed_text():
    return (gmid.TABLES / gmid.table_name(NMOS, "tt")).read_text()


def no_header(lines):
    return [line for line in lines if not line.lstrip().startswith("l(um)")]


def renamed_column(lines):
    return [line.replace("gm_id(1/V)", "gmid(1/V)") for line in lines]


def text_field(lines):
    index = next(i for i, line in enumerate(lines) if line.split()[:1] == ["0.5"])
    return lines[:index] + [lines[index].replace("0.5", "0.5x", 1)] + lines[index + 1:]


def short_row(lines):
    index = next(i for i, line in enumerate(lines) if line.split()[:1] == ["1"])
    return lines[:index] + [" ".join(lines[index].split()[:-1])] + lines[index + 1:]


def missing_block(lines):
    return [line for line in lines if line.split()[:1] != ["2"]]


def test_missing_table_fails(tmp_path):
    with pytest.raises(GmidError, match="missing"):
        gmid.lookup(NMOS, SHORT, "tt", gm_id=10, folder=tmp_path)


def test_copied_table_reads(tmp_path):
    (tmp_path / gmid.table_name(NMOS, "tt")).write_text(committed_text())
    assert gmid.lookup(NMOS, SHORT, "tt", gm_id=10, folder=tmp_path) == gmid.lookup(NMOS, SHORT, "tt", gm_id=10)


@pytest.mark.parametrize("garble, words", [
    (no_header,      "column header"),
    (renamed_column, "column header"),
    (text_field,     "'0.5x' is not a finite number"),
    (short_row,      "11 columns, the header has 12"),
    (missing_block,  "no block for L 2 um"),
])
def test_garbled_table_fails(tmp_path, garble, words):
    lines = garble(committed_text().splitlines())
    (tmp_path / gmid.table_name(NMOS, "tt")).write_text("\n".join(lines) + "\n")
    with pytest.raises(GmidError, match=words):
        gmid.lookup(NMOS, SHORT, "tt", gm_id=10, folder=tmp_path)


# ------------------------------------------------------------------------------
# Device sanity
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device", gmid.DEVICES)
def test_gamma_in_strong_inversion(device):
    for corner in gmid.CORNERS:
        for length in gmid.LENGTHS:
            block = gmid.sweep(device, length, corner)
            strong = block["gamma"][block["gm_id"] < 8]
            assert len(strong) > 0
            assert np.all((strong > 0.5) & (strong < 3)), (corner, length)


@pytest.mark.parametrize("corner", gmid.CORNERS)
def test_pmos_carries_less_than_nmos(corner):
    nmos, pmos = gmid.sweep(NMOS, SHORT, corner), gmid.sweep(PMOS, SHORT, corner)
    assert np.array_equal(nmos["vgs"], pmos["vgs"])
    assert np.all(pmos["id_w"] < nmos["id_w"])


# ------------------------------------------------------------------------------
# Against ngspice
# ------------------------------------------------------------------------------

@pytest.mark.sim
def test_regenerated_slice_matches_committed_table(tmp_path):
    written = gmid_sweep.generate([NMOS], [SHORT], ["tt"], out=tmp_path / "tables", jobs=1,
                                  runs=tmp_path / "runs")
    fresh = gmid.read_table(written[0])
    committed = gmid.read_table(gmid.TABLES / gmid.table_name(NMOS, "tt"))
    assert list(fresh) == [SHORT]
    for name in gmid.FIELDS:
        np.testing.assert_allclose(fresh[SHORT][name], committed[SHORT][name], rtol=1e-4, atol=0,
                                   err_msg=name)


AC_DECK = """* fT of sg13_lv_nmos at one bias
.lib {models}/cornerMOSlv.lib mos_tt
.temp 27
Vg g 0 dc {vgs:g} ac 1
Vd d 0 {vds:g}
XM1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
.control
set wr_singlescale
set wr_vecnames
ac dec 100 100meg 1t
let gain = mag(i(Vd) / i(Vg))
wrdata gain.txt gain
.endc
.end
"""


@pytest.mark.sim
def test_ft_against_current_gain(tmp_path):
    block = gmid.sweep(NMOS, SHORT, "tt")
    index = int(np.argmin(np.abs(block["gm_id"] - 10)))
    vgs, table_ft = block["vgs"][index], block["ft_ghz"][index] * 1e9
    spice.run(AC_DECK.format(models=pdk.models_dir(), vgs=vgs, vds=0.6), tmp_path)
    frequency, vectors = read_wrdata(tmp_path / "gain.txt")
    gain = np.asarray(vectors["gain"])

    # fT is read off the 20 dB per decade slope. The gate-drain feedthrough
    # lifts the drain current near fT, so the direct unity crossing lies some
    # 12 % higher at this width and length and is checked to lie above.
    slope = frequency * gain
    low, high = np.searchsorted(frequency, [1e9, 2e9])
    assert slope[high] == pytest.approx(slope[low], rel=0.01)
    assert slope[low] == pytest.approx(table_ft, rel=0.10)

    below = np.nonzero(gain < 1)[0]
    assert len(below) > 0 and below[0] > 0, "the current gain does not cross 1 in the sweep"
    crossing = int(below[0])
    unity = np.exp(np.interp(0, -np.log(gain[crossing - 1:crossing + 1]),
                             np.log(frequency[crossing - 1:crossing + 1])))
    assert unity > table_ft
