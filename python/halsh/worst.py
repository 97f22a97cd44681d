"""Worst-case picks over samples, corners or codes"""
import math


def _checked(values):
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"value {value!r} is not finite")
    return values


def largest_magnitude(values):
    """The value furthest from zero, returned as its magnitude."""
    return max(abs(value) for value in _checked(values))


def smallest(values):
    return min(_checked(values))


def largest(values):
    return max(_checked(values))
