# ------------------------------------------------------------------------------
# test_opt_lna.py  sizing study of the LNA, with a stand-in for the benches
# ------------------------------------------------------------------------------

import dataclasses
import io
import math
import os
import shutil
import signal
import socket
import subprocess
import sys
import threading
import time
from pathlib import Path

import optuna
import pytest
from optuna.distributions import FloatDistribution
from optuna.storages._rdb import models
from optuna.trial import TrialState, create_trial

from vouko import cli, design
from vouko.measure.figures import MeasureError
from vouko.model import point
from vouko.opt import lna as opt
from vouko.opt import report
from vouko.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent

# figures of a point that meets every bound at both corners
GOOD = {"sp.gain_comm_db": 18.0, "noise.nf_comm_db": 4.0, "ip1db.lift_db": 7.5,
        "sp.s11_comm_db": -11.0, "sp.s11_radar_db": -11.0, "sp.k_comm_min": 50.0,
        "sp.k_radar_min": 50.0, "sp.gain_step_db": 4.0, "sp.k_cc_comm_min": 20.0,
        "sp.k_cc_radar_min": 20.0, "noise.idd_comm_ma": 12.0, "noise.idd_radar_ma": 13.0,
        "noise.fom1_comm_db": -3.0, "ip1db.lift_open_db": 5.0}


def figures(**changes):
    return {"typ": dict(GOOD), "slow": {**GOOD, **changes}}


def stand_in(calls):
    """Figures that follow the parameters, so trials differ."""
    def evaluate(core, bias, folder):
        calls.append(folder)
        found = figures()
        for corner in found.values():
            corner["noise.idd_radar_ma"] = core.device["stg2"].w / 3
            corner["noise.fom1_comm_db"] = -core.resistor["load2"].l
        return found
    return evaluate


# ------------------------------------------------------------------------------
# Bounds and the margins of the schematic figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("figure, value", [
    ("sp.gain_comm_db", 16.49),      # 15 dB with 1.5 dB for extraction
    ("noise.nf_comm_db", 4.71),      # 5 dB with 0.3 dB
    ("ip1db.lift_db", 6.49),         # 6 dB with 0.5 dB
    ("sp.s11_comm_db", -9.99),
    ("sp.s11_radar_db", -9.99),
    ("sp.k_comm_min", 0.99),
    ("sp.k_radar_min", 0.99),
    ("sp.gain_step_db", 6.01),
    ("sp.k_cc_comm_min", 0.99),
    ("sp.k_cc_radar_min", 0.99),
])
def test_a_figure_just_past_its_bound_is_a_violation(figure, value):
    rows = opt.limits()
    assert all(item <= 0 for item in opt.violations(figures(), rows))
    values = opt.violations(figures(**{figure: value}), rows)
    index = len(opt.CONSTRAINED) + opt.CONSTRAINED.index(figure)
    assert values[index] == pytest.approx(0.01, abs=1e-9)
    assert sum(item > 0 for item in values) == 1


def test_a_figure_on_its_bound_is_met():
    rows = opt.limits()
    values = opt.violations(figures(**{"sp.gain_comm_db": 16.5, "noise.nf_comm_db": 4.7,
                                       "ip1db.lift_db": 6.5}), rows)
    assert max(values) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("broken", [
    lambda found: found["slow"].pop("ip1db.lift_db"),
    lambda found: found["typ"].update({"sp.gain_comm_db": float("nan")}),
    lambda found: found.pop("slow"),
])
def test_a_missing_or_garbled_figure_fails(broken):
    found = figures()
    broken(found)
    with pytest.raises(opt.OptError):
        opt.violations(found, opt.limits())


def test_a_missing_limit_row_fails(monkeypatch):
    monkeypatch.setattr(opt, "CONSTRAINED", opt.CONSTRAINED + ("sp.nokit_db",))
    with pytest.raises(opt.OptError, match="sp.nokit_db"):
        opt.limits()


def test_objectives_take_the_larger_mode_current():
    for comm, radar in ((12.0, 13.0), (13.0, 12.0)):
        found = figures()
        found["typ"].update({"noise.idd_comm_ma": comm, "noise.idd_radar_ma": radar})
        assert opt.objectives(found) == (13.0, -3.0)


