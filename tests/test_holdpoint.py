import pytest

from halsh import netlist
from halsh.holdpoint import boost_broken_ota, broken_ota

OTA = """
.subckt halsh_ota VDD VSS INP INN OUTP OUTN GBP GBN
X0 OUTP GBP FOLDP VSS sg13_lv_nmos w=5u l=0.5u
X1 FOLDN GBN OUTN VSS sg13_lv_nmos w=5u l=0.5u
X2 GBP BDIODEP VSS VSS sg13_lv_nmos w=5u l=2u
X3 GBN GBN VSS VSS sg13_lv_nmos w=5u l=2u
X4 OUTP VBPC LOADP VDD sg13_lv_pmos w=10u l=0.5u
X5 BOTAP PH1 OUTP VSS sg13_lv_nmos w=1u l=0.5u
C0 OUTP VSS 47f
.ends halsh_ota
"""


def lines_of(text, name):
    return {tokens[0]: tokens for tokens in netlist.parse(text)[name].lines}


def test_break_moves_either_terminal_but_not_switches_or_loads():
    broken = netlist.parse(broken_ota(netlist.parse(OTA)))["halsh_ota_break"]
    devices = {tokens[0]: tokens for tokens in broken.lines}
    assert broken.ports[-2:] == ["outp_drive", "outn_drive"]
    assert devices["x0"][1] == "outp_drive"
    assert devices["x1"][3] == "outn_drive"
    assert devices["x4"][1] == "outp_drive"
    assert devices["x5"][3] == "outp" and devices["c0"][1] == "outp"


def test_boost_break_moves_cascode_gates_only():
    devices = lines_of(boost_broken_ota(netlist.parse(OTA)), "halsh_ota_boost")
    assert devices["x0"][2] == "gbp_gate" and devices["x1"][2] == "gbn_gate"
    assert devices["x2"][1] == "gbp"
    assert devices["x3"][1:3] == ["gbn", "gbn"]


def test_boost_break_fails_without_a_cascode():
    text = OTA.replace("X0 OUTP GBP FOLDP", "X0 OUTP VBNC FOLDP")
    with pytest.raises(netlist.NetlistError):
        boost_broken_ota(netlist.parse(text))
