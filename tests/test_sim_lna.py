# ------------------------------------------------------------------------------
# test_sim_lna.py  vouko sim lna runner, tables and options
# ------------------------------------------------------------------------------

import io
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from vouko import cli, spice
from vouko.blocks import lna as lna_block
from vouko.measure import MeasureError, sparams
from vouko.measure import lna as lna_measure
from vouko.sim import corners, lna, lna_report, monte_carlo

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).resolve().parent / "cases"
INPUTS = ("design/lna.toml", "signoff/lna.limits.toml", "signoff/lna.toml", "benches/sp.sp",
          "benches/noise.sp", "benches/stage.sp", "benches/ip1db_full.sp")


def copy_inputs(tmp_path, monkeypatch, names=INPUTS):
    for name in names:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    monkeypatch.chdir(tmp_path)


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A copy of the inputs in a folder of its own, made the working folder."""
    copy_inputs(tmp_path, monkeypatch)
    return tmp_path


def one_line_error(capsys):
    error = capsys.readouterr().err.strip()
    assert error.startswith("vouko: error:") and "\n" not in error
    return error


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("options, words", [
    (["--mode", "sleep"],          "unknown mode 'sleep'"),
    (["--mode", "comm,"],          "empty name"),
    (["--corners", "typ,hot"],     "unknown corner 'hot'"),
    (["--mc", "-1"],               "0 or more"),
    (["--mc", "2.5"],              "not a whole number"),
    (["--mc", "ten"],              "not a whole number"),
    (["--jobs", "0"],              "1 or more"),
    (["--seed", "x"],              "not a whole number"),
    (["--benches", "sp,ac"],       "unknown bench 'ac'"),
])
def test_bad_option_is_one_line_and_code_2(tree, options, words, capsys):
    assert cli.main(["sim", "lna", "--schematic", *options]) == 2
    assert words in one_line_error(capsys)
    assert not (tree / "build").exists()


def test_missing_extracted_netlist_asks_for_schematic(tree, capsys):
    assert cli.main(["sim", "lna", "--corners", "typ"]) == 2
    error = one_line_error(capsys)
    assert "build/extracted/lna.spice is missing" in error and "--schematic" in error


def test_missing_bench_is_one_line(tree, capsys):
    (tree / "benches/noise.sp").unlink()
    assert cli.main(["sim", "lna", "--schematic"]) == 2
    assert "benches/noise.sp is missing" in one_line_error(capsys)


def test_failed_run_is_reported_with_its_folder(tree, monkeypatch, capsys):
    def run(picked, benches, count, seed, netlist, jobs=None):
        corner = picked[0]
        grid = np.linspace(1e9, 3e9, 5)
        good = lna.Run(corner, "noise", 0, None, lna.ROOT / "typ/noise/0000",
                       figures={"noise.nf_comm_db": 3.0, "noise.power_delta_pct": 12.0},
                       curves={mode: {"frequency": grid, "nf": np.full(5, 3.0)} for mode in lna.MODES})
        bad = lna.Run(corner, "sp", 0, None, lna.ROOT / "typ/sp/0000", error="SpiceError: timestep too small")
        return [good, bad]

    monkeypatch.setattr(lna, "run", run)
    assert cli.main(["sim", "lna", "--corners", "typ", "--schematic", "--benches", "sp,noise"]) == 1
    out, err = capsys.readouterr()
    assert "typ sp sample 0 (build/sim/lna/typ/sp/0000) failed: SpiceError: timestep too small" in err
    assert "1 of 2 runs failed" in err
    assert "NF" in out and "power balance" in out and "missed" in out
    assert "plot  build/sim/lna/noise_figure.png" in out
    assert (tree / "build/sim/lna/lna.spice").is_file()


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_stage_probes_follow_each_port_wave():
    text = lna.stage_bench((ROOT / "benches/ip1db_full.sp").read_text()).splitlines()
    for mode in lna.MODES:
        at = text.index(f"wrdata ip1db_{mode}.txt vout")
        assert text[at + 1] == "let stg1 = v(xdut.xcore.d1p) - v(xdut.xcore.d1n)"
        assert text[at + 5] == f"wrdata ip1db_stages_{mode}.txt stg1 stg2 stg3 stg4"


def test_stage_probes_need_the_port_wave_line():
    text = (ROOT / "benches/ip1db_full.sp").read_text().replace("wrdata ip1db_radar.txt vout", "")
    with pytest.raises(lna.InputError, match="ip1db_radar.txt vout"):
        lna.stage_bench(text)


def test_mismatch_deck_carries_the_seed_and_mismatch_sections():
    corner = corners.pick(["slow"])[0]
    nominal = lna.deck("sp", "BENCH\n", corner, "lna.spice")
    sample = lna.deck("sp", "BENCH\n", corner, "lna.spice", seed=1234)
    assert nominal.startswith("* lna sp bench, corner slow")
    assert "seed" not in nominal and "_mismatch" not in nominal and "mos_ss\n" in nominal
    assert ".option seed=1234" in sample and "mos_ss_mismatch" in sample and "res_wcs_mismatch" in sample
    assert sample.rstrip().endswith("BENCH")


def test_samples_share_a_seed_across_benches():
    picked = corners.pick(["typ", "fast"])
    runs = lna.plan(picked, ["sp", "ip1db"], 3, 5, root="runs")
    assert [item.bench for item in runs[:6]] == ["ip1db"] * 6
    assert len({item.folder for item in runs}) == 12
    assert {item.seed for item in runs if item.index == 2} == {monte_carlo.sample_seed(5, 2)}
    assert [item.index for item in lna.plan(picked, ["sp"], 0, 5)] == [0, 0]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_stage_point_is_none_above_the_sweep():
    pin = -40 + np.arange(36.0)
    assert lna.stage_point(pin, pin + 10 - 0.02 * np.arange(36)) is None
    level = pin + 10 - np.where(pin > -20, pin + 20, 0) * 0.5
    assert lna.stage_point(pin, level) == pytest.approx(-18)


def test_fom2_needs_all_three_benches():
    corner = corners.pick(["typ"])[0]
    figures = {"sp.gain_comm_db": 18, "ip1db.ip1db_comm_dbm": -10, "noise.idd_comm_ma": 5,
               "noise.nf_comm_db": 3}
    runs = [lna.Run(corner, name.split(".")[0], 1, 7, Path(name), figures={name: value})
            for name, value in figures.items()]
    runs.append(lna.Run(corner, "sp", 2, 8, Path("x"), figures={"sp.gain_comm_db": 18}))
    merged = lna.samples(runs)["typ"]
    assert merged[1]["fom2_comm_db"] == pytest.approx(
        20 * np.log10(10 ** 0.9 * 0.1 / (5 * 1.2 * (10 ** 0.3 - 1))))
    assert "fom2_comm_db" not in merged[2] and "fom2_radar_db" not in merged[1]


def test_spread_table_judges_3sigma_rows_at_3sigma_and_others_at_worst():
    spec = lna_report.limits(ROOT / "signoff/lna.limits.toml")
    figures = {index: {"sp.gain_comm_db": gain, "sp.imbalance_comm_db": imbalance}
               for index, (gain, imbalance) in enumerate([(16.1, 0.1), (16.2, 0.2), (16.3, 0.4)])}
    lines = lna_report.figure_table(lna_report.MODE_ROWS, figures, spec, 3, "comm").splitlines()
    gain = next(line.split() for line in lines if line.startswith("gain |Sdd21|"))
    imbalance = next(line.split() for line in lines if line.startswith("gain imbalance"))
    assert gain[3:6] == ["16.20", "0.10", "15.90"] and gain[-2:] == ["comm_gain", "met"]
    assert "worst" in gain
    assert imbalance[3:7] == ["0.233", "0.153", "0.692", "0.400"]
    assert imbalance[-4:] == ["sigma", "imbalance_gain", "(stretch)", "missed"]


# ------------------------------------------------------------------------------
# Band edges
# ------------------------------------------------------------------------------

# noise_wide_band_pass.txt holds the EMF gain 2.5 / (1 + j 0.5 (f / 1 GHz - 1 GHz / f)) on
# the grid of the noise bench, 10 MHz to 20 GHz at 40 points a decade. It is 3 dB down where
# 0.5 (x - 1 / x) = -1 or +1 with x = f / 1 GHz, so x = sqrt(2) - 1 and sqrt(2) + 1:
# edges 0.414214 and 2.414214 GHz, span f0 / Q = 2 GHz.
BAND_PASS = CASES / "noise_wide_band_pass.txt"
EDGES     = (0.414214e9, 2.414214e9)


def wrdata(scale, vectors):
    names, columns = ["frequency"], [scale]
    for name, values in vectors.items():
        values = np.broadcast_to(values, scale.shape)
        names += [name, name] if np.iscomplexobj(values) else [name]
        columns += [values.real, values.imag] if np.iscomplexobj(values) else [values]
    rows = [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    return " " + "  ".join(names) + "\n" + "\n".join(rows) + "\n"


def test_band_edges_of_a_one_pole_band_pass():
    low, high = lna_measure.band_edges(BAND_PASS)
    assert low == pytest.approx(EDGES[0], rel=5e-3)
    assert high == pytest.approx(EDGES[1], rel=5e-3)


@pytest.mark.parametrize("rows, passes", [(96, False), (97, True)])
def test_band_edges_need_the_sweep_past_the_upper_edge(tmp_path, rows, passes):
    # 96 rows of the grid end at 2.371 GHz, short of the upper edge, and 97 rows at 2.512 GHz
    path = tmp_path / "noise_wide_comm.txt"
    path.write_text("".join(BAND_PASS.read_text().splitlines(keepends=True)[:rows + 1]))
    if passes:
        assert lna_measure.band_edges(path)[1] == pytest.approx(EDGES[1], rel=5e-3)
    else:
        with pytest.raises(MeasureError, match="does not fall 3 dB"):
            lna_measure.band_edges(path)


@pytest.mark.parametrize("text, words", [
    (None,                                     "does not exist"),
    (" frequency  vout  vout\n1e9 1 0\n2e9 1 0\n3e9 1 0\n", "holds no gain"),
    (" frequency  gain  gain\n1e9 1 0\n2e9 x 0\n3e9 1 0\n",   "garbled"),
])
def test_band_edges_fail_on_a_missing_or_garbled_sweep(tmp_path, text, words):
    path = tmp_path / "noise_wide_comm.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        lna_measure.band_edges(path)


def test_noise_run_gives_the_edges_of_each_mode(tmp_path):
    # radar is the comm response at twice the frequency, so a swapped mode shows
    frequency, vectors = sparams.read_wrdata(BAND_PASS)
    (tmp_path / "noise_wide_comm.txt").write_text(BAND_PASS.read_text())
    (tmp_path / "noise_wide_radar.txt").write_text(wrdata(2 * frequency, {"gain": vectors["gain"]}))
    spot = np.linspace(1e9, 3e9, 21)
    for mode in lna.MODES:
        (tmp_path / f"noise_{mode}.txt").write_text(wrdata(spot, {"onoise_spectrum": np.full(21, 1e-8)}))
        (tmp_path / f"noise_gain_{mode}.txt").write_text(wrdata(spot, {"gain": np.full(21, 2.0 + 0j)}))
    figures, _, _ = lna.measure_noise(tmp_path, "vdd_v = 1.2\nidd_comm_ma = 11\nidd_radar_ma = 10\n")
    for mode, scale in (("comm", 1), ("radar", 2)):
        low, high = figures[f"noise.f3db_low_{mode}_ghz"], figures[f"noise.f3db_high_{mode}_ghz"]
        assert low == pytest.approx(scale * EDGES[0] / 1e9, rel=5e-3)
        assert high == pytest.approx(scale * EDGES[1] / 1e9, rel=5e-3)
        assert figures[f"noise.bw_{mode}_ghz"] == pytest.approx(high - low)


def test_table_names_both_band_edges_and_the_span():
    spec = lna_report.limits(ROOT / "signoff/lna.limits.toml")
    figures = {0: {"noise.f3db_low_comm_ghz": 0.375, "noise.f3db_high_comm_ghz": 2.623,
                   "noise.bw_comm_ghz": 2.248}}
    lines = lna_report.figure_table(lna_report.MODE_ROWS, figures, spec, 0, "comm").splitlines()
    rows = {re.split(r"\s{2,}", line)[0]: line.split() for line in lines[1:]}
    assert set(rows) == {"lower 3 dB frequency", "upper 3 dB frequency", "3 dB span"}
    assert rows["lower 3 dB frequency"][4:6] == ["0.375", "GHz"]
    assert rows["upper 3 dB frequency"][4:6] == ["2.623", "GHz"]
    assert rows["3 dB span"][3:5] == ["2.248", "GHz"]


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def synthetic_runs():
    corner = corners.load()["typ"]
    grid = np.geomspace(0.1e9, 10e9, 41)
    flat = np.ones_like(grid)
    sp = {mode: {"frequency": grid, "sdd21": 17 * flat, "sdd11": -12 * flat, "sdd22": -9 * flat,
                 "k": 3 * flat, "mu": 2 * flat} for mode in lna.MODES}
    power = np.arange(-40.0, -4.0, 1.0)
    ip1db = {mode: {"pin": power, "pout": power + 17, "gain": 17.0, "ip1db": point, "op1db": point + 16}
             for mode, point in (("comm", -22.0), ("radar", -14.0))}
    return [lna.Run(corner, "sp", 0, None, Path("sp"), curves=sp),
            lna.Run(corner, "noise", 0, None, Path("noise"),
                    curves={mode: {"frequency": grid, "nf": 3 * flat} for mode in lna.MODES}),
            lna.Run(corner, "ip1db", 0, None, Path("ip1db"), curves=ip1db)]


def legend_labels(figure):
    labels = set()
    for axis in figure.axes:
        legend = axis.get_legend()
        if legend is not None:
            labels.update(text.get_text() for text in legend.get_texts())
    return labels


def red_levels(axis):
    """(level, left GHz, right GHz) of every dashed limit line of an axis."""
    levels = []
    for collection in axis.collections:
        for segment in collection.get_segments():
            if len(segment) == 2 and segment[0][1] == segment[1][1]:
                levels.append((segment[0][1], segment[0][0], segment[1][0]))
    for line in axis.get_lines():
        ys = line.get_ydata()
        if line.get_linestyle() == "--" and len(ys) == 2 and ys[0] == ys[1]:
            levels.append((ys[0], None, None))
    return levels


def test_sparams_plot_draws_every_limit_and_names_the_band():
    runs = synthetic_runs()
    spec = lna_report.limits()
    picked = [corners.load()["typ"]]
    figure = lna_report.plot_sparams(runs[:1], picked, list(lna.MODES), spec, "schematic")
    labels = legend_labels(figure)
    assert "comm_gain: min 15 dB at 2.4 GHz" in labels
    assert "s11_comm, s11_radar: max -10 dB, 1 to 3 GHz" in labels
    assert "k_comm, k_radar: min 1, 0.1 to 10 GHz" in labels
    assert "1 to 3 GHz, band of the |Sdd11| rows" in labels
    assert "2.4 GHz" in labels
    gain, s11 = figure.axes[0], figure.axes[1]
    assert (15, None, None) in red_levels(gain)
    assert (-10, 1, 3) in red_levels(s11)
    for axis in figure.axes[:5]:
        assert any(list(line.get_xdata()) == [2.4, 2.4] for line in axis.get_lines())


def test_noise_and_compression_plots_draw_their_limits():
    runs = synthetic_runs()
    spec = lna_report.limits()
    picked = [corners.load()["typ"]]
    noise = lna_report.plot_noise(runs[1:2], picked, list(lna.MODES), spec, "schematic")
    assert "comm_nf: max 5 dB at 2.4 GHz" in legend_labels(noise)
    assert (5, None, None) in red_levels(noise.axes[0])
    assert any(list(line.get_xdata()) == [2.4, 2.4] for line in noise.axes[0].get_lines())

    compression = lna_report.plot_compression(runs[2:], picked, list(lna.MODES), spec, "schematic")
    radar = compression.axes[1]
    marks = [line for line in radar.get_lines() if "ip1db_lift" in str(line.get_label())]
    assert [list(line.get_xdata()) for line in marks] == [[-16.0, -16.0]]
    assert "typ comm IP1dB + 6 dB (ip1db_lift: min 6 dB)" in legend_labels(compression)


def test_limit_lines_skip_a_mode_without_a_row():
    spec = {"sp.gain_comm_db": {"name": "comm_gain", "min": 15, "unit": "dB"}}
    assert lna_report.limit_lines(spec, "sp.gain_{mode}_db", ["comm", "radar"]) == \
        [(15.0, "comm_gain: min 15 dB")]
    assert lna_report.limit_lines(spec, "sp.gain_{mode}_db", ["radar"]) == []


@pytest.mark.parametrize("options, kind", [(["--schematic"], "schematic"), ([], "extracted")])
def test_every_plot_names_its_netlist_in_the_title(tree, monkeypatch, capsys, options, kind):
    lna.EXTRACTED.parent.mkdir(parents=True)
    lna.EXTRACTED.write_text(lna_block.hierarchy())
    runs = synthetic_runs()
    power = np.arange(-40.0, -4.0, 1.0)
    runs[2].stages = {mode: {name: {"pin": power, "gain": 10 + 0 * power, "ip1db": None}
                             for name, _ in lna.STAGES} for mode in lna.MODES}
    monkeypatch.setattr(lna, "run", lambda *arguments, **options: runs)
    titles = {}

    def save(pyplot, figure, path):
        titles[Path(path).name] = figure.get_suptitle() or figure.axes[0].get_title()
        pyplot.close(figure)
        return Path(path)

    monkeypatch.setattr(lna_report, "_save", save)
    assert cli.main(["sim", "lna", "--corners", "typ", *options]) == 0
    assert set(titles) == set(lna_report.PLOTS.values())
    for name, title in titles.items():
        assert f"{kind} netlist" in title, name


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return lna.write_schematic(tmp_path_factory.mktemp("schematic"))


@pytest.mark.sim
def test_one_sp_run_gives_every_sp_figure(schematic, tmp_path):
    typ = corners.pick(["typ"])
    runs = lna.run(typ, ["sp"], 0, 1, schematic, jobs=1, root=tmp_path, stream=io.StringIO(),
                   folder=ROOT / "benches")
    assert runs[0].passed, runs[0].error
    figures = runs[0].figures
    for mode in lna.MODES:
        for name in ("gain_{}_db", "s11_{}_db", "k_{}_min", "mu_{}_min", "imbalance_{}_deg"):
            assert np.isfinite(figures["sp." + name.format(mode)])
        assert runs[0].curves[mode]["sdd21"].shape == runs[0].curves[mode]["frequency"].shape
    assert (tmp_path / "typ/sp/0000/sp_radar_wide.txt").is_file()


@pytest.mark.sim
def test_stage_probes_name_nodes_of_the_schematic(schematic, tmp_path):
    bench = (ROOT / "benches/ip1db_full.sp").read_text()
    assert "levels = 36" in bench
    short = lna.stage_bench(bench.replace("levels = 36", "levels = 1"))
    corner = corners.pick(["typ"])[0]
    spice.run(lna.deck("ip1db", short, corner, schematic), tmp_path)
    for mode in lna.MODES:
        time, vectors = sparams.read_wrdata(tmp_path / f"ip1db_stages_{mode}.txt")
        assert set(vectors) == {"stg1", "stg2", "stg3", "stg4"}
        assert all(np.ptp(wave) > 0 for wave in vectors.values())


# ------------------------------------------------------------------------------
# Progress within a run
# ------------------------------------------------------------------------------

ANALYSIS = re.compile(r"\s*(op|ac|dc|sp|noise|tran)\b", re.IGNORECASE)


@pytest.mark.parametrize("bench, count", [("sp", 6), ("noise", 8), ("ip1db_full", 2), ("ip1db", 2)])
def test_every_analysis_of_a_bench_is_marked_as_it_ends(bench, count):
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    ends = [index for index, line in enumerate(control) if ANALYSIS.match(line)]
    assert len(ends) == count
    assert all(control[index + 1].strip().startswith('echo "ended ') for index in ends)
    assert spice.marks("\n".join(lines)) == count


def test_marks_are_counted_on_whole_lines_of_a_growing_log(tmp_path):
    log = tmp_path / "deck.log"
    marks = spice.LogMarks(log)
    assert marks.read() == 0
    log.write_text("Doing analysis at TEMP = 27\nended op comm\nende")
    assert marks.read() == 1
    with open(log, "a") as handle:
        handle.write("d sp band comm\n  ended in a note\nNo. of Data Rows : 51\n")
    assert marks.read() == 2


class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_progress_prints_a_line_at_every_tenth_of_the_analyses():
    stream = io.StringIO()
    progress = monte_carlo.Progress("sim lna", 3, stream, unit="runs", analyses=16)
    progress.show()
    progress.seen("ip1db", 1)
    progress.seen("noise", 1)
    progress.seen("noise", 8)
    progress.step(True)
    lines = [line.rsplit("  ", 1)[0] for line in stream.getvalue().splitlines()]
    assert lines == ["sim lna  0/3 runs, 0/16 analyses", "sim lna  0/3 runs, 2/16 analyses",
                     "sim lna  0/3 runs, 9/16 analyses", "sim lna  1/3 runs, 9/16 analyses"]


def test_progress_rewrites_its_line_on_a_terminal_at_every_analysis():
    stream = Terminal()
    progress = monte_carlo.Progress("sim lna", 3, stream, unit="runs", analyses=16)
    progress.seen("ip1db", 1)
    progress.close()
    assert stream.getvalue().startswith("\rsim lna  0/3 runs, 1/16 analyses  ")
    assert stream.getvalue().endswith("\033[K\n")


def test_progress_of_sim_lna_moves_before_a_run_ends(schematic, tmp_path, monkeypatch):
    stream, seen = io.StringIO(), []

    def run(deck_text, folder, watch=None):
        watch(1)
        seen.append(stream.getvalue())
        raise spice.SpiceError("stopped after the comm transient")

    monkeypatch.setattr(spice, "run", run)
    runs = lna.run(corners.pick(["typ"]), ["ip1db"], 0, 1, schematic, jobs=1, root=tmp_path,
                   stream=stream, folder=ROOT / "benches")
    assert "SpiceError: stopped" in runs[0].error
    assert seen and "sim lna  0/1 runs, 1/2 analyses" in seen[0]


WAITER = """for try in $(seq 1 200); do [ -e go ] && break; sleep 0.05; done
[ -e go ] && echo seen > seen
"""

MARKED = """* two marked analyses
V1 a 0 1
R1 a 0 1k
.control
op
echo "ended op first"
shell sh wait.sh
op
echo "ended op second"
.endc
.end
"""


@pytest.mark.sim
def test_runner_reports_an_ended_analysis_while_ngspice_runs(tmp_path):
    # the deck waits for the file go, which only the report of its first mark makes
    (tmp_path / "wait.sh").write_text(WAITER)
    counts = []

    def watch(ended):
        counts.append(ended)
        (tmp_path / "go").touch()

    spice.run(MARKED, tmp_path, watch=watch)
    assert (tmp_path / "seen").is_file()
    assert counts == [1, 2]
