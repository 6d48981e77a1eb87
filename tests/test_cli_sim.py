# ------------------------------------------------------------------------------
# test_cli_sim.py  vouko sim refusals and run estimates
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from vouko import cli
from vouko.blocks import lna as lna_block
from vouko.blocks import lna_bias
from vouko.sim import bias, lna, monte_carlo

from test_sim_lna import copy_inputs

ROOT   = Path(__file__).resolve().parent.parent
INPUTS = ("design/lna.toml", "signoff/lna.limits.toml", "signoff/lna.toml", "benches/bias.sp",
          "benches/stage.sp", "benches/sp.sp", "benches/noise.sp", "benches/ip1db_full.sp")


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """The inputs and both netlists in a folder of their own, made the working folder, on 8 cores."""
    copy_inputs(tmp_path, monkeypatch, INPUTS)
    lna.EXTRACTED.parent.mkdir(parents=True)
    lna_bias.write(bias.SCHEMATIC)
    lna_bias.write(bias.EXTRACTED)
    lna.EXTRACTED.write_text(lna_block.hierarchy())
    monkeypatch.setattr(monte_carlo, "default_jobs", lambda: 8)
    return tmp_path


def stand_in(capsys, calls, result):
    """A run that keeps what the command had printed by the time it was called."""
    def run(*arguments, **options):
        calls.append(capsys.readouterr())
        return result(*arguments)
    return run


def samples(count, seed, netlist, jobs=None):
    return [monte_carlo.Sample(index, monte_carlo.sample_seed(seed, index),
                               {"ratio_err_pct": 0.1 * index}) for index in range(1, count + 1)]


# ------------------------------------------------------------------------------
# Sample count of sim bias
# ------------------------------------------------------------------------------

def test_one_bias_sample_is_refused_before_any_run(tree, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(bias, "run", stand_in(capsys, calls, samples))
    assert cli.main(["sim", "bias", "--mc", "1", "--schematic"]) == 2
    error = capsys.readouterr().err.strip()
    assert error.startswith("vouko: error:") and "\n" not in error
    assert "--mc 1" in error and "2 or more" in error
    assert calls == [] and not (tree / "build/mc").exists()


def test_two_bias_samples_give_a_sigma(tree, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(bias, "run", stand_in(capsys, calls, samples))
    assert cli.main(["sim", "bias", "--mc", "2", "--schematic"]) == 0
    assert len(calls) == 1
    assert "ratio_err_pct mean + 3 sigma" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Estimates
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seconds, jobs, wall", [
    ([300, 10, 10], 2, 300),
    ([10, 10, 300], 2, 310),
    ([300, 10, 10], 1, 320),
    ([300, 10, 10], 5, 300),
    ([300, 300, 10], 16, 300),
])
def test_estimate_queues_runs_in_order_on_the_jobs(seconds, jobs, wall, monkeypatch):
    monkeypatch.setattr(monte_carlo, "default_jobs", lambda: 8)
    assert monte_carlo.estimate(seconds, jobs) == (sum(seconds), wall)


def test_estimate_takes_no_more_jobs_than_cores(monkeypatch):
    monkeypatch.setattr(monte_carlo, "default_jobs", lambda: 2)
    assert monte_carlo.estimate([60] * 4, 8) == (240, 120)


@pytest.mark.parametrize("seconds, text", [
    (0.64, "0.6 s"), (12.4, "12 s"), (99, "99 s"), (100, "1.7 min"), (5999, "100 min"),
    (6000, "1.7 h"), (17316, "4.8 h"), (90000, "25 h"),
])
def test_duration_reads_in_seconds_minutes_or_hours(seconds, text):
    assert monte_carlo.duration(seconds) == text


@pytest.mark.parametrize("seconds, jobs", [([60, -1], 2), ([60, float("nan")], 2), ([60], 0), ([], 2)])
def test_estimate_rejects_bad_input(seconds, jobs):
    with pytest.raises(ValueError):
        monte_carlo.estimate(seconds, jobs)


def test_sim_lna_prints_the_estimate_before_the_runs(tree, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(lna, "run", stand_in(capsys, calls, lambda *arguments: []))
    cli.main(["sim", "lna", "--corners", "typ,slow,fast", "--mc", "30", "--schematic", "--jobs", "2"])
    assert len(calls) == 1
    lines = calls[0].err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("sim lna: 360 runs on 2 jobs, about ")

    # 90 runs of each bench, queued ip1db first and shared out evenly on two jobs
    seconds = sum(lna.RUN_SECONDS.values())
    assert (f"about {monte_carlo.duration(90 * seconds)} of core time and "
            f"{monte_carlo.duration(45 * seconds)} of wall time") in lines[0]
    assert "on the schematic at typ" in lines[0] and "extracted" not in lines[0]


def test_estimate_on_the_extracted_netlist_says_it_is_low(tree, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(lna, "run", stand_in(capsys, calls, lambda *arguments: []))
    cli.main(["sim", "lna", "--corners", "typ", "--benches", "ip1db", "--jobs", "2"])
    line = calls[0].err.strip()
    assert line.startswith("sim lna: 1 run on 2 jobs")
    assert f"about {monte_carlo.duration(lna.RUN_SECONDS['ip1db'])} of core time" in line
    assert "so the estimate is low for the extracted netlist" in line


@pytest.mark.parametrize("options, words", [
    (["--schematic"], "on the schematic at typ)"),
    ([], "so the estimate is low for the extracted netlist"),
])
def test_sim_bias_prints_the_estimate_before_the_samples(tree, monkeypatch, capsys, options, words):
    calls = []
    monkeypatch.setattr(bias, "run", stand_in(capsys, calls, samples))
    assert cli.main(["sim", "bias", "--mc", "500", "--jobs", "4", *options]) == 0
    line = calls[0].err.strip()
    assert line.startswith("sim bias: 500 samples on 4 jobs, about ")
    core = 500 * bias.SAMPLE_SECONDS
    assert (f"about {monte_carlo.duration(core)} of core time and "
            f"{monte_carlo.duration(core / 4)} of wall time") in line and words in line
