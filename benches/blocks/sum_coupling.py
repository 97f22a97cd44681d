#!/usr/bin/env python3
"""halsh summing-node coupling: each phase net's extracted capacitance to SUMP and to SUMN"""
import os
import pathlib
import re
import sys

SUMMING = ("xcore_sump", "xcore_sumn")
PHASES = ("ph1", "ph1b", "ph1a", "ph1ab", "ph2", "ph2b", "clk")
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+0-9.e]+?)([a-z]*)$")


def value(text):
    """A SPICE number with an optional scale suffix, in farads."""
    number, suffix = NUMBER.match(text.lower()).groups()
    if suffix.startswith("meg"):
        return float(number) * 1e6
    return float(number) * UNITS.get(suffix[:1], 1.0)


def couplings(path):
    """Total capacitance between every pair of nets, keyed both ways, from the C lines of a netlist."""
    pairs = {}
    nets = set()
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower().startswith("x") or fields[0].lower().startswith("m"):
            nets.update(field.lower() for field in fields[1:5])
        if not fields[0].lower().startswith("c") or len(fields) < 4:
            continue
        first, second = fields[1].lower(), fields[2].lower()
        nets.update((first, second))
        farads = value(fields[3])
        for key in ((first, second), (second, first)):
            pairs[key] = pairs.get(key, 0.0) + farads
    return pairs, nets


def main():
    netlist = os.environ["SIGNOFF_NETLIST"]
    print(f"reading the extracted capacitances of {netlist}", file=sys.stderr)
    pairs, nets = couplings(netlist)
    missing = [net for net in SUMMING + PHASES if net not in nets]
    if missing:
        raise SystemExit(f"nets not found in the extracted netlist: {', '.join(missing)}")

    worst = 0.0
    for phase in PHASES:
        to_sump = pairs.get((phase, SUMMING[0]), 0.0) * 1e18
        to_sumn = pairs.get((phase, SUMMING[1]), 0.0) * 1e18
        print(f"{phase}: {to_sump:.1f} aF to SUMP, {to_sumn:.1f} aF to SUMN", file=sys.stderr)
        print(f"{phase}_difference_af = {to_sump - to_sumn:.6g}")
        worst = max(worst, abs(to_sump - to_sumn))
    print(f"sum_coupling_af = {worst:.6g}")


if __name__ == "__main__":
    main()
