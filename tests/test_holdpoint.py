import pytest

from halsh import netlist
from halsh.holdpoint import boost_broken_macro, broken_macro

MACRO = """* a flat macro as signoff writes it
.subckt halsh_top VDD VSS OUTP OUTN
X0 OUTP xcore_xota_gbp xcore_xota_foldp VSS sg13_lv_nmos w=5u l=0.5u
X1 xcore_xota_foldn xcore_xota_gbn OUTN VSS sg13_lv_nmos w=5u l=0.5u
X2 xcore_xota_gbp xcore_xota_bdiodep VSS VSS sg13_lv_nmos w=5u l=2u
X3 xcore_xota_gbn xcore_xota_gbn VSS VSS sg13_lv_nmos w=5u l=2u
X4 OUTP vbpc xcore_xota_loadp VDD sg13_lv_pmos w=10u l=0.5u
X5 xcore_xota_botap ph1 OUTP VSS sg13_lv_nmos w=1u l=0.5u
X6 OUTP ph2 xcore_sigp VSS sg13_lv_nmos w=10u l=0.5u
C0 OUTP VSS 47f
.ends halsh_top
"""


@pytest.fixture
def macro(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(MACRO)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    return tmp_path


def devices_of(path):
    return {tokens[0]: tokens for tokens in netlist.parse(path.read_text())["halsh_top"].lines}


def test_break_moves_either_terminal_but_not_switches_or_loads(macro):
    devices = devices_of(broken_macro(macro))
    assert devices["x0"][1] == "outp_drive"
    assert devices["x1"][3] == "outn_drive"
    assert devices["x4"][1] == "outp_drive"
    assert devices["x5"][3] == "outp" and devices["x6"][1] == "outp" and devices["c0"][1] == "outp"


def test_boost_break_moves_cascode_gates_only(macro):
    devices = devices_of(boost_broken_macro(macro))
    assert devices["x0"][2] == "xcore_xota_gbp_gate" and devices["x1"][2] == "xcore_xota_gbn_gate"
    assert devices["x2"][1] == "xcore_xota_gbp"
    assert devices["x3"][1:3] == ["xcore_xota_gbn", "xcore_xota_gbn"]


def test_boost_break_fails_without_a_cascode(macro, monkeypatch):
    path = macro / "cells.spice"
    path.write_text(MACRO.replace("X0 OUTP xcore_xota_gbp", "X0 OUTP vbnc"))
    with pytest.raises(netlist.NetlistError):
        boost_broken_macro(macro)


def test_a_second_macro_definition_is_refused(macro):
    path = macro / "cells.spice"
    path.write_text(MACRO + MACRO)
    with pytest.raises(netlist.NetlistError):
        broken_macro(macro)
