"""Coherent spectrum and SFDR"""
import numpy as np


class SpectrumError(ValueError):
    pass


def amplitudes(samples):
    """Single-sided peak amplitude of each bin of a coherent record, DC included."""
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < 4 or record.size % 2:
        raise SpectrumError(f"need an even record of at least 4 samples, got {record.size}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record holds a value that is not finite")
    count = record.size
    spectrum = np.abs(np.fft.rfft(record)) / count

    # double every bin but DC and Nyquist, which have no mirror image
    spectrum[1:-1] *= 2.0
    return spectrum


def harmonic_bins(signal_bin, count, orders=range(2, 6)):
    """Bins where the harmonics of a coherent tone fall after aliasing."""
    bins = []
    for order in orders:
        folded = (order * signal_bin) % count
        bins.append(min(folded, count - folded))
    return bins


def sfdr_db(samples, signal_bin):
    """Carrier over the largest other bin (DC excluded), in dB."""
    spectrum = amplitudes(samples)
    if not 0 < signal_bin < spectrum.size:
        raise SpectrumError(f"signal bin {signal_bin} outside 1..{spectrum.size - 1}")
    carrier = spectrum[signal_bin]
    spurs = np.delete(spectrum[1:], signal_bin - 1)
    largest = spurs.max()
    if carrier <= 0.0:
        raise SpectrumError("no carrier in the signal bin")
    if largest <= 0.0:
        raise SpectrumError("no spur at all: the record looks synthetic or empty")
    return 20.0 * np.log10(carrier / largest)


def largest_spur_bin(samples, signal_bin):
    spectrum = amplitudes(samples).copy()
    spectrum[0] = 0.0
    spectrum[signal_bin] = 0.0
    return int(np.argmax(spectrum))
