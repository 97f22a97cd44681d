"""Sampled thermal noise"""
import math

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