# ------------------------------------------------------------------------------
# Choice of the point
# ------------------------------------------------------------------------------

def trial(number, current, fom1, nf=4.0, violated=False):
    made = create_trial(state=TrialState.COMPLETE, values=[current, fom1],
                        params={"x": 1.0}, distributions={"x": FloatDistribution(0.5, 2.0)},
                        user_attrs={"figures": figures(**{"noise.nf_comm_db": nf}),
                                    "violations": [0.5 if violated else -1.0]})
    made.number = number
    return made


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choice_takes_the_least_current(order):
    trials = [trial(0, 11.0, -2.0), trial(1, 10.0, -5.0)]
    assert opt.choose([trials[index] for index in order], opt.limits()).number == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choice_takes_the_higher_fom1_at_equal_current(order):
    trials = [trial(0, 10.02, -4.0), trial(1, 10.04, -2.0)]
    assert opt.choose([trials[index] for index in order], opt.limits()).number == 1


def test_choice_skips_infeasible_trials_and_prefers_the_nf_margin():
    rows = opt.limits()
    assert opt.choose([trial(0, 5.0, 0.0, violated=True)], rows) is None
    trials = [trial(0, 10.0, -2.0, nf=4.3), trial(1, 12.0, -3.0, nf=4.2)]
    assert opt.choose(trials, rows).number == 1
    assert opt.choose([trials[0]], rows).number == 0


def test_pareto_front_keeps_the_undominated_trials():
    trials = [trial(0, 10.0, -3.0), trial(1, 11.0, -1.0), trial(2, 12.0, -2.0), trial(3, 9.0, -9.0, violated=True)]

    class Stored:
        def get_trials(self, deepcopy=False):
            return trials

    assert [item.number for item in report.front(Stored())] == [0, 1]


# ------------------------------------------------------------------------------
# Design point of a trial
# ------------------------------------------------------------------------------

def test_apply_keeps_the_halves_equal_and_the_gates_per_unit():
    core, bias = design.load_core(), design.load()
    params = {"core.device.stg4_mc.w": 40.0, "core.device.sink_mc.w": 70.0,
              "core.resistor.load4.l": 2.5, "bias.pmos.i4": 6, "bias.pmos.i3_comm": 9, "bias.pmos.i3": 3}
    new_core, new_bias = opt.apply(core, bias, params)
    assert new_core.device["stg4_mr"] == new_core.device["stg4_mc"]
    assert new_core.device["sink_mr"].w == new_core.device["sink_mc"].w == 70.0
    assert new_core.device["sink_mr"].ng == new_core.device["sink_mc"].ng == 14
    assert new_core.resistor["load4_radar"] == new_core.resistor["load4"]
    assert new_bias.pmos["i5"] == new_bias.pmos["i4"] == 6
    replica = new_core.device["replica"].w
    assert replica == pytest.approx(40.0 * bias.master["i4"].w / 70.0, abs=0.01)
    switch = new_core.device["load_switch"]
    share = switch.ng * 2.5 / (core.device["load_switch"].ng * core.resistor["load4"].l)
    assert share == pytest.approx(1, rel=0.02)
    assert switch.w / switch.ng == pytest.approx(core.device["load_switch"].w / core.device["load_switch"].ng,
                                                 abs=1e-4)
    assert new_bias.device["gate_i3c_n"].w / 9 == bias.device["gate_i3c_n"].w / bias.pmos["i3_comm"]
    assert new_bias.device["gate_i3_p"].ng == bias.device["gate_i3_p"].ng * 3 // bias.pmos["i3"]


@pytest.mark.parametrize("name, w, ng", [
    ("stg4_mc", 10.0, 2), ("stg4_mc", 10.01, 3),
    ("sink_mc", 10.0, 2), ("sink_mc", 10.01, 3),
])
def test_apply_cuts_stages_and_sinks_at_the_stage_finger(name, w, ng):
    new_core, _ = opt.apply(design.load_core(), design.load(), {f"core.device.{name}.w": w})
    assert (new_core.device[name].w, new_core.device[name].ng) == (w, ng)


