# ------------------------------------------------------------------------------
# test_readme.py  the Python examples of the README run as written
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from vouko.prims.cell import pins_path, recipe_path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = re.findall(r"```python\n(.*?)```", (ROOT / "README.md").read_text(), re.S)


def test_readme_has_the_python_examples():
    assert len(BLOCKS) == 3


def test_python_examples_run_in_order_and_write_their_files(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    names = {}
    for index, block in enumerate(BLOCKS):
        exec(compile(block, f"README.md python block {index + 1}", "exec"), names)
        written = re.findall(r'write\("([^"]+)"\)', block)
        assert written
        for name in written:
            gds = tmp_path / name
            for path in (gds, gds.with_suffix(".spice"), recipe_path(gds), pins_path(gds)):
                assert path.is_file(), path
    pins = [pin.name for pin in names["ringed"].pins]
    assert sorted(pins) == sorted(set(pins)) == ["out1", "out2", "out3", "ref", "vdd"]
    assert [pin.name for pin in names["pair"].pins] == ["da", "db", "ga", "gb", "s", "vss"]


def test_readme_puts_the_command_on_the_path(tmp_path):
    text = (ROOT / "README.md").read_text()
    section = text[text.index("## 1 Commands"):text.index("## 2 ")]
    line = next((line for line in section.splitlines() if line.startswith(". .venv/bin/activate")), None)
    assert line is not None, "Section 1 must give the line that puts vouko on the PATH"
    done = subprocess.run(["bash", "-c", f"{line} && command -v vouko && vouko --help"], cwd=ROOT,
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == str(ROOT / ".venv/bin/vouko")
