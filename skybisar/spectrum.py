import numpy as np


class SpectrumError(ValueError):
    pass


def power_spectrum(record):
    """One-sided power per bin of a coherent record, no window, DC removed."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 8:
        raise SpectrumError(f"record of shape {record.shape} is too short for a spectrum")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record holds a value that is not finite")
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    spectrum[1:] *= 2
    if record.size % 2 == 0:
        spectrum[-1] /= 2
    return spectrum / record.size**2


def alias(bin_number, size):
    """Bin where a harmonic lands after sampling."""
    folded = bin_number % size
    return min(folded, size - folded)


def analyse(record, signal_bin):
    """Signal power, HD2, HD3 and SNDR of a coherently sampled sine."""
    size = len(record)
    if not 0 < signal_bin < size // 2:
        raise SpectrumError(f"signal bin {signal_bin} is outside 1..{size // 2 - 1}")
    if np.gcd(signal_bin, size) != 1:
        raise SpectrumError(f"signal bin {signal_bin} shares a factor with {size} samples, so the record is not coherent")
    spectrum = power_spectrum(record)
    signal = spectrum[signal_bin]
    if signal <= 0:
        raise SpectrumError("no signal in the signal bin")
    rest = spectrum[1:].sum() - signal
    floor = max(rest, signal * 1e-30)
    harmonic = {order: spectrum[alias(order * signal_bin, size)] for order in (2, 3)}
    return {
        "signal_dbfs_power": 10 * np.log10(signal),
        "hd2_dbc": 10 * np.log10(max(harmonic[2], signal * 1e-30) / signal),
        "hd3_dbc": 10 * np.log10(max(harmonic[3], signal * 1e-30) / signal),
        "sndr_db": 10 * np.log10(signal / floor),
    }
