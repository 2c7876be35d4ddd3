import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from extnetlist import convert

SCHEMATIC = """.subckt mira_core avdd avss g vrefp vgn
xfm1 avdd g vrefp avss sg13_hv_nmos w=320u l=0.45u ng=16 ; unit
xfm2 avdd g vrefp avss sg13_hv_nmos w=320u l=0.45u ng=16
xfm3 avdd g vrefp avss sg13_hv_nmos w=320u l=0.45u ng=16
xfm4 avdd g vrefp avss sg13_hv_nmos w=320u l=0.45u ng=16
xfr avdd g sr avss sg13_hv_nmos w=320u l=0.45u ng=16
xsm vrefp vgn avss avss sg13_hv_nmos w=80u l=2u ng=8
xtc vrefp avdd vgn avss mira_trim_cell
.ends mira_core
"""

EXTRACTED = """* extracted
.subckt mira_core_flat
X0 vrefp g avdd avss sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u M=64
X1 avdd g sr avss sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u M=16
X2 vrefp vgn avss avss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u M=8
X3 avss avss avss avss sg13_hv_nmos w=20u l=0.45u M=2
C0 vrefp avss 1.5f
C1 g avss 0.25p
.ends
"""


def run(tmp_path, extracted, schematic=SCHEMATIC):
    (tmp_path / "flat.spice").write_text(extracted)
    (tmp_path / "core.spice").write_text(schematic)
    out = tmp_path / "core_ext.spice"
    convert(str(tmp_path / "flat.spice"), str(tmp_path / "core.spice"), str(out))
    return [line.split() for line in out.read_text().splitlines()]


def devices(lines):
    return {words[0]: words for words in lines if words[0][0] in "xX"}


def multiplier(words):
    return int(next(word for word in words if word.startswith("M=")).split("=")[1])


def test_merged_units_split_into_schematic_count(tmp_path):
    found = devices(run(tmp_path, EXTRACTED))
    units = sorted(name for name in found if name.startswith("X0"))
    assert units == ["X0_1", "X0_2", "X0_3", "X0_4"]
    for name in units:
        assert found[name][1:5] == ["vrefp", "g", "avdd", "avss"]
        assert multiplier(found[name]) == 16
        assert "w=20u" in found[name] and "l=0.45u" in found[name]


def test_single_units_and_dummies_kept(tmp_path):
    found = devices(run(tmp_path, EXTRACTED))
    assert multiplier(found["X1"]) == 16
    assert multiplier(found["X2"]) == 8
    assert "X3" not in found
    assert len(found) == 6


def test_magic_net_names_lose_their_hash(tmp_path):
    inner = EXTRACTED.replace("X2 vrefp vgn avss", "X2 a_10_n20# vgn avss").replace("C0 vrefp avss", "C0 a_10_n20# avss")
    lines = run(tmp_path, inner)
    assert devices(lines)["X2"][1] == "a_10_n20"
    assert ["C0", "a_10_n20", "avss", "1.5f"] in lines
    assert not any("#" in word for words in lines for word in words)


def test_magic_net_name_clash_fails(tmp_path):
    clash = EXTRACTED.replace("X2 vrefp vgn avss", "X2 vgn# vgn avss")
    with pytest.raises(SystemExit):
        run(tmp_path, clash)


def test_other_length_not_split(tmp_path):
    found = devices(run(tmp_path, EXTRACTED.replace("w=20u l=0.45u M=64", "w=20u l=0.5u M=64")))
    assert multiplier(found["X0"]) == 64
    assert "X0_1" not in found


def test_uneven_merge_fails(tmp_path):
    with pytest.raises(SystemExit) as failure:
        run(tmp_path, EXTRACTED.replace("M=64", "M=66"))
    assert "divide evenly" in str(failure.value)


def test_merge_smaller_than_units_fails(tmp_path):
    with pytest.raises(SystemExit):
        run(tmp_path, EXTRACTED.replace("M=64", "M=2"))


@pytest.mark.parametrize("garbled", [
    "X0 vrefp g avdd avss sg13_hv_nmos w=20u l=0.45u M=6x4\n",
    "X0 vrefp g avdd avss sg13_hv_nmos w=2?u l=0.45u M=64\n",
    "X0 vrefp\n",
    "Q0 vrefp g avdd\n",
    "C0 vrefp avss 1.5q\n",
])
def test_garbled_line_fails(tmp_path, garbled):
    text = EXTRACTED.replace(EXTRACTED.splitlines()[2] + "\n", garbled)
    with pytest.raises(SystemExit):
        run(tmp_path, text)


def test_missing_input_fails(tmp_path):
    (tmp_path / "core.spice").write_text(SCHEMATIC)
    with pytest.raises(FileNotFoundError):
        convert(str(tmp_path / "absent.spice"), str(tmp_path / "core.spice"), str(tmp_path / "out.spice"))
    with pytest.raises(SystemExit):
        run(tmp_path, EXTRACTED, SCHEMATIC.replace(".ends mira_core\n", ""))
