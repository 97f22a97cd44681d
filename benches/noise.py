#!/usr/bin/env python3
"""halsh noise bench: hold-phase .noise to 100 MHz plus the sampled kT/C (an estimate)"""
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

import numpy as np  # noqa: E402

from halsh import holdpoint, ngspice, noise  # noqa: E402
from halsh.rawfile import read_raw  # noqa: E402

NOISE_DECK = """* halsh hold-phase noise
{common}
{ties}
{levels}
.control
set num_threads=1
noise v(outp,outn) vinp dec 20 1 100meg
setplot noise2
write noise.raw onoise_total inoise_total
.endc
.end
"""


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    ngspice.write_spiceinit(folder)
    temp = float(os.environ["SIGNOFF_TEMP"])

    # feedback factor from the loop's own operating point, at 1 kHz
    voltages = holdpoint.snapshot(folder)
    results = holdpoint.loop_runs(folder, voltages, points=5, start=1e3, stop=1e4)
    beta = float(np.real(results["beta"][0]))
    sampling = holdpoint.sampling_capacitance(holdpoint.cells(), os.environ.get("SIGNOFF_CAP"))

    # output noise of the hold phase
    deck = folder / "noise.sp"
    deck.write_text(NOISE_DECK.format(common=holdpoint.common_text(folder, input_ac=1),
                                      ties=holdpoint.ties(voltages, holdpoint.cells()),
                                      levels=holdpoint.hold_levels()))
    ngspice.run(deck, folder)
    totals = [plot for plot in read_raw(folder / "noise.raw") if "onoise_total" in plot.names]
    if len(totals) != 1:
        raise ngspice.SimulationError("noise.raw has no single plot with onoise_total")
    hold = float(np.real(totals[0]["onoise_total"][0]))
    if not math.isfinite(hold) or hold <= 0.0:
        raise ngspice.SimulationError(f"integrated hold noise {hold} is not a positive number")

    sampled = noise.ktc_rms(sampling, beta, temp)
    print(f"beta {beta:.4f}, Cs {sampling * 1e12:.4f} pF at {temp} C", file=sys.stderr)
    print(f"hold_uv = {hold * 1e6:.6g}")
    print(f"ktc_uv = {sampled * 1e6:.6g}")
    print(f"total_uv = {noise.root_sum_square(hold, sampled) * 1e6:.6g}")
    print(f"beta = {beta:.6g}")


if __name__ == "__main__":
    main()
