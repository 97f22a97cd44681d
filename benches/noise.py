#!/usr/bin/env python3
"""halsh noise bench: hold-phase .noise to 100 MHz plus the sampled kT/C (an estimate)"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

import numpy as np  # noqa: E402

from halsh import holdpoint, ngspice, noise  # noqa: E402
from halsh.rawfile import read_raw  # noqa: E402

CORNER_FREQUENCY = 1e3

NOISE_DECK = """* halsh hold-phase noise
{common}
{ties}
{levels}
.control
set num_threads=1
noise v(outp,outn) vinp dec 20 1 100meg 1
rusage time
setplot noise1
write noise.raw all
.endc
.end
"""


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    ngspice.write_spiceinit(folder)
    temp = float(os.environ["SIGNOFF_TEMP"])

    # feedback factor from the loop's own operating point, at 10 kHz
    # Below a few kHz the leakage of the floating summing nodes pulls it down at 85 C.
    voltages = holdpoint.snapshot(folder)
    results = holdpoint.loop_runs(folder, voltages, points=5, start=1e3, stop=1e4)
    beta = float(np.real(results["beta"][-1]))
    sampling = holdpoint.sampling_capacitance(holdpoint.cells(), os.environ.get("SIGNOFF_CAP"))

    # output noise of the hold phase
    deck = folder / "noise.sp"
    deck.write_text(NOISE_DECK.format(common=holdpoint.common_text(folder, input_ac=1),
                                      ties=holdpoint.ties(voltages, holdpoint.cells()),
                                      levels=holdpoint.hold_levels()))
    ngspice.run(deck, folder)
    spectra = [plot for plot in read_raw(folder / "noise.raw") if "onoise_spectrum" in plot.names]
    if len(spectra) != 1:
        raise ngspice.SimulationError("noise.raw has no single plot with onoise_spectrum")
    frequency = np.real(spectra[0]["frequency"])
    density = np.real(spectra[0]["onoise_spectrum"])
    hold, below = noise.hold_noise(frequency, density, CORNER_FREQUENCY)
    devices = {name: np.real(spectra[0][name]) for name in noise.device_totals(spectra[0].names)}
    largest = noise.contributors(frequency, devices, CORNER_FREQUENCY)

    sampled = noise.ktc_rms(sampling, beta, temp)
    print(f"beta {beta:.4f}, Cs {sampling * 1e12:.4f} pF at {temp} C", file=sys.stderr)
    print(f"hold_uv = {hold * 1e6:.6g}")
    print(f"below_corner_uv = {below * 1e6:.6g}")
    print(f"ktc_uv = {sampled * 1e6:.6g}")
    print(f"total_uv = {noise.root_sum_square(hold, sampled) * 1e6:.6g}")
    print(f"beta = {beta:.6g}")

    # largest devices above the corner frequency
    for rank, (device, rms) in enumerate(largest, start=1):
        print(f"contributor {rank}: {device} {rms * 1e6:.4g} uV")
        print(f"contributor_{rank}_uv = {rms * 1e6:.6g}")


if __name__ == "__main__":
    main()