@pytest.mark.parametrize("w, bar_scale, new_w, ng", [
    (20.0, 1, 20.0, 2), (20.01, 1, 20.01, 3), (20.0, 0.5, 40.0, 4), (535, 1, 535, 54),
])
def test_load_switch_keeps_its_share_in_whole_wide_fingers(w, bar_scale, new_w, ng):
    core = design.load_core()
    narrow = dataclasses.replace(core.device["load_switch"], w=w, ng=math.ceil(w / point.FINGER))
    core = dataclasses.replace(core, device={**core.device, "load_switch": narrow})
    params = {"core.resistor.load4.l": core.resistor["load4"].l * bar_scale}
    switch = opt.apply(core, design.load(), params)[0].device["load_switch"]
    assert (switch.w, switch.ng) == (pytest.approx(new_w), ng)
    assert switch.w / switch.ng <= point.WIDE_FINGER


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("sink, bar, sink_ng, switch_ng", [(0.15, 1000.0, 1, 1), (40.0, 0.67, 8, 108)])
def test_sink_and_load_switch_take_their_fingers_in_either_order(order, sink, bar, sink_ng, switch_ng):
    items = [("core.device.sink_mc.w", sink), ("core.resistor.load4.l", bar)]
    new_core, _ = opt.apply(design.load_core(), design.load(), dict(items[index] for index in order))
    assert new_core.device["sink_mc"].ng == new_core.device["sink_mr"].ng == sink_ng
    assert new_core.device["load_switch"].ng == switch_ng


def test_odd_counts_are_doubled_to_be_drawn_with_every_ratio_kept():
    bias = design.load()
    _, odd = opt.apply(design.load_core(), bias, {"bias.pmos.i2": 3, "bias.pmos.i3": 3, "bias.pmos.i4": 3})
    drawn = opt.drawable(odd)
    assert all(count % 2 == 0 for count in drawn.pmos.values())
    assert drawn.ratios() == odd.ratios()
    assert drawn.device["gate_i3_n"].w / drawn.pmos["i3"] == bias.device["gate_i3_n"].w / bias.pmos["i3"]
    even = opt.drawable(bias)
    assert even is bias


@pytest.mark.parametrize("params, words", [
    ({"core.device.nokit.w": 1.0}, "unknown study parameter"),
    ({"bias.pmos.i2": 2.5}, "whole count"),
    ({"bias.pmos.i2": 0}, "whole count"),
])
def test_apply_refuses_a_bad_parameter(params, words):
    with pytest.raises(opt.OptError, match=words):
        opt.apply(design.load_core(), design.load(), params)


def test_the_point_file_takes_counts_and_gates(tmp_path):
    core, bias = design.load_core(), design.load()
    new_core, new_bias = opt.apply(core, bias, {"bias.pmos.i3_comm": 9, "core.device.stg2.w": 30.0})
    text = point.point_text(new_core, bias=new_bias, banner="# Written by vouko opt lna --apply: test.")
    path = tmp_path / "lna.toml"
    path.write_text(text)
    assert design.load(path).pmos["i3_comm"] == 9
    assert design.load(path).device["gate_i3c_p"] == new_bias.device["gate_i3c_p"]
    assert design.load_core(path).device["stg2"].w == 30.0
    assert text.count("# Written by vouko") == 1


# ------------------------------------------------------------------------------
# Benches of the study
# ------------------------------------------------------------------------------

def test_study_bench_steps_2_db_and_the_radar_bench_holds_one_tran():
    text = opt.study_bench()
    assert "start = -44  step = 2  levels = 20" in text and "0 20p" in text and "0 10p" not in text
    radar = opt.radar_bench(text)
    assert [line.strip().split()[0] for line in radar.splitlines() if line.strip().startswith("tran ")] == ["tran"]
    assert "ip1db_comm.txt" not in radar and "alter vsel dc = 1" in radar


def test_a_changed_bench_fails():
    text = opt.BENCH.read_text().replace("levels = 36", "levels = 30")
    with pytest.raises(opt.OptError, match="no longer holds"):
        opt.study_bench(text)
    with pytest.raises(opt.OptError, match="alter vsel"):
        opt.radar_bench(opt.study_bench().replace("alter vsel dc = 1", ""))


# ------------------------------------------------------------------------------
# Study storage, counts and resume
# ------------------------------------------------------------------------------

