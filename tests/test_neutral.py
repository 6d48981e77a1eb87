# ------------------------------------------------------------------------------
# test_neutral.py  Cn plates, decks and figures of the neutralisation sweep
# ------------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from vouko import design
from vouko.measure import sparams
from vouko.measure.figures import MeasureError
from vouko.model import cmim
from vouko.sim import corners, neutral

CGD = {"stg1": 87.2, "stg2": 15.1, "stg3": 22.6, "stg4": 26.5}
NEUTRAL = re.compile(r"^XCN(\d)([PN])\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=(\S+)u\s+l=(\S+)u\s+m=1$", re.MULTILINE)


@pytest.fixture(scope="module")
def point():
    return design.load_core(), design.load()


def neutral_lines(text):
    core = text.split(".subckt lna_core")[1].split(".ends lna_core")[0]
    return {(int(stage), side): (drain, gate, float(w), float(l))
            for stage, side, drain, gate, w, l in NEUTRAL.findall(core)}


# ------------------------------------------------------------------------------
# Plates
# ------------------------------------------------------------------------------

def test_ratio_list_in_short_form():
    assert neutral.pick_ratios("0,0.25,...,2") == [0.25 * step for step in range(9)]
    assert neutral.pick_ratios("0, 0.5, 1.5") == [0, 0.5, 1.5]


def test_plates_follow_the_ratio_list():
    for ratio in neutral.pick_ratios(neutral.RATIOS):
        chosen = neutral.plates("stg2", ratio, CGD)
        if ratio == 0:
            assert chosen == {}
            continue
        assert list(chosen) == ["stg2"]
        plate = chosen["stg2"]
        assert plate.w == plate.l
        step = cmim.capacitance_ff(plate.w + 0.005, plate.l + 0.005) - cmim.capacitance_ff(plate.w, plate.l)
        assert cmim.capacitance_ff(plate.w, plate.l) == pytest.approx(ratio * CGD["stg2"], abs=step)


def test_all_sets_every_stage_at_one_ratio():
    chosen = neutral.plates("all", 1.5, CGD)
    assert list(chosen) == list(neutral.STAGES)
    for stage, plate in chosen.items():
        assert plate == cmim.plate(1.5 * CGD[stage])


def test_plan_runs_the_point_without_cn_once(tmp_path):
    points = neutral.plan(["stg1", "stg3"], [0, 1], CGD, tmp_path)
    assert [(point.target, point.ratio) for point in points] == [("stg1", 0), ("stg1", 1), ("stg3", 0), ("stg3", 1)]
    assert [point.folder.name for point in points] == ["none", "stg1_1.00", "none", "stg3_1.00"]


def test_ratio_below_the_smallest_plate_is_refused():
    with pytest.raises(cmim.PlateError, match="stg2 at Cn/Cgd 0.1: .* below the smallest") as caught:
        neutral.plates("stg2", 0.1, CGD)
    assert "\n" not in str(caught.value)


# ------------------------------------------------------------------------------
# Hierarchy and deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("target", neutral.TARGETS)
def test_cn_runs_from_each_drain_to_the_opposite_gate(point, target):
    chosen = neutral.plates(target, 1.25, CGD)
    found = neutral_lines(neutral.hierarchy(*point, chosen))
    expected = {}
    for stage, plate in chosen.items():
        index = int(stage[-1])
        expected[index, "P"] = (f"d{index}p", f"g{index}n", plate.w, plate.l)
        expected[index, "N"] = (f"d{index}n", f"g{index}p", plate.w, plate.l)
    assert found == expected


def test_no_cn_without_plates(point):
    assert neutral_lines(neutral.hierarchy(*point, {})) == {}


def test_bench_gets_the_stage_gains_after_each_wide_sweep():
    text = neutral.bench(neutral.BENCH.read_text())
    lines = text.splitlines()
    for mode in neutral.MODES:
        wide = next(index for index, line in enumerate(lines) if line.startswith(f"wrdata sp_{mode}_wide.txt"))
        assert lines[wide + 2:wide + 6] == ["alter v2 acphase = 180", "alter v3 acmag = 0",
                                            "alter v4 acmag = 0", "ac lin 1 2.4e+09 2.4e+09"]
        stages = lines.index(f"wrdata stages_{mode}.txt vg1 vd1 vg2 vd2 vg3 vd3 vg4 vd4")
        assert lines[stages + 1:stages + 4] == ["alter v2 acphase = 0", "alter v3 acmag = 1",
                                                "alter v4 acmag = 1"]
    assert "let vg1 = v(xdut.xcore.g1p) - v(xdut.xcore.g1n)" in lines
    assert "let vd4 = v(xdut.xcore.d4p) - v(xdut.xcore.d4n)" in lines


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("ac 1 portnum 2", "ac 2 portnum 2"), "port sources"),
    (lambda text: text.replace("wrdata sp_radar_wide.txt", "wrdata sp_radar_wideband.txt"),
     "sp_radar_wide.txt 0 times"),
])
def test_changed_bench_is_refused(edit, words):
    with pytest.raises(neutral.NeutralError, match=words):
        neutral.bench(edit(neutral.BENCH.read_text()))


