"""Phasors of simulated waveforms, and the receiver figures made from them."""

import math

import numpy as np


class PhasorError(ValueError):
    pass


def _window(time, values, start, stop):
    """Samples over [start, stop] with the ends interpolated in, and each one's trapezoidal share of the window.

    values holds one signal, or one signal a row.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or len(time) < 2 or values.ndim not in (1, 2) or values.shape[-1] != len(time) or not values.size:
        raise PhasorError("time and values must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise PhasorError("a sample is not finite")
    if np.any(np.diff(time) < 0):
        raise PhasorError("time runs backwards")
    if not stop > start:
        raise PhasorError("the window must have a positive length")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise PhasorError(f"the window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    steps = np.diff(grid)
    weights = np.concatenate((steps, [0])) / 2 + np.concatenate(([0], steps)) / 2
    samples = np.array([np.interp(grid, time, row) for row in np.atleast_2d(values)])
    return grid, samples if values.ndim == 2 else samples[0], weights


def phasor(time, values, frequency, start, stop):
    """Complex peak amplitude of the component of values at frequency, over [start, stop].

    The window must hold a whole number of periods, so that every other multiple of 1/(stop - start)
    falls in a null. Samples may be unevenly spaced (ngspice steps); the integral is trapezoidal.
    """
    if not frequency > 0:
        raise PhasorError("frequency must be positive")
    if np.ndim(values) != 1:
        raise PhasorError("time and values must be one-dimensional and of one length")
    grid, samples, weights = _window(time, values, start, stop)
    periods = frequency * (stop - start)
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise PhasorError(f"the window holds {periods:.6g} periods, not a whole number")
    return 2 * np.sum(weights * samples * np.exp(-2j * math.pi * frequency * grid)) / (stop - start)


def _solve_positive(matrix, right):
    """Solution of matrix x = right for a symmetric positive definite matrix, through its Cholesky factor.

    The substitutions are written out because LAPACK's general solver spins on every core of a busy
    machine and takes a second for a system this small.
    """
    lower = np.linalg.cholesky(matrix)
    size = len(matrix)
    middle = np.zeros_like(right)
    for row in range(size):
        middle[row] = (right[row] - lower[row, :row] @ middle[:row]) / lower[row, row]
    solution = np.zeros_like(right)
    for row in reversed(range(size)):
        solution[row] = (middle[row] - lower[row + 1:, row] @ solution[row + 1:]) / lower[row, row]
    return solution


def fit(time, values, frequencies, start, stop):
    """Complex peak amplitudes of values at each of frequencies over [start, stop], by a least-squares fit
    of a constant and a cosine and sine at every frequency.

    values holds one signal, or one signal a row, which then gives one row of amplitudes each. Every
    sample's squared error counts by the time it spans, so that uneven steps do not weight the fast edges.
    Where every frequency holds a whole number of periods in the window the fit equals the DFT, and
    elsewhere no line of the set leaks into another. Lines closer than half a bin, or sampled at fewer
    than four points a period, are refused.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or not len(frequencies):
        raise PhasorError("no frequencies to fit")
    if not np.all(np.isfinite(frequencies)) or not np.all(frequencies > 0):
        raise PhasorError("every frequency must be positive and finite")
    grid, samples, weights = _window(time, values, start, stop)
    span = stop - start
    ordered = np.sort(frequencies)
    if len(ordered) > 1 and np.min(np.diff(ordered)) * span < 0.5:
        raise PhasorError(f"two lines lie closer than half of 1/{span:g} s, so the fit cannot tell them apart")
    if np.max(np.diff(grid)) * ordered[-1] > 0.25:
        raise PhasorError(f"the samples are too sparse for {ordered[-1]:g} Hz")

    angles = 2 * math.pi * np.outer(grid, frequencies)
    basis = np.column_stack((np.ones_like(grid), np.cos(angles), np.sin(angles)))
    # columns scaled to unit norm, so that the test of independence sees the lines and not their units
    norms = np.sqrt(weights @ basis ** 2)
    basis /= norms
    # einsum rather than a BLAS product, which spreads over every core of a machine that the simulators share
    gram = np.einsum("ni,nj->ij", basis, weights[:, None] * basis)
    eigen = np.linalg.eigvalsh(gram)
    if not eigen[0] > 1e-9 * eigen[-1]:
        raise PhasorError("the lines are not independent over the window")
    projections = np.einsum("ni,sn->is", basis, np.atleast_2d(samples) * weights)
    solution = _solve_positive(gram, projections).T / norms
    count = len(frequencies)
    amplitudes = solution[:, 1:count + 1] - 1j * solution[:, count + 1:]
    return amplitudes if np.ndim(samples) == 2 else amplitudes[0]


def db(ratio):
    if not ratio > 0:
        raise PhasorError(f"a ratio of {ratio:g} has no decibel value")
    return 20 * math.log10(ratio)


def conversion_gain_db(if_amplitude, available_amplitude):
    """IF amplitude of one path over the available input amplitude (half the source EMF)."""
    return db(abs(if_amplitude) / available_amplitude)


def rejection_db(main, residue):
    """Harmonic rejection of one path: the IF from the wanted tone over the IF from the harmonic's tone, for equal tones."""
    if not abs(residue) > 0:
        raise PhasorError("the residue is zero, so the run measured nothing")
    return db(abs(main) / abs(residue))


def worst(values, highest_is_best=True):
    """The worst of several paths' figures, with its index."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise PhasorError("no figures, or one is not finite")
    pick = min if highest_is_best else max
    index = values.index(pick(values))
    return values[index], index