def test_a_stopped_study_resumes_with_its_finished_trials(tmp_path):
    calls = []
    evaluate = stand_in(calls)

    def stops_at_third(core, bias, folder):
        if len(calls) == 2:
            raise KeyboardInterrupt
        return evaluate(core, bias, folder)

    with pytest.raises(KeyboardInterrupt):
        opt.optimise(5, 3, root=tmp_path, evaluate_point=stops_at_third, stream=open("/dev/null", "w"))
    study = opt.open_study(opt.storage_path(3, root=tmp_path), 3)
    kept = [(item.number, item.params) for item in opt.finished(study)]
    assert len(kept) == 2 and len(calls) == 2

    study = opt.optimise(5, 3, root=tmp_path, evaluate_point=evaluate, stream=open("/dev/null", "w"))
    done = opt.finished(study)
    assert len(done) == 5 and len(calls) == 5
    assert [(item.number, item.params) for item in done[:2]] == kept
    interrupted = [item for item in study.get_trials() if item.user_attrs.get("interrupted")]
    assert len(interrupted) == 1
    assert sum(bool(item.user_attrs.get("hand")) for item in done) == 1

    # the same count again runs nothing more
    opt.optimise(5, 3, root=tmp_path, evaluate_point=evaluate, stream=open("/dev/null", "w"))
    assert len(calls) == 5


def test_the_hand_point_is_the_first_trial_unless_left_out(tmp_path):
    core, bias = design.load_core(), design.load()
    centre = point.size(opt.corner_file.pick(["typ"])[0], core=core, bias=bias)
    study = opt.optimise(2, 5, root=tmp_path, evaluate_point=stand_in([]), stream=open("/dev/null", "w"))
    first = min(opt.finished(study), key=lambda item: item.number)
    assert first.user_attrs.get("hand") and first.params == pytest.approx(opt.start_values(centre, bias))
    study = opt.optimise(2, 5, hand=False, root=tmp_path, evaluate_point=stand_in([]),
                         stream=open("/dev/null", "w"))
    assert not any(item.user_attrs.get("hand") for item in opt.finished(study))


def test_a_failed_trial_is_kept_with_its_error(tmp_path):
    def fails(core, bias, folder):
        raise MeasureError("the bench wrote no sp_comm_band.txt")

    study = opt.optimise(2, 1, root=tmp_path, evaluate_point=fails, stream=open("/dev/null", "w"))
    done = opt.finished(study)
    assert [item.state for item in done] == [TrialState.FAIL] * 2
    assert "sp_comm_band.txt" in done[0].user_attrs["error"]
    assert opt.choose(done, opt.limits()) is None


@pytest.mark.parametrize("trials, seed, jobs", [(0, 1, 1), (-3, 1, 1), (2, "x", 1), (2, 1, 0), (True, 1, 1)])
def test_bad_study_options_fail(tmp_path, trials, seed, jobs):
    with pytest.raises(opt.OptError):
        opt.optimise(trials, seed, jobs, root=tmp_path, evaluate_point=stand_in([]))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("argv, words", [
    (["opt", "lna", "--trials", "0"], "trial count"),
    (["opt", "lna", "--trials", "-4"], "trial count"),
    (["opt", "lna", "--seed", "eleven"], "seed"),
    (["opt", "lna", "--seed", "1.5"], "seed"),
    (["opt", "nokit"], "invalid choice"),
    (["opt", "lna", "--pdk", "nokit"], "nokit"),
    (["opt", "lna", "--report", "doc/lna_sizing.txt"], ".rst"),
])
def test_bad_options_give_one_line_and_exit_2(capsys, argv, words):
    assert cli.main(argv) == 2
    error = capsys.readouterr().err
    assert words in error and len(error.strip().splitlines()) == 1


