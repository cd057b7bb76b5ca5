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


def ripple_wave(time, flo, residue, fif=10e6, harmonics=11, seed=3):
    """A residue at fif under a ripple of tens of mV at every k flo and k flo +- fif, on a DC level."""
    rng = np.random.default_rng(seed)
    wave = 0.2 + np.real(residue * np.exp(2j * math.pi * fif * time))
    for k in range(1, harmonics + 1):
        for line in (k * flo - fif, k * flo, k * flo + fif):
            wave += 0.03 / k * np.cos(2 * math.pi * line * time + rng.uniform(0, 2 * math.pi))
    return wave


def ripple_lines(flo, fif=10e6, harmonics=11):
    return [fif] + [line for k in range(1, harmonics + 1) for line in (k * flo - fif, k * flo, k * flo + fif)]


def test_fit_holds_at_an_lo_whose_period_does_not_divide_the_window():
    time = uneven_time(0, 120e-9, 30000)
    residue = 1e-4 * np.exp(1j * math.radians(-50))
    wave = ripple_wave(time, 169.4e6, residue)
    dft = phasor.phasor(time, wave, 10e6, 20e-9, 120e-9)
    assert abs(dft - residue) > 0.5 * abs(residue)
    found = phasor.fit(time, wave, ripple_lines(169.4e6), 20e-9, 120e-9)[0]
    assert abs(found - residue) < 1e-3 * abs(residue)


def test_fit_equals_the_dft_where_every_line_is_whole():
    time = uneven_time(0, 120e-9, 30000)
    wave = ripple_wave(time, 200e6, 0.05 * np.exp(0.4j))
    # lines the fit does not hold, on the 10 MHz grid, stay orthogonal to the fitted ones
    wave += 0.002 * np.cos(2 * math.pi * 20e6 * time) + 0.01 * np.cos(2 * math.pi * 620e6 * time + 1)
    dft = phasor.phasor(time, wave, 10e6, 20e-9, 120e-9)
    found = phasor.fit(time, wave, ripple_lines(200e6), 20e-9, 120e-9)[0]
    assert abs(found - dft) < 1e-5 * abs(dft)
    assert abs(found) == pytest.approx(0.05, rel=1e-4)


def test_fit_gives_amplitude_and_phase_of_every_line():
    time = uneven_time(0, 260e-9, 40000)
    wave = 0.3 * np.cos(2 * math.pi * 15e6 * time + 0.5) + 0.1 * np.sin(2 * math.pi * 20e6 * time) - 0.6
    found = phasor.fit(time, wave, [20e6, 15e6], 60e-9, 260e-9)
    assert abs(found[1]) == pytest.approx(0.3, rel=1e-6)
    assert np.angle(found[1]) == pytest.approx(0.5, abs=1e-6)
    assert abs(found[0]) == pytest.approx(0.1, rel=1e-6)
    assert math.degrees(np.angle(found[0])) == pytest.approx(-90, abs=1e-4)


@pytest.mark.parametrize("frequencies", [[], [10e6, -20e6], [10e6, float("nan")], [10e6, 10.2e6], [10e6, 30e9]])
def test_fit_refuses_bad_lines(frequencies):
    time = np.linspace(0, 120e-9, 6001)
    with pytest.raises(phasor.PhasorError):
        phasor.fit(time, np.zeros_like(time), frequencies, 20e-9, 120e-9)


def test_fit_refuses_garbled_samples_and_windows():
    time = np.linspace(0, 120e-9, 6001)
    wave = np.cos(2 * math.pi * 10e6 * time)
    for bad_time, bad_wave, start, stop in ((time, wave[:-1], 20e-9, 120e-9), (time, np.where(time > 5e-8, np.nan, wave), 20e-9, 120e-9),
                                            (time[::-1], wave, 20e-9, 120e-9), (time, wave, 20e-9, 130e-9),
                                            (time, wave, 60e-9, 60e-9)):
        with pytest.raises(phasor.PhasorError):
            phasor.fit(bad_time, bad_wave, [10e6], start, stop)
