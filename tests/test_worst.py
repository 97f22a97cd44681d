import math

import pytest

from halsh.worst import largest, largest_magnitude, smallest


@pytest.mark.parametrize("values", [[0.2, -1.5, 0.7], [0.7, -1.5, 0.2], [-1.5, 0.2, 0.7]])
def test_largest_magnitude_any_order(values):
    assert largest_magnitude(values) == 1.5


def test_largest_magnitude_positive_side():
    assert largest_magnitude([-0.4, 0.9]) == 0.9
    assert largest_magnitude([0.9, -0.4]) == 0.9


def test_smallest_and_largest_both_orders():
    assert smallest([66.5, 71.0]) == 66.5
    assert smallest([71.0, 66.5]) == 66.5
    assert largest([3.0, 1.0]) == 3.0
    assert largest([1.0, 3.0]) == 3.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_empty_or_not_finite_fails(values):
    with pytest.raises(ValueError):
        largest_magnitude(values)
