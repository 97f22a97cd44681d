import numpy as np
import pytest

from halsh.held import WaveformError, at, crossings, hold_samples, mean_over, settling_time

SUPPLY = 1.2
PERIOD = 1e-6


def clock_waves(periods, advance=1e-9):
    """CLK high for the first half of each period, and a sample phase that falls advance after it."""
    time = np.linspace(0.0, periods * PERIOD, periods * 2000 + 1)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, SUPPLY, 0.0)
    sample = np.where((phase < PERIOD / 2 + advance) & (phase > 2e-9), SUPPLY, 0.0)
    return time, clock, sample


def test_falling_and_rising_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, wave, 0.25, falling=True) == pytest.approx([1.75, 3.75])
    assert crossings(time, wave, 0.25, falling=False) == pytest.approx([0.25, 2.25])


def test_hold_samples_pick_the_right_edges():
    time, clock, sample = clock_waves(6)
    ramp = time * 1e5
    output = np.floor(time / PERIOD) * 7.0
    instants, inputs, outputs, falls = hold_samples(time, clock, sample, ramp, output, SUPPLY, 2, 3)
    assert falls == pytest.approx([2.5e-6, 3.5e-6, 4.5e-6], abs=1e-9)
    assert instants - falls == pytest.approx([1e-9] * 3, abs=0.6e-9)
    assert inputs == pytest.approx(instants * 1e5)

    # read 450 ns after each CLK fall, inside the same period
    assert outputs == pytest.approx([14.0, 21.0, 28.0])


def test_too_few_periods_fail():
    time, clock, sample = clock_waves(3)
    with pytest.raises(WaveformError):
        hold_samples(time, clock, sample, time, time, SUPPLY, 2, 3)


def test_settling_time_of_an_exponential():
    time = np.linspace(0.0, 1e-6, 100001)
    tau = 20e-9
    output = 0.5 * (1.0 - np.exp(-time / tau))
    expected = tau * np.log(0.5 / 0.5e-3)
    assert settling_time(time, output, 0.0, 1e-6, 0.5e-3) == pytest.approx(expected, rel=1e-3)


def test_settling_time_of_a_falling_step():
    time = np.linspace(0.0, 1e-6, 100001)
    output = -0.5 * (1.0 - np.exp(-time / 10e-9))
    assert settling_time(time, output, 0.0, 1e-6, 0.5e-3) == pytest.approx(10e-9 * np.log(1000), rel=1e-3)


def test_mean_over_a_window():
    time = np.linspace(0.0, 4.0, 401)
    assert mean_over(time, time, 1.0, 3.0) == pytest.approx(2.0)
    with pytest.raises(WaveformError):
        mean_over(time, time, 3.0, 5.0)


def test_instant_outside_the_run_fails():
    with pytest.raises(WaveformError):
        at([0.0, 1.0], [0.0, 1.0], [1.5])
