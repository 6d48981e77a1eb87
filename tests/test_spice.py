# ------------------------------------------------------------------------------
# test_spice.py  ngspice runs and their error checks
# ------------------------------------------------------------------------------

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
