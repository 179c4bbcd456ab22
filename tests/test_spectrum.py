import numpy as np
import pytest

from skybisar import spectrum


def tone(size, signal_bin, amplitude=1.0, hd2_dbc=None, hd3_dbc=None, offset=0.3):
    phase = 2 * np.pi * signal_bin * np.arange(size) / size + 0.4
    record = offset + amplitude * np.sin(phase)
    for order, level in ((2, hd2_dbc), (3, hd3_dbc)):
        if level is not None:
            record += amplitude * 10 ** (level / 20) * np.sin(order * phase + 1.1)
    return record


def test_harmonics_and_sndr_known_answer():
    result = spectrum.analyse(tone(64, 31, hd2_dbc=-60, hd3_dbc=-70), 31)
    assert result["hd2_dbc"] == pytest.approx(-60, abs=0.01)
    assert result["hd3_dbc"] == pytest.approx(-70, abs=0.01)
    assert result["sndr_db"] == pytest.approx(-10 * np.log10(1e-6 + 1e-7), abs=0.01)


def test_harmonics_are_not_swapped():
    result = spectrum.analyse(tone(64, 31, hd2_dbc=-75, hd3_dbc=-55), 31)
    assert result["hd2_dbc"] == pytest.approx(-75, abs=0.01)
    assert result["hd3_dbc"] == pytest.approx(-55, abs=0.01)


def test_signal_power_scales_with_amplitude():
    small = spectrum.analyse(tone(64, 31, amplitude=0.5), 31)["signal_dbfs_power"]
    large = spectrum.analyse(tone(64, 31, amplitude=1.0), 31)["signal_dbfs_power"]
    assert large == pytest.approx(10 * np.log10(0.5), abs=1e-6)
    assert large - small == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_white_noise_sets_sndr():
    generator = np.random.default_rng(7)
    record = tone(4096, 2003) + generator.normal(0, 1e-3, 4096)
    expected = 10 * np.log10(0.5 / 1e-6)
    assert spectrum.analyse(record, 2003)["sndr_db"] == pytest.approx(expected, abs=0.3)


def test_aliased_harmonic_bins():
    assert spectrum.alias(62, 64) == 2
    assert spectrum.alias(93, 64) == 29
    assert spectrum.alias(4006, 4096) == 90


@pytest.mark.parametrize("record, signal_bin", [
    (tone(64, 32), 32),
    (tone(64, 30), 30),
    (tone(64, 31)[:5], 1),
])
def test_incoherent_or_short_records_fail(record, signal_bin):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(record, signal_bin)


def test_garbled_record_fails():
    record = tone(64, 31)
    record[10] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(record, 31)
