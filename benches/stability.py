#!/usr/bin/env python3
"""halsh stability bench: hold, common-mode and gain-boost loop margins at the hold operating point"""
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from halsh import holdpoint, ngspice  # noqa: E402
from halsh.loopgain import capacitive_dc_gain, phase_margin  # noqa: E402

# one side's swing edge, a quarter of the 1 Vpp differential input
EDGE = 0.25

# Take the feedback factor well above the leakage corner of the floating summing nodes.
CAPACITIVE_FROM = 1e4


def decibels(loop):
    return 20 * math.log10(abs(loop[0]))


def hold_dc_db(results):
    frequency, loop = results["differential"]
    return 20 * math.log10(capacitive_dc_gain(frequency, loop, results["beta"], CAPACITIVE_FROM))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    ngspice.write_spiceinit(folder)

    # hold and common-mode loops at mid-scale
    voltages = holdpoint.snapshot(folder)
    results = holdpoint.loop_runs(folder, voltages)
    for mode, prefix in (("differential", "hold"), ("common", "cm")):
        frequency, loop = results[mode]
        crossover, margin = phase_margin(frequency, loop)
        print(f"{mode} loop: {abs(loop[0]):.4g} at {frequency[0]:.3g} Hz, unity at {crossover / 1e6:.4g} MHz",
              file=sys.stderr)
        print(f"pm_{prefix}_deg = {margin:.6g}")
        print(f"ugf_{prefix}_mhz = {crossover / 1e6:.6g}")
        if mode == "common":
            print(f"dc_{prefix}_db = {decibels(loop):.6g}")
    print(f"dc_hold_db = {hold_dc_db(results):.6g}")

    # gain-boost loops, each broken at its cascode gate
    margins = []
    for net, (frequency, loop) in holdpoint.boost_runs(folder, voltages).items():
        output = net.rsplit("_", 1)[-1]
        crossover, margin = phase_margin(frequency, loop)
        margins.append(margin)
        print(f"pm_boost_{output}_deg = {margin:.6g}")
        print(f"ugf_boost_{output}_mhz = {crossover / 1e6:.6g}")
        print(f"dc_boost_{output}_db = {decibels(loop):.6g}")
    print(f"pm_boost_deg = {min(margins):.6g}")

    # hold loop gain with the output at each swing edge
    edges = []
    for sign, name in ((1, "upper"), (-1, "lower")):
        edge_voltages = holdpoint.snapshot(folder, offset=sign * EDGE, name=f"holdpoint_{name}")
        edge_results = holdpoint.loop_runs(folder, edge_voltages, points=2, start=1, stop=2 * CAPACITIVE_FROM,
                                           modes=("differential",), tag=f"edge_{name}", offset=sign * EDGE)
        edges.append(hold_dc_db(edge_results))
        print(f"dc_edge_{name}_db = {edges[-1]:.6g}")
    print(f"dc_edge_db = {min(edges):.6g}")


if __name__ == "__main__":
    main()
