"""Held values and edges from a track-and-hold transient"""
import numpy as np


class WaveformError(ValueError):
    pass


def crossings(time, wave, level, falling=True):
    """Interpolated times where wave crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise WaveformError("time and wave must be equal vectors of two points or more")
    above = wave > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    start, stop = wave[index], wave[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, wave, instants):
    time = np.asarray(time, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveformError("an instant lies outside the simulated time")
    return np.interp(instants, time, np.asarray(wave, dtype=float))


def hold_samples(time, clock, sample_phase, inputs, output, supply, lead_in, count, read_delay=450e-9):
    """Input at each sample instant and the held output read_delay after each CLK fall.

    The first lead_in clock falls are skipped. Each sample instant is the sample phase's
    fall that follows its CLK fall.
    """
    level = supply / 2.0
    clock_falls = crossings(time, clock, level, falling=True)
    phase_falls = crossings(time, sample_phase, level, falling=True)
    if clock_falls.size < lead_in + count:
        raise WaveformError(f"only {clock_falls.size} CLK falls, need {lead_in + count}")
    falls = clock_falls[lead_in:lead_in + count]
    instants = sample_instants(phase_falls, falls)
    return instants, at(time, inputs, instants), at(time, output, falls + read_delay), falls


def sample_instants(phase_falls, clock_falls):
    """The one sample-phase fall near each CLK fall."""
    instants = []
    for fall in clock_falls:
        near = phase_falls[(phase_falls > fall - 10e-9) & (phase_falls < fall + 20e-9)]
        if near.size != 1:
            raise WaveformError(f"no single sample-phase fall near the CLK fall at {fall:.4g} s")
        instants.append(near[0])
    return np.array(instants)


def bench_samples(plot, supply, lead_in, count, read_delay=450e-9):
    """hold_samples on a bench raw file with the halsh_top probe names."""
    return hold_samples(
        plot["time"], plot["v(clk)"], plot["v(xdut.ph1a)"], plot["v(inp)"] - plot["v(inn)"],
        plot["v(outp)"] - plot["v(outn)"], supply, lead_in, count, read_delay)


def settling_time(time, output, start, end, tolerance):
    """Time from start until output stays within tolerance of its value at end."""
    final = at(time, output, end)[0]
    window = (time >= start) & (time <= end)
    if not np.any(window):
        raise WaveformError("no points in the settling window")
    outside = np.nonzero(np.abs(np.asarray(output)[window] - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    times = np.asarray(time)[window]
    if last + 1 >= times.size:
        raise WaveformError("the output never settles inside the window")
    return times[last + 1] - start


def mean_over(time, wave, start, stop):
    """Time average of wave between start and stop by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError("averaging window outside the simulated time")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, wave)
    return np.trapezoid(values, grid) / (stop - start)
