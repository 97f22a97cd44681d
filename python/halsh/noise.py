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


def low_frequency_fit(frequency, power, lowest, highest):
    """Fit power = a/f^2 + b/f + c between lowest and highest, each term at least zero.

    The a/f^2 term is charge that leaks onto a node that .noise never resets, b/f is flicker
    noise and c is white noise. The fit weighs each point by its own size.
    """
    band = (frequency >= lowest) & (frequency <= highest)
    if np.count_nonzero(band) < 6:
        raise ValueError("too few points to fit the low-frequency spectrum")
    f = frequency[band]
    y = power[band]
    terms = np.stack([f ** -2.0, f ** -1.0, np.ones_like(f)], axis=1) / y[:, None]
    active = [0, 1, 2]
    while True:
        solution, *_ = np.linalg.lstsq(terms[:, active], np.ones_like(f), rcond=None)
        if np.all(solution >= 0.0):
            break
        active.pop(int(np.argmin(solution)))
        if not active:
            raise ValueError("no non-negative fit of the low-frequency spectrum")
    coefficients = np.zeros(3)
    coefficients[active] = solution
    return coefficients


def hold_noise(frequency, density, corner, fit_top=None):
    """Integrated output noise of the hold phase from an ngspice .noise spectrum (V/rtHz).

    .noise sees the nodes that float in hold (the summing nodes above all) as never reset,
    so at low frequency it integrates their leakage noise as a/f^2 over seconds, where the
    circuit resets them every period. The spectrum from corner to fit_top (default 100 times
    corner) is fitted as a/f^2 + b/f + c. The a/f^2 term is taken out over the whole range;
    above corner the rest of the simulated spectrum is integrated, and below corner the
    fitted flicker and white terms down to the lowest simulated frequency.
    Returns the total and its part below corner.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 3 or frequency.shape != density.shape:
        raise ValueError("need matching frequency and density vectors")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0.0) and np.all(np.diff(frequency) > 0)):
        raise ValueError("density must be finite and non-negative over rising frequencies")
    fit_top = 100.0 * corner if fit_top is None else fit_top
    if not frequency[0] < corner < fit_top <= frequency[-1]:
        raise ValueError("corner or fit range outside the simulated range")
    power = density ** 2
    leak, flicker, white = low_frequency_fit(frequency, power, corner, fit_top)

    upper = frequency >= corner
    grid = np.concatenate(([corner], frequency[upper]))
    values = np.concatenate(([np.interp(corner, frequency, power)], power[upper]))
    band = np.trapezoid(values, grid) - leak * (1.0 / corner - 1.0 / frequency[-1])
    low = flicker * np.log(corner / frequency[0]) + white * (corner - frequency[0])
    if band < 0.0:
        raise ValueError("the leakage term exceeds the integrated spectrum")
    return math.sqrt(band + low), math.sqrt(low)


def device_totals(names):
    """The per-device output noise vectors among a .noise plot's names.

    ngspice writes onoise_DEVICE for each device's total and onoise_DEVICE_SOURCE for each of
    its noise sources, so a device total is a name that others extend and that extends none.
    """
    vectors = list(dict.fromkeys(name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"))
    known = set(vectors)
    parent = {}
    for name in vectors:
        cuts = [index for index, char in enumerate(name) if char == "_"]
        parent[name] = next((name[:index] for index in reversed(cuts) if name[:index] in known), None)
    parents = {value for value in parent.values() if value is not None}
    return [name for name in vectors if name in parents and parent[name] is None]


def device_label(name):
    """Instance path of a device noise vector, without the bench's top instance and the model.

    A device of the bench itself has no path (onoise_rclk gives rclk).
    """
    parts = name[len("onoise_"):].split(".")
    if len(parts) == 1 and parts[0]:
        return parts[0]
    if len(parts) < 3:
        raise ValueError(f"noise vector {name!r} has no instance path")
    return ".".join(part for part in parts[1:-1] if part != "xdut")


def contributors(frequency, spectra, lowest, count=5):
    """The largest devices by rms output noise from lowest to the top of the spectrum.

    spectra maps each device's noise vector name to its density in V/rtHz.
    """
    frequency = np.asarray(frequency, dtype=float)
    band = frequency >= lowest
    if np.count_nonzero(band) < 2:
        raise ValueError("fewer than two points above the lowest frequency")
    if not spectra:
        raise ValueError("no device noise vectors")
    totals = []
    for name, density in spectra.items():
        density = np.asarray(density, dtype=float)
        if density.shape != frequency.shape or not np.all(np.isfinite(density)):
            raise ValueError(f"noise vector {name} does not match the frequency vector")
        totals.append((device_label(name), math.sqrt(np.trapezoid(density[band] ** 2, frequency[band]))))
    totals.sort(key=lambda item: item[1], reverse=True)
    return totals[:count]
