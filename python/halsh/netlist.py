"""Hierarchy of the project's own SPICE subcircuits"""
import re
from dataclasses import dataclass, field

TWO_TERMINAL = "rclvie"


class NetlistError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


def logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def parse(*texts):
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            tokens = line.split()
            if tokens[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f"nested .subckt {tokens[1]} inside {current.name}")
                ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
                current = Subcircuit(tokens[1], ports)
            elif tokens[0] == ".ends":
                if current is None:
                    raise NetlistError(".ends with no .subckt")
                subcircuits[current.name] = current
                current = None
            elif current is not None:
                current.lines.append(tokens)
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return subcircuits


def element_nodes(tokens):
    """Nodes and, for an instance, the subcircuit it calls."""
    kind = tokens[0][0]
    if kind == "x":
        names = [token for token in tokens[1:] if "=" not in token]
        if len(names) < 2:
            raise NetlistError(f"instance with no subcircuit: {' '.join(tokens)}")
        return names[:-1], names[-1]
    if kind in TWO_TERMINAL:
        return tokens[1:3], None
    if kind == "m":
        return tokens[1:5], None
    if kind in "gef":
        return tokens[1:5] if kind in "ge" else tokens[1:3], None
    raise NetlistError(f"element kind {kind!r} not known: {' '.join(tokens)}")


def internal_nets(subcircuits, top, prefix):
    """Hierarchical names of every net inside top that is not one of its ports, through every level of own cells."""
    if top not in subcircuits:
        raise NetlistError(f"subcircuit {top} not found")
    cell = subcircuits[top]
    nets = []
    seen = set(cell.ports) | {"0"}
    for tokens in cell.lines:
        if tokens[0].startswith("."):
            continue
        nodes, child = element_nodes(tokens)
        for node in nodes:
            if node not in seen:
                seen.add(node)
                nets.append(f"{prefix}.{node}")
        if child in subcircuits:
            nets.extend(internal_nets(subcircuits, child, f"{prefix}.{tokens[0]}"))
    return nets


def instances_of(subcircuits, top, name):
    """Element lines of one subcircuit whose instance calls name."""
    found = []
    for tokens in subcircuits[top].lines:
        if tokens[0].startswith("x") and element_nodes(tokens)[1] == name:
            found.append(tokens)
    return found


SIZE = re.compile(r"^(w|l)=([0-9.e+-]+)(u|n|m|p)?$")
SCALE = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12, None: 1.0}


def size_of(tokens, key):
    for token in tokens:
        match = SIZE.match(token)
        if match and match.group(1) == key:
            return float(match.group(2)) * SCALE[match.group(3)]
    raise NetlistError(f"no {key}= on {' '.join(tokens)}")
