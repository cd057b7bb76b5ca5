"""Timing of the ten phases against the clock, from one transient with several reset releases and a power-down pulse."""

import math

import numpy as np

from measure import waves

PHASES = 10
COLUMNS = ["v(clk)", "v(rst_n)", "v(vdd)"] + [f"v(ph{k})" for k in range(PHASES)]
BENCH_COLUMNS = COLUMNS + ["v(pd)"]

# a steady run starts one clock cycle after the first pulse of a settled sequence
SKIPPED_PULSES = 2


class PhaseError(ValueError):
    pass


def crossings(time, values, level):
    """Times at which values rises through level and falls through it, interpolated between points."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def high_intervals(time, values, level):
    """(start, end) of every stretch above level; one that is high at an end of the record starts or ends there."""
    rising, falling = crossings(time, values, level)
    starts = list(rising)
    ends = list(falling)
    if values[0] > level:
        starts.insert(0, time[0])
    if values[-1] > level:
        ends.append(time[-1])
    return list(zip(starts, ends))


def most_at_once(intervals):
    """Largest number of intervals open at one instant. An interval that ends where another starts does not count with it."""
    events = sorted([(start, 1) for start, _ in intervals] + [(end, -1) for _, end in intervals])
    count = most = 0
    for _, step in events:
        count += step
        most = max(most, count)
    return most


def pulses(time, phases, level):
    """(start, end, phase) of every high stretch of every phase, by start."""
    found = [(start, end, k) for k, values in enumerate(phases) for start, end in high_intervals(time, values, level)]
    return sorted(found)


def settled_run(segment, period, overlap=0.0):
    """The pulses of the longest tail of a segment that runs one-hot and in order, each about half a period wide.

    Adjacent pulses may overlap by up to overlap seconds and still count as in order.
    """
    def good_pulse(pulse):
        return period / 4 < pulse[1] - pulse[0] < 3 * period / 4

    if not segment or not good_pulse(segment[-1]):
        return []
    first = len(segment) - 1
    while first > 0:
        before, after = segment[first - 1], segment[first]
        gap = after[0] - before[1]
        if not (good_pulse(before) and after[2] == (before[2] + 1) % PHASES and -overlap <= gap < period / 4):
            break
        first -= 1
    return segment[first:]


def segments(time, reset, level):
    """(release, assertion) of every release of reset; the last may run to the end of the record."""
    releases, assertions = crossings(time, reset, level)
    if len(releases) == 0:
        raise PhaseError("reset is never released")
    found = []
    for release in releases:
        later = assertions[assertions > release]
        found.append((release, later[0] if len(later) else time[-1]))
    return found


def releases_by_cause(time, reset, power_down, level):
    """(release, assertion) of every release, split into those of rst_n and those of pd.

    The generator runs while rst_n is high and pd low. A rise of rst_n while pd is low is a reset release,
    a fall of pd while rst_n is high a power-down release, and either of rst_n falling or pd rising ends
    the run that a release started.
    """
    reset_rises, reset_falls = crossings(time, reset, level)
    down_rises, down_falls = crossings(time, power_down, level)
    assertions = np.sort(np.concatenate([reset_falls, down_rises]))
    by_reset = [release for release in reset_rises if np.interp(release, time, power_down) < level]
    by_power_down = [release for release in down_falls if np.interp(release, time, reset) > level]

    def ended(releases):
        found = []
        for release in releases:
            later = assertions[assertions > release]
            found.append((release, later[0] if len(later) else time[-1]))
        return found

    return ended(by_reset), ended(by_power_down)


def clock_period(time, clock, level):
    rising, _ = crossings(time, clock, level)
    if len(rising) < 2:
        raise PhaseError("the clock has fewer than two rising edges")
    return (rising[-1] - rising[0]) / (len(rising) - 1)


def transition_time(time, values, low, high, instant, rising):
    """10-90 % time of the edge of values that passes half supply at instant."""
    low_rising, low_falling = crossings(time, values, low)
    high_rising, high_falling = crossings(time, values, high)
    if rising:
        before, after = low_rising[low_rising <= instant], high_rising[high_rising >= instant]
    else:
        before, after = high_falling[high_falling <= instant], low_falling[low_falling >= instant]
    if not len(before) or not len(after):
        raise PhaseError(f"the edge at {instant:.4g} s does not run from rail to rail")
    return after[0] - before[-1]


def settle(time, every_pulse, period, release, assertion):
    """Clock cycles from release to the first pulse of a settled run before assertion, with that run;
    inf and no run when no settled run of ten pulses follows."""
    complete = [pulse for pulse in every_pulse if release < pulse[1] < assertion]
    run = settled_run(complete, period)
    if len(run) < PHASES:
        return math.inf, []
    return (run[0][0] - release) / period, run


def measure(columns):
    """Figures of a table with the clock, the reset, the supply, the ten phases and pd (names as in BENCH_COLUMNS).

    settle_cycles is the worst over the releases of rst_n and pd_settle_cycles the worst over those of pd,
    each inf when some release is never followed by a settled run; pd_settle_cycles is inf too when pd never
    falls while rst_n is high. The edge figures come from the settled runs after rst_n alone, and are left
    out if there is none.
    """
    time, supply, phases, period = _checked(columns)
    if "v(pd)" not in columns:
        raise PhaseError("no column v(pd)")
    half = supply / 2
    every_pulse = pulses(time, phases, half)
    reset_runs, power_down_runs = releases_by_cause(
        time, np.asarray(columns["v(rst_n)"], dtype=float), np.asarray(columns["v(pd)"], dtype=float), half)
    if not reset_runs:
        raise PhaseError("reset is never released while pd is low")

    settles = []
    steady = []
    for release, assertion in reset_runs:
        cycles, run = settle(time, every_pulse, period, release, assertion)
        settles.append(cycles)
        if run:
            steady.append(run[SKIPPED_PULSES:])
    power_down_settles = [settle(time, every_pulse, period, release, assertion)[0] for release, assertion in power_down_runs] or [math.inf]
    figures = {"settle_cycles": max(settles), "pd_settle_cycles": max(power_down_settles),
               "overlap_max": most_at_once([pulse[:2] for pulse in every_pulse])}
    if not steady:
        return figures

    slot = period / 2
    rises = [[] for _ in range(PHASES)]
    falls = [[] for _ in range(PHASES)]
    for run in steady:
        origin = np.mean([(start + end) / 2 - (j + 0.5) * slot for j, (start, end, _) in enumerate(run)])
        for j, (start, end, k) in enumerate(run):
            rises[k].append(start - origin - j * slot)
            falls[k].append(end - origin - (j + 1) * slot)
    absent = [str(k) for k in range(PHASES) if not rises[k]]
    if absent:
        raise PhaseError(f"no steady pulse of phase {', '.join(absent)}")
    for k in range(PHASES):
        figures[f"edge_rise{k}_ps"] = float(np.mean(rises[k])) * 1e12
        figures[f"edge_fall{k}_ps"] = float(np.mean(falls[k])) * 1e12

    steady_pulses = [pulse for run in steady for pulse in run]
    widths = [end - start for start, end, _ in steady_pulses]
    gaps = [after[0] - before[1] for run in steady for before, after in zip(run, run[1:])]
    figures["slot_min_ps"] = min(widths) * 1e12
    figures["slot_max_ps"] = max(widths) * 1e12
    figures["gap_min_ps"] = min(gaps) * 1e12

    low, high = 0.1 * supply, 0.9 * supply
    figures["rise_ps"] = max(transition_time(time, phases[k], low, high, start, True) for start, _, k in steady_pulses) * 1e12
    figures["fall_ps"] = max(transition_time(time, phases[k], low, high, end, False) for _, end, k in steady_pulses) * 1e12
    return figures


def _checked(columns):
    """Time, supply, phase waves and clock period of a table, after checking its columns."""
    missing = [name for name in ["time"] + COLUMNS if name not in columns]
    if missing:
        raise PhaseError(f"no column {', '.join(missing)}")
    time = np.asarray(columns["time"], dtype=float)
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise PhaseError("time must rise from point to point")
    supply = float(np.median(columns["v(vdd)"]))
    if not supply > 0:
        raise PhaseError("the supply is not positive")
    phases = [np.asarray(columns[f"v(ph{k})"], dtype=float) for k in range(PHASES)]
    return time, supply, phases, clock_period(time, np.asarray(columns["v(clk)"], dtype=float), supply / 2)


def steady_edges(columns):
    """Half-supply rise and fall times of the ten phases in the last steady LO period after the last release.

    The LO period is ten slots of half a clock period. Its ten pulses may start at any phase, and those of
    phases that come round again before phase 0 are moved back one LO period, so rise0 is the first edge.
    All twenty times are given against the ideal grid (rise k at k slots, fall k at k + 1), with the common
    offset that makes their mean error zero. Returns (rises, falls, LO period).
    """
    time, supply, phases, period = _checked(columns)
    release, assertion = segments(time, np.asarray(columns["v(rst_n)"], dtype=float), supply / 2)[-1]
    complete = [pulse for pulse in pulses(time, phases, supply / 2) if release < pulse[1] < assertion]
    slot = period / 2
    # a sample with mismatch may overlap its neighbours slightly; that shows as negative dead time
    run = settled_run(complete, period, overlap=slot / 4)
    if len(run) < SKIPPED_PULSES + PHASES:
        raise PhaseError(f"{len(run)} pulses in order after the last release of reset, "
                         f"fewer than the {SKIPPED_PULSES + PHASES} of a steady LO period")
    lo_period = PHASES * slot
    rises, falls = [0.0] * PHASES, [0.0] * PHASES
    first = run[-PHASES][2]
    for start, end, k in run[-PHASES:]:
        shift = lo_period if k < first else 0.0
        rises[k], falls[k] = start - shift, end - shift
    offset = np.mean([rises[k] - k * slot for k in range(PHASES)] + [falls[k] - (k + 1) * slot for k in range(PHASES)])
    return [value - offset for value in rises], [value - offset for value in falls], lo_period


def edge_figures(rises, falls, lo_period):
    """Least dead time between adjacent phases (phase 9 to phase 0 included), least and largest slot, and
    the rms spread of the twenty edges about their ideal places. The rises' and the falls' own mean
    offsets are removed, so the dead time that every phase shares is no spread."""
    if len(rises) != PHASES or len(falls) != PHASES:
        raise PhaseError(f"expected {PHASES} rises and falls")
    widths = [fall - rise for rise, fall in zip(rises, falls)]
    gaps = [rises[(k + 1) % PHASES] + (lo_period if k == PHASES - 1 else 0.0) - falls[k] for k in range(PHASES)]
    slot = lo_period / PHASES
    rise_errors = np.array([rise - k * slot for k, rise in enumerate(rises)])
    fall_errors = np.array([fall - (k + 1) * slot for k, fall in enumerate(falls)])
    spread = float(np.sqrt((np.var(rise_errors) + np.var(fall_errors)) / 2))
    return {"dead_min": min(gaps), "slot_min": min(widths), "slot_max": max(widths), "spread": spread}


def measure_file(path):
    return measure(waves.read(path, BENCH_COLUMNS))
