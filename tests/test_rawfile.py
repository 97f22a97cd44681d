import numpy as np
import pytest

from halsh.rawfile import RawFileError, read_raw, read_single


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_rc_step_reads(cases, name):
    plot = read_single(cases / name)
    time = plot["time"]
    out = plot["v(out)"]
    assert plot.names == ["time", "v(in)", "v(out)"]
    assert time[-1] == pytest.approx(5e-9)

    # compare with the RC response to a 1 ns ramp, one time constant after it ends
    expected = 1.0 - (1.0 - np.exp(-1.0)) * np.exp(-1.0)
    assert np.interp(2e-9, time, out) == pytest.approx(expected, abs=5e-3)


def test_binary_and_ascii_agree(cases):
    binary = read_single(cases / "rc_binary.raw")
    ascii_ = read_single(cases / "rc_ascii.raw")
    assert np.allclose(binary["v(out)"], ascii_["v(out)"], rtol=1e-12)


def test_complex_ac(cases):
    plot = read_single(cases / "rc_ac_ascii.raw")
    assert plot.complex
    assert abs(plot["v(out)"][0]) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("name", ["rc_binary_truncated.raw", "rc_ascii_truncated.raw", "rc_ascii_garbled.raw"])
def test_damaged_files_fail(cases, name):
    with pytest.raises(RawFileError):
        read_raw(cases / name)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_missing_vector_fails(cases):
    with pytest.raises(RawFileError):
        read_single(cases / "rc_binary.raw")["v(nowhere)"]
