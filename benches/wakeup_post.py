"""Wake-up time of the front end from one transient in which pd falls once."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import waves  # noqa: E402

CURRENTS = {
    "cg": ("v(vdd)", "v(lna_p)"),
    "cs": ("v(vdd)", "v(lna_n)"),
    "a_p": ("v(a_p)", None),
    "a_n": ("v(a_n)", None),
    "b_p": ("v(b_p)", None),
    "b_n": ("v(b_n)", None),
    "c_p": ("v(c_p)", None),
    "c_n": ("v(c_n)", None),
    "reference": ("v(xbias.ref)", "v(xbias.ref_foot)"),
}
COLUMNS = ["v(vdd)", "v(pd)", "v(fast)", "v(rf_in)", "i(vsup)"] + sorted(
    {name for pair in CURRENTS.values() for name in pair if name})
BAND = 0.01
FLAT_WINDOW = 1e-6
GUARD = 10e-9
# the reference's resistor carries about 50 uA at 1.9 kohm at typical; the dead state carries under 1 nA
LIVE_REFERENCE = 0.03


class WakeupError(ValueError):
    pass


def falling_edge(time, values, level):
    """Time at which values falls through level, interpolated; exactly one such edge must exist."""
    above = values > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(index) != 1:
        raise WakeupError(f"pd falls {len(index)} times through half supply, not once")
    k = index[0]
    return time[k] + (values[k] - level) * (time[k + 1] - time[k]) / (values[k] - values[k + 1])


def settle_time(time, signal, release):
    """Time after release at which signal enters, for good, the band of 1 % about its last value."""
    final = signal[-1]
    outside = (time > release) & (np.abs(signal - final) > BAND * abs(final))
    if not outside.any():
        return 0.0
    return time[np.nonzero(outside)[0][-1]] - release


def tail_swing(time, signal):
    """Largest distance from the last value over the last microsecond, as a share of the last value."""
    window = time >= time[-1] - FLAT_WINDOW
    return np.max(np.abs(signal[window] - signal[-1])) / abs(signal[-1])


def measure(columns):
    """Figures of one run; settle_us is the run's length after the release when the run fails its conditions."""
    time = columns["time"]
    supply = columns["v(vdd)"]
    if time[-1] - time[0] < 2 * FLAT_WINDOW:
        raise WakeupError("the run is shorter than the flat windows it needs")
    release = falling_edge(time, columns["v(pd)"], 0.5 * supply[0])
    if release - time[0] < FLAT_WINDOW or time[-1] - release < 2 * FLAT_WINDOW:
        raise WakeupError("pd falls too close to an end of the run")
    figures = {}
    failures = []

    # held off and flat before the release, up to a guard ahead of pd's edge
    before = (time >= release - FLAT_WINDOW) & (time < release - GUARD)
    idd = -columns["i(vsup)"][before]
    figures["idd_pd_ua"] = float(np.mean(idd)) * 1e6
    if np.max(idd) - np.min(idd) > 0.1 * abs(np.mean(idd)) + 1e-10:
        failures.append("the power-down current is not flat before the release")
    figures["rf_in_pd_mv"] = float(np.max(np.abs(columns["v(rf_in)"][before]))) * 1e3

    # each current into its band, and flat at the end
    settle = 0.0
    for name, (high, low) in CURRENTS.items():
        signal = columns[high] - (columns[low] if low else 0.0)
        if abs(signal[-1]) == 0:
            failures.append(f"{name} ends at zero")
            continue
        if tail_swing(time, signal) > 0.1 * BAND:
            failures.append(f"{name} still moves in the last microsecond")
        this = settle_time(time, signal, release)
        figures[f"settle_{name}_us"] = this * 1e6
        settle = max(settle, this)
    reference = columns["v(xbias.ref)"][-1] - columns["v(xbias.ref_foot)"][-1]
    figures["reference_mv"] = reference * 1e3
    if reference < LIVE_REFERENCE:
        failures.append(f"the reference carries {reference * 1e3:.3g} mV across its resistor, not a live current")

    # fast falls once after the release and stays low
    fast = columns["v(fast)"]
    after = time > release
    high = fast > 0.5 * supply
    edges = after[1:] & (high[1:] != high[:-1])
    fall = time[-1] - release
    if not high[np.nonzero(after)[0][0]]:
        failures.append("fast is low at the release")
    elif np.count_nonzero(edges) != 1:
        failures.append(f"fast crosses half supply {np.count_nonzero(edges)} times after the release, not once")
    elif fast[-1] > 0.1 * supply[-1]:
        failures.append("fast does not reach its low rail")
    else:
        fall = time[np.nonzero(after & high)[0][-1]] - release
    figures["fast_us"] = fall * 1e6
    settle = max(settle, fall)

    figures["settle_us"] = (time[-1] - release) * 1e6 if failures else settle * 1e6
    return figures, failures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("wakeup_post: SIGNOFF_DIR is not set; run this through signoff")
    try:
        columns = waves.read(pathlib.Path(folder) / "wakeup.txt", COLUMNS)
        figures, failures = measure(columns)
    except (waves.WaveError, WakeupError) as error:
        sys.exit(f"wakeup_post: {error}")
    for failure in failures:
        print(f"wakeup: {failure}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
