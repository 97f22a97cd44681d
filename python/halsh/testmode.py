"""Test-mode groups from simulated waveforms"""
import numpy as np

from halsh.held import WaveformError, at, crossings

SEL_SHORT = (0, 1)
SEL_PLUS = (1, 0)
SEL_MINUS = (1, 1)
SEL_INPUT = (0, 0)
SEQUENCE = (SEL_SHORT, SEL_PLUS, SEL_MINUS, SEL_INPUT)
GROUPS = ("short", "plus", "minus")
SAMPLES = 8


class SequenceError(WaveformError):
    pass


def sel_changes(time, sel1, sel0, supply, merge=20e-9):
    """Instants at which SEL changes, each with the state (SEL1, SEL0) that follows it.

    Edges of the two bits closer than merge are one change, and the new state is read
    merge after the last of them.
    """
    time = np.asarray(time, dtype=float)
    level = supply / 2.0
    edges = np.sort(np.concatenate([crossings(time, wave, level, falling=falling)
                                    for wave in (sel1, sel0) for falling in (True, False)]))
    changes = []
    start = None
    for index, edge in enumerate(edges):
        if start is None:
            start = edge
        if index + 1 < edges.size and edges[index + 1] - edge < merge:
            continue
        settled = edge + merge
        if settled > time[-1]:
            raise SequenceError(f"SEL is still changing at the end of the run ({edge:.6g} s)")
        bits = at(time, sel1, settled)[0] > level, at(time, sel0, settled)[0] > level
        changes.append((start, (int(bits[0]), int(bits[1]))))
        start = None
    return changes


def groups(time, clock, sel1, sel0, supply, samples=SAMPLES, quiet=100e-9, hold=20e-9):
    """CLK-fall times of the shorted, +reference and -reference groups.

    The changes of SEL must run 01, 10, 11, 00 once. Each group is the samples CLK falls
    that follow its change, and SEL must not change again until after the last of them.
    SEL must be steady from quiet before each fall until hold after it.
    """
    falls = crossings(time, clock, supply / 2.0, falling=True)
    changes = sel_changes(time, sel1, sel0, supply)
    states = [state for _, state in changes]
    starts = [index for index in range(len(states))
              if tuple(states[index:index + len(SEQUENCE)]) == SEQUENCE]
    if len(starts) != 1:
        found = " ".join(f"{a}{b}" for a, b in states) or "none"
        raise SequenceError(f"SEL changes ran {found}, expected 01 10 11 00 exactly once")
    first = starts[0]
    if first + len(SEQUENCE) != len(changes):
        raise SequenceError("SEL changes again after returning to 00")
    if first > 0 and states[first - 1] != SEL_INPUT:
        raise SequenceError(f"SEL was {states[first - 1]} before the sequence, expected 00")

    instants = [instant for instant, _ in changes[first:]]
    for instant in instants:
        near = falls[(falls > instant - hold) & (falls < instant + quiet)]
        if near.size:
            raise SequenceError(f"SEL changes at {instant:.6g} s, too close to the CLK fall at {near[0]:.6g} s")

    result = {}
    for name, start, end in zip(GROUPS, instants[:-1], instants[1:]):
        after = falls[falls > start]
        if after.size < samples:
            raise SequenceError(f"only {after.size} CLK falls after the {name} change")
        inside = after[after < end]
        if inside.size != samples:
            raise SequenceError(f"the {name} group holds {inside.size} CLK falls, expected {samples}")
        result[name] = inside
    return result, instants


def readings(time, output, group_falls, read_delay=450e-9):
    """Held output read_delay after each fall, group by group."""
    return {name: at(time, output, falls + read_delay) for name, falls in group_falls.items()}


def worst_spread(group_values):
    """Name and spread (max - min) of the group whose readings spread the most."""
    if not group_values:
        raise ValueError("no groups")
    spreads = {}
    for name, values in group_values.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"group {name} has no readings or a reading that is not finite")
        spreads[name] = float(values.max() - values.min())
    name = max(spreads, key=spreads.get)
    return name, spreads[name]
