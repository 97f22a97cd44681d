#!/usr/bin/env python3
"""halsh stability bench: hold and common-mode loop margins at the hold operating point"""
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from halsh import holdpoint, ngspice  # noqa: E402
from halsh.loopgain import phase_margin  # noqa: E402


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    ngspice.write_spiceinit(folder)
    results = holdpoint.loop_runs(folder, holdpoint.snapshot(folder))
    for mode, prefix in (("differential", "hold"), ("common", "cm")):
        frequency, loop = results[mode]
        crossover, margin = phase_margin(frequency, loop)
        print(f"{mode} loop: {abs(loop[0]):.4g} at {frequency[0]:.3g} Hz, unity at {crossover / 1e6:.4g} MHz",
              file=sys.stderr)
        print(f"pm_{prefix}_deg = {margin:.6g}")
        print(f"ugf_{prefix}_mhz = {crossover / 1e6:.6g}")
        print(f"dc_{prefix}_db = {20 * math.log10(abs(loop[0])):.6g}")


if __name__ == "__main__":
    main()
