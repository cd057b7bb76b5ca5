import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import waves

IF_HZ = 10e6
PATHS = 5


def amplitude(time, value, frequency):
    """Amplitude of one frequency over the last whole period of the record."""
    period = 1 / frequency
    start = time[-1] - period
    if time[0] > start + 1e-12:
        raise ValueError(f"record spans {time[-1] - time[0]:.4g} s, shorter than one period of {period:.4g} s")
    keep = time >= start
    t = np.concatenate(([start], time[keep]))
    v = np.concatenate(([np.interp(start, time, value)], value[keep]))
    product = v * np.exp(-2j * np.pi * frequency * t)
    integral = np.sum((product[1:] + product[:-1]) * np.diff(t)) / 2
    return 2 * abs(integral) / period


table = waves.read(Path(os.environ["SIGNOFF_DIR"]) / "array_if.txt", [f"if{p}" for p in range(PATHS)])
for p in range(PATHS):
    print(f"if_amp{p} = {amplitude(table['time'], table[f'if{p}'], IF_HZ):.6e}")
