import numpy as np
import pytest

from halsh.loopgain import LoopGainError, capacitive_dc_gain, double_injection, phase_margin

FREQUENCY = np.logspace(0, 10, 2001)


def two_pole(dc, first, second):
    s = 1j * FREQUENCY
    return dc / ((1 + s / first) * (1 + s / second))


def test_double_injection_of_a_loaded_amplifier():
    # amplifier gain 10, output resistance 1k, load 1k: the loop gain is 5
    gain, output, load = 10.0, 1e3, 1e3
    voltage_ratio = gain + output / load
    current_ratio = (1 + gain) * load / output
    assert double_injection(voltage_ratio, current_ratio) == pytest.approx(5.0)


def test_phase_margin_of_two_poles():
    # unity crossing near 1 MHz with the second pole at 1 MHz: 45 degrees plus a little
    loop = two_pole(1e4, 100.0, 1e6)
    crossover, margin = phase_margin(FREQUENCY, loop)
    expected_crossover = 1e6 * np.sqrt((np.sqrt(5) - 1) / 2)
    assert crossover == pytest.approx(expected_crossover, rel=1e-3)
    assert margin == pytest.approx(90.0 - np.degrees(np.arctan(expected_crossover / 1e6)), abs=0.05)


def test_wider_second_pole_gives_more_margin():
    _, near = phase_margin(FREQUENCY, two_pole(1e4, 100.0, 1e6))
    _, far = phase_margin(FREQUENCY, two_pole(1e4, 100.0, 1e7))
    assert far > near + 30


def test_positive_feedback_fails():
    with pytest.raises(LoopGainError):
        phase_margin(FREQUENCY, -two_pole(1e4, 100.0, 1e6))


def test_no_crossing_fails():
    with pytest.raises(LoopGainError):
        phase_margin(FREQUENCY, np.full(FREQUENCY.size, 10.0 + 0j))
    with pytest.raises(LoopGainError):
        phase_margin(FREQUENCY, np.full(FREQUENCY.size, 0.5 + 0j))


def test_capacitive_dc_gain_sees_through_leakage():
    # amplifier 3000 with a pole at 2 kHz, capacitive feedback 0.8 leaking away below 50 Hz
    s = 1j * FREQUENCY
    amplifier = 3000.0 / (1 + s / 2e3)
    beta = 0.8 * (s / 50.0) / (1 + s / 50.0)
    gain = capacitive_dc_gain(FREQUENCY, amplifier * beta, beta, 1e4)
    assert gain == pytest.approx(2400.0, rel=1e-3)
    assert abs(amplifier[0] * beta[0]) < 0.1 * gain


def test_capacitive_dc_gain_refuses_a_bad_sweep():
    loop = two_pole(1e4, 100.0, 1e6)
    with pytest.raises(LoopGainError):
        capacitive_dc_gain(FREQUENCY, loop, np.ones_like(loop), 1e12)
    with pytest.raises(LoopGainError):
        capacitive_dc_gain(FREQUENCY[:5], loop, np.ones_like(loop), 1e4)
