"""xschem views of the macro"""
import os
import pathlib
import re
import shlex
import shutil
import subprocess

from halsh.netlist import logical_lines, parse

ROOT = pathlib.Path(__file__).resolve().parent.parent
SYMBOLS = ROOT / "symbols"
TESTBENCH = ROOT / "benches" / "xschem" / "halsh_top_tb.sch"
XSCHEMRC = ROOT / "benches" / "xschem" / "xschemrc"
SIDES = {"in": "left", "out": "right", "inout": "top or bottom"}


def spice_lines(text):
    return [line.split() for line in logical_lines(text)]


def subcircuit_ports(path, name):
    return parse(path.read_text())[name].ports


def symbol_pins(path):
    """Name, direction and x of every pin, in the order that xschem's @pinlist follows."""
    pins = []
    for line in path.read_text().splitlines():
        if not line.startswith("B 5 "):
            continue
        fields = line.split(maxsplit=6)
        name = re.search(r"\bname=(\S+?)[\s}]", fields[6])
        direction = re.search(r"\bdir=(\w+)", fields[6])
        assert name and direction, f"pin without name or dir in {path.name}: {line}"
        x = (float(fields[2]) + float(fields[4])) / 2
        pins.append((name.group(1), direction.group(1), x))
    return pins


def module_ports(path, name):
    """Name with its range and direction of every port in an ANSI module header."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    header = re.search(rf"\bmodule\s+{name}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, flags=re.S)
    assert header, f"module {name} not found in {path}"
    ports = []
    direction, width = None, ""
    for item in header.group(1).split(","):
        match = re.fullmatch(r"\s*(input|output|inout)?\s*(?:logic|wire|reg)?\s*(\[[^\]]*\])?\s*(\w+)\s*", item)
        assert match, f"port declaration not understood: {item.strip()}"
        if match.group(1):
            direction, width = match.group(1), match.group(2) or ""
        elif match.group(2):
            width = match.group(2)
        ports.append((match.group(3) + width.replace(" ", ""), {"input": "in", "output": "out"}.get(direction, direction)))
    return ports


def test_halsh_top_symbol_has_the_subcircuit_ports_in_order():
    ports = subcircuit_ports(ROOT / "spice" / "halsh_top.spice", "halsh_top")
    pins = symbol_pins(SYMBOLS / "halsh_top.sym")
    print(f"halsh_top: {len(ports)} ports, {len(pins)} symbol pins")
    assert [name.lower() for name, _, _ in pins] == ports

    # inputs left, outputs right, supplies top and bottom
    for name, direction, x in pins:
        side = "left" if x < 0 else "right" if x > 0 else "top or bottom"
        assert SIDES.get(direction) == side, f"{name} ({direction}) drawn on the {side}"
    assert {name: direction for name, direction, _ in pins}["VDD"] == "inout"
    assert {name: direction for name, direction, _ in pins}["VSS"] == "inout"


def test_halsh_ctrl_symbol_has_the_module_ports_in_order():
    ports = module_ports(ROOT / "rtl" / "halsh_ctrl.sv", "halsh_ctrl")
    pins = symbol_pins(SYMBOLS / "halsh_ctrl.sym")
    print(f"halsh_ctrl: {len(ports)} ports, {len(pins)} symbol pins")
    assert [(name, direction) for name, direction, _ in pins] == ports


def write_netlist(tmp_path):
    """The testbench's SPICE netlist, written by xschem in batch."""
    xschem = shutil.which("xschem")
    assert xschem, "xschem not found on PATH"

    # Give xschem a HOME with a .xschem folder, because without one it can exit 1 and write no netlist.
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    output = tmp_path / "netlist"
    output.mkdir()

    # Keep undo in memory, because several runs started in the same second can fail otherwise.
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", "set undo_type memory",
               "--netlist_path", str(output), str(TESTBENCH)]
    print("running", shlex.join(command))
    result = subprocess.run(command, cwd=tmp_path, env={**os.environ, "HOME": str(home)}, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"xschem exited {result.returncode}\n{result.stdout}\n{result.stderr}"

    path = output / (TESTBENCH.stem + ".spice")
    print("netlist", path)
    assert path.is_file() and path.stat().st_size > 0, f"xschem wrote no netlist\n{result.stderr}"
    return path.read_text()


def test_testbench_netlists_halsh_top_in_port_order(tmp_path):
    netlist = write_netlist(tmp_path)
    ports = subcircuit_ports(ROOT / "spice" / "halsh_top.spice", "halsh_top")
    calls = [tokens for tokens in spice_lines(netlist) if tokens[0][0] in "xX" and tokens[-1] == "halsh_top"]
    assert len(calls) == 1, f"expected one instance of halsh_top, found {len(calls)}"
    nets = calls[0][1:-1]
    print("instance", " ".join(calls[0]))

    # every net carries its port's name, except VSS on ground
    expected = ["0" if port == "vss" else port for port in ports]
    assert nets == expected

    # A subcircuit symbol without spice_primitive adds an empty .subckt, which would hide the real one.
    assert not any(tokens[0].lower() == ".subckt" for tokens in spice_lines(netlist))
