# ------------------------------------------------------------------------------
# test_bias_sigma.py  hand sigma of lna_bias against Monte Carlo
# ------------------------------------------------------------------------------

import io
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from vouko import cli, design, spice
from vouko.blocks import lna_bias
from vouko.measure import bias as bias_measure
from vouko.measure.figures import parse
from vouko.model import bias as hand_model
from vouko.sim import bias as sim_bias
from vouko.sim import monte_carlo, report

SAMPLES = 200
SEED    = 7
JOBS    = min(8, monte_carlo.default_jobs())
GM_ID   = {"pmos": 5.0, "nmos": 7.0}


def design_figures(point):
    """Names of every err_*_pct figure that the bias bench measure gives."""
    ratios, mode_ratios = point.ratios(), point.mode_ratios()
    figures = {}
    for mode, outputs in ratios.items():
        figures[f"i_ref_{mode}"] = 1e-5
        for output, ratio in outputs.items():
            figures[f"i_{output}_{mode}"] = ratio * 1e-5
    errors = bias_measure.ratio_errors(figures, ratios, mode_ratios)
    return {f"err_{name}_pct" for name in errors}


# ------------------------------------------------------------------------------
# Hand model
# ------------------------------------------------------------------------------

def test_ratio_sigmas_of_the_design_point():
    # pmos unit 10 x 4 um at gm/ID 5 /V, root area 6.32456 um:
    #   5 * 0.0022 / 6.32456 = 1.73925e-3, squared 3.02500e-6
    #   0.0033 / 6.32456     = 5.21776e-4, squared 2.72250e-7
    #   dw 4e-4 and dl 5e-4, squared 1.6e-7 and 2.5e-7
    #   unit sigma           = sqrt(3.70725e-6) * 100 = 0.192542 %
    # nmos unit 4 x 4 um at gm/ID 7 /V, root area 4 um:
    #   7 * 0.0039 / 4 = 6.825e-3, squared 4.65806e-5, with 1.5625e-6, 1e-6 and 2.5e-7
    #   unit sigma     = sqrt(4.93931e-5) * 100 = 0.702802 %
    # pmos counts 8:8:4:6:6:16:6:6 of trial 109 of the sizing study
    # I1 = sqrt(0.702802^2 (1/8 + 1/2) + 0.192542^2 (1/4 + 1/8)) = 0.567987 %
    point = design.load()
    sigmas = hand_model.ratio_sigmas(point, GM_ID)
    expected = {
        "err_i1_comm_pct":  0.567987,
        "err_i2_comm_pct":  0.103985,   # sqrt(1/6 + 1/8)
        "err_i3_comm_pct":  0.079493,   # 6 + 16 units
        "err_i4_comm_pct":  0.103985,   # sqrt(1/6 + 1/8)
        "err_i1_radar_pct": 0.567987,
        "err_i2_radar_pct": 0.103985,
        "err_i3_radar_pct": 0.103985,   # sqrt(1/6 + 1/8)
        "err_i4_radar_pct": 0.103985,
        "err_i5_radar_pct": 0.103985,
        "err_i1_mode_pct":  0.0,
        "err_i2_mode_pct":  0.0,
        "err_i3_mode_pct":  0.067035,   # sqrt(1/6 - 1/22)
        "err_i4_mode_pct":  0.0,
    }
    assert sigmas == pytest.approx(expected, abs=2e-6)


def test_hand_model_covers_every_figure_of_the_bench():
    point = design.load()
    assert set(hand_model.ratio_sigmas(point, GM_ID)) == design_figures(point)


def test_mode_ratio_of_i3_follows_the_unit_counts():
    point = design.load()
    unit = hand_model.unit_sigmas(point, GM_ID)["pmos"]
    k3r, k3c = point.pmos["i3"], point.pmos["i3"] + point.pmos["i3_comm"]
    sigma = hand_model.ratio_sigmas(point, GM_ID)["err_i3_mode_pct"]
    assert sigma ** 2 == pytest.approx(unit ** 2 * (1 / k3r - 1 / k3c), rel=1e-12)


