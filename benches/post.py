#!/usr/bin/env python3
"""halsh bench figures from the raw files the decks write"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

import numpy as np  # noqa: E402

from halsh import held, scan as scanning, spectrum, trim, worst  # noqa: E402
from halsh.rawfile import read_single  # noqa: E402

PERIOD = 1e-6


def load(name):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / f"{name}.raw"
    print(f"reading {path}", file=sys.stderr)
    return read_single(path)


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def differential(plot, plus, minus):
    return plot[plus] - plot[minus]


def samples(plot, lead_in, count):
    return held.bench_samples(plot, supply(), lead_in, count)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def hold():
    plot = load("hold")
    _, inputs, outputs, falls = samples(plot, lead_in=2, count=8)
    figure("error_mv", 1e3 * worst.largest_magnitude(outputs - inputs))

    # supply current: vsupply's branch current flows into its plus node
    start = falls[-1] - 4 * PERIOD
    figure("idd_ua", -1e6 * held.mean_over(plot["time"], plot["i(vsupply)"], start, falls[-1]))


def settle():
    plot = load("settle")
    output = differential(plot, "v(outp)", "v(outn)")
    rises = held.crossings(plot["time"], plot["v(clk)"], supply() / 2, falling=False)
    falls = held.crossings(plot["time"], plot["v(clk)"], supply() / 2, falling=True)
    times = []
    for fall in falls[2:]:
        end = rises[rises > fall]
        if end.size == 0:
            break
        times.append(held.settling_time(plot["time"], output, fall, end[0], 0.5e-3))
    if len(times) < 2:
        raise held.WaveformError(f"only {len(times)} complete holds in the settle run")
    figure("time_ns", 1e9 * worst.largest(times))


def sfdr():
    plot = load("sfdr")
    _, _, outputs, _ = samples(plot, lead_in=2, count=32)
    figure("sfdr_db", spectrum.sfdr_db(outputs, 15))
    figure("spur_bin", spectrum.largest_spur_bin(outputs, 15))


def gain():
    plot = load("gain")
    _, inputs, outputs, _ = samples(plot, lead_in=1, count=4)
    positive, negative = (1, 3)
    measured = (outputs[positive] - outputs[negative]) / (inputs[positive] - inputs[negative])
    figure("error_pct", 100 * abs(measured - 1.0))


def trim_step():
    plot = load("trim")
    codes = (0, 1, 2, 4, 8, 16, 31)
    _, _, outputs, _ = samples(plot, lead_in=2, count=len(codes))
    readings = dict(zip(codes, outputs))
    steps = trim.binary_steps(readings)
    figure("step_mv", 1e3 * worst.largest_magnitude(steps))
    figure("mean_step_mv", 1e3 * (readings[31] - readings[0]) / 31)


def droop():
    plot = load("droop")
    output = differential(plot, "v(outp)", "v(outn)")
    falls = held.crossings(plot["time"], plot["v(clk)"], supply() / 2, falling=True)
    long_hold = falls[-1]
    start, stop = held.at(plot["time"], output, [long_hold + 450e-9, long_hold + 950e-9])
    figure("droop_uv", 1e6 * abs(stop - start))


def settled_from(instants, outside, what):
    """First instant after which every later one is inside its window; the last three must be."""
    off = np.nonzero(outside)[0]
    if instants.size < 4 or (off.size and off[-1] >= instants.size - 3):
        raise held.WaveformError(f"{what} still off in the last three readings of the run")
    return instants[off[-1] + 1] if off.size else instants[0]


def startup():
    plot = load("startup")
    time = plot["time"]
    ramp_end = 10e-6

    # bias current through the core resistor, averaged over each clock period to drop the edge kicks
    bias = plot["v(vdd)"] - plot["v(xdut.xbias_rs)"]
    starts = np.arange(ramp_end, time[-1] - PERIOD, PERIOD)
    means = np.array([held.mean_over(time, bias, start, start + PERIOD) for start in starts])
    bias_time = settled_from(starts, np.abs(means - means[-1]) > 0.02 * abs(means[-1]), "bias current") - ramp_end

    # output common mode against VCM where the ADC reads it, 450 ns into each hold
    falls = held.crossings(time, plot["v(clk)"], supply() / 2, falling=True)
    reads = falls[falls > ramp_end] + 450e-9
    reads = reads[reads < time[-1]]
    common = held.at(time, (plot["v(outp)"] + plot["v(outn)"]) / 2 - plot["v(vcm)"], reads)
    common_time = settled_from(reads, np.abs(common) > 10e-3, "output common mode") - ramp_end
    figure("time_us", 1e6 * max(bias_time, common_time, 0.0))
    figure("bias_us", 1e6 * bias_time)
    figure("common_mode_us", 1e6 * common_time)


# passes 1 and 2 of the scan bench as (start, first channel, holds), and pass 3 as (start, periods)
SCAN_PASSES = ((4e-6, 0, 9), (13e-6, 1, 12))
SCAN_THIRD_PASS = (24.96e-6, 2)
OFF_PINS = ("in1p", "in1n", "in2p", "in2n", "in3p", "in3n")
SOURCE_RESISTANCE = 2e3


def scan():
    plot = load("scan")
    time = plot["time"]
    output = differential(plot, "v(outp)", "v(outn)")

    # compare channel 0 with its mean, and channels 1 to 3 with their inputs
    deviations = []
    errors = []
    for start, first_channel, count in SCAN_PASSES:
        channels, instants, outputs = scanning.scan_samples(
            time, plot["v(clk)"], plot["v(xdut.ph1a)"], plot["v(ch1)"], plot["v(ch0)"], output, supply(),
            start, first_channel, count)
        deviations.append(scanning.deviation_from_mean(outputs[channels == 0]))
        for channel in (1, 2, 3):
            chosen = channels == channel
            inputs = held.at(time, differential(plot, f"v(in{channel}p)", f"v(in{channel}n)"), instants[chosen])
            errors.extend(outputs[chosen] - inputs)
    figure("crosstalk_mv", 1e3 * worst.largest(deviations))
    figure("error_mv", 1e3 * worst.largest_magnitude(errors))

    # average the off pins' currents late in each track and hold of pass 3
    start, periods = SCAN_THIRD_PASS
    windows = scanning.late_windows(time, plot["v(clk)"], supply(), start, periods)
    codes = scanning.channel_codes(time, plot["v(ch1)"], plot["v(ch0)"], windows.ravel(), supply())
    if np.any(codes != 0):
        raise scanning.ScanError(f"CH is not 0 throughout pass 3 from {start:.6g} s")
    currents = []
    for pin in OFF_PINS:
        currents.extend(scanning.pin_currents(
            time, plot[f"v({pin}_source)"], plot[f"v({pin})"], SOURCE_RESISTANCE, windows))
    figure("off_input_na", 1e9 * worst.largest_magnitude(currents))


BENCHES = {"startup": startup, "hold": hold, "settle": settle, "sfdr": sfdr, "gain": gain, "trim": trim_step, "droop": droop,
           "scan": scan}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{','.join(BENCHES)}}}")
    BENCHES[sys.argv[1]]()