# ------------------------------------------------------------------------------
# Cgd from the op log
# ------------------------------------------------------------------------------

def op_log(skip=None):
    lines = ["Note: op converged"]
    for mode in neutral.MODES:
        for stage, side, name in neutral.cgd_names(mode):
            if name == skip:
                continue
            value = 2e-15 if name.startswith("cgdol") else 0.5e-15
            if mode == "radar" and stage == "stg3":
                value *= 0.9
            lines.append(f"{name} = {value:e}")
    return "\n".join(lines + ["Stack = 0 bytes."]) + "\n"


def test_cgd_sums_the_devices_of_each_stage():
    cgd = neutral.parse_cgd(op_log())
    assert cgd["comm"]["stg1"] == {"p": pytest.approx(5.0), "n": pytest.approx(5.0)}
    for stage in ("stg2", "stg3", "stg4"):
        assert cgd["comm"][stage]["p"] == pytest.approx(2.5)
    assert cgd["radar"]["stg3"]["n"] == pytest.approx(2.25)
    assert neutral.reference(cgd) == pytest.approx({"stg1": 5.0, "stg2": 2.5, "stg3": 2.5, "stg4": 2.5})


@pytest.mark.parametrize("missing", ["cgdol_m1pn_comm", "cgd_m4cp_radar"])
def test_missing_cgd_value_fails(missing):
    with pytest.raises(MeasureError, match=f"{missing} is missing"):
        neutral.parse_cgd(op_log(skip=missing))


def test_op_deck_reads_both_parts_of_every_device(point, tmp_path):
    text = neutral.cgd_deck(corners.pick(["typ"])[0], tmp_path / "lna.spice", point[0])
    assert "let cgdol_m1pp_comm = @n.xdut.xcore.xm1pp.nsg13_lv_pmos[cgdol]" in text
    assert "let cgd_m4cn_radar = @n.xdut.xcore.xm4cn.nsg13_lv_nmos[cgd]" in text
    assert text.index("alter vsel dc = 1") > text.index("cgd_m4cn_comm")


# ------------------------------------------------------------------------------
# Smallest K and its frequency
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("entries", [
    [(2.0, 1e9, "a"), (1.5, 5e9, "b")],
    [(1.5, 5e9, "b"), (2.0, 1e9, "a")],
])
def test_lowest_and_highest_in_both_orders(entries):
    assert neutral.lowest(entries) == (1.5, 5e9, "b")
    assert neutral.highest(entries) == (2.0, 1e9, "a")


@pytest.mark.parametrize("entries, words", [([], "no value"), ([(math.nan, 1e9, "K c")], "K c has no value")])
def test_lowest_needs_values(entries, words):
    with pytest.raises(MeasureError, match=words):
        neutral.lowest(entries)


def write_wrdata(path, frequency, vectors):
    head = ["frequency"]
    for name in vectors:
        head += [name, name]
    rows = [" ".join(head)]
    for index, value in enumerate(frequency):
        cells = [f"{value:.9e}"]
        for data in vectors.values():
            cells += [f"{data[index].real:.9e}", f"{data[index].imag:.9e}"]
        rows.append(" ".join(cells))
    path.write_text("\n".join(rows) + "\n")


def single_ended(frequency, s12_dd, s11_dd=0):
    """Four-port vectors whose Sdd has S22 = 0, S21 = 2 and the given S11 and S12."""
    mixed = np.zeros((len(frequency), 4, 4), dtype=complex)
    mixed[:, 0, 0] = s11_dd
    mixed[:, 1, 0] = 2
    mixed[:, 0, 1] = s12_dd
    mixed[:, 3, 2] = 0.5
    mixed[:, 2, 3] = 0.01
    s = sparams.MODES.T @ mixed @ sparams.MODES
    return {f"s_{row + 1}_{column + 1}": s[:, row, column] for row in range(4) for column in range(4)}


