# ------------------------------------------------------------------------------
# test_ip1db_passes.py  comparison of the two ip1db benches
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from vouko.sim import corners
from vouko.sim import ip1db_passes as passes

TYP, SLOW = corners.pick(["typ", "slow"])


def task(corner, bench, comm, radar, netlist="schematic", seconds=10.0):
    found = passes.Task(corner, bench, netlist, Path("lna.spice"))
    found.figures = {"ip1db_comm_dbm": comm, "ip1db_radar_dbm": radar, "lift_db": radar - comm}
    found.seconds = seconds
    return found


def runs(two_pass_typ=(-31.20, -23.90), two_pass_slow=(-31.20, -24.60)):
    return [task(TYP, "staircase", -31.23, -23.92, seconds=172.0), task(TYP, "two-pass", *two_pass_typ),
            task(SLOW, "staircase", -31.25, -24.62), task(SLOW, "two-pass", *two_pass_slow)]


@pytest.mark.parametrize("typ, slow, worst", [
    ((-31.20, -23.90), (-31.30, -24.60), -0.05),
    ((-31.30, -23.90), (-31.20, -24.60), -0.07),
])
def test_the_largest_difference_is_taken_in_either_order(typ, slow, worst):
    found = passes.differences(passes.pairs(runs(typ, slow)))
    assert found["ip1db_comm_dbm"] == pytest.approx(worst)


@pytest.mark.parametrize("radar, met", [(-23.821, True), (-23.819, False)])
def test_the_bound_is_0_1_db(radar, met):
    text, passed = passes.report_rst(Path("x.rst"), "python3 -m vouko.sim.ip1db_passes",
                                     passes.pairs(runs((-31.23, radar))), 6)
    assert passed is met
    assert ("bound is met" in text) is met


def test_a_pair_without_its_staircase_run_fails():
    with pytest.raises(passes.CompareError, match="lacks the staircase run"):
        passes.pairs(runs()[1:])


def test_the_report_gives_the_time_ratio():
    text, _ = passes.report_rst(Path("x.rst"), "python3 -m vouko.sim.ip1db_passes", passes.pairs(runs()), 6)
    assert "172 s       10 s  17.20" in text


def test_the_plan_runs_the_probe_at_the_first_corner_only():
    tasks = passes.plan([TYP, SLOW], {"schematic": Path("a.spice"), "probe": Path("b.spice")})
    assert sorted((item.netlist, item.corner.name, item.bench) for item in tasks) == [
        ("probe", "typ", "staircase"), ("probe", "typ", "two-pass"),
        ("schematic", "slow", "staircase"), ("schematic", "slow", "two-pass"),
        ("schematic", "typ", "staircase"), ("schematic", "typ", "two-pass")]
    assert (tasks[0].netlist, tasks[0].bench) == ("probe", "staircase")
