import numpy as np
import pytest

from skybisar import codes

PERIOD = 62.5e-9
VDD = 1.8


def test_ideal_code_edges_and_clipping():
    assert codes.ideal_code(0.0) == 512
    assert codes.ideal_code(-codes.LSB_V * 0.01) == 511
    assert codes.ideal_code(-1.3) == 0
    assert codes.ideal_code(1.3) == 1023
    assert codes.ideal_code(codes.code_center(700)) == 700


def test_bench_inputs_are_spread_and_centred():
    inputs = codes.bench_inputs()
    assert len(inputs) == 8
    assert min(inputs) == pytest.approx(-0.95 * 1.2, abs=codes.LSB_V)
    assert max(inputs) == pytest.approx(0.95 * 1.2, abs=codes.LSB_V)
    for v in inputs:
        position = (v + codes.FULL_SCALE_V) / codes.LSB_V
        assert abs(position - round(position)) == pytest.approx(0.5)


def waveform(code_values, starts, length=2e-6, step=0.5e-9):
    time = np.arange(0, length, step)
    valid = np.zeros_like(time)
    bits = np.zeros((time.size, codes.BITS))
    for start, code in zip(starts, code_values):
        inside = (time >= start) & (time < start + PERIOD)
        valid[inside] = VDD
        after = time >= start - 10e-9
        for k in range(codes.BITS):
            bits[after, k] = VDD * ((code >> k) & 1)
    return time, valid, bits


def test_valid_codes_known_answer_and_bit_order():
    time, valid, bits = waveform([5, 700], [0.5e-6, 1.5e-6])
    instants, values = codes.valid_codes(time, valid, bits, VDD, PERIOD)
    assert values == [5, 700]
    assert instants[0] == pytest.approx(0.5e-6 + PERIOD / 2, abs=1e-9)
    _, swapped = codes.valid_codes(time, valid, bits[:, ::-1], VDD, PERIOD)
    assert swapped != values


def test_garbled_level_fails():
    time, valid, bits = waveform([5], [0.5e-6])
    bits[:, 3] = 0.9
    with pytest.raises(codes.MeasurementError):
        codes.valid_codes(time, valid, bits, VDD, PERIOD)


def test_truncated_table_fails():
    time, valid, bits = waveform([5], [0.5e-6])
    with pytest.raises(codes.MeasurementError):
        codes.valid_codes(time, valid, bits[:, :9], VDD, PERIOD)
    with pytest.raises(codes.MeasurementError):
        codes.match_codes([], [], [(0.4e-6, 0.0)])


def test_worst_error_keeps_sign_in_both_orders():
    first = [(0.0, 514, 512), (0.1, 97, 100)]
    assert codes.worst_error(first) == -3
    assert codes.worst_error(first[::-1]) == -3
    with pytest.raises(codes.MeasurementError):
        codes.worst_error([])


def test_average_power_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, -100e-6, -300e-6)
    assert codes.average_power_mw(time, current, 1.8, 0, 1e-6) == pytest.approx(0.36, rel=1e-2)
    assert codes.average_power_mw(time, current, 1.8, 0.6e-6, 1e-6) == pytest.approx(0.54, rel=1e-3)
    with pytest.raises(codes.MeasurementError):
        codes.average_power_mw(time, -current, 1.8, 0, 1e-6)
    with pytest.raises(codes.MeasurementError):
        codes.average_power_mw(time, current, 1.8, 0, 2e-6)
