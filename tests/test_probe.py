# ------------------------------------------------------------------------------
# test_probe.py  finger split of the lv MOS devices
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from vouko import pdk, probe, spice

CASE = Path(__file__).parent / "cases" / "probe_two_devices.spice"
UNITS = {"u": 1e-6, "p": 1e-12}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def kit_shape(device):
    text = (pdk.models_dir() / probe.WRAPPER).read_text()
    header = re.search(rf"^\.subckt {device}\b.*\n\+(.*)$", text, re.MULTILINE).group(1)
    return {key: float(re.search(rf"\b{key}=([0-9.eE+-]+)", header).group(1)) for key in probe.SHAPE}


def value(text):
    return float(text[:-1]) * UNITS[text[-1]]


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[5] in MOS:
            found[words[0]] = (words[1:5], words[5], dict(word.split("=") for word in words[6:]))
    return found


def split_case():
    return probe.split_file(CASE)


# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device", MOS)
def test_shape_comes_from_the_wrapper(device):
    assert probe.shape(device) == pytest.approx(kit_shape(device), rel=1e-12)


# ------------------------------------------------------------------------------
# Split of the case netlist
# ------------------------------------------------------------------------------

def test_counts_and_names():
    result = split_case()
    found = devices(result.text)
    assert (result.devices, result.fingers, result.others) == (3, 8, 3)
    assert sorted(found) == ["XMA_f0", "XMA_f1", "XMA_f2", "XMA_f3", "XMB_f0", "XMB_f1", "XMB_f2", "XMC"]


def test_fingers_keep_nodes_length_and_multiplier():
    found = devices(split_case().text)
    for index in range(4):
        nodes, model, values = found[f"XMA_f{index}"]
        assert (nodes, model) == (["d1", "g", "s", "vss"], "sg13_lv_nmos")
        assert (values["l"], values["ng"], values["m"]) == ("0.13u", "1", "1")
        assert value(values["w"]) == pytest.approx(1.5e-6, rel=1e-9)
    for index in range(3):
        nodes, model, values = found[f"XMB_f{index}"]
        assert (nodes, model) == (["d2", "g", "vdd", "vdd"], "sg13_lv_pmos")
        assert (values["l"], values["ng"], values["m"]) == ("0.13u", "1", "2")
        assert value(values["w"]) == pytest.approx(1.5e-6, rel=1e-9)


def test_even_fingers_share_the_wrapper_totals():
    shape = kit_shape("sg13_lv_nmos")
    z1, z2 = shape["z1"], shape["z2"]
    width, count = 1.5e-6, 4
    total = {"as": width * (2 * z1 + (count - 2) / 2 * z2),
             "ad": width * z2 / 2 * count,
             "ps": 2 * (width * (2 + (count - 2) / 2) + 2 * z1 + (count - 2) / 2 * z2),
             "pd": (width + z2) * count}
    assert probe.terms("sg13_lv_nmos", {"w": 6e-6, "ng": 4}) == pytest.approx(total, rel=1e-9)

    found = devices(split_case().text)
    for key in probe.TERMS:
        shares = [value(found[f"XMA_f{index}"][2][key]) for index in range(count)]
        assert shares == pytest.approx([total[key] / count] * count, rel=1e-9), key
        assert sum(shares) == pytest.approx(total[key], rel=1e-9), key


