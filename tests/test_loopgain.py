import numpy as np
import pytest

from halsh.loopgain import LoopGainError, double_injection, phase_margin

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