@pytest.mark.parametrize("gm_over_id", [
    {"pmos": 5.0},
    {"nmos": 7.0},
    {"pmos": "5", "nmos": 7.0},
    {"pmos": 5.0, "nmos": 0.0},
    {"pmos": float("nan"), "nmos": 7.0},
    [5.0, 7.0],
])
def test_hand_model_rejects_missing_or_garbled_gm_over_id(gm_over_id):
    with pytest.raises(ValueError):
        hand_model.ratio_sigmas(design.load(), gm_over_id)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("simulated, passed", [
    (1.0, True),
    (1.29, True),
    (1 / 1.29, True),
    (1.3 * 1.001, False),
    (1 / (1.3 * 1.001), False),
])
def test_agreement_holds_within_the_factor_only(simulated, passed):
    result = hand_model.compare({"err_i4_radar_pct": 0.2}, {"err_i4_radar_pct": 0.2 * simulated})
    assert [agreement.passed for agreement in result] == [passed]


@pytest.mark.parametrize("simulated, passed", [(0.0, True), (4e-5, True), (0.01, False)])
def test_zero_hand_sigma_needs_a_flat_simulation(simulated, passed):
    result = hand_model.compare({"err_i1_mode_pct": 0.0}, {"err_i1_mode_pct": simulated})
    assert result[0].passed is passed


@pytest.mark.parametrize("hand, simulated", [
    ({"a": 0.2, "b": 0.3}, {"a": 0.2}),
    ({"a": 0.2}, {"a": 0.2, "b": 0.3}),
    ({"a": 0.2}, {"a": "0.2"}),
    ({"a": 0.2}, {"a": None}),
    ({"a": 0.2}, {"a": float("nan")}),
    ({"a": 0.2}, {"a": -0.2}),
    ({"a": float("inf")}, {"a": 0.2}),
    ({}, {}),
    ([0.2], {"a": 0.2}),
])
def test_agreement_rejects_missing_or_garbled_input(hand, simulated):
    with pytest.raises(ValueError):
        hand_model.compare(hand, simulated)


def test_agreement_rejects_a_factor_of_one_or_less():
    with pytest.raises(ValueError):
        hand_model.compare({"a": 0.2}, {"a": 0.2}, factor=1.0)


# ------------------------------------------------------------------------------
# Seeds and samples
# ------------------------------------------------------------------------------

def test_sample_seeds_are_fixed_distinct_and_in_range():
    first = [monte_carlo.sample_seed(1, index) for index in range(1, 1001)]
    assert first == [monte_carlo.sample_seed(1, index) for index in range(1, 1001)]
    assert len(set(first)) == len(first)
    assert all(monte_carlo.SEED_LOW <= seed <= monte_carlo.SEED_HIGH for seed in first)
    second = {monte_carlo.sample_seed(2, index) for index in range(1, 1001)}
    assert not second & set(first)


@pytest.mark.parametrize("seed, index", [(-1, 1), (1, -1), (1.5, 1), ("1", 1), (True, 1)])
def test_sample_seed_rejects_bad_input(seed, index):
    with pytest.raises(ValueError):
        monte_carlo.sample_seed(seed, index)


def test_a_failed_sample_is_kept_and_voids_the_statistics():
    def simulate(index, seed):
        if index == 3:
            raise spice.SpiceError("no convergence")
        return {"ratio_err_pct": 0.1 * index}

    samples = monte_carlo.run(5, 1, simulate, jobs=2, stream=io.StringIO())
    assert [sample.index for sample in samples] == [1, 2, 3, 4, 5]
    assert [sample.passed for sample in samples] == [True, True, False, True, True]
    assert "no convergence" in samples[2].error
    with pytest.raises(monte_carlo.MonteCarloError, match="1 samples failed"):
        monte_carlo.spread(samples, "ratio_err_pct")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_report_names_its_command_and_bins_to_the_limit():
    values = [0.1, 0.3, 0.35, 0.5, 1.9, 4.2]
    samples = [monte_carlo.Sample(index, index, {"ratio_err_pct": value})
               for index, value in enumerate(values, start=1)]
    spreads = [monte_carlo.spread(samples, "ratio_err_pct")]
    command = "vouko sim bias --mc 6 --seed 1 --report doc/bias_mc.rst"
    text = report.report_rst("bias_mc.rst", command, "build/extracted/lna_bias.spice", "extracted",
                             6, 1, spreads, values, 4.0, design.load())

    head = text.splitlines()[:4]
    assert "generated by vouko sim bias" in head[1] and command in head[3]
    rows = [line for line in text.splitlines()
            if line.startswith("   ") and (" to " in line or "and above" in line)]
    assert len(rows) == 21
    assert rows[1].split()[3:5] == ["2", "##"]
    assert rows[-1].split()[3] == "1"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("options", [
    ["--mc", "0"],
    ["--mc", "-5"],
    ["--mc", "ten"],
    ["--mc", "10", "--seed", "1.5"],
    ["--mc", "10", "--seed", "abc"],
    ["--mc", "10", "--jobs", "0"],
    ["--mc", "10", "--report", "doc/bias_mc.txt"],
    ["--seed", "1"],
])
def test_sim_bias_rejects_bad_options(options, capsys):
    assert cli.main(["sim", "bias", *options]) == 2
    error = capsys.readouterr().err.strip()
    assert error.startswith("vouko: error:") and "\n" not in error


