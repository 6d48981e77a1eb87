# ------------------------------------------------------------------------------
# test_spice.py  ngspice runs and their error checks
# ------------------------------------------------------------------------------

import threading
import time

import pytest

from vouko import spice

DIVIDER = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
{line}
.endc
.end
"""


@pytest.mark.sim
def test_clean_run_returns_the_log(tmp_path):
    run = spice.run(DIVIDER.format(line="print v(b)"), tmp_path)
    assert "v(b) = 5.000000e-01" in run.log


@pytest.mark.sim
@pytest.mark.parametrize("line, words", [
    ("print v(b) gt", "PPerror"),
    ("print v(nowhere)", "not available"),
])
def test_skipped_control_line_fails_the_run(tmp_path, line, words):
    with pytest.raises(spice.SpiceError, match=words):
        spice.run(DIVIDER.format(line=line), tmp_path)


LONG = """* long transient
V1 a 0 sin(0 1 1g)
R1 a 0 1k
.control
tran 1p 100u
.endc
.end
"""


@pytest.mark.sim
def test_a_run_ended_by_a_signal_is_marked_killed(tmp_path):
    from vouko.opt import lna as opt

    found = []

    def run():
        try:
            spice.run(LONG, tmp_path)
        except spice.SpiceError as error:
            found.append(error)

    worker = threading.Thread(target=run)
    worker.start()
    for _ in range(200):
        children = opt._children()
        if children:
            break
        time.sleep(0.05)
    assert children
    opt.stop_runs()
    worker.join()
    assert len(found) == 1 and found[0].killed


@pytest.mark.parametrize("code, killed", [(1, False), (-15, True), (-2, True)])
def test_only_a_negative_exit_code_is_a_kill(tmp_path, monkeypatch, code, killed):
    def exits(deck, **options):
        deck.with_suffix(".log").write_text("ngspice log\n")
        return code

    monkeypatch.setattr(spice.NGspiceSimulator, "is_available", classmethod(lambda cls: True))
    monkeypatch.setattr(spice.NGspiceSimulator, "run", exits)
    with pytest.raises(spice.SpiceError, match=f"code {code}") as caught:
        spice.run(DIVIDER.format(line="op"), tmp_path)
    assert caught.value.killed is killed
