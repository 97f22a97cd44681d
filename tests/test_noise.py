import pytest

from halsh.noise import feedback_factor, ktc_rms, root_sum_square


def test_ktc_known_value():
    beta = feedback_factor(2e-12, 0.5e-12)
    assert beta == pytest.approx(0.8)
    assert ktc_rms(2e-12, beta, 85.0) * 1e6 == pytest.approx(78.6, abs=0.05)


def test_ktc_is_not_plain_kt_over_c():
    assert ktc_rms(2e-12, 0.8, 85.0) > ktc_rms(2e-12, 1.0, 85.0) * 1.1


def test_root_sum_square():
    assert root_sum_square(3.0, 4.0) == pytest.approx(5.0)


@pytest.mark.parametrize("cap, beta", [(0.0, 0.8), (2e-12, 0.0), (2e-12, 1.2)])
def test_bad_inputs_fail(cap, beta):
    with pytest.raises(ValueError):
        ktc_rms(cap, beta, 27.0)


def test_hold_noise_of_white_plus_flicker():
    import numpy as np

    from halsh.noise import hold_noise

    frequency = np.logspace(0, 8, 8001)
    white = 10e-9
    flicker_at_1k = 20e-9
    density = np.sqrt(white ** 2 + flicker_at_1k ** 2 * 1e3 / frequency)
    total, low = hold_noise(frequency, density, 1e3)

    # white over 1 kHz to 100 MHz, flicker over 1 Hz to 100 MHz
    expected = np.sqrt(white ** 2 * (1e8 - 1e3) + flicker_at_1k ** 2 * 1e3 * np.log(1e8))
    assert total == pytest.approx(expected, rel=2e-3)
    assert low == pytest.approx(np.sqrt((white ** 2 + flicker_at_1k ** 2) * 1e3 * np.log(1e3)), rel=1e-6)


def test_hold_noise_ignores_accumulation_below_the_corner():
    import numpy as np

    from halsh.noise import hold_noise

    frequency = np.logspace(0, 8, 8001)
    clean = np.full(frequency.size, 10e-9)
    drifting = np.sqrt(clean ** 2 + (5e-4 / frequency) ** 2)
    assert hold_noise(frequency, drifting, 1e3)[0] < 1.3 * hold_noise(frequency, clean, 1e3)[0]


def test_hold_noise_rejects_bad_spectra():
    import numpy as np

    from halsh.noise import hold_noise

    with pytest.raises(ValueError):
        hold_noise(np.array([1.0, 10.0, 100.0]), np.array([1.0, np.nan, 1.0]), 10.0)
    with pytest.raises(ValueError):
        hold_noise(np.array([1.0, 10.0, 100.0]), np.array([1.0, 1.0, 1.0]), 1e3)
