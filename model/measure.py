import numpy as np

from skybisar import spectrum

CODES = 1024
RECORD = 4096
SIGNAL_BIN = 2003
BISECTIONS = 40


class MeasurementError(ValueError):
    pass


# WORST CASE
def reached_by(values, count, better):
    """The value that count of the values reach or beat; better is "low" or "high"."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"need finite values in one row, got shape {values.shape}")
    if not 0 < count <= values.size:
        raise MeasurementError(f"{count} of {values.size} values cannot be asked for")
    if better not in ("low", "high"):
        raise MeasurementError(f"better must be 'low' or 'high', not {better!r}")
    ordered = np.sort(values)
    return float(ordered[count - 1] if better == "low" else ordered[::-1][count - 1])


# LINEARITY
def transition_levels(code_of, low, high, instances, codes=CODES, bisections=BISECTIONS):
    """Input at which each code from 1 to codes-1 is first reached, (instances, codes-1).

    code_of maps inputs (instances, codes-1) to codes and must not fall as the input rises.
    """
    target = np.arange(1, codes)[None, :]
    below = np.full((instances, codes - 1), float(low))
    above = np.full((instances, codes - 1), float(high))
    if np.any(code_of(below) >= target) or np.any(code_of(above) < target):
        raise MeasurementError(f"inputs from {low} to {high} do not reach every code")
    for _ in range(bisections):
        middle = 0.5 * (below + above)
        reached = code_of(middle) >= target
        above = np.where(reached, middle, above)
        below = np.where(reached, below, middle)
    return above


def linearity(levels):
    """DNL of codes 1 to N-2 and INL of codes 1 to N-1 in LSB of the end-point line."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim == 0 or levels.shape[-1] < 3:
        raise MeasurementError(f"transition levels of shape {levels.shape} are too few")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a transition level is not finite")
    steps = np.diff(levels, axis=-1)
    if np.any(steps < 0):
        raise MeasurementError("transition levels fall somewhere, so they are not from one sweep")
    lsb = (levels[..., -1] - levels[..., 0]) / (levels.shape[-1] - 1)
    if np.any(lsb <= 0):
        raise MeasurementError("transition levels span nothing")
    dnl = steps / lsb[..., None] - 1
    inl = (levels - levels[..., :1]) / lsb[..., None] - np.arange(levels.shape[-1])
    return dnl, inl


# SPECTRUM
def check_record(record, samples=RECORD, codes=CODES):
    record = np.asarray(record)
    if record.ndim != 1 or record.size != samples:
        raise MeasurementError(f"record holds {record.size} samples in shape {record.shape}, expected {samples}")
    if not np.all(np.isfinite(record.astype(float))):
        raise MeasurementError("record holds a value that is not finite")
    if np.any(record != np.round(record)) or np.any(record < 0) or np.any(record >= codes):
        bad = record[(record != np.round(record)) | (record < 0) | (record >= codes)][0]
        raise MeasurementError(f"record holds {bad}, which is no code from 0 to {codes - 1}")
    return record.astype(float)


def sndr(record, samples=RECORD, signal_bin=SIGNAL_BIN):
    """SNDR in dB of a coherent sine record of codes, no window."""
    return spectrum.analyse(check_record(record, samples), signal_bin)["sndr_db"]


def noise_rms(record, samples=RECORD, signal_bin=SIGNAL_BIN):
    """Everything but the sine, rms, in the record's unit."""
    result = spectrum.analyse(check_record(record, samples), signal_bin)
    signal = 10 ** (result["signal_dbfs_power"] / 10)
    return float(np.sqrt(signal / 10 ** (result["sndr_db"] / 10)))
