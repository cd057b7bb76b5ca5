import math

import numpy as np
import pytest

from measure import phases, waves

SUPPLY = 1.2
PERIOD = 1e-9
SLOT = PERIOD / 2
GAP = 40e-12


def wave(corners, time):
    """Piecewise-linear wave through (time, value) corners, zero before the first."""
    corners = sorted(corners)
    return np.interp(time, [t for t, _ in corners], [v for _, v in corners], left=corners[0][1], right=corners[-1][1])


def pulse_corners(start, end, rise, fall):
    """A pulse through half supply at start and end, with linear edges of the given 0-100 % times."""
    return [(start - rise / 2, 0), (start + rise / 2, SUPPLY), (end - fall / 2, SUPPLY), (end + fall / 2, 0)]


def sequence(first, count, start_phase=1, gap=GAP):
    """(start, end, phase) of count pulses in order, one slot apart, the first in the slot that starts at first."""
    return [(first + j * SLOT + gap / 2, first + (j + 1) * SLOT - gap / 2, (start_phase + j) % 10) for j in range(count)]


def table(pulses, resets, stop, rise=50e-12, fall=50e-12, slow=None, power_down=None):
    """Columns as the bench writes them. resets holds (release, assertion) pairs and power_down (assertion,
    release) pairs of pd; slow maps a pulse index to its (rise, fall)."""
    marks = [0.0, stop]
    phase_corners = [[(0.0, 0.0)] for _ in range(10)]
    for index, (start, end, k) in enumerate(pulses):
        corners = pulse_corners(start, end, *(slow or {}).get(index, (rise, fall)))
        phase_corners[k] += corners
        marks += [t for t, _ in corners]
    reset_corners = [(0.0, 0.0)]
    for release, assertion in resets:
        reset_corners += pulse_corners(release, assertion, 50e-12, 50e-12)
    down_corners = [(0.0, 0.0)]
    for assertion, release in power_down or []:
        down_corners += pulse_corners(assertion, release, 50e-12, 50e-12)
    clock_corners = [(0.0, 0.0)]
    for cycle in range(int(stop / PERIOD)):
        clock_corners += pulse_corners(cycle * PERIOD + 0.25e-9, cycle * PERIOD + 0.75e-9, 50e-12, 50e-12)
    marks += [t for t, _ in reset_corners + down_corners + clock_corners]
    time = np.unique(np.concatenate([np.arange(0, stop, 7e-12), marks]))
    time = time[(time >= 0) & (time <= stop)]
    columns = {"time": time, "v(clk)": wave(clock_corners, time), "v(rst_n)": wave(reset_corners, time),
               "v(vdd)": np.full(len(time), SUPPLY), "v(pd)": wave(down_corners, time)}
    for k in range(10):
        columns[f"v(ph{k})"] = wave(phase_corners[k], time)
    return columns


def test_settled_sequence_known_answers():
    release = 2.3e-9
    pulses = sequence(release + 3.2 * PERIOD, 14)
    figures = phases.measure(table(pulses, [(release, 12.3e-9)], 13e-9, rise=50e-12, fall=75e-12))
    assert figures["settle_cycles"] == pytest.approx(3.2 + GAP / 2 / PERIOD, abs=1e-6)
    assert figures["overlap_max"] == 1
    for k in range(10):
        assert figures[f"edge_rise{k}_ps"] == pytest.approx(20, abs=0.01)
        assert figures[f"edge_fall{k}_ps"] == pytest.approx(-20, abs=0.01)
    assert figures["slot_min_ps"] == pytest.approx(460, abs=0.01)
    assert figures["slot_max_ps"] == pytest.approx(460, abs=0.01)
    assert figures["gap_min_ps"] == pytest.approx(40, abs=0.01)
    assert figures["rise_ps"] == pytest.approx(40, abs=0.01)
    assert figures["fall_ps"] == pytest.approx(60, abs=0.01)


