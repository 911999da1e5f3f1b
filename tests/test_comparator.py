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


# bridge current

MA = 1e-3


def erf_reversals(t, crossings, amplitude, edges, start_high=False):
    """Current between +-amplitude reversing at each crossing with the 20-80 % time given for it."""
    from scipy import special

    current = np.full_like(t, amplitude if start_high else -amplitude)
    direction = -1 if start_high else 1
    for centre, edge in zip(crossings, edges):
        sigma = edge / (2 * special.ndtri(0.8))
        current += direction * amplitude * (1 + special.erf((t - centre) / (sigma * np.sqrt(2))))
        direction = -direction
    return current


def bridge_file(path, scale=1.0, edges=(40 * PS, 50 * PS, 40 * PS, 50 * PS, 60 * PS)):
    """Reversals at 1, 1.5, 2, 3 and 4 ns; only the falling one at 3 ns and the rising one at 4 ns have
    two quiet bits on each side."""
    t = np.arange(0, 5.5e-9, 1 * PS)
    current = scale * erf_reversals(t, [1e-9, 1.5e-9, 2e-9, 3e-9, 4e-9], 15 * MA, edges)
    np.savetxt(path, np.column_stack([t, current]), header="time current", comments="")
    return path


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_bridge_reading_takes_the_quiet_reversals(tmp_path, scale):
    bridge = comparator.read_bridge(bridge_file(tmp_path / "bridge_current.txt", scale))
    assert bridge["amplitude"] == pytest.approx(15 * MA * scale, rel=2e-3)
    # the rising reversal at 4 ns takes 60 ps, the one at 2 ns 40 ps
    assert bridge["reversal"] == pytest.approx(60 * PS, abs=1 * PS)
    axis, rising = bridge["shapes"][1]
    assert rising[0] == pytest.approx(-15 * MA * scale, rel=2e-3)
    assert rising[-1] == pytest.approx(15 * MA * scale, rel=2e-3)
    assert np.interp(0.0, axis, rising) == pytest.approx(0.0, abs=0.01 * MA)
    axis, falling = bridge["shapes"][-1]
    assert falling[0] > 0 > falling[-1]
    assert axis[0] == pytest.approx(-comparator.REVERSAL_BEFORE)
    assert axis[-1] == pytest.approx(comparator.REVERSAL_AFTER)


def test_bridge_reading_of_a_reversed_current_keeps_each_direction(tmp_path):
    path = bridge_file(tmp_path / "bridge_current.txt", -1.0)
    bridge = comparator.read_bridge(path)
    assert bridge["amplitude"] == pytest.approx(15 * MA, rel=2e-3)
    assert bridge["shapes"][1][1][0] < 0 < bridge["shapes"][1][1][-1]
    assert bridge["shapes"][-1][1][0] > 0 > bridge["shapes"][-1][1][-1]


def write_table(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ("0 0\n1e-9 1e-3\n", "header"),
    ("time current\n", "rows"),
    ("time current\n" + "".join(f"{k}e-10 1e-3\n" for k in range(20)) + "0.5e-9 oops\n", "convert"),
    ("time current\n" + "".join(f"{k}e-10\n" for k in range(20)), "rows"),
    ("time current\n" + "".join(f"{k}e-10 nan\n" for k in range(20)), "rows"),
    ("time current\n" + "".join(f"{20 - k}e-10 1e-3\n" for k in range(20)), "increase"),
    ("time current\n" + "".join(f"{k}e-10 1e-3\n" for k in range(20)), "no rising"),
])
def test_bridge_reading_bad_input(tmp_path, text, message):
    with pytest.raises(comparator.spice.SimulationError, match=message):
        comparator.read_bridge(write_table(tmp_path / "bridge_current.txt", text))


def test_bridge_reading_without_a_quiet_reversal(tmp_path):
    t = np.arange(0, 4e-9, 1 * PS)
    current = erf_reversals(t, [1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9], 15 * MA, [50 * PS] * 5)
    np.savetxt(tmp_path / "bridge_current.txt", np.column_stack([t, current]), header="time current", comments="")
    with pytest.raises(comparator.spice.SimulationError, match="quiet"):
        comparator.read_bridge(tmp_path / "bridge_current.txt")


def test_bridge_reading_of_a_missing_file(tmp_path):
    with pytest.raises(comparator.spice.SimulationError, match="not found"):
        comparator.read_bridge(tmp_path / "bridge_current.txt")


def test_link_current_lays_each_reversal_at_its_transition(tmp_path):
    bridge = comparator.read_bridge(bridge_file(tmp_path / "bridge_current.txt"))
    grid = np.arange(0, 6e-9, 1 * PS)
    current, slope = comparator.link_current(grid, np.array([2e-9, 3.5e-9]), np.array([True, False]), False, bridge)
    assert np.interp([1.5e-9, 3e-9, 5e-9], grid, current) == pytest.approx([-15 * MA, 15 * MA, -15 * MA], rel=3e-3)
    rising = comparator.waves.crossings(grid, current, 0.0, 1)
    falling = comparator.waves.crossings(grid, current, 0.0, -1)
    assert rising == pytest.approx([2e-9], abs=0.5 * PS)
    assert falling == pytest.approx([3.5e-9], abs=0.5 * PS)
    low = comparator.waves.crossings(grid, current, -9 * MA, 1)
    high = comparator.waves.crossings(grid, current, 9 * MA, 1)
    assert high[0] - low[0] == pytest.approx(60 * PS, abs=1 * PS)
    # the slope is the derivative of the current
    assert np.trapezoid(slope[grid < 3e-9], grid[grid < 3e-9]) == pytest.approx(30 * MA, rel=3e-3)


