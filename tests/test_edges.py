import numpy as np
import pytest

from braidmon.edges import falling, rising, within
from synth import VDD, pulse_wave, time_axis


def test_ramp_crossing_is_interpolated():
    time = np.array([0.0, 10e-12, 20e-12, 30e-12, 40e-12])
    v = np.array([0.0, 0.4, 1.2, 1.2, 0.0])
    assert rising(time, v, 0.6) == pytest.approx([12.5e-12])
    assert falling(time, v, 0.6) == pytest.approx([35e-12])


def test_pulse_train_rising_and_falling():
    time = time_axis(3e-9, seed=3)
    starts = np.array([0.5e-9, 1.3e-9, 2.2e-9])
    v = pulse_wave(time, starts, width=120e-12)
    up = rising(time, v, VDD / 2)
    down = falling(time, v, VDD / 2)
    assert up == pytest.approx(starts, abs=0.2e-12)
    assert down == pytest.approx(starts + 120e-12, abs=0.2e-12)


def test_sample_on_level_counts_once():
    time = np.arange(5.0)
    v = np.array([0.0, 0.6, 0.0, 0.6, 1.2])
    assert list(rising(time, v, 0.6)) == [1.0, 3.0]
    assert list(falling(time, v, 0.6)) == [1.0]


def test_flat_wave_has_no_edge():
    time = np.linspace(0, 1e-9, 50)
    assert rising(time, np.zeros(50), 0.6).size == 0
    assert falling(time, np.full(50, 1.2), 0.6).size == 0


def test_within_is_inclusive():
    assert list(within([1.0, 2.0, 3.0, 4.0], 2.0, 3.0)) == [2.0, 3.0]
