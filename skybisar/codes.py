import math

import numpy as np

FULL_SCALE_V = 1.2
COMMON_MODE_V = 0.6
BITS = 10
LSB_V = 2 * FULL_SCALE_V / 2**BITS
LOGIC_LOW = 0.2
LOGIC_HIGH = 0.8


class MeasurementError(ValueError):
    pass


def ideal_code(vdiff):
    code = math.floor((vdiff + FULL_SCALE_V) / LSB_V)
    return min(max(code, 0), 2**BITS - 1)


def code_center(code):
    return (code + 0.5) * LSB_V - FULL_SCALE_V


def bench_inputs(count=8, span=0.95):
    """Differential inputs spread over +-span of full scale, each in the middle of its ideal code."""
    if count < 2:
        raise MeasurementError("need at least two inputs")
    targets = np.linspace(-span, span, count) * FULL_SCALE_V
    return [code_center(ideal_code(v)) for v in targets]


def logic_level(samples, vdd, what):
    samples = np.asarray(samples, dtype=float)
    low = samples < LOGIC_LOW * vdd
    high = samples > LOGIC_HIGH * vdd
    if not np.all(low | high):
        bad = samples[~(low | high)][0]
        raise MeasurementError(f"{what} at {bad:.3f} V is neither a 0 nor a 1 at vdd {vdd} V")
    return high.astype(int)


def rising_edges(time, wave, vdd):
    above = np.asarray(wave) > 0.5 * vdd
    index = np.nonzero(~above[:-1] & above[1:])[0] + 1
    return np.asarray(time)[index]


def falling_edges(time, wave, vdd):
    above = np.asarray(wave) > 0.5 * vdd
    index = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    return np.asarray(time)[index]


def sample_at(time, wave, instants):
    return np.interp(instants, time, wave)


def code_at(time, bits, instant, vdd, what):
    """The code that bit columns (bit 0 first) hold at one instant."""
    levels = logic_level([np.interp(instant, time, bits[:, k]) for k in range(BITS)], vdd, what)
    return int(sum(level << k for k, level in enumerate(levels)))


def valid_codes(time, valid, bits, vdd, period):
    """Codes read half a clock period after each rising edge of valid.

    bits holds the code outputs as columns, bit 0 first.
    """
    time = np.asarray(time, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[1] != BITS or bits.shape[0] != time.size:
        raise MeasurementError(f"code table has shape {bits.shape}, expected ({time.size}, {BITS})")
    instants = rising_edges(time, valid, vdd) + 0.5 * period
    instants = instants[instants <= time[-1]]
    codes = []
    for instant in instants:
        codes.append(code_at(time, bits, instant, vdd, f"code at {instant * 1e9:.1f} ns"))
    return instants, codes


def match_codes(instants, codes, frames):
    """Pair each expected conversion with the first valid code after its frame ends.

    frames: list of (frame_end_s, vdiff). A conversion with no code raises.
    """
    results = []
    for end, vdiff in frames:
        later = [code for instant, code in zip(instants, codes) if end <= instant < end + 2e-6]
        if not later:
            raise MeasurementError(f"no valid code after the conversion that ends at {end * 1e9:.1f} ns")
        results.append((vdiff, later[0], ideal_code(vdiff)))
    return results


def worst_error(results):
    if not results:
        raise MeasurementError("no conversions to judge")
    errors = [code - expected for _, code, expected in results]
    return max(errors, key=abs)


def mean_delivered_current(time, current, start, stop):
    """Mean current that a source delivers between start and stop; ngspice gives its current into its + node."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"current window {start}..{stop} s is outside the record")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    delivered = -np.trapezoid(np.interp(grid, time, current), grid)
    if delivered <= 0:
        raise MeasurementError("the source absorbs charge over the window: check the current's sign")
    return delivered / (stop - start)


def average_power_mw(time, current, vdd, start, stop):
    """Mean power delivered between start and stop."""
    return mean_delivered_current(time, current, start, stop) * vdd * 1e3