def test_one_narrow_phase_moves_its_own_edges():
    release = 2.3e-9
    pulses = [(start + 30e-12, end - 30e-12, k) if k == 3 else (start, end, k)
              for start, end, k in sequence(release + 3.2 * PERIOD, 14)]
    figures = phases.measure(table(pulses, [(release, 12.3e-9)], 13e-9))
    assert figures["edge_rise3_ps"] == pytest.approx(50, abs=0.01)
    assert figures["edge_fall3_ps"] == pytest.approx(-50, abs=0.01)
    assert figures["edge_rise4_ps"] == pytest.approx(20, abs=0.01)
    assert figures["edge_fall2_ps"] == pytest.approx(-20, abs=0.01)
    assert figures["slot_min_ps"] == pytest.approx(400, abs=0.01)
    assert figures["slot_max_ps"] == pytest.approx(460, abs=0.01)
    assert figures["gap_min_ps"] == pytest.approx(40, abs=0.01)


def test_late_phase_shows_as_positive_edges():
    release = 2.3e-9
    pulses = sequence(release + 3.2 * PERIOD, 12)
    pulses = [(start + 12e-12, end + 12e-12, k) if k == 6 else (start, end, k) for start, end, k in pulses]
    figures = phases.measure(table(pulses, [(release, 12.3e-9)], 13e-9))
    # the grid is fitted to the mean centre, which phase 6 moves by 12 ps over the ten steady pulses
    shift = 12 / 10
    assert figures["edge_rise6_ps"] == pytest.approx(20 + 12 - shift, abs=0.01)
    assert figures["edge_fall6_ps"] == pytest.approx(-20 + 12 - shift, abs=0.01)
    assert figures["edge_rise7_ps"] == pytest.approx(20 - shift, abs=0.01)


@pytest.mark.parametrize("late_first", [True, False])
def test_worst_settle_of_two_releases(late_first):
    settles = [3.7, 3.2] if late_first else [3.2, 3.7]
    pulses, resets = [], []
    for index, settle in enumerate(settles):
        release = 2.3e-9 + index * 12e-9
        pulses += sequence(release + settle * PERIOD, 12)
        resets.append((release, release + 10.5e-9))
    figures = phases.measure(table(pulses, resets, 26e-9))
    assert figures["settle_cycles"] == pytest.approx(3.7 + GAP / 2 / PERIOD, abs=1e-6)


def test_stray_pulse_restarts_the_settled_run():
    release = 2.3e-9
    pulses = sequence(release + 3.2 * PERIOD, 16)
    stray_start = pulses[3][0] + 0.2 * SLOT
    pulses.append((stray_start, stray_start + 0.4 * SLOT, 8))
    figures = phases.measure(table(sorted(pulses), [(release, 14e-9)], 14.5e-9))
    # the run restarts at the pulse after the stray one, two cycles later
    assert figures["settle_cycles"] == pytest.approx(3.2 + 2 + GAP / 2 / PERIOD, abs=1e-6)
    assert figures["overlap_max"] == 2


def test_sequence_out_of_order_never_settles():
    release = 2.3e-9
    pulses = [(start, end, {4: 5, 5: 4}.get(k, k)) for start, end, k in sequence(release + 3.2 * PERIOD, 14)]
    figures = phases.measure(table(pulses, [(release, 12.3e-9)], 13e-9))
    assert figures["settle_cycles"] == math.inf
    assert "edge_rise0_ps" not in figures


def test_overlapping_sequence_never_settles():
    release = 2.3e-9
    figures = phases.measure(table(sequence(release + 3.2 * PERIOD, 14, gap=-10e-12), [(release, 12.3e-9)], 13e-9))
    assert figures["settle_cycles"] == math.inf
    assert figures["overlap_max"] == 2


def test_overlap_between_samples_is_counted():
    time = np.array([0, 90e-12, 110e-12, 200e-12, 1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9])
    falling = np.interp(time, [0, 90e-12, 110e-12], [SUPPLY, 0.9, 0.0])
    rising = np.interp(time, [0, 90e-12, 110e-12], [0.0, 0.5, SUPPLY])
    intervals = phases.high_intervals(time, falling, SUPPLY / 2) + phases.high_intervals(time, rising, SUPPLY / 2)
    assert not np.any((falling > SUPPLY / 2) & (rising > SUPPLY / 2))
    assert phases.most_at_once(intervals) == 2


