"""Held values and off-channel currents of the four-channel scan"""
import numpy as np

from halsh.held import WaveformError, at, crossings, mean_over, sample_instants

CHANNELS = 4


class ScanError(WaveformError):
    pass


def channel_codes(time, ch1, ch0, instants, supply, margin=0.2):
    """CH code at each instant, CH1 the MSB.

    Each bit must lie within margin times the supply of a rail.
    """
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    codes = np.zeros(instants.size, dtype=int)
    for weight, wave in ((2, ch1), (1, ch0)):
        levels = at(time, wave, instants) / supply
        low = levels <= margin
        high = levels >= 1.0 - margin
        unknown = ~(low | high)
        if np.any(unknown):
            first = np.nonzero(unknown)[0][0]
            raise ScanError(
                f"CH bit at {levels[first] * supply:.4g} V at {instants[first]:.6g} s is neither low nor high")
        codes += weight * high
    return codes


def scan_samples(time, clock, sample_phase, ch1, ch0, output, supply, start, first_channel, count,
                 read_delay=450e-9):
    """Channel, sample instant and held output of count holds from the first CLK fall after start.

    The channel is read at each CLK fall and must step by one from first_channel, as the scan
    runs. The sample instant is the sample phase's fall that follows the CLK fall.
    """
    level = supply / 2.0
    falls = crossings(time, clock, level, falling=True)
    falls = falls[falls > start][:count]
    if falls.size < count:
        raise ScanError(f"only {falls.size} CLK falls after {start:.6g} s, need {count}")

    # find the sample instant of each hold
    instants = sample_instants(crossings(time, sample_phase, level, falling=True), falls)

    # read the channel of each hold
    channels = channel_codes(time, ch1, ch0, falls, supply)
    expected = (first_channel + np.arange(count)) % CHANNELS
    if np.any(channels != expected):
        found = " ".join(str(code) for code in channels)
        raise ScanError(f"CH ran {found} from {start:.6g} s, expected {' '.join(str(code) for code in expected)}")

    return channels, np.array(instants), at(time, output, falls + read_delay)


def deviation_from_mean(values):
    """Largest distance of one value from the mean of them all."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ScanError(f"{values.size} values, need two or more")
    if not np.all(np.isfinite(values)):
        raise ScanError("a value is not finite")
    return float(np.max(np.abs(values - values.mean())))


def late_windows(time, clock, supply, start, count, length=300e-9):
    """The last length of each of count tracks and of the hold after each, from the first CLK rise after start.

    A track ends at the CLK fall and its hold at the next CLK rise, so each window stops short of
    the switch edges.
    """
    level = supply / 2.0
    rises = crossings(time, clock, level, falling=False)
    falls = crossings(time, clock, level, falling=True)
    rises = rises[rises > start]
    if rises.size < count + 1:
        raise ScanError(f"only {rises.size} CLK rises after {start:.6g} s, need {count + 1}")

    windows = []
    for rise, next_rise in zip(rises[:count], rises[1:count + 1]):
        fall = falls[(falls > rise) & (falls < next_rise)]
        if fall.size != 1:
            raise ScanError(f"no single CLK fall in the period from {rise:.6g} s")
        if fall[0] - rise < length or next_rise - fall[0] < length:
            raise ScanError(f"the period from {rise:.6g} s has a track or hold shorter than {length:.3g} s")
        windows.append((fall[0] - length, fall[0]))
        windows.append((next_rise - length, next_rise))
    return np.array(windows)


def pin_currents(time, source, pin, resistance, windows):
    """Mean current from a source through its resistor into a pin over each window."""
    current = (np.asarray(source, dtype=float) - np.asarray(pin, dtype=float)) / resistance
    if not np.all(np.isfinite(current)):
        raise ScanError("a source or pin voltage is not finite")
    return np.array([mean_over(time, current, begin, end) for begin, end in windows])
