"""Model parameters and the model comparison"""
import math
import pathlib
from dataclasses import dataclass

import numpy as np


class ModelError(ValueError):
    pass


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ModelError(f"{what} must be a non-empty vector")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{what} holds a value that is not finite")
    return values


@dataclass
class Static:
    """Held value against a DC input: offset + gain*v + a2*v^2 + a3*v^3."""
    offset: float
    gain: float
    a2: float
    a3: float

    def value(self, level):
        level = np.asarray(level, dtype=float)
        return self.offset + self.gain * level + self.a2 * level ** 2 + self.a3 * level ** 3

    def inverse(self, held, iterations=20):
        """Input that holds each value, by Newton steps from the linear guess."""
        held = np.asarray(held, dtype=float)
        level = (held - self.offset) / self.gain
        for _ in range(iterations):
            slope = self.gain + 2.0 * self.a2 * level + 3.0 * self.a3 * level ** 2
            level = level - (self.value(level) - held) / slope
        return level


def static_fit(levels, held):
    """Cubic least-squares fit of held values against DC input levels (volts)."""
    levels = _finite(levels, "levels")
    held = _finite(held, "held values")
    if levels.shape != held.shape:
        raise ModelError(f"{levels.size} levels against {held.size} held values")
    if np.unique(levels).size < 5:
        raise ModelError("a cubic fit needs five distinct levels or more")
    a3, a2, gain, offset = np.polyfit(levels, held, 3)
    if not 0.5 < gain < 2.0:
        raise ModelError(f"fitted gain {gain:.4g} is not near one")
    return Static(offset=float(offset), gain=float(gain), a2=float(a2), a3=float(a3))


def aperture_delays(levels, slopes, held, static):
    """Sample instant of each ramp's held value, in seconds after the instant the ramp passes its level.

    The static fit turns each held value back into the input it stands for, and the ramp's
    slope (V/s) turns that input into an instant. Ramps of both signs are needed, so that
    what is left of a static error cancels in their mean.
    """
    levels = _finite(levels, "ramp levels")
    slopes = _finite(slopes, "ramp slopes")
    held = _finite(held, "held values")
    if not levels.shape == slopes.shape == held.shape:
        raise ModelError("ramp levels, slopes and held values differ in length")
    if np.any(slopes == 0.0):
        raise ModelError("a ramp has no slope")
    if not (np.any(slopes > 0.0) and np.any(slopes < 0.0)):
        raise ModelError("the ramps need slopes of both signs")
    return (static.inverse(held) - levels) / slopes


def settling(time, output, start, stop):
    """Slew rate (V/s) and time constant (s) of a hold, from its start to the read instant stop.

    The slew rate is the mean slope from 20 to 60 % of the way to the final value (the value at
    stop), which leaves out the charge-sharing jump at the start. The time constant is the
    log-linear fit of the distance to the final value from 5 % down to 0.1 % of the step.
    """
    time = _finite(time, "time")
    output = _finite(output, "output")
    if time.shape != output.shape:
        raise ModelError("time and output differ in length")
    if np.count_nonzero((time >= start) & (time <= stop)) < 20:
        raise ModelError("too few points between start and stop")
    grid = np.arange(start, stop, 0.25e-9)
    wave = np.interp(grid, time, output)
    final = np.interp(stop, time, output)
    step = final - wave[0]
    if abs(step) < 50e-3:
        raise ModelError(f"a step of {1e3 * step:.3g} mV is too small to time")
    distance = (final - wave) / step

    # slew through the middle of the step
    middle = (distance < 0.8) & (distance > 0.4)
    if np.count_nonzero(middle) < 8:
        raise ModelError("too few points in the middle of the step")
    slew = abs(np.polyfit(grid[middle], wave[middle], 1)[0])

    # exponential tail
    below = np.nonzero(np.abs(distance) < 0.05)[0]
    if below.size == 0:
        raise ModelError("the output never comes within 5 % of its final value")
    first = below[0]
    settled = np.nonzero(np.abs(distance[first:]) < 1e-3)[0]
    if settled.size == 0:
        raise ModelError("the output never comes within 0.1 % of its final value")
    last = first + settled[0]
    if last - first < 8 or np.any(distance[first:last] <= 0.0):
        raise ModelError("the tail is too short or overshoots the final value")
    slope = np.polyfit(grid[first:last], np.log(distance[first:last]), 1)[0]
    if slope >= 0.0:
        raise ModelError("the output does not settle toward its final value")
    return float(slew), float(-1.0 / slope)


def rms_error(model, transistor):
    """Root mean square of model minus transistor held values."""
    model = _finite(model, "model record")
    transistor = _finite(transistor, "transistor record")
    if model.shape != transistor.shape:
        raise ModelError(f"model record of {model.size} values against {transistor.size}")
    return float(math.sqrt(np.mean((model - transistor) ** 2)))


def read_record(path, count):
    """Held values written one a line by the model testbench; exactly count of them."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no record at {path}")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            values.append(float(line))
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number: {line!r}") from None
    if len(values) != count:
        raise ModelError(f"{path} holds {len(values)} values, expected {count}")
    return _finite(values, f"record {path}")
