import importlib.util
import math
import pathlib

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location(
    "wakeup_post", pathlib.Path(__file__).resolve().parent.parent / "benches" / "wakeup_post.py")
wakeup_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wakeup_post)

SUPPLY = 1.2
DOWN = 3e-6
EDGE = 100e-12
RELEASE = DOWN + EDGE / 2
STOP = 13e-6
STEP = 2e-9
LEVELS = {"a_p": 0.21, "a_n": 0.21, "b_p": 0.21, "b_n": 0.21, "c_p": 0.21, "c_n": 0.21}


def grid(stop=STOP):
    return np.arange(0, stop + STEP / 2, STEP)


def rise(time, final, tau):
    """final times 1 - exp(-t/tau) after the release, zero before it."""
    since = np.clip(time - RELEASE, 0, None)
    return final * (1 - np.exp(-since / tau))


def run(taus=None, fast_fall=1.5e-6, fast=None, stop=STOP, pd=None, reference=0.09, idd=None):
    """Columns as the bench writes them: each current rises from zero after pd falls with its own time constant."""
    time = grid(stop)
    taus = taus or {}
    columns = {"time": time, "v(vdd)": np.full_like(time, SUPPLY)}
    columns["v(pd)"] = pd if pd is not None else np.interp(time, [0, DOWN, DOWN + EDGE, stop], [SUPPLY, SUPPLY, 0, 0])
    if fast is None:
        fast = np.interp(time, [0, RELEASE + fast_fall, RELEASE + fast_fall + 1e-9, stop], [SUPPLY, SUPPLY, 0, 0])
    columns["v(fast)"] = fast
    columns["v(rf_in)"] = rise(time, 0.27, 0.1e-6)
    columns["v(lna_p)"] = SUPPLY - rise(time, 0.32, taus.get("cg", 0.1e-6))
    columns["v(lna_n)"] = SUPPLY - rise(time, 0.42, taus.get("cs", 0.1e-6))
    for name, level in LEVELS.items():
        columns[f"v({name})"] = rise(time, level, taus.get(name, 0.1e-6))
    columns["v(xbias.ref)"] = np.full_like(time, reference + 0.6e-3)
    columns["v(xbias.ref_foot)"] = np.full_like(time, 0.6e-3)
    columns["i(vsup)"] = idd if idd is not None else -np.where(time < DOWN, 0.26e-6, 21e-3)
    return columns


def one_percent(tau):
    return tau * math.log(100) * 1e6


def test_known_settle_of_the_slowest_current():
    figures, failures = wakeup_post.measure(run({"cs": 0.4e-6}, fast_fall=0.5e-6))
    assert failures == []
    assert figures["settle_cs_us"] == pytest.approx(one_percent(0.4e-6), abs=0.005)
    assert figures["settle_cg_us"] == pytest.approx(one_percent(0.1e-6), abs=0.005)
    assert figures["settle_us"] == pytest.approx(one_percent(0.4e-6), abs=0.005)
    assert figures["fast_us"] == pytest.approx(0.5, abs=0.005)
    assert figures["idd_pd_ua"] == pytest.approx(0.26, rel=1e-6)
    assert figures["reference_mv"] == pytest.approx(90, rel=1e-6)


def test_fast_falling_last_sets_the_wake_up():
    figures, failures = wakeup_post.measure(run({"cs": 0.2e-6}, fast_fall=1.5e-6))
    assert failures == []
    assert figures["settle_us"] == pytest.approx(1.5, abs=0.005)


@pytest.mark.parametrize("first, second", [("a_p", "b_n"), ("b_n", "a_p")])
def test_worst_current_in_either_order(first, second):
    figures, _ = wakeup_post.measure(run({first: 0.1e-6, second: 0.3e-6}, fast_fall=0.2e-6))
    assert figures["settle_us"] == pytest.approx(one_percent(0.3e-6), abs=0.005)
    assert figures[f"settle_{second}_us"] > 2.5 * figures[f"settle_{first}_us"]