@pytest.mark.parametrize("order", [(2, 3), (3, 2)])
def test_most_at_once_takes_the_largest_in_either_order(order):
    groups = {2: [(0.0, 2.0), (1.0, 3.0)], 3: [(10.0, 13.0), (11.0, 14.0), (12.0, 15.0)]}
    early, late = order
    intervals = groups[early] + [(start + 20, end + 20) for start, end in groups[late]]
    assert phases.most_at_once(intervals) == 3


def test_touching_intervals_are_not_an_overlap():
    assert phases.most_at_once([(0.0, 1.0), (1.0, 2.0), (2.0, 3.0)]) == 1


@pytest.mark.parametrize("slow_index", [2, 9])
def test_slowest_rise_wins_wherever_it_is(slow_index):
    release = 2.3e-9
    pulses = sequence(release + 3.2 * PERIOD, 14)
    figures = phases.measure(table(pulses, [(release, 12.3e-9)], 13e-9, rise=50e-12, slow={slow_index + 2: (80e-12, 50e-12)}))
    assert figures["rise_ps"] == pytest.approx(64, abs=0.01)
    assert figures["fall_ps"] == pytest.approx(40, abs=0.01)


@pytest.mark.parametrize("phase", [3, 8])
def test_narrowest_and_widest_slot_wherever_they_are(phase):
    release = 2.3e-9
    pulses = []
    for start, end, k in sequence(release + 3.2 * PERIOD, 14):
        if k == phase:
            start, end = start + 30e-12, end - 30e-12
        elif k == (phase + 5) % 10:
            start, end = start - 10e-12, end + 10e-12
        pulses.append((start, end, k))
    figures = phases.measure(table(pulses, [(release, 12.3e-9)], 13e-9))
    assert figures["slot_min_ps"] == pytest.approx(400, abs=0.01)
    assert figures["slot_max_ps"] == pytest.approx(480, abs=0.01)
    assert figures["gap_min_ps"] == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("slow_index", [3, 10])
def test_slowest_fall_wins_wherever_it_is(slow_index):
    release = 2.3e-9
    pulses = sequence(release + 3.2 * PERIOD, 14)
    figures = phases.measure(table(pulses, [(release, 12.3e-9)], 13e-9, slow={slow_index: (50e-12, 90e-12)}))
    assert figures["fall_ps"] == pytest.approx(72, abs=0.01)
    assert figures["rise_ps"] == pytest.approx(40, abs=0.01)