@pytest.mark.parametrize("options, missing", [
    ([], "build/extracted/lna_bias.spice"),
    (["--schematic"], "build/lna/lna_bias.spice"),
])
def test_sim_bias_names_a_missing_netlist(options, missing, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["sim", "bias", "--mc", "10", *options]) == 2
    error = capsys.readouterr().err.strip()
    assert missing in error and "\n" not in error


def test_sim_bias_fails_on_a_failed_sample(tmp_path, monkeypatch, capsys):
    root = Path.cwd()
    for name in ("design/lna.toml", "signoff/lna.limits.toml", "benches/bias.sp"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, tmp_path / name)
    lna_bias.write(tmp_path / "build/extracted/lna_bias.spice")
    monkeypatch.chdir(tmp_path)

    def run(count, seed, netlist, jobs=None):
        samples = [monte_carlo.Sample(index, monte_carlo.sample_seed(seed, index),
                                      {"ratio_err_pct": 0.5}) for index in range(1, count + 1)]
        samples[1] = monte_carlo.Sample(2, samples[1].seed, error="SpiceError: timestep too small")
        return samples

    monkeypatch.setattr(sim_bias, "run", run)
    assert cli.main(["sim", "bias", "--mc", "4", "--report", "report.rst"]) == 1
    error = capsys.readouterr().err
    assert "sample 2" in error and "timestep too small" in error
    assert not (tmp_path / "report.rst").exists()
    assert "failed" in (tmp_path / "build/mc/bias_mc.csv").read_text()


# ------------------------------------------------------------------------------
# Seeding in ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return lna_bias.write(tmp_path_factory.mktemp("schematic") / "lna_bias.spice")


@pytest.mark.sim
def test_one_seed_reproduces_and_two_seeds_differ(schematic, tmp_path):
    bench = sim_bias.read_bench()
    jobs = [(1234, "first"), (1234, "again"), (1235, "other")]

    def simulate(job):
        seed, name = job
        return parse(spice.run(sim_bias.sample_deck(schematic, seed, bench), tmp_path / name).log)

    with ThreadPoolExecutor(max_workers=3) as pool:
        first, again, other = pool.map(simulate, jobs)
    assert first == again
    assert first["i_i1_comm"] != other["i_i1_comm"]
    assert first["i_ref_comm"] != other["i_ref_comm"]


@pytest.mark.sim
def test_an_out_of_range_seed_voids_the_sample(schematic, tmp_path):
    with pytest.raises(spice.SpiceError, match="ignored the seed"):
        sim_bias.run_sample(schematic, 0, sim_bias.read_bench(), tmp_path / "zero", design.load())


# ------------------------------------------------------------------------------
# Hand sigma against Monte Carlo
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def agreement(schematic, tmp_path_factory):
    root = tmp_path_factory.mktemp("bias_mc")
    point = design.load()
    gm_over_id = sim_bias.gm_over_id(schematic, root / "nominal")
    hand = hand_model.ratio_sigmas(point, gm_over_id)

    samples = sim_bias.run(SAMPLES, SEED, schematic, root=root, jobs=JOBS)
    failed = [f"sample {sample.index}: {sample.error}" for sample in samples if not sample.passed]
    assert not failed, "\n".join(failed)
    simulated = {name: monte_carlo.spread(samples, name).sigma for name in hand}
    results = {result.figure: result for result in hand_model.compare(hand, simulated)}
    return gm_over_id, results


@pytest.mark.sim
@pytest.mark.parametrize("figure", sorted(design_figures(design.load())))
def test_hand_sigma_matches_monte_carlo(agreement, figure):
    gm_over_id, results = agreement
    result = results[figure]
    print(f"gm/ID pmos {gm_over_id['pmos']:.3f} /V  nmos {gm_over_id['nmos']:.3f} /V")
    print(result.line())
    assert result.passed, result.line()


@pytest.mark.sim
def test_nominal_gm_over_id_is_in_moderate_inversion(agreement):
    gm_over_id, _ = agreement
    for kind, value in gm_over_id.items():
        assert 3 < value < 25, f"{kind} unit gm/ID {value:.2f} /V"
