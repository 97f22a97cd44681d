import re

import pytest

from conftest import ROOT
from halsh.netlist import parse

LEF = ROOT / "build" / "layout" / "halsh_top.lef"
DIRECTIONS = {"INPUT", "OUTPUT", "INOUT"}
USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"}
PIN = re.compile(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", re.MULTILINE | re.DOTALL)


def pins(text):
    """Name, direction and use of every pin of a LEF macro, in file order; None where a key is missing."""
    found = []
    for name, body in PIN.findall(text):
        direction = re.search(r"^\s*DIRECTION (\S+) ;", body, re.MULTILINE)
        use = re.search(r"^\s*USE (\S+) ;", body, re.MULTILINE)
        found.append((name, direction and direction.group(1), use and use.group(1)))
    return found


def unplaceable(found):
    """Pins without a known direction or use."""
    return [name for name, direction, use in found if direction not in DIRECTIONS or use not in USES]


def test_macro_pins_have_direction_and_use():
    if not LEF.is_file():
        pytest.fail(f"no {LEF}: run make layout first")
    print(f"reading {LEF}")
    found = pins(LEF.read_text())
    ports = parse((ROOT / "spice" / "halsh_top.spice").read_text())["halsh_top"].ports

    assert [name.lower() for name, _, _ in found] == ports
    assert unplaceable(found) == []
    assert dict((name, direction) for name, direction, _ in found)["OUTP"] == "OUTPUT"
    assert dict((name, use) for name, _, use in found)["VSS"] == "GROUND"


def test_pin_without_direction_is_found():
    text = """MACRO cell
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN B
    USE SIGNAL ;
  END B
  PIN C
    DIRECTION OUTPUT ;
  END C
END cell
"""
    found = pins(text)
    assert [name for name, _, _ in found] == ["A", "B", "C"]
    assert unplaceable(found) == ["B", "C"]


def test_garbled_lef_gives_no_pins():
    assert pins("MACRO cell\n  PIN A\n    DIRECTION INPUT ;\nEND cell\n") == []