def test_odd_fingers_share_the_wrapper_totals():
    shape = kit_shape("sg13_lv_pmos")
    z1, z2 = shape["z1"], shape["z2"]
    width, count = 1.5e-6, 3
    area = width * (z1 + (count - 1) / 2 * z2)
    perimeter = 2 * (width * ((count - 1) / 2 + 1) + z1 + (count - 1) / 2 * z2)
    total = {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
    assert probe.terms("sg13_lv_pmos", {"w": 4.5e-6, "ng": 3}) == pytest.approx(total, rel=1e-9)

    found = devices(split_case().text)
    for key in probe.TERMS:
        shares = [value(found[f"XMB_f{index}"][2][key]) for index in range(count)]
        assert sum(shares) == pytest.approx(total[key], rel=1e-9), key


def test_single_finger_keeps_its_name_and_gets_its_terms():
    z1 = kit_shape("sg13_lv_nmos")["z1"]
    nodes, _, values = devices(split_case().text)["XMC"]
    assert nodes == ["d1", "g", "s", "vss"]
    assert (values["w"], values["l"], values["ng"]) == ("1u", "0.26u", "1")
    assert value(values["as"]) == value(values["ad"]) == pytest.approx(1e-6 * z1, rel=1e-9)
    assert value(values["ps"]) == value(values["pd"]) == pytest.approx(2 * (1e-6 + z1), rel=1e-9)


def test_wrapper_takes_the_explicit_terms_of_a_finger():
    given = {"as": 1.1e-12, "ad": 0.7e-12, "ps": 4.1e-6, "pd": 2.9e-6}
    assert probe.terms("sg13_lv_nmos", dict(given, w=1.5e-6, ng=1)) == pytest.approx(given, rel=1e-12)


def test_other_elements_and_subcircuit_pass_unchanged():
    text = split_case().text
    source = CASE.read_text().splitlines()
    for line in source:
        if not re.match(r"XM[ABC] |\+", line):
            assert line in text.splitlines(), line
    assert probe.headers(text) == probe.headers(CASE.read_text())


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line, reason", [
    ("XMD d1 g s sg13_lv_nmos w=2u l=0.13u ng=2",           "has 3 nodes"),
    ("XMD d1 g s vss sg13_lv_nmos w={2u l=0.13u ng=2",      "unclosed"),
    ("XMD d1 g s vss sg13_lv_nmos w={2u *} l=0.13u ng=2",   "cannot read the expression"),
    ("XMD d1 g s vss sg13_lv_nmos w={wide} l=0.13u ng=2",   "wide has no .param value"),
    ("XMD d1 g s vss sg13_lv_nmos w=2u l=0.13u ng=2.5",     "not a whole number"),
    ("XMD d1 g s vss sg13_lv_nmos w=2u l=0.13u ng=2 loose", "follows the parameters"),
    ("XMD d1 g s vss sg13_lv_nmos w=2u l=0.13u nf=2",       "no parameter nf"),
    ("XMD d1 g s vss sg13_lv_nmos w=2u l= ng=2",            "cannot read"),
    ("=XMD d1 g s vss sg13_lv_nmos w=2u",                   "cannot read the card"),
    (".include other_devices.spice",                        "reads one file"),
])
def test_garbled_line_fails_and_names_it(line, reason):
    lines = CASE.read_text().splitlines()
    at = lines.index(".ends two_devices")
    text = "\n".join(lines[:at] + [line] + lines[at:]) + "\n"
    with pytest.raises(probe.ProbeError, match=rf"line {at + 1}\b.*{re.escape(reason)}"):
        probe.split(text, "garbled.spice")


def test_continuation_without_a_card_fails():
    with pytest.raises(probe.ProbeError, match=r"line 1: continuation"):
        probe.split("+ w=2u\n" + CASE.read_text())


def test_missing_input_fails(tmp_path):
    with pytest.raises(probe.ProbeError, match="missing"):
        probe.split_file(tmp_path / "absent.spice")
    assert probe.main([str(tmp_path / "absent.spice"), "-o", str(tmp_path / "out.spice"),
                       "--hierarchy", str(tmp_path / "top.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


# ------------------------------------------------------------------------------
# Probe files
# ------------------------------------------------------------------------------

def test_main_writes_the_core_and_the_top_file(tmp_path):
    core = tmp_path / "lna_core.spice"
    core.write_text(CASE.read_text().replace("two_devices", "lna_core"))
    (tmp_path / "lna_bias.spice").write_text(".subckt lna_bias a b\nR1 a b 1k\n.ends lna_bias\n")
    (tmp_path / "lna.spice").write_text(".subckt lna a b\nXcore a b lna_core\n"
                                        "Xbias a b lna_bias\n.ends lna\n")
    out, whole = tmp_path / "lna_core_fingers.spice", tmp_path / "lna_fingers.spice"
    assert probe.main([str(core), "-o", str(out), "--bias", str(tmp_path / "lna_bias.spice"),
                       "--top", str(tmp_path / "lna.spice"), "--hierarchy", str(whole)]) == 0
    assert len(devices(out.read_text())) == 8
    assert [line.split()[1] for line in probe.headers(whole.read_text())] == ["lna_bias", "lna_core", "lna"]
    assert out.read_text().splitlines()[1:] == whole.read_text().split("\n\n")[1].splitlines()[1:]


@pytest.mark.sim
def test_split_runs_and_keeps_the_operating_point(tmp_path):
    whole = CASE.read_text()
    fingers = probe.split(whole).text.replace("two_devices", "two_fingers")
    models = pdk.models_dir()
    deck = [
        "* finger split of the case netlist, operating point",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        whole, fingers,
        "Vdd vdd 0 1.2",
        "Vg  g   0 0.6",
    ]
    for form in ("whole", "split"):
        deck += [f"V1{form} d1{form} 0 0.6", f"V2{form} d2{form} 0 0.6",
                 f"X{form} d1{form} d2{form} g 0 vdd 0 {'two_devices' if form == 'whole' else 'two_fingers'}"]
    deck += [".control", "op", "print i(v1whole) i(v1split) i(v2whole) i(v2split)", ".endc", ".end"]
    log = spice.run("\n".join(deck) + "\n", tmp_path).log
    current = {name: float(value) for name, value in re.findall(r"^i\((\w+)\) = (\S+)$", log, re.MULTILINE)}
    assert len(current) == 4
    assert abs(current["v1whole"]) > 1e-4 and abs(current["v2whole"]) > 1e-5
    assert current["v1split"] == pytest.approx(current["v1whole"], rel=1e-6)
    assert current["v2split"] == pytest.approx(current["v2whole"], rel=1e-6)
