import numpy as np
import pytest

from benches import comparator

PS = 1e-12
LEVELS = np.arange(20.0, 110.1, 5.0) * 1e-3


def ladder(positive, negative, levels=LEVELS, delay=200 * PS):
    """A comparator that toggles on every trial at or above its threshold for that sign, and on every
    preset that finds it in the other state."""
    times, kinds, signs, targets = comparator.search_plan(levels)
    pulses = [{"time": time + 30 * PS, "peak": sign * target} for time, sign, target in zip(times, signs, targets)]
    threshold = {1: positive, -1: negative}
    edges, directions, before = [], [], []
    state = -1
    for time, kind, sign, target in zip(times, kinds, signs, targets):
        if kind == "trial":
            before.append(0 if state < 0 else 1)
            toggles = target >= threshold[sign] - 1e-9
        else:
            toggles = state != sign
        if toggles:
            edges.append(time + delay)
            directions.append(sign)
            state = sign
    return times, kinds, signs, pulses, np.array(edges), np.array(directions), before


def test_search_plan_presets_each_trial_from_the_other_side():
    times, kinds, signs, targets = comparator.search_plan(LEVELS)
    assert len(times) == 4 * len(LEVELS)
    assert kinds[:4] == ["preset", "trial", "preset", "trial"]
    assert list(signs[:4]) == [-1, 1, 1, -1]
    assert np.allclose(np.diff(times), comparator.PULSE_PITCH)
    trials = np.array(kinds) == "trial"
    assert np.allclose(targets[trials][::2], LEVELS)
    assert np.allclose(targets[~trials], comparator.SEARCH_PRESET)


def test_search_finds_each_sign_and_the_worst_of_both():
    found = comparator.search_results(*ladder(52e-3, 41e-3))
    assert found["ignore_pos_mv"] == pytest.approx(50.0)
    assert found["catch_pos_mv"] == pytest.approx(55.0)
    assert found["ignore_neg_mv"] == pytest.approx(40.0)
    assert found["catch_neg_mv"] == pytest.approx(45.0)
    assert found["ignore_mv"] == pytest.approx(50.0)
    assert found["catch_mv"] == pytest.approx(45.0)
    assert found["pulse_threshold_mv"] == pytest.approx(47.5)
    assert found["pulse_offset_mv"] == pytest.approx(5.0)


def test_search_offset_sign_follows_the_weaker_polarity():
    found = comparator.search_results(*ladder(41e-3, 52e-3))
    assert (found["ignore_mv"], found["catch_mv"]) == pytest.approx((50.0, 45.0))
    assert found["pulse_offset_mv"] == pytest.approx(-5.0)


def test_search_threshold_scales_with_the_comparator():
    low = comparator.search_results(*ladder(36e-3, 36e-3))
    high = comparator.search_results(*ladder(72e-3, 72e-3))
    assert low["pulse_threshold_mv"] == pytest.approx(37.5)
    assert high["pulse_threshold_mv"] == pytest.approx(72.5)


def test_search_wrong_direction_is_missed_but_toggled():
    times, kinds, signs, pulses, edges, directions, before = ladder(52e-3, 41e-3)
    # a spurious falling edge on the 30 mv positive trial
    trial = [index for index, kind in enumerate(kinds) if kind == "trial"][4]
    assert signs[trial] == 1 and pulses[trial]["peak"] == pytest.approx(0.03)
    order = np.searchsorted(edges, times[trial] + 100 * PS)
    edges = np.insert(edges, order, times[trial] + 100 * PS)
    directions = np.insert(directions, order, -1)
    found = comparator.search_results(times, kinds, signs, pulses, edges, directions, before)
    assert found["catch_mv"] == pytest.approx(30.0)
    assert found["ignore_pos_mv"] == pytest.approx(50.0)


def test_search_of_a_bracketed_window_says_so():
    assert comparator.search_results(*ladder(52e-3, 41e-3))["search_bracketed"] == 1


@pytest.mark.parametrize("positive, negative", [(52e-3, 1e-3), (1e-3, 52e-3)])
def test_search_with_every_trial_of_one_sign_caught(positive, negative):
    found = comparator.search_results(*ladder(positive, negative))
    weak, strong = ("pos", "neg") if positive > negative else ("neg", "pos")
    assert found["search_bracketed"] == 0
    assert found[f"ignore_{weak}_mv"] == pytest.approx(50.0)
    assert f"ignore_{strong}_mv" not in found
    assert found[f"catch_{strong}_mv"] == pytest.approx(20.0)
    assert (found["ignore_mv"], found["catch_mv"]) == pytest.approx((50.0, 20.0))
    assert "pulse_threshold_mv" not in found and "pulse_offset_mv" not in found


def test_search_with_no_trial_of_one_sign_caught():
    found = comparator.search_results(*ladder(1.0, 41e-3))
    assert found["search_bracketed"] == 0
    assert "catch_pos_mv" not in found
    assert found["ignore_pos_mv"] == pytest.approx(110.0)
    assert (found["ignore_mv"], found["catch_mv"]) == pytest.approx((110.0, 45.0))


def test_search_bad_input():
    times, kinds, signs, pulses, edges, directions, before = ladder(52e-3, 41e-3)
    wrong = list(before)
    wrong[0] = 1
    with pytest.raises(ValueError, match="preset left"):
        comparator.search_results(times, kinds, signs, pulses, edges, directions, wrong)
    with pytest.raises(ValueError, match="levels ahead"):
        comparator.search_results(times, kinds, signs, pulses, edges, directions, before[:-1])
    with pytest.raises(ValueError, match="no trial"):
        comparator.search_results(times[:1], kinds[:1], signs[:1], pulses[:1], edges, directions, [])


def test_pulses_only_sums_misses_and_false_toggles(monkeypatch, tmp_path, capsys):
    def not_run(*arguments):
        raise AssertionError("the pulse train alone was asked for")

    counted = {"missed_pulses": 3, "false_toggles": 2}
    monkeypatch.setattr(comparator.coil, "write_netlist", lambda path, corner: {})
    monkeypatch.setattr(comparator, "pulse_bench", lambda *arguments: (dict(counted), 1.0))
    monkeypatch.setattr(comparator, "link_bench", not_run)
    monkeypatch.setattr(comparator, "search_bench", not_run)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr("sys.argv", ["comparator.py", "--corner", "tt", "--pulses-only",
                                     "--workdir", str(tmp_path)])
    comparator.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["wrong_toggles"]) == 5
    assert float(printed["missed_pulses"]) == 3
    assert "link_extra_toggles" not in printed


def test_held_low_reads_the_level_at_the_instant():
    time = np.linspace(0, 2e-9, 201)
    falling = np.where(time < 1e-9, 1.8, 0.0)
    assert comparator.held_low(time, falling, 1.8, 1.5e-9)
    assert not comparator.held_low(time, falling, 1.8, 0.5e-9)
    assert not comparator.held_low(time, 1.8 - falling, 1.8, 1.5e-9)
    # midway is not low
    assert not comparator.held_low(time, np.full_like(time, 0.9), 1.8, 1.5e-9)


@pytest.mark.parametrize("time, wave, instant", [
    ([], [], 1e-9),
    ([0.0, 1e-9], [0.0], 0.5e-9),
    ([0.0, 1e-9], [0.0, 0.0], 2e-9),
])
def test_held_low_bad_input(time, wave, instant):
    with pytest.raises(ValueError):
        comparator.held_low(time, wave, 1.8, instant)
