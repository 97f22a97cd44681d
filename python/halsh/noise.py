"""Sampled thermal noise"""
import math

import numpy as np

BOLTZMANN = 1.380649e-23


def ktc_rms(sampling_cap, beta, temp_c):
    """Differential rms noise 2kT/(beta*Cs) frozen on two sampling capacitors, in volts."""
    if sampling_cap <= 0.0 or not 0.0 < beta <= 1.0:
        raise ValueError("need a positive capacitance and 0 < beta <= 1")
    kelvin = temp_c + 273.15
    if kelvin <= 0.0:
        raise ValueError("temperature below absolute zero")
    return math.sqrt(2.0 * BOLTZMANN * kelvin / (beta * sampling_cap))


def feedback_factor(sampling_cap, parasitic_cap):
    return sampling_cap / (sampling_cap + parasitic_cap)


def root_sum_square(*terms):
    return math.sqrt(sum(term * term for term in terms))


def hold_noise(frequency, density, corner):
    """Integrated output noise of the hold phase from an ngspice .noise spectrum (V/rtHz).

    .noise sees the nodes that float in hold (summing nodes, CMFB plates) as never reset,
    so below a few kHz it integrates their leakage noise over seconds, where the circuit
    resets them every period. The spectrum is therefore integrated from corner upwards, and
    the part below corner is taken as flicker noise falling as 1/f from its density at
    corner, down to the lowest simulated frequency. Returns the total and that low part.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 3 or frequency.shape != density.shape:
        raise ValueError("need matching frequency and density vectors")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0.0) and np.all(np.diff(frequency) > 0)):
        raise ValueError("density must be finite and non-negative over rising frequencies")
    if not frequency[0] < corner < frequency[-1]:
        raise ValueError("corner frequency outside the simulated range")
    power = density ** 2
    upper = frequency >= corner
    grid = np.concatenate(([corner], frequency[upper]))
    values = np.concatenate(([np.interp(corner, frequency, power)], power[upper]))
    band = np.trapezoid(values, grid)
    low = values[0] * corner * np.log(corner / frequency[0])
    return math.sqrt(band + low), math.sqrt(low)
