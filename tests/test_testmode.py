import numpy as np
import pytest

from halsh.testmode import SequenceError, groups, readings, sel_changes, worst_spread

SUPPLY = 1.2
PERIOD = 1e-6
STEP = 1e-9


def waves(states, first_change=4, delay=0.3e-9, periods=30):
    """CLK and SEL over whole periods, SEL stepping through states on CLK rises from first_change on.

    states holds (SEL1, SEL0, periods) runs; SEL is 00 before them.
    """
    time = np.arange(0.0, periods * PERIOD + STEP / 2, STEP)
    clock = np.where(np.mod(time, PERIOD) < PERIOD / 2, SUPPLY, 0.0)
    sel1 = np.zeros_like(time)
    sel0 = np.zeros_like(time)
    start = first_change * PERIOD + delay
    for bit1, bit0, length in states:
        stop = start + length * PERIOD
        inside = (time >= start) & (time < stop)
        sel1[inside] = bit1 * SUPPLY
        sel0[inside] = bit0 * SUPPLY
        start = stop
    return time, clock, sel1, sel0


NORMAL = [(0, 1, 8), (1, 0, 8), (1, 1, 8)]


def falls_from(period, count=8):
    return (np.arange(count) + period + 0.5) * PERIOD


def test_groups_follow_each_change():
    time, clock, sel1, sel0 = waves(NORMAL)
    found, instants = groups(time, clock, sel1, sel0, SUPPLY)
    assert list(found) == ["short", "plus", "minus"]
    assert found["short"] == pytest.approx(falls_from(4), abs=2e-9)
    assert found["plus"] == pytest.approx(falls_from(12), abs=2e-9)
    assert found["minus"] == pytest.approx(falls_from(20), abs=2e-9)
    assert instants == pytest.approx([4e-6, 12e-6, 20e-6, 28e-6], abs=2e-9)


def test_changes_carry_the_new_state():
    time, clock, sel1, sel0 = waves(NORMAL)
    states = [state for _, state in sel_changes(time, sel1, sel0, SUPPLY)]
    assert states == [(0, 1), (1, 0), (1, 1), (0, 0)]


def test_readings_are_taken_450_ns_after_each_fall():
    time, clock, sel1, sel0 = waves(NORMAL)
    output = np.floor(time / PERIOD) + np.mod(time, PERIOD) * 1e3
    found, _ = groups(time, clock, sel1, sel0, SUPPLY)
    values = readings(time, output, found)
    expected = np.arange(4, 12) + 0.95e-3
    assert values["short"] == pytest.approx(expected, abs=1e-6)


def test_group_too_long_fails():
    time, clock, sel1, sel0 = waves([(0, 1, 9), (1, 0, 8), (1, 1, 8)])
    with pytest.raises(SequenceError, match="short group holds 9"):
        groups(time, clock, sel1, sel0, SUPPLY)


def test_group_too_short_fails():
    time, clock, sel1, sel0 = waves([(0, 1, 8), (1, 0, 7), (1, 1, 8)])
    with pytest.raises(SequenceError, match="plus group holds 7"):
        groups(time, clock, sel1, sel0, SUPPLY)


def test_swapped_groups_fail():
    time, clock, sel1, sel0 = waves([(1, 0, 8), (0, 1, 8), (1, 1, 8)])
    with pytest.raises(SequenceError, match="10 01 11 00"):
        groups(time, clock, sel1, sel0, SUPPLY)


def test_only_two_changes_fail():
    time, clock, sel1, sel0 = waves([(0, 1, 8)])
    with pytest.raises(SequenceError, match="01 00"):
        groups(time, clock, sel1, sel0, SUPPLY)


def test_no_change_fails():
    time, clock, sel1, sel0 = waves([])
    with pytest.raises(SequenceError, match="none"):
        groups(time, clock, sel1, sel0, SUPPLY)


def test_sel_changing_on_clk_fall_fails():
    time, clock, sel1, sel0 = waves(NORMAL, delay=0.5e-6 + 0.3e-9)
    with pytest.raises(SequenceError, match="too close to the CLK fall"):
        groups(time, clock, sel1, sel0, SUPPLY)


def test_sel_changing_again_fails():
    time, clock, sel1, sel0 = waves(NORMAL + [(0, 0, 1), (0, 1, 1)])
    with pytest.raises(SequenceError, match="again"):
        groups(time, clock, sel1, sel0, SUPPLY)


def test_run_ending_inside_a_group_fails():
    time, clock, sel1, sel0 = waves(NORMAL, periods=25)
    with pytest.raises(SequenceError):
        groups(time, clock, sel1, sel0, SUPPLY)


def test_worst_spread_picks_the_widest_group():
    values = {"short": [1.0, 1.2, 0.9], "plus": [5.0, 5.5, 4.7], "minus": [-5.0, -5.1]}
    assert worst_spread(values) == ("plus", pytest.approx(0.8))
    values = {"short": [0.5, -0.5], "plus": [5.0, 5.1], "minus": [-5.0, -5.3]}
    assert worst_spread(values) == ("short", pytest.approx(1.0))


def test_worst_spread_rejects_missing_readings():
    with pytest.raises(ValueError):
        worst_spread({"short": [], "plus": [1.0]})
    with pytest.raises(ValueError):
        worst_spread({"short": [float("nan"), 1.0]})
    with pytest.raises(ValueError):
        worst_spread({})