def test_current_settling_from_above():
    columns = run(fast_fall=0.2e-6)
    since = np.clip(columns["time"] - RELEASE, 0, None)
    columns["v(c_n)"] = 0.21 * (1 + 0.5 * np.exp(-since / 0.3e-6))
    figures, failures = wakeup_post.measure(columns)
    assert failures == []
    assert figures["settle_c_n_us"] == pytest.approx(0.3 * math.log(50), abs=0.005)


def test_fast_that_never_falls_fails_the_row():
    figures, failures = wakeup_post.measure(run(fast=np.full(len(grid()), SUPPLY)))
    assert any("half supply 0 times" in failure for failure in failures)
    assert figures["settle_us"] == pytest.approx((STOP - RELEASE) * 1e6, abs=0.005)


def test_fast_that_rises_again_fails():
    time = grid()
    fast = np.interp(time, [0, 4e-6, 4.001e-6, 6e-6, 6.001e-6, 7e-6, 7.001e-6, STOP],
                     [SUPPLY, SUPPLY, 0, 0, SUPPLY, SUPPLY, 0, 0])
    figures, failures = wakeup_post.measure(run(fast=fast))
    assert any("3 times" in failure for failure in failures)
    assert figures["settle_us"] == pytest.approx((STOP - RELEASE) * 1e6, abs=0.005)


def test_fast_low_at_the_release_fails():
    _, failures = wakeup_post.measure(run(fast=np.zeros(len(grid()))))
    assert any("low at the release" in failure for failure in failures)


def test_current_still_moving_at_the_end_fails():
    figures, failures = wakeup_post.measure(run({"b_p": 3e-6}))
    assert any("b_p still moves" in failure for failure in failures)
    assert figures["settle_us"] == pytest.approx((STOP - RELEASE) * 1e6, abs=0.005)


def test_dead_reference_fails():
    figures, failures = wakeup_post.measure(run(reference=1e-6))
    assert any("not a live current" in failure for failure in failures)
    assert figures["settle_us"] == pytest.approx((STOP - RELEASE) * 1e6, abs=0.005)


def test_power_down_current_that_moves_fails():
    time = grid()
    idd = -np.where(time < DOWN, 0.26e-6 + 0.1e-6 * (time > DOWN - 0.5e-6), 21e-3)
    _, failures = wakeup_post.measure(run(idd=idd))
    assert any("not flat before the release" in failure for failure in failures)


def test_pd_that_falls_other_than_once_raises():
    time = grid()
    with pytest.raises(wakeup_post.WakeupError, match="0 times"):
        wakeup_post.measure(run(pd=np.full_like(time, SUPPLY)))
    twice = np.interp(time, [0, 3e-6, 3.001e-6, 5e-6, 5.001e-6, 6e-6, 6.001e-6, STOP],
                      [SUPPLY, SUPPLY, 0, 0, SUPPLY, SUPPLY, 0, 0])
    with pytest.raises(wakeup_post.WakeupError, match="2 times"):
        wakeup_post.measure(run(pd=twice))


def write(path, columns):
    names = ["time"] + wakeup_post.COLUMNS
    lines = [" ".join(names)] + [" ".join(f"{columns[name][k]:.10e}" for name in names) for k in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "wakeup.txt", run({"cs": 0.4e-6}, fast_fall=0.5e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    wakeup_post.main()
    printed = capsys.readouterr().out
    assert f"settle_us = {one_percent(0.4e-6):.3f}"[:16] in printed


@pytest.mark.parametrize("damage", ["missing", "garbled", "column"])
def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, damage):
    path = tmp_path / "wakeup.txt"
    if damage != "missing":
        write(path, run())
        text = path.read_text().splitlines()
        if damage == "garbled":
            text[5] = text[5].replace("e", "x", 1)
        else:
            text[0] = text[0].replace("v(fast)", "v(slow)")
        path.write_text("\n".join(text) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        wakeup_post.main()
    assert exit_info.value.code not in (0, None)


def test_run_without_signoff_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        wakeup_post.main()
