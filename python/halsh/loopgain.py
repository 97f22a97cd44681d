"""Loop gain by double injection, and phase margin"""
import numpy as np


class LoopGainError(ValueError):
    pass


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection ratios.

    voltage_ratio is -V(y)/V(x) with a series source between the driving side y and the
    loaded side x; current_ratio is -I(y to probe)/I(probe to x) with a current injected at x.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(frequency, loop_gain):
    """Unity-gain frequency and phase margin in degrees of a loop that is negative at DC."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != gain.shape:
        raise LoopGainError("need matching frequency and loop-gain vectors")
    if not np.all(np.isfinite(gain)):
        raise LoopGainError("loop gain holds a value that is not finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise LoopGainError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is below one")
    if np.real(gain[0]) <= 0.0:
        raise LoopGainError("loop gain is not negative feedback at the lowest frequency")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise LoopGainError("loop gain never falls below one")
    index = below[0]
    phase = np.unwrap(np.angle(gain))
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    fraction = low / (low - high)
    log_f = np.log10(frequency[index - 1]) + fraction * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 10.0 ** log_f, 180.0 + np.degrees(crossing_phase)


def capacitive_dc_gain(frequency, loop_gain, feedback, capacitive_from):
    """Low-frequency loop gain with the feedback network's capacitive ratio, as a magnitude.

    In hold the summing nodes have no DC path but leakage, so near DC the feedback factor falls
    from its capacitive value to a ratio of leakage conductances. The amplifier's gain is taken
    at the lowest frequency as loop gain over feedback factor there, and multiplied by the
    feedback factor at the first frequency at or above capacitive_from.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    beta = np.asarray(feedback, dtype=complex)
    if frequency.size < 2 or gain.shape != frequency.shape or beta.shape != frequency.shape:
        raise LoopGainError("need matching frequency, loop-gain and feedback vectors")
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(beta))) or np.any(beta == 0):
        raise LoopGainError("loop gain or feedback factor holds a value that is not finite or zero")
    above = np.nonzero(frequency >= capacitive_from)[0]
    if above.size == 0 or above[0] == 0:
        raise LoopGainError("capacitive_from must lie above the lowest frequency and within the sweep")
    return abs(gain[0] / beta[0]) * abs(beta[above[0]])
