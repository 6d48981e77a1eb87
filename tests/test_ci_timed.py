# ------------------------------------------------------------------------------
# test_ci_timed.py  wall time and core-minutes of a CI step
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

TIMED = Path(__file__).resolve().parent.parent / ".ci" / "timed"
LINE  = re.compile(r"^=== busy: (\d+) s wall, (\d+\.\d\d) core-minutes, exit (\d+)$", re.MULTILINE)

# a child that burns processor time and prints how much it used
BUSY = ("import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}:\n"
        "    pass\nprint(f'used {{time.process_time():.3f}}')\nraise SystemExit({code})\n")


def timed(seconds, code=0):
    done = subprocess.run(["bash", str(TIMED), "busy", sys.executable, "-c", BUSY.format(seconds=seconds, code=code)],
                          capture_output=True, text=True, timeout=120)
    match = LINE.search(done.stdout)
    assert match, done.stdout
    used = float(re.search(r"used (\d+\.\d+)", done.stdout).group(1))
    return done.returncode, float(match.group(2)), int(match.group(3)), used


def test_core_minutes_follow_the_child_processor_time():
    code, minutes, printed, used = timed(2.4)
    assert code == printed == 0
    assert minutes == pytest.approx(used / 60, abs=0.011)
    assert minutes >= 0.03


@pytest.mark.parametrize("exit_code", [1, 3])
def test_the_exit_code_of_the_command_is_kept(exit_code):
    code, _, printed, _ = timed(0.1, exit_code)
    assert code == printed == exit_code


def test_a_missing_command_fails():
    done = subprocess.run(["bash", str(TIMED), "none", "nokit-command"], capture_output=True, text=True)
    assert done.returncode != 0 and "exit 127" in done.stdout
