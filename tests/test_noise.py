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