@pytest.mark.parametrize("peaks", [((20, 0.2), (60, 0.3)), ((20, 0.3), (60, 0.2))])
def test_smallest_k_and_its_frequency_in_both_orders(tmp_path, peaks):
    wide = 0.1e9 * 10 ** (np.arange(81) / 40)
    band = np.linspace(1e9, 3e9, 51)
    s12 = np.full(len(wide), 0.01, dtype=complex)
    for index, height in peaks:
        s12[index] = height
    for mode in neutral.MODES:
        write_wrdata(tmp_path / f"sp_{mode}_wide.txt", wide, single_ended(wide, s12))
        write_wrdata(tmp_path / f"sp_{mode}_band.txt", band, single_ended(band, np.full(51, 0.01), 0.1))
        stages = {}
        for index in range(1, 5):
            stages[f"vg{index}"] = np.array([1.0 + 0j])
            stages[f"vd{index}"] = np.array([index * (1 + 1j)])
        write_wrdata(tmp_path / f"stages_{mode}.txt", np.array([2.4e9]), stages)

    figures = neutral.mode_figures(tmp_path, "comm")
    index = max(peaks, key=lambda peak: peak[1])[0]
    product = 2 * max(height for _, height in peaks)
    assert figures["k"] == pytest.approx((1 + product ** 2) / (2 * product))
    assert figures["k_f"] == pytest.approx(wide[index])
    assert figures["gain"] == pytest.approx(20 * math.log10(2))
    assert figures["stg3"] == pytest.approx(20 * math.log10(3 * math.sqrt(2)))
    assert (figures["s11"], figures["s11_low"], figures["s11_high"]) == pytest.approx((-20, -20, -20))


def test_missing_stage_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="stages_comm.txt does not exist"):
        neutral.stage_gains(tmp_path / "stages_comm.txt")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("options, words", [
    (["--targets", "stg5"], "unknown target 'stg5'"),
    (["--targets", "stg1,,stg2"], "empty name"),
    (["--targets", "stg1,stg1"], "twice"),
    (["--ratios", "0,-1"], "0 or more"),
    (["--ratios", "0,abc"], "not a number"),
    (["--ratios", "1,0.5"], "rise strictly"),
    (["--ratios", "0,0.3,...,2"], "not reached"),
    (["--ratios", "0,...,2"], "first,second,...,last"),
    (["--corner", "hot"], "unknown corner hot"),
    (["--corner", "typ,slow"], "one corner only"),
    (["--jobs", "0"], "--jobs"),
    (["--report", "doc/neutralisation.txt"], ".rst"),
    (["--depth", "2"], "unrecognized arguments"),
])
def test_bad_options_give_one_line(options, words, capsys, monkeypatch):
    def refuse(*_):
        raise AssertionError("a bad option reached the simulator")

    monkeypatch.setattr(neutral, "measure_cgd", refuse)
    assert neutral.main(options) == 2
    error = capsys.readouterr().err.strip()
    assert error.startswith("neutral: ") and "\n" not in error
    assert words in error


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

@pytest.mark.sim
def test_cgd_of_the_schematic_and_one_point(point, tmp_path):
    corner = corners.pick(["typ"])[0]
    cgd = neutral.measure_cgd(*point, corner, tmp_path)
    for mode in neutral.MODES:
        for stage, sides in cgd[mode].items():
            assert sides["p"] == pytest.approx(sides["n"], rel=1e-6), (mode, stage)
            assert sides["p"] > 1, (mode, stage)
    reference = neutral.reference(cgd)
    assert max(reference, key=reference.get) == "stg1"
    assert cgd["radar"]["stg3"]["p"] < cgd["comm"]["stg3"]["p"]

    points = neutral.plan(["stg2"], [1.0], reference, tmp_path)
    neutral.sweep(points, *point, corner, jobs=1)
    assert points[0].error == ""
    for mode in neutral.MODES:
        figures = points[0].figures[mode]
        assert all(math.isfinite(value) for key, value in figures.items() if key not in ("k", "k_cc", "mu"))
        assert figures["k"] > 1 and figures["k_cc"] > 1
        assert figures["stg4"] < 0 < figures["stg2"]


def test_choice_rows_give_the_ratio_of_each_committed_plate():
    cgd = {"stg1": 80.0, "stg2": 15.0, "stg3": 22.0, "stg4": 26.0}
    chosen = {"stg2": design.Plate(3.115, 3.115)}
    rows = neutral.choice_rows(chosen, cgd)
    assert rows[0] == ["STG1", "none", "0", "0"]
    assert rows[1][0] == "STG2" and rows[1][1] == "3.115 x 3.115 um"
    # 1.5 fF/um2 x 9.703 um2 + 0.04 fF/um x 12.46 um = 15.05 fF, a ratio of 1.00
    assert rows[1][2] == "15.1" and rows[1][3] == "1.00"
