import math

import numpy as np
import pytest

from measure import phasor


def uneven_time(start, stop, count, seed=7):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return start + (stop - start) * np.concatenate(([0], np.cumsum(steps))) / steps.sum()


def test_amplitude_and_phase_of_a_known_tone():
    time = uneven_time(0, 130e-9, 40000)
    wave = 0.3 * np.cos(2 * math.pi * 10e6 * time + math.radians(30)) + np.sin(2 * math.pi * 210e6 * time) + 0.7
    found = phasor.phasor(time, wave, 10e6, 20e-9, 120e-9)
    assert abs(found) == pytest.approx(0.3, rel=1e-4)
    assert math.degrees(np.angle(found)) == pytest.approx(30, abs=0.05)


def test_sine_lags_cosine():
    time = uneven_time(0, 100e-9, 20000)
    found = phasor.phasor(time, np.sin(2 * math.pi * 10e6 * time), 10e6, 0, 100e-9)
    assert math.degrees(np.angle(found)) == pytest.approx(-90, abs=0.05)


def test_small_residue_beside_a_large_tone():
    time = uneven_time(0, 120e-9, 60000)
    wave = np.cos(2 * math.pi * 410e6 * time) + 1e-4 * np.cos(2 * math.pi * 10e6 * time)
    assert abs(phasor.phasor(time, wave, 10e6, 20e-9, 120e-9)) == pytest.approx(1e-4, rel=0.01)


@pytest.mark.parametrize("start, stop", [(20e-9, 115e-9), (-1e-9, 99e-9), (30e-9, 130e-9), (20e-9, 20e-9)])
def test_bad_windows_fail(start, stop):
    time = np.linspace(0, 120e-9, 1000)
    with pytest.raises(phasor.PhasorError):
        phasor.phasor(time, np.zeros_like(time), 10e6, start, stop)


def test_garbled_samples_fail():
    time = np.linspace(0, 100e-9, 100)
    with pytest.raises(phasor.PhasorError):
        phasor.phasor(time, np.zeros(99), 10e6, 0, 100e-9)
    with pytest.raises(phasor.PhasorError):
        phasor.phasor(time, np.full(100, np.nan), 10e6, 0, 100e-9)
    with pytest.raises(phasor.PhasorError):
        phasor.phasor(time[::-1], np.zeros(100), 10e6, 0, 100e-9)


def test_gain_and_rejection_in_decibels():
    assert phasor.conversion_gain_db(0.04, 0.01) == pytest.approx(12.04, abs=0.01)
    assert phasor.conversion_gain_db(-0.04j, 0.01) == pytest.approx(12.04, abs=0.01)
    assert phasor.rejection_db(0.5, 0.005) == pytest.approx(40, abs=1e-9)
    assert phasor.rejection_db(0.005, 0.5) == pytest.approx(-40, abs=1e-9)
    with pytest.raises(phasor.PhasorError):
        phasor.rejection_db(0.5, 0)


def test_worst_in_either_order():
    assert phasor.worst([40.0, 35.0]) == (35.0, 1)
    assert phasor.worst([35.0, 40.0]) == (35.0, 0)
    assert phasor.worst([-9.5, -12.0], highest_is_best=False) == (-9.5, 0)
    assert phasor.worst([-12.0, -9.5], highest_is_best=False) == (-9.5, 1)
    with pytest.raises(phasor.PhasorError):
        phasor.worst([])
    with pytest.raises(phasor.PhasorError):
        phasor.worst([40.0, float("nan")])
