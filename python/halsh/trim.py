"""Offset trim procedure of the production test"""
import math
from dataclasses import dataclass

CODE_MIN = 0
CODE_MAX = 31
CODE_CENTRE = 15.5
NOMINAL_STEP = 0.5e-3
REFERENCE = 0.4


@dataclass
class TrimResult:
    offset: float
    gain: float
    code: int


def _mean(values, name):
    values = list(values)
    if not values:
        raise ValueError(f"no {name} readings")
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"{name} reading {value!r} is not finite")
    return sum(values) / len(values)


def trim_code(short_mean, code_in_force, step=NOMINAL_STEP):
    """Code that brings the held offset nearest zero, from a reading taken at code_in_force."""
    if step <= 0.0:
        raise ValueError("the trim step must be positive")
    code = math.floor(code_in_force - short_mean / step + 0.5)
    return max(CODE_MIN, min(CODE_MAX, code))


def untrimmed_offset(short_mean, code_in_force, step=NOMINAL_STEP):
    """Offset with the DAC's own contribution at code_in_force taken out."""
    return short_mean - (code_in_force - CODE_CENTRE) * step


def residual(offset, code, step=NOMINAL_STEP):
    """Held offset left at a code, for an untrimmed offset."""
    return offset + (code - CODE_CENTRE) * step


def trim(short, plus, minus, code_in_force, reference=REFERENCE, step=NOMINAL_STEP):
    """Offset, gain and code from the three groups of held readings (volts)."""
    short_mean = _mean(short, "shorted")
    plus_mean = _mean(plus, "+reference")
    minus_mean = _mean(minus, "-reference")
    if reference <= 0.0:
        raise ValueError("the reference must be positive")
    return TrimResult(
        offset=untrimmed_offset(short_mean, code_in_force, step),
        gain=(plus_mean - minus_mean) / (2.0 * reference),
        code=trim_code(short_mean, code_in_force, step),
    )


def binary_steps(readings):
    """Largest adjacent-code step from readings at codes 0, 1, 2, 4, 8 and 16.

    Each group's weight is its reading less the reading at code 0, so a group that is
    too strong or too weak shows in the step across its own carry.
    """
    needed = (0, 1, 2, 4, 8, 16)
    missing = [code for code in needed if code not in readings]
    if missing:
        raise ValueError(f"readings missing at codes {missing}")
    weights = [readings[1 << bit] - readings[0] for bit in range(5)]

    def level(code):
        return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)

    return [level(code + 1) - level(code) for code in range(CODE_MAX)]
