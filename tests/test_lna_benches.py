# ------------------------------------------------------------------------------
# test_lna_benches.py  gain of the sp bench against the noise bench
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from vouko import spice
from vouko.blocks import lna
from vouko.measure import lna as lna_measure
from vouko.sim import corners
from vouko.sim import lna as lna_sim

BENCHES = Path(__file__).parent.parent / "benches"


@pytest.mark.sim
def test_sp_gain_agrees_with_the_noise_bench(tmp_path):
    typ = corners.pick(["typ"])[0]
    netlist = tmp_path / "lna.spice"
    netlist.write_text(lna.hierarchy())

    figures = {}
    for bench, measure in (("sp", lna_measure.sp_figures), ("noise", lna_measure.noise_figures)):
        folder = tmp_path / bench
        text = (BENCHES / f"{bench}.sp").read_text()
        result = spice.run(lna_sim.deck(bench, text, typ, netlist), folder)
        figures[bench] = measure(folder) if bench == "sp" else measure(folder, result.log)

    for mode in lna_measure.MODES:
        name = f"gain_{mode}_db"
        assert figures["sp"][name] > 10
        assert figures["sp"][name] == pytest.approx(figures["noise"][name], abs=0.3)
