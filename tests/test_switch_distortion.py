import numpy as np
import pytest

from skybisar import spice, switch_distortion


def record(frames, vdd=1.8):
    time = np.arange(0, frames * 1e-6, 1e-9)
    track = np.where((time % 1e-6) < 375e-9, vdd, 0.0)
    plate_p = 0.6 + 0.5 * np.sin(2 * np.pi * 1e3 * time)
    plate_n = 0.6 - 0.25 * np.sin(2 * np.pi * 1e3 * time)
    return time, track, plate_p, plate_n


def test_samples_follow_the_falling_edges():
    time, track, plate_p, plate_n = record(70)
    samples = switch_distortion.sample_record(time, track, plate_p, plate_n, 1.8)
    assert samples.size == switch_distortion.SAMPLES
    last = 69e-6 + 375e-9 - switch_distortion.SAMPLE_LEAD
    assert samples[-1] == pytest.approx(0.75 * np.sin(2 * np.pi * 1e3 * last), abs=1e-5)


def test_plate_order_sets_the_sign():
    time, track, plate_p, plate_n = record(70)
    forward = switch_distortion.sample_record(time, track, plate_p, plate_n, 1.8)
    reverse = switch_distortion.sample_record(time, track, plate_n, plate_p, 1.8)
    assert np.allclose(forward, -reverse)


def test_short_record_fails():
    with pytest.raises(spice.SimulationError):
        switch_distortion.sample_record(*record(20), 1.8)
