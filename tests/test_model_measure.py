import numpy as np
import pytest

from model import converter, measure


def staircase(levels):
    """A converter whose code rises by one at each of the given transition levels."""
    levels = np.asarray(levels, dtype=float)
    return lambda inputs: np.searchsorted(levels, inputs, side="right")


def tone_record(amplitude, spur=0.0, spur_bin=1001):
    phase = 2 * np.pi * np.arange(measure.RECORD) / measure.RECORD
    wave = 512 + amplitude * np.sin(measure.SIGNAL_BIN * phase + 0.3) + spur * np.sin(spur_bin * phase + 1.0)
    return np.round(wave).astype(int)


# LINEARITY
def test_ramp_with_one_wide_code():
    levels = np.arange(1, 1024, dtype=float)
    levels[300:] += 0.5  # code 300 half an LSB wider, code 301 narrower, end points in place
    levels[301:] -= 0.5
    found = measure.transition_levels(staircase(levels), -10, 1040, instances=2)
    assert np.allclose(found, levels[None, :], atol=1e-6)

    dnl, inl = measure.linearity(found)
    assert dnl.shape == (2, 1022) and inl.shape == (2, 1023)
    assert dnl[0, 299] == pytest.approx(0.5, abs=1e-6)  # code 300
    assert dnl[0, 300] == pytest.approx(-0.5, abs=1e-6)  # code 301
    assert np.abs(np.delete(dnl[0], [299, 300])).max() < 1e-6
    assert inl[0, 300] == pytest.approx(0.5, abs=1e-6)  # transition to code 301
    assert np.abs(np.delete(inl[0], 300)).max() < 1e-6


def test_ramp_gain_does_not_count():
    levels = 3.0 * np.arange(1, 1024) + 7
    dnl, inl = measure.linearity(measure.transition_levels(staircase(levels), 0, 3200, instances=1))
    assert np.abs(dnl).max() < 1e-6 and np.abs(inl).max() < 1e-6


def test_bow_gives_inl_not_dnl():
    codes = np.arange(1023)
    levels = codes + 2.0 * np.sin(np.pi * codes / 1022)
    dnl, inl = measure.linearity(levels)
    assert inl.max() == pytest.approx(2.0, abs=1e-3)
    assert np.argmax(inl) == 511
    assert np.abs(dnl).max() < 0.01


def test_sweep_that_misses_codes_fails():
    with pytest.raises(measure.MeasurementError, match="do not reach every code"):
        measure.transition_levels(staircase(np.arange(1, 1024)), 5, 1040, instances=1)


def test_falling_levels_fail():
    levels = np.arange(1023, dtype=float)
    levels[[10, 11]] = levels[[11, 10]]
    with pytest.raises(measure.MeasurementError, match="fall"):
        measure.linearity(levels)


# SPECTRUM
def test_ideal_ten_bits():
    assert measure.sndr(tone_record(512 * 10 ** (-0.2 / 20))) == pytest.approx(61.76, abs=0.3)


def test_known_spur():
    # 500 codes against a 5-code spur and rounding: 10 log(125000 / (12.5 + 1/12))
    assert measure.sndr(tone_record(500, spur=5)) == pytest.approx(39.97, abs=0.1)


def test_truncated_record_fails():
    with pytest.raises(measure.MeasurementError, match="4000 samples"):
        measure.sndr(tone_record(500)[:4000])


@pytest.mark.parametrize("bad", [np.nan, 1024, -1, 511.5])
def test_garbled_record_fails(bad):
    record = tone_record(500).astype(float)
    record[77] = bad
    with pytest.raises(measure.MeasurementError):
        measure.sndr(record)


# WORST CASE
@pytest.mark.parametrize("order", [1, -1])
def test_reached_by_in_both_orders(order):
    values = np.arange(200.0)[::order] + 0.25
    assert measure.reached_by(values, 190, "low") == 189.25
    assert measure.reached_by(values, 190, "high") == 10.25


def test_reached_by_refuses_nonsense():
    with pytest.raises(measure.MeasurementError):
        measure.reached_by([1.0, 2.0], 3, "low")
    with pytest.raises(measure.MeasurementError):
        measure.reached_by([1.0, np.nan], 1, "low")
    with pytest.raises(measure.MeasurementError):
        measure.reached_by([1.0, 2.0], 1, "worst")


# SWITCH ERROR
def test_switch_error_keeps_harmonics():
    size, signal_bin = 64, 31
    angle = 2 * np.pi * signal_bin * np.arange(size) / size + 0.7
    record = 0.6 + 1.17 * np.sin(angle) + 2e-3 * np.sin(2 * angle + 0.2) + 1e-3 * np.sin(5 * angle - 1.0)
    switch = converter.switch_error(record, signal_bin)
    assert switch.amplitude == pytest.approx(1.17, rel=1e-9)
    assert switch.rms() == pytest.approx(np.sqrt((4e-6 + 1e-6) / 2), rel=1e-6)

    phase = np.linspace(0, 2 * np.pi, 37)
    expected = 2e-3 * np.sin(2 * phase + 0.2) + 1e-3 * np.sin(5 * phase - 1.0)
    assert np.allclose(switch.at(phase), expected, atol=1e-9)