def test_missing_column_fails():
    release = 2.3e-9
    columns = table(sequence(release + 3.2 * PERIOD, 14), [(release, 12.3e-9)], 13e-9)
    del columns["v(ph7)"]
    with pytest.raises(phases.PhaseError):
        phases.measure(columns)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        phases.measure_file(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "phases.txt"
    path.write_text(" ".join(["time"] + phases.BENCH_COLUMNS) + "\n" + " ".join(["0"] * 14) + " x\n")
    with pytest.raises(waves.WaveError):
        phases.measure_file(path)


def test_time_running_backwards_fails():
    release = 2.3e-9
    columns = table(sequence(release + 3.2 * PERIOD, 14), [(release, 12.3e-9)], 13e-9)
    columns["time"] = columns["time"][::-1].copy()
    with pytest.raises(phases.PhaseError):
        phases.measure(columns)


def test_reset_never_released_fails():
    columns = table([], [], 13e-9)
    with pytest.raises(phases.PhaseError):
        phases.measure(columns)


def test_stopped_clock_fails():
    release = 2.3e-9
    columns = table(sequence(release + 3.2 * PERIOD, 14), [(release, 12.3e-9)], 13e-9)
    columns["v(clk)"] = np.zeros(len(columns["time"]))
    with pytest.raises(phases.PhaseError):
        phases.measure(columns)


def test_edge_short_of_the_rail_fails():
    release = 2.3e-9
    columns = table(sequence(release + 3.2 * PERIOD, 14), [(release, 12.3e-9)], 13e-9)
    columns["v(ph5)"] = np.minimum(columns["v(ph5)"], 0.85 * SUPPLY)
    with pytest.raises(phases.PhaseError):
        phases.measure(columns)


def power_down_run(reset_settle, power_down_settle, late_phase=None):
    """One reset release at 2.3 ns, a pd pulse at 13.5 to 15.35 ns, and a settled sequence after each release."""
    release, down, up = 2.3e-9, 13.5e-9, 15.35e-9
    pulses = [pulse for pulse in sequence(release + reset_settle * PERIOD, 20) if pulse[1] < down]
    for start, end, k in sequence(up + power_down_settle * PERIOD, 14):
        if k == late_phase:
            start, end = start + 12e-12, end + 12e-12
        pulses.append((start, end, k))
    return table(pulses, [(release, 30e-9)], 25e-9, power_down=[(down, up)])


def test_power_down_release_known_answers():
    figures = phases.measure(power_down_run(3.2, 4.6))
    assert figures["settle_cycles"] == pytest.approx(3.2 + GAP / 2 / PERIOD, abs=1e-6)
    assert figures["pd_settle_cycles"] == pytest.approx(4.6 + GAP / 2 / PERIOD, abs=1e-6)
    assert figures["overlap_max"] == 1


def test_edges_come_from_reset_releases_alone():
    figures = phases.measure(power_down_run(3.2, 4.6, late_phase=6))
    for k in range(10):
        assert figures[f"edge_rise{k}_ps"] == pytest.approx(20, abs=0.01)
        assert figures[f"edge_fall{k}_ps"] == pytest.approx(-20, abs=0.01)


@pytest.mark.parametrize("late_first", [True, False])
def test_worst_settle_of_two_power_down_releases(late_first):
    settles = [5.7, 3.9] if late_first else [3.9, 5.7]
    release = 2.3e-9
    pulses = [pulse for pulse in sequence(release + 3.2 * PERIOD, 20) if pulse[1] < 13.5e-9]
    power_down = []
    for index, settle in enumerate(settles):
        down, up = 13.5e-9 + index * 16e-9, 15.35e-9 + index * 16e-9
        power_down.append((down, up))
        pulses += [pulse for pulse in sequence(up + settle * PERIOD, 16) if pulse[1] < down + 16e-9]
    figures = phases.measure(table(pulses, [(release, 50e-9)], 46e-9, power_down=power_down))
    assert figures["settle_cycles"] == pytest.approx(3.2 + GAP / 2 / PERIOD, abs=1e-6)
    assert figures["pd_settle_cycles"] == pytest.approx(5.7 + GAP / 2 / PERIOD, abs=1e-6)


def test_power_down_release_never_settles():
    release, down, up = 2.3e-9, 13.5e-9, 15.35e-9
    pulses = [pulse for pulse in sequence(release + 3.2 * PERIOD, 20) if pulse[1] < down]
    pulses += [(start, end, {4: 5, 5: 4}.get(k, k)) for start, end, k in sequence(up + 4.6 * PERIOD, 14)]
    figures = phases.measure(table(pulses, [(release, 30e-9)], 25e-9, power_down=[(down, up)]))
    assert figures["pd_settle_cycles"] == math.inf
    assert figures["settle_cycles"] == pytest.approx(3.2 + GAP / 2 / PERIOD, abs=1e-6)


def test_missing_pd_column_fails():
    columns = power_down_run(3.2, 4.6)
    del columns["v(pd)"]
    with pytest.raises(phases.PhaseError, match="v\\(pd\\)"):
        phases.measure(columns)


def test_pd_never_released_gives_no_settle():
    release = 2.3e-9
    figures = phases.measure(table(sequence(release + 3.2 * PERIOD, 14), [(release, 12.3e-9)], 13e-9))
    assert figures["pd_settle_cycles"] == math.inf
    assert figures["settle_cycles"] == pytest.approx(3.2 + GAP / 2 / PERIOD, abs=1e-6)


def test_pd_released_under_reset_is_no_power_down_release():
    release = 4.3e-9
    columns = table(sequence(release + 3.2 * PERIOD, 14), [(release, 14.3e-9)], 15e-9, power_down=[(1e-9, 3e-9)])
    figures = phases.measure(columns)
    assert figures["pd_settle_cycles"] == math.inf
    assert figures["settle_cycles"] == pytest.approx(3.2 + GAP / 2 / PERIOD, abs=1e-6)


def steady(pulses, release=2.3e-9, stop=13e-9):
    return phases.steady_edges(table(pulses, [(release, stop + 1e-9)], stop))


@pytest.mark.parametrize("count", [14, 17])
def test_steady_edges_on_the_ideal_grid(count):
    # 14 and 17 pulses end the last LO period on different phases
    rises, falls, lo_period = steady(sequence(2.3e-9 + 3.2 * PERIOD, count), stop=2.3e-9 + (3.2 + count / 2 + 0.3) * PERIOD)
    assert lo_period == pytest.approx(5e-9, rel=1e-9)
    for k in range(10):
        assert rises[k] == pytest.approx(k * SLOT + GAP / 2, abs=1e-14)
        assert falls[k] == pytest.approx((k + 1) * SLOT - GAP / 2, abs=1e-14)


def test_steady_edges_late_phase_and_narrow_phase():
    pulses = []
    for start, end, k in sequence(2.3e-9 + 3.2 * PERIOD, 14):
        if k == 6:
            start, end = start + 12e-12, end + 12e-12
        if k == 2:
            start, end = start + 30e-12, end - 10e-12
        pulses.append((start, end, k))
    rises, falls, lo_period = steady(pulses)
    shift = (2 * 12 + 30 - 10) / 20
    assert rises[6] - 6 * SLOT == pytest.approx(20e-12 + 12e-12 - shift * 1e-12, abs=1e-14)
    assert falls[6] - 7 * SLOT == pytest.approx(-20e-12 + 12e-12 - shift * 1e-12, abs=1e-14)
    assert rises[2] - 2 * SLOT == pytest.approx(50e-12 - shift * 1e-12, abs=1e-14)
    assert falls[2] - 3 * SLOT == pytest.approx(-30e-12 - shift * 1e-12, abs=1e-14)
    figures = phases.edge_figures(rises, falls, lo_period)
    assert figures["slot_min"] == pytest.approx(420e-12, abs=1e-14)
    assert figures["slot_max"] == pytest.approx(460e-12, abs=1e-14)
    assert figures["dead_min"] == pytest.approx(28e-12, abs=1e-14)


def test_edge_spread_ignores_the_shared_dead_time():
    slot = 500e-12
    rises = [k * slot + 17e-12 for k in range(10)]
    falls = [(k + 1) * slot - 15e-12 for k in range(10)]
    assert phases.edge_figures(rises, falls, 10 * slot)["spread"] == pytest.approx(0, abs=1e-18)
    # one rise in ten 20 ps late: the rises' spread is 20 ps * sqrt(0.1 * 0.9) = 6 ps, the falls' is 0
    rises[3] += 20e-12
    assert phases.edge_figures(rises, falls, 10 * slot)["spread"] == pytest.approx(6e-12 / 2 ** 0.5, rel=1e-9)
    falls[6] -= 20e-12
    assert phases.edge_figures(rises, falls, 10 * slot)["spread"] == pytest.approx(6e-12, rel=1e-9)


def test_steady_edges_keep_a_small_overlap():
    rises, falls, lo_period = steady(sequence(2.3e-9 + 3.2 * PERIOD, 14, gap=-10e-12))
    assert phases.edge_figures(rises, falls, lo_period)["dead_min"] == pytest.approx(-10e-12, abs=1e-14)


def test_steady_edges_need_a_whole_period_after_settling():
    with pytest.raises(phases.PhaseError, match="fewer than"):
        steady(sequence(2.3e-9 + 3.2 * PERIOD, 11))


def test_steady_edges_missing_column_fails():
    columns = table(sequence(2.3e-9 + 3.2 * PERIOD, 14), [(2.3e-9, 14e-9)], 13e-9)
    del columns["v(rst_n)"]
    with pytest.raises(phases.PhaseError):
        phases.steady_edges(columns)


@pytest.mark.parametrize("narrow_gap", ["wrap", "inside"])
def test_least_dead_time_wherever_it_is(narrow_gap):
    rises = [k * SLOT + 20e-12 for k in range(10)]
    falls = [(k + 1) * SLOT - 20e-12 for k in range(10)]
    if narrow_gap == "wrap":
        falls[9] += 15e-12
    else:
        rises[4] -= 15e-12
    figures = phases.edge_figures(rises, falls, 10 * SLOT)
    assert figures["dead_min"] == pytest.approx(25e-12, abs=1e-15)
    assert figures["slot_max"] == pytest.approx(475e-12, abs=1e-15)
    assert figures["slot_min"] == pytest.approx(460e-12, abs=1e-15)
