import pytest

from halsh.netlist import NetlistError, element_nodes, instances_of, internal_nets, parse, size_of

CELLS = """
* two levels
.subckt inner a b
r1 a mid 1k
xm1 mid b 0 0 sg13_lv_nmos w=2u
+ l=0.5u
.ends inner
.subckt outer in out vss
xi1 in node inner
xi2 node out inner
c1 out vss 1p ; wire load
xc1 out vss cap_cmim w=14.5u l=14.5u
.ends outer
"""


def test_continuations_and_ports():
    cells = parse(CELLS)
    assert cells["outer"].ports == ["in", "out", "vss"]
    nodes, child = element_nodes(cells["inner"].lines[1])
    assert nodes == ["mid", "b", "0", "0"] and child == "sg13_lv_nmos"
    assert size_of(cells["inner"].lines[1], "l") == pytest.approx(0.5e-6)


def test_internal_nets_through_levels():
    nets = internal_nets(parse(CELLS), "outer", "xdut")
    assert nets == ["xdut.node", "xdut.xi1.mid", "xdut.xi2.mid"]


def test_instances_of_a_kit_cell():
    found = instances_of(parse(CELLS), "outer", "cap_cmim")
    assert len(found) == 1 and size_of(found[0], "w") == pytest.approx(14.5e-6)


@pytest.mark.parametrize("text", [".subckt a x\nr1 x 0 1\n", ".ends\n", "+ dangling\n", ".subckt a x\nq1 x 0 0 npn\n.ends\n"])
def test_broken_netlists_fail(text):
    with pytest.raises(NetlistError):
        internal_nets(parse(text), "a", "x")
