import numpy as np
import pytest

from halsh.noise import contributors, device_totals, feedback_factor, hold_noise, ktc_rms, root_sum_square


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


def spectrum(white, flicker_at_1k, leak_at_1k=0.0):
    frequency = np.logspace(0, 8, 8001)
    power = white ** 2 + flicker_at_1k ** 2 * 1e3 / frequency + leak_at_1k ** 2 * (1e3 / frequency) ** 2
    return frequency, np.sqrt(power)


def test_hold_noise_of_white_plus_flicker():
    white, flicker = 10e-9, 20e-9
    total, low = hold_noise(*spectrum(white, flicker), 1e3)

    # white and flicker from 1 Hz to 100 MHz
    expected = np.sqrt(white ** 2 * (1e8 - 1) + flicker ** 2 * 1e3 * np.log(1e8))
    assert total == pytest.approx(expected, rel=2e-3)
    assert low == pytest.approx(np.sqrt(white ** 2 * 999 + flicker ** 2 * 1e3 * np.log(1e3)), rel=1e-3)


def test_hold_noise_takes_out_the_leakage_term():
    clean = hold_noise(*spectrum(10e-9, 20e-9), 1e3)[0]
    leaky = hold_noise(*spectrum(10e-9, 20e-9, leak_at_1k=200e-9), 1e3)[0]
    assert leaky == pytest.approx(clean, rel=2e-3)


def test_flicker_is_kept_whatever_the_leakage():
    # doubling the flicker must show, with or without a leakage term beside it
    for leak in (0.0, 200e-9):
        small = hold_noise(*spectrum(1e-12, 20e-9, leak), 1e3)[0]
        large = hold_noise(*spectrum(1e-12, 40e-9, leak), 1e3)[0]
        assert large / small == pytest.approx(2.0, rel=0.05)


def test_hold_noise_rejects_bad_spectra():
    with pytest.raises(ValueError):
        hold_noise(np.array([1.0, 10.0, 100.0]), np.array([1.0, np.nan, 1.0]), 10.0)
    with pytest.raises(ValueError):
        hold_noise(*spectrum(10e-9, 20e-9), 1e7)


NOISE_NAMES = ["frequency", "onoise_spectrum", "onoise_rclk", "onoise_rclk_thermal",
               "onoise_n.xdut.xota.xinp.nsg13_lv_pmos", "onoise_n.xdut.xota.xinp.nsg13_lv_pmos_flicker",
               "onoise_n.xdut.xota.xinp.nsg13_lv_pmos_idid", "onoise_n.xdut.xota.xsfp.nsg13_lv_nmos",
               "onoise_n.xdut.xota.xsfp.nsg13_lv_nmos_idid"]


def test_device_totals_leave_out_sources_and_spectrum():
    assert device_totals(NOISE_NAMES) == ["onoise_rclk", "onoise_n.xdut.xota.xinp.nsg13_lv_pmos",
                                          "onoise_n.xdut.xota.xsfp.nsg13_lv_nmos"]


def test_contributors_rank_by_band_rms():
    frequency = np.logspace(0, 8, 801)
    spectra = {"onoise_rclk": np.full_like(frequency, 1e-9),
               "onoise_n.xdut.xota.xinp.nsg13_lv_pmos": np.full_like(frequency, 3e-9),
               "onoise_n.xdut.xota.xsfp.nsg13_lv_nmos": np.full_like(frequency, 2e-9)}
    largest = contributors(frequency, spectra, 1e3, count=2)
    assert [device for device, _ in largest] == ["xota.xinp", "xota.xsfp"]
    assert largest[0][1] == pytest.approx(3e-9 * np.sqrt(1e8 - 1e3), rel=1e-3)


def test_contributors_fail_on_a_short_vector():
    frequency = np.logspace(0, 8, 801)
    with pytest.raises(ValueError):
        contributors(frequency, {"onoise_rclk": np.ones(10)}, 1e3)
    with pytest.raises(ValueError):
        contributors(frequency, {}, 1e3)
