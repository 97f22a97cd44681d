import pytest

from halsh.fingers import FingerError, merge

EXTRACTED = """* cell, extracted
.subckt cell D G S VSS
X0 D G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
X1 S G D VSS sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=5u l=0.5u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
C0 D VSS 1.5e-15
X3 D S cap_cmim l=8u w=8u
.ends cell
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if "sg13_lv_" in line}


def test_swapped_fingers_merge_with_their_drain_side_areas():
    merged = devices(merge(EXTRACTED))
    assert set(merged) == {"X0", "X2"}
    words = merged["X0"]
    assert words[1:6] == ["D", "G", "S", "VSS", "sg13_lv_nmos"]
    assert "w=10u" in words and "ng=2" in words and "l=0.5u" in words
    # X1's source faces D, so its as adds to the drain side
    assert "ad=2p" in words and "as=5p" in words and "pd=8u" in words and "ps=14u" in words


def test_other_lines_and_lengths_are_kept():
    text = merge(EXTRACTED)
    assert "C0 D VSS 1.5e-15" in text and "X3 D S cap_cmim l=8u w=8u" in text
    assert "w=5u" in " ".join(devices(text)["X2"])
    assert text.index("X0 ") < text.index("X2 ") < text.index("C0 ")


def test_continuation_lines_are_joined():
    text = "X0 D G S VSS sg13_lv_pmos w=2u\n+ l=0.3u\nX1 D G S VSS sg13_lv_pmos w=2u l=0.3u\n"
    assert "w=4u" in merge(text) and "ng=2" in merge(text)


@pytest.mark.parametrize("line", ["X0 D G S VSS sg13_lv_nmos w=5x l=0.5u",
                                  "X0 D G S VSS sg13_lv_nmos l=0.5u",
                                  "X0 D G S VSS sg13_lv_nmos w=5u l",
                                  "X0 D G S VSS sg13_lv_nmos w=5u l=0.5u m=2"])
def test_garbled_devices_fail(line):
    with pytest.raises(FingerError):
        merge(line + "\n")