def test_ctrl_c_gives_one_line_and_exit_130_and_the_study_resumes(tmp_path):
    for folder in ("signoff", "benches", "design"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    url = f"sqlite:///{tmp_path / 'stopped.db'}"
    process = subprocess.Popen([sys.executable, str(ROOT / "tests/cases/opt_interrupt.py"), url], cwd=tmp_path,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    runs = tmp_path / "build/opt" / opt.stem(5)
    for _ in range(600):
        if len(list(runs.glob("trial*/started"))) == 2 or process.poll() is not None:
            break
        time.sleep(0.1)
    process.send_signal(signal.SIGINT)
    out, error = process.communicate(timeout=60)
    assert process.returncode == 130, error
    lines = error.strip().splitlines()
    assert "Traceback" not in error and lines[-1].startswith("vouko: interrupted; study ")
    study = opt.open_study(url, 5, name=opt.stem(5))
    assert not opt.running(study) and len(opt.interrupted(study)) == 2 and not opt.finished(study)
    assert all(item.user_attrs.get("worker") for item in study.get_trials())


def test_the_listing_shows_interrupted_trials(tmp_path, monkeypatch, capsys):
    study = opt.optimise(2, 12, root=tmp_path, evaluate_point=killed_once(), stream=open(os.devnull, "w"))
    monkeypatch.setattr(opt, "optimise", lambda *args, **options: study)
    assert cli.main(["opt", "lna", "--trials", "2", "--seed", "12"]) == 0
    out = capsys.readouterr().out
    assert ": 2 trials, 2 feasible, 1 interrupted" in out
    assert "trial    0  interrupted, not counted" in out


@pytest.mark.parametrize("argv, words", [
    (["--design", "design/nokit.toml"], "design file design/nokit.toml is missing"),
    (["--design", "README.md"], "no .toml file"),
    (["--storage", "garbled"], "no storage URL"),
    (["--storage", "sqlite:///no/such/folder/x.db"], "does not exist"),
])
def test_bad_storage_or_design_gives_one_line_and_exit_2(capsys, argv, words):
    assert cli.main(["opt", "lna", "--trials", "1", *argv]) == 2
    error = capsys.readouterr().err
    assert words in error and len(error.strip().splitlines()) == 1


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_report_of_a_stand_in_study(tmp_path):
    calls = []
    evaluate = stand_in(calls)

    def fails_once(core, bias, folder):
        if len(calls) == 1:
            calls.append(folder)
            raise MeasureError("the bench wrote no noise_comm.txt")
        return evaluate(core, bias, folder)

    study = opt.optimise(4, 2, root=tmp_path, evaluate_point=fails_once, stream=open("/dev/null", "w"))
    rows = opt.limits()
    hand = opt.start_values(point.size(opt.corner_file.pick(["typ"])[0]), design.load())
    seeding = {2: [report.first_feasible(study), None]}
    text, chosen = report.text(study, rows, "vouko opt lna --trials 4 --seed 2", seeding, hand)
    assert chosen is not None and f"Trial {chosen.number} was chosen" in text
    assert "failed with ``MeasureError: the bench wrote no noise_comm.txt``" in text
    assert "1 of 4" in text and "not run" in text
    assert "The current-reuse input stage is kept." in text
    assert report.plot(study, chosen, tmp_path / "pareto.png").is_file()


def test_first_feasible_counts_from_one():
    trials = [trial(0, 10.0, -2.0, violated=True), trial(1, 11.0, -3.0), trial(2, 9.0, -1.0)]

    class Stored:
        def get_trials(self, deepcopy=False):
            return trials

    assert report.first_feasible(Stored()) == (2, 3)
    trials[1] = trial(1, 11.0, -3.0, violated=True)
    trials[2] = trial(2, 9.0, -1.0, violated=True)
    assert report.first_feasible(Stored()) == (None, 3)


# ------------------------------------------------------------------------------
# Parallel workers
# ------------------------------------------------------------------------------

def slow_stand_in(calls):
    """The stand-in, slow enough that the workers overlap, with every call kept."""
    evaluate = stand_in([])
    lock = threading.Lock()

    def slow(core, bias, folder):
        time.sleep(0.05)
        with lock:
            calls.append((Path(folder).name, core.device["stg2"].w, core.resistor["load2"].l))
        return evaluate(core, bias, folder)
    return slow


@pytest.fixture
def slow_claims(monkeypatch):
    """A pause between reading a trial's state and writing it, as on a slow disk.

    SQLite ignores the row lock that Optuna asks for here, so without a lock
    of the study's own two workers both read a queued trial as waiting."""
    read = models.TrialModel.find_or_raise_by_id.__func__

    def slow(cls, trial_id, session, for_update=False):
        trial = read(cls, trial_id, session, for_update)
        if for_update:
            time.sleep(0.05)
        return trial

    monkeypatch.setattr(models.TrialModel, "find_or_raise_by_id", classmethod(slow))


@pytest.mark.parametrize("jobs, seed", [(2, 21), (2, 22), (8, 24), (8, 25)])
def test_the_hand_point_runs_once_and_every_trial_has_its_own_folder(tmp_path, jobs, seed, slow_claims):
    calls = []
    study = opt.optimise(12, seed, jobs, root=tmp_path, evaluate_point=slow_stand_in(calls),
                         stream=open(os.devnull, "w"))
    done = opt.finished(study)
    assert len(done) == 12 and len(calls) == 12
    assert all(item.state == TrialState.COMPLETE for item in done)
    assert sum(bool(item.user_attrs.get("hand")) for item in study.get_trials()) == 1
    folders = [name for name, _, _ in calls]
    assert sorted(folders) == sorted(f"trial{item.number:04d}" for item in done)
    assert len(set(folders)) == 12 and len({(w, l) for _, w, l in calls}) == 12


def test_two_worker_processes_share_one_study(tmp_path):
    url = f"sqlite:///{tmp_path / 'shared.db'}"
    worker = ROOT / "tests/cases/opt_worker.py"
    processes = [subprocess.Popen([sys.executable, str(worker), url, str(tmp_path / "runs"), "8"], cwd=ROOT,
                                  stderr=subprocess.PIPE, text=True) for _ in range(2)]
    for process in processes:
        _, error = process.communicate(timeout=300)
        assert process.returncode == 0, error
    study = opt.open_study(url, 7, name=opt.stem(7))
    done = opt.finished(study)
    assert len(done) == 8 and all(item.state == TrialState.COMPLETE for item in done)
    assert sum(bool(item.user_attrs.get("hand")) for item in study.get_trials()) == 1
    runs = tmp_path / "runs" / opt.stem(7)
    folders = sorted(folder.name for folder in runs.iterdir())
    assert folders == sorted(f"trial{item.number:04d}" for item in done)
    assert all(len((runs / name / "calls.txt").read_text().split()) == 1 for name in folders)


def stored_trial(study, worker):
    trial = study.ask()
    study._storage.set_trial_user_attr(trial._trial_id, "worker", worker)
    return trial


def test_a_running_trial_is_released_only_when_its_worker_has_stopped(tmp_path):
    where = opt.place(4, root=tmp_path)
    where.file.parent.mkdir(parents=True, exist_ok=True)
    study = opt.open_study(where.url, 4, name=where.name)
    host = socket.gethostname()
    mine = opt.worker_name("aaaaaaaa")
    ended = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True,
                           text=True).stdout.strip()
    live = stored_trial(study, mine)
    gone = stored_trial(study, f"{host}:{ended}:1:bbbbbbbb")
    elsewhere = stored_trial(study, "nokit-host:1:1:cccccccc")
    ledger = opt.Ledger(where)
    assert opt.release_stale(ledger) == 1
    states = {item.number: item.state for item in ledger.get_trials()}
    assert states[gone.number] == TrialState.FAIL
    assert states[live.number] == states[elsewhere.number] == TrialState.RUNNING
    assert opt.release_stale(ledger, mine) == 1
    assert ledger.get_trials()[live.number].user_attrs["interrupted"]
    assert ledger.get_trials()[elsewhere.number].state == TrialState.RUNNING


@pytest.mark.parametrize("worker", ["garbled", "host:pid:start:token", ""])
def test_a_garbled_worker_is_taken_as_stopped(worker):
    assert not opt.alive(worker)


def test_fresh_is_refused_while_another_worker_runs(tmp_path):
    where = opt.place(4, root=tmp_path)
    where.file.parent.mkdir(parents=True, exist_ok=True)
    stored_trial(opt.open_study(where.url, 4, name=where.name), "nokit-host:1:1:cccccccc")
    with pytest.raises(opt.OptError, match="running in other workers"):
        opt.optimise(1, 4, root=tmp_path, fresh=True, evaluate_point=stand_in([]))


@pytest.mark.parametrize("url, words", [
    ("no url at all", "no storage URL"),
    ("sqlite://", "memory"),
    ("sqlite:///:memory:", "memory"),
    ("sqlite:////no/such/folder/x.db", "does not exist"),
])
def test_a_bad_storage_url_fails(url, words):
    with pytest.raises(opt.OptError, match=words):
        opt.place(1, url=url)


def test_a_storage_without_its_driver_fails():
    with pytest.raises(opt.OptError, match=r"database driver \(psycopg\) is not installed"):
        opt.open_study("postgresql+psycopg://nokit-host/vouko", 1)


def test_a_storage_url_names_the_study_after_its_seed(tmp_path):
    url = f"sqlite:///{tmp_path / 'several.db'}"
    for seed, hand in ((3, True), (3, False)):
        study = opt.optimise(1, seed, hand=hand, root=tmp_path, url=url, evaluate_point=stand_in([]),
                             stream=open(os.devnull, "w"))
        assert study.study_name == opt.stem(seed, hand)
    names = sorted(item.study_name for item in optuna.get_all_study_summaries(url))
    assert names == ["lna-seed3", "lna-seed3-nohand"]


def killed_once():
    """The stand-in, whose first ngspice run is ended by a signal."""
    calls = []
    evaluate = stand_in(calls)

    def killed(core, bias, folder):
        if not calls:
            calls.append(folder)
            error = SpiceError("ngspice exited with code -15")
            error.killed = True
            raise error
        return evaluate(core, bias, folder)
    return killed


def test_a_run_ended_by_a_signal_is_interrupted_and_not_counted(tmp_path):
    study = opt.optimise(2, 8, root=tmp_path, evaluate_point=killed_once(), stream=open(os.devnull, "w"))
    assert len(opt.finished(study)) == 2 and len(opt.interrupted(study)) == 1
    assert all(item.state == TrialState.COMPLETE for item in opt.finished(study))


def test_the_progress_line_counts_the_trial_that_just_ended(tmp_path):
    stream = io.StringIO()
    opt.optimise(2, 9, root=tmp_path, evaluate_point=stand_in([]), stream=stream)
    lines = stream.getvalue().splitlines()
    assert lines[0].startswith(f"opt lna: 2 trials to run on 1 jobs, about {2 * opt.TRIAL_CORE_MINUTES:.0f} "
                               f"core-minutes")
    assert any(line.startswith("opt lna  1/2 trials  1 feasible") for line in lines)
    assert any(line.startswith("opt lna  2/2 trials  2 feasible") for line in lines)


@pytest.mark.parametrize("remaining, jobs, rounds", [(8, 8, 1), (9, 8, 2), (1, 1, 1), (8, 7, 2)])
def test_the_estimate_takes_whole_rounds_of_the_jobs(remaining, jobs, rounds, monkeypatch):
    monkeypatch.setattr(opt, "TRIAL_CORE_MINUTES", 3.0)
    monkeypatch.setattr(opt.os, "cpu_count", lambda: 8)
    core, wall = opt.estimate(remaining, jobs)
    assert core == pytest.approx(remaining * 3.0) and wall == pytest.approx(rounds * 3.0)


def test_the_estimate_takes_no_more_jobs_than_cores(monkeypatch):
    monkeypatch.setattr(opt, "TRIAL_CORE_MINUTES", 3.0)
    monkeypatch.setattr(opt.os, "cpu_count", lambda: 2)
    assert opt.estimate(8, 8) == pytest.approx((24.0, 12.0))


def test_a_moved_design_file_is_refused_but_a_finished_study_still_reads(tmp_path):
    study = opt.optimise(1, 6, root=tmp_path, evaluate_point=stand_in([]), stream=open("/dev/null", "w"))
    chosen = opt.finished(study)[0]
    core, bias = opt.point_of(study, chosen)
    moved = dataclasses.replace(design.load(), pmos={**design.load().pmos, "i2": 9})
    with pytest.raises(opt.OptError, match="no longer gives the bounds"):
        opt.point_of(study, chosen, bias=moved)
    again = opt.optimise(1, 6, root=tmp_path, evaluate_point=stand_in([]), bias=moved)
    assert len(opt.finished(again)) == 1
    with pytest.raises(opt.OptError, match="no longer gives the bounds"):
        opt.optimise(2, 6, root=tmp_path, evaluate_point=stand_in([]), bias=moved)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["lna-seed6", "lna-seed6.db"]
