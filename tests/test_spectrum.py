import numpy as np
import pytest

from halsh.spectrum import SpectrumError, amplitudes, harmonic_bins, largest_spur_bin, sfdr_db

COUNT = 32
SIGNAL_BIN = 15


def tone(bin_, amplitude, phase=0.3):
    index = np.arange(COUNT)
    return amplitude * np.sin(2 * np.pi * bin_ * index / COUNT + phase)


def test_known_spur_gives_exact_sfdr():
    record = tone(SIGNAL_BIN, 0.5) + tone(13, 0.5e-3, 1.1) + 0.6
    assert sfdr_db(record, SIGNAL_BIN) == pytest.approx(60.0, abs=1e-9)
    assert largest_spur_bin(record, SIGNAL_BIN) == 13


def test_spur_at_nyquist_is_not_doubled():
    index = np.arange(COUNT)
    record = tone(SIGNAL_BIN, 0.5) + 0.5e-3 * np.cos(np.pi * index)
    assert sfdr_db(record, SIGNAL_BIN) == pytest.approx(60.0, abs=1e-9)


def test_amplitude_scale():
    spectrum = amplitudes(tone(SIGNAL_BIN, 0.5))
    assert spectrum[SIGNAL_BIN] == pytest.approx(0.5)


def test_sign_of_result():
    record = tone(SIGNAL_BIN, 0.5) + tone(2, 5e-3)
    assert sfdr_db(record, SIGNAL_BIN) == pytest.approx(40.0, abs=1e-9)


def test_harmonics_of_fifteen_over_thirty_two():
    assert harmonic_bins(SIGNAL_BIN, COUNT) == [2, 13, 4, 11]


@pytest.mark.parametrize("record", [np.zeros(31), np.array([0.0, 1.0, np.nan, 0.0] * 8), np.zeros(2)])
def test_bad_records_fail(record):
    with pytest.raises(SpectrumError):
        sfdr_db(record, 1)


def test_signal_bin_out_of_range_fails():
    with pytest.raises(SpectrumError):
        sfdr_db(tone(SIGNAL_BIN, 0.5), 17)
