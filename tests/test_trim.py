import pytest

from halsh.trim import binary_steps, residual, trim, trim_code, untrimmed_offset

STEP = 0.5e-3
OFFSET = 1.1e-3


def held(offset, code):
    return offset + (code - 15.5) * STEP


@pytest.mark.parametrize("code_in_force", [0, 16])
def test_known_answer_at_either_code(code_in_force):
    reading = held(OFFSET, code_in_force)
    code = trim_code(reading, code_in_force, STEP)
    assert code == 13
    assert untrimmed_offset(reading, code_in_force, STEP) == pytest.approx(OFFSET)
    assert residual(OFFSET, code, STEP) == pytest.approx(-0.15e-3)


def test_sign_flip_gives_eighteen():
    reading = held(-OFFSET, 16)
    assert trim_code(reading, 16, STEP) == 18


def test_code_clamps_at_both_ends():
    assert trim_code(held(20e-3, 16), 16, STEP) == 0
    assert trim_code(held(-20e-3, 16), 16, STEP) == 31


def test_three_groups():
    gain = 0.9985
    short = [held(OFFSET, 16)] * 8
    plus = [gain * 0.4 + held(OFFSET, 16)] * 8
    minus = [-gain * 0.4 + held(OFFSET, 16)] * 8
    result = trim(short, plus, minus, 16)
    assert result.code == 13
    assert result.offset == pytest.approx(OFFSET)
    assert result.gain == pytest.approx(gain)


def test_missing_group_fails():
    with pytest.raises(ValueError):
        trim([], [0.4], [-0.4], 16)


def test_even_steps_read_as_one_step():
    readings = {code: code * STEP for code in (0, 1, 2, 4, 8, 16)}
    steps = binary_steps(readings)
    assert len(steps) == 31
    assert max(abs(step) for step in steps) == pytest.approx(STEP)


def test_strong_msb_group_shows_at_its_carry():
    # 17 units in the 16-unit group: 15 -> 16 steps by 2 units
    readings = {code: code * STEP for code in (0, 1, 2, 4, 8)}
    readings[16] = 17 * STEP
    steps = binary_steps(readings)
    assert steps[15] == pytest.approx(2 * STEP)
    assert max(abs(step) for step in steps) == pytest.approx(2 * STEP)


def test_missing_code_fails():
    with pytest.raises(ValueError):
        binary_steps({0: 0.0, 1: STEP})
