"""Phasors of simulated waveforms, and the receiver figures made from them."""

import math

import numpy as np


class PhasorError(ValueError):
    pass


def phasor(time, values, frequency, start, stop):
    """Complex peak amplitude of the component of values at frequency, over [start, stop].

    The window must hold a whole number of periods, so that every other multiple of 1/(stop - start)
    falls in a null. Samples may be unevenly spaced (ngspice steps); the integral is trapezoidal.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise PhasorError("time and values must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise PhasorError("a sample is not finite")
    if np.any(np.diff(time) < 0):
        raise PhasorError("time runs backwards")
    if not frequency > 0 or not stop > start:
        raise PhasorError("frequency and window must be positive")
    periods = frequency * (stop - start)
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise PhasorError(f"the window holds {periods:.6g} periods, not a whole number")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise PhasorError(f"the window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    product = samples * np.exp(-2j * math.pi * frequency * grid)
    return 2 * np.trapezoid(product, grid) / (stop - start)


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