def test_link_current_does_not_creep_when_the_swings_differ(tmp_path):
    bridge = comparator.read_bridge(bridge_file(tmp_path / "bridge_current.txt"))
    axis, shape = bridge["shapes"][1]
    bridge["shapes"][1] = (axis, 1.1 * shape + 2 * MA)
    transitions = 1e-9 + 1e-9 * np.arange(20)
    rising = np.arange(20) % 2 == 0
    grid = np.arange(0, 22e-9, 1 * PS)
    current, _ = comparator.link_current(grid, transitions, rising, False, bridge)
    assert current[-1] == pytest.approx(-bridge["amplitude"], rel=1e-6)
    assert np.interp(19.5e-9, grid, current) == pytest.approx(bridge["amplitude"], rel=3e-3)


def test_bridge_bench_needs_one_tran_line(tmp_path, monkeypatch):
    (tmp_path / "tx_hbridge.sp").write_text("tx_hbridge block bench\nvdd vdd 0 {vdd}\n.end\n")
    monkeypatch.setattr(comparator.tx, "BENCHES", tmp_path)
    monkeypatch.setattr(comparator.spice, "run", lambda *arguments: pytest.fail("a deck without its tran ran"))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    corner = comparator.spice.corner_from_env("tt")
    with pytest.raises(comparator.spice.SimulationError, match="tran lines"):
        comparator.bridge_bench(corner, tmp_path / "run", tmp_path / "coils.spice", 1)


# corners

def no_run(*arguments):
    raise AssertionError("a simulation ran")


def test_unknown_corner_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(comparator, "pulse_bench", no_run)
    for name in ("SIGNOFF_CORNER", "CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr("sys.argv", ["comparator.py", "--corner", "xx", "--workdir", str(tmp_path)])
    with pytest.raises(comparator.spice.SimulationError, match="unknown corner"):
        comparator.main()


def test_corner_without_supply_or_temperature_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(comparator, "pulse_bench", no_run)
    monkeypatch.setenv("SIGNOFF_CORNER", "xx")
    monkeypatch.setenv("SIGNOFF_PROCESS", "sf")
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr("sys.argv", ["comparator.py", "--workdir", str(tmp_path)])
    with pytest.raises(comparator.spice.SimulationError, match="has no vdd, temp"):
        comparator.main()


# pulse timing

def test_vertex_reads_a_sampled_peak_between_samples():
    t = np.arange(0, 1e-9, 10 * PS)
    v = 0.3 * np.exp(-0.5 * ((t - 505 * PS) / (40 * PS)) ** 2)
    index = int(np.argmax(v))
    assert v[index] < 0.3 * 0.995
    assert comparator.vertex(t, v, index) == pytest.approx(0.3, rel=5e-4)
    assert comparator.vertex(t, -v, index) == pytest.approx(-v[index])
    assert comparator.vertex(t, v, 0) == pytest.approx(v[0])


def test_half_height_centre_of_a_skewed_pulse():
    t = np.arange(0, 2e-9, 1 * PS)
    # rises over 100 ps to its peak at 1 ns, falls over 300 ps
    v = -0.1 * np.interp(t, [0.9e-9, 1.0e-9, 1.3e-9], [0.0, 1.0, 0.0])
    centre = comparator.half_height_centre(t, v, 1.0e-9, -0.1)
    assert centre == pytest.approx((0.95e-9 + 1.15e-9) / 2, abs=0.5 * PS)
    with pytest.raises(ValueError, match="half-height"):
        comparator.half_height_centre(t, np.where(t < 1e-9, -0.1, v), 1.0e-9, -0.1)


def test_quiet_plan_alternates_one_pitch_apart():
    times, signs = comparator.quiet_plan(4)
    assert np.allclose(np.diff(times), comparator.PULSE_PITCH)
    assert times[0] == comparator.PULSE_FIRST
    assert list(signs) == [1, -1, 1, -1]


def test_quiet_toggles_keep_the_first_pulse_apart():
    times, _ = comparator.quiet_plan(4)
    edges = np.array([times[0] + 0.3e-9, times[2] + 0.2e-9, times[2] + 0.4e-9])
    directions = np.array([1, -1, 1])
    assert comparator.quiet_toggles(times, edges, directions) == (1, 2)
    # a late toggle of the first pulse counts against the second
    assert comparator.quiet_toggles(times, np.array([times[1] - 0.2e-9]), np.array([1])) == (0, 1)


def test_quiet_toggles_of_a_held_comparator():
    times, _ = comparator.quiet_plan(16)
    assert comparator.quiet_toggles(times, np.array([]), np.array([], dtype=int)) == (0, 0)
