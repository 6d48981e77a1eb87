# ------------------------------------------------------------------------------
# test_corners.py  gating corners and the limits file readers
# ------------------------------------------------------------------------------

import pytest

from vouko.sim import bias, corners, lna_report

CORNER = '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.14\ntemp = 85\nres = "wcs"\ncap = "wcs"\n'


def test_gating_corners_of_the_limits_file():
    slow = corners.pick(["slow"])[0]
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap, slow.hbt) == \
        ("ss", 1.14, 85, "wcs", "wcs", "wcs")
    header = slow.header(mismatch=True)
    assert header[0].endswith("cornerMOSlv.lib mos_ss_mismatch")
    assert header[1].endswith("cornerRES.lib res_wcs_mismatch")
    assert header[3].endswith("cornerHBT.lib hbt_wcs_mismatch")
    assert header[4:] == [".temp 85", ".param vdd=1.14"]


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="unknown corner nokit"):
        corners.pick(["typ", "nokit"])


@pytest.mark.parametrize("text, words", [
    (CORNER.replace('"ss"', '"xx"'), "process 'xx'"),
    (CORNER.replace("vdd = 1.14", 'vdd = "1.14"'), "vdd must be a number"),
    (CORNER.replace('res = "wcs"', 'res = "high"'), "res 'high'"),
    (CORNER + 'hbt = "slow"\n', "hbt 'slow'"),
    ('[[spec]]\nname = "a"\n', "holds no \\[\\[corner\\]\\]"),
])
def test_bad_corner_entries_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError, match=words):
        corners.load(path)


@pytest.mark.parametrize("reader, error", [
    (corners.load, corners.CornerError),
    (bias.ratio_limit, bias.InputError),
    (lna_report.limits, lna_report.InputError),
])
def test_missing_and_garbled_limits_files_fail(tmp_path, reader, error):
    with pytest.raises(error, match="is missing"):
        reader(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = \n")
    with pytest.raises(error, match="not valid TOML"):
        reader(garbled)
