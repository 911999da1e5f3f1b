import re

import numpy as np
import pytest

from benches.blocks import rxdigital
from waves import pwl

VDD = 1.8
PS = 1e-12
PERIOD = 1e-9


def clock(t, clocks, edge=20 * PS):
    times = np.ravel(np.column_stack([clocks, clocks + PERIOD / 2]))
    levels = np.tile([1.0, 0.0], clocks.size)
    return pwl(t, 0.0, times, levels, edge) * VDD


def decision_waves(instants, bands, memory=None, offsets=None, delay=90 * PS):
    """One data edge a cycle, rising first, and a q that takes the new bit before each direction's instant.

    The instant lies memory / 2 later when q already rests at the new bit, and memory / 2 earlier
    when it rests at the old one. Inside a band of the given width around the instant q pulses
    away from its level and back.
    """
    memory = memory or {0: 0.0, 1: 0.0}
    if offsets is None:
        centres = {bit: round(instants[bit] / PS) * PS for bit in (0, 1)}
        ranges = {bit: (centres[bit] - 3 * PS, centres[bit] + 3 * PS) for bit in (0, 1)}
        offsets = rxdigital.fine_sweep(ranges, {0: 0.0, 1: 0.0}, 1 * PS, 15 * PS)
    clocks = 1e-9 + PERIOD * np.arange(offsets.size)
    t = np.arange(0, clocks[-1] + 2 * PERIOD, 1 * PS)
    news = (np.arange(offsets.size) + 1) % 2
    d = pwl(t, 0, clocks + offsets, news, 40 * PS) * VDD

    q_times, q_levels, state = [], [], 0
    for moment, offset, new in zip(clocks, offsets, news):
        instant = instants[new] + (0.5 if state == new else -0.5) * memory[new]
        band = bands[new]
        if offset < instant - band / 2:
            events = [new]
        elif offset <= instant + band / 2:
            events = [1 - state, state]
        else:
            events = [1 - new]
        for count, level in enumerate(events):
            if level != state or len(events) > 1:
                q_times.append(moment + (count + 1) * delay)
                q_levels.append(level)
                state = level
    q = pwl(t, 0, q_times, q_levels, 20 * PS) * VDD
    return t, clock(t, clocks), d, q, offsets


def expected(offsets, bit, earliest, latest):
    """Last offset of a direction's cycles before earliest and first after latest."""
    chosen = offsets[(np.arange(offsets.size) + 1) % 2 == bit]
    return chosen[chosen < earliest].max(), chosen[chosen > latest].min()


CASES = [
    ({1: 20.3 * PS, 0: -10.6 * PS}, {1: 6.4 * PS, 0: 2.2 * PS}),
    ({1: -10.6 * PS, 0: 20.3 * PS}, {1: 2.2 * PS, 0: 6.4 * PS}),
]


@pytest.mark.parametrize("instants, bands", CASES)
def test_decision_known_answer(instants, bands):
    *waves, offsets = decision_waves(instants, bands)
    result = rxdigital.sampler_decision(*waves, VDD, PERIOD, 1 * PS)
    for bit, name in ((1, "rise"), (0, "fall")):
        start, stop = expected(offsets, bit, instants[bit] - bands[bit] / 2, instants[bit] + bands[bit] / 2)
        assert result[f"instant_{name}"] == pytest.approx(0.5 * (start + stop), abs=0.05 * PS)
        assert result[f"window_{name}"] == pytest.approx(stop - start, abs=0.05 * PS)
        assert bands[bit] <= result[f"window_{name}"] <= bands[bit] + 2 * PS
        assert result[f"memory_{name}"] == pytest.approx(0, abs=0.05 * PS)
    assert result["step"] == pytest.approx(1 * PS, rel=1e-3)


@pytest.mark.parametrize("memory", [{1: 8 * PS, 0: -3 * PS}, {1: -3 * PS, 0: 8 * PS}])
def test_decision_memory_widens_the_window(memory):
    instants, bands = {1: 20.3 * PS, 0: 5.2 * PS}, {1: 0.0, 0: 0.0}
    *waves, offsets = decision_waves(instants, bands, memory)
    result = rxdigital.sampler_decision(*waves, VDD, PERIOD, 1 * PS)
    for bit, name in ((1, "rise"), (0, "fall")):
        shift = abs(memory[bit]) / 2
        start, stop = expected(offsets, bit, instants[bit] - shift, instants[bit] + shift)
        assert result[f"window_{name}"] == pytest.approx(stop - start, abs=0.05 * PS)
        assert result[f"memory_{name}"] == pytest.approx(memory[bit], abs=1 * PS)
        assert result[f"instant_{name}"] == pytest.approx(instants[bit], abs=1 * PS)


def test_decision_without_band_is_one_step():
    *waves, _ = decision_waves({1: 5.5 * PS, 0: 15.5 * PS}, {1: 0, 0: 0})
    result = rxdigital.sampler_decision(*waves, VDD, PERIOD, 1 * PS)
    assert result["window_rise"] == pytest.approx(1 * PS, abs=0.05 * PS)
    assert result["window_fall"] == pytest.approx(1 * PS, abs=0.05 * PS)
    assert result["instant_rise"] == pytest.approx(5.5 * PS, abs=0.05 * PS)
    assert result["instant_fall"] == pytest.approx(15.5 * PS, abs=0.05 * PS)


def test_fine_sweep_tries_both_histories_in_source_offsets():
    ranges = {1: (30 * PS, 36 * PS), 0: (10 * PS, 12 * PS)}
    lag = {1: 120 * PS, 0: 100 * PS}
    offsets = rxdigital.fine_sweep(ranges, lag, 1 * PS, 5 * PS)
    # 6 ps of the wider range and 5 ps of margin each side
    assert offsets.size == 2 + 4 * 17 + 1 + 4 * 17
    falling, rising = offsets[3:71:2], offsets[72::2]
    assert np.allclose(falling, np.repeat(11 * PS + 1 * PS * np.arange(-8, 9), 2) - lag[0])
    assert np.allclose(rising, np.repeat(33 * PS + 1 * PS * np.arange(-8, 9), 2) - lag[1])
    assert np.allclose(offsets[2:70:2], np.tile([rxdigital.EARLY, rxdigital.LATE], 17) - lag[1])
    assert np.allclose(offsets[71::2], np.tile([rxdigital.EARLY, rxdigital.LATE], 17) - lag[0])
    assert offsets[70] == rxdigital.LEAD[0]


def test_decision_swapped_data_or_clock_edge_fails():
    t, ck, d, q, _ = decision_waves(*CASES[0])
    with pytest.raises(ValueError, match="does not cross"):
        rxdigital.sampler_decision(t, ck, VDD - d, q, VDD, PERIOD, 1 * PS)
    with pytest.raises(ValueError):
        rxdigital.sampler_decision(t, VDD - ck, d, q, VDD, PERIOD, 1 * PS)


def test_decision_garbled_input_fails():
    t, ck, d, q, _ = decision_waves(*CASES[0])
    with pytest.raises(ValueError, match="does not cross"):
        rxdigital.sampler_decision(t, ck, d, np.zeros_like(q), VDD, PERIOD, 1 * PS)
    with pytest.raises(ValueError, match="does not cross"):
        rxdigital.sampler_decision(t, ck, d, np.full_like(q, VDD / 2), VDD, PERIOD, 1 * PS)
    with pytest.raises(ValueError):
        rxdigital.sampler_decision(t, ck, d, q[:-3], VDD, PERIOD, 1 * PS)
    with pytest.raises(ValueError, match="too few"):
        rxdigital.sampler_decision(t, ck, np.zeros_like(d), q, VDD, PERIOD, 1 * PS)


def test_decision_sweep_that_misses_the_instant_fails():
    offsets = np.repeat(30 * PS + 1 * PS * np.arange(40), 2)
    *waves, _ = decision_waves(*CASES[0], offsets=offsets)
    with pytest.raises(ValueError, match="does not cross|lacks one"):
        rxdigital.sampler_decision(*waves, VDD, PERIOD, 1 * PS)


def test_decision_sweep_with_one_history_fails():
    offsets = np.repeat(-40 * PS + 1 * PS * np.arange(80), 2)
    *waves, _ = decision_waves(*CASES[0], offsets=offsets)
    with pytest.raises(ValueError, match="does not cross"):
        rxdigital.sampler_decision(*waves, VDD, PERIOD, 1 * PS)


def test_decision_window_takes_every_wrong_cycle():
    offsets = np.array([-3, -2, -1, 0, 1, 2, 3, 4], dtype=float)
    new = np.ones(8, dtype=int)
    # a stray old bit at -2 and an undecided cycle at 2 both widen the range
    outcome = np.array([1, 0, 1, 1, 0, -1, 0, 0])
    both = np.concatenate([offsets, offsets])
    bits = np.concatenate([new, 1 - new])
    outcomes = np.concatenate([outcome, 1 - np.where(outcome < 0, 0, outcome)])
    ranges = rxdigital.decision_window(both, bits, outcomes)
    assert ranges[1] == (-3.0, 3.0)
    assert ranges[0] == (-3.0, 1.0)
    # a right and a wrong cycle at one offset leave that offset uncertain
    tied = rxdigital.decision_window([-2, -1, -1, 0, 1, -2, -1, 0, 1], [1, 1, 1, 1, 1, 0, 0, 0, 0],
                                     [1, 1, 0, 0, 0, 0, 0, 1, 1])
    assert tied == {1: (-2.0, 0.0), 0: (-1.0, 0.0)}
    with pytest.raises(ValueError, match="differ in length"):
        rxdigital.decision_window(both, bits[:-1], outcomes)


def test_outcomes_flag_glitch_and_unsettled_q():
    t = np.arange(0, 5e-9, 1 * PS)
    clocks = np.array([1e-9, 2e-9, 3e-9])
    # clean rise in the first cycle, a glitch in the second, stuck at mid-supply in the third
    q = np.interp(t, [0, 1.09e-9, 1.11e-9, 2.09e-9, 2.11e-9, 2.19e-9, 2.21e-9, 3.09e-9, 3.11e-9, 5e-9],
                  [0, 0, VDD, VDD, 0, 0, VDD, VDD, VDD / 2, VDD / 2])
    outcome, delay, before = rxdigital.sampler_outcomes(t, q, VDD, clocks, PERIOD)
    assert list(outcome) == [1, -1, -1]
    assert delay[0] == pytest.approx(100 * PS, abs=0.01 * PS)
    assert np.isnan(delay[1]) and np.isnan(delay[2])
    assert list(before) == [0, 1, 1]


@pytest.mark.parametrize("rise, fall", [(60 * PS, 100 * PS), (100 * PS, 60 * PS)])
def test_data_edge_20_80_each_direction(rise, fall):
    t = np.arange(0, 6e-9, 1 * PS)
    d = np.interp(t, [0, 1e-9, 1e-9 + rise, 3e-9, 3e-9 + fall, 6e-9], [0, 0, VDD, VDD, 0, 0])
    assert rxdigital.data_edge_20_80(t, d, VDD) == pytest.approx((0.6 * rise, 0.6 * fall), rel=1e-3)
    with pytest.raises(ValueError, match="one direction"):
        rxdigital.data_edge_20_80(t[:2500], d[:2500], VDD)


def pwl_points(text, name):
    body = re.search(rf"^v{name} \S+ 0 pwl\((.*)\)$", text, re.M).group(1)
    values = np.array(body.split(), dtype=float)
    return values[0::2], values[1::2]


def test_stimulus_edges_and_complement():
    offsets = np.array([-100 * PS, 30 * PS, 0.0, -250 * PS])
    text = rxdigital.sampler_stimulus(offsets, 1e-9, PERIOD, 60 * PS, VDD)
    times, levels = pwl_points(text, "din")
    other_times, other_levels = pwl_points(text, "dbin")
    assert np.array_equal(times, other_times)
    assert np.allclose(levels + other_levels, VDD)
    centres = 0.5 * (times[1::2] + times[2::2])
    assert centres == pytest.approx(1e-9 + PERIOD * np.arange(4) + offsets, abs=1e-15)
    assert list(levels[2::2]) == [VDD, 0, VDD, 0]
    assert levels[0] == 0
    with pytest.raises(ValueError, match="overlap"):
        rxdigital.sampler_stimulus(np.array([400 * PS, -560 * PS]), 1e-9, PERIOD, 60 * PS, VDD)


def test_complement_check():
    t, ck, d, q, _ = decision_waves(*CASES[0])
    rxdigital.check_complement(t, d, VDD - d, VDD, PERIOD)
    with pytest.raises(ValueError, match="not complementary"):
        rxdigital.check_complement(t, d, d, VDD, PERIOD)
    late = np.interp(t - 0.2 * PERIOD, t, VDD - d)
    with pytest.raises(ValueError, match="not complementary"):
        rxdigital.check_complement(t, d, late, VDD, PERIOD)
    with pytest.raises(ValueError, match="edge count"):
        rxdigital.check_complement(t, d, np.full_like(d, VDD), VDD, PERIOD)


@pytest.mark.parametrize("late", [5 * PS, -5 * PS])
def test_crossing_skew_known_answer(late):
    t = np.arange(0, 6e-9, 0.5 * PS)
    # a 60 ps edge meets a 20 ps edge that is late by the given time at 3/4 of it, or 1/4 the other way round
    d = np.interp(t, [0, 1.97e-9, 2.03e-9, 3.99e-9, 4.01e-9, 6e-9], [0, 0, VDD, VDD, 0, 0])
    db = np.interp(t - late, [0, 1.99e-9, 2.01e-9, 3.97e-9, 4.03e-9, 6e-9], [VDD, VDD, 0, 0, VDD, VDD])
    skew = rxdigital.crossing_skew(t, d, db, VDD, PERIOD)
    assert skew[1] == pytest.approx(-late * 3 / 4, abs=0.05 * PS)
    assert skew[0] == pytest.approx(-late / 4, abs=0.05 * PS)
    assert rxdigital.crossing_skew(t, d, db, VDD, PERIOD, [2.05e-9, 3.9e-9]) == skew
    with pytest.raises(ValueError, match="one direction"):
        rxdigital.crossing_skew(t, d, db, VDD, PERIOD, [2.1e-9])
    with pytest.raises(ValueError, match="one direction"):
        rxdigital.crossing_skew(t, d, d, VDD, PERIOD)
    with pytest.raises(ValueError, match="do not cross"):
        rxdigital.crossing_skew(t, d, np.interp(t - 0.3 * PERIOD, t, db), VDD, PERIOD)


def test_decision_memory_beyond_the_grid_fails():
    *waves, _ = decision_waves({1: 20.3 * PS, 0: 5.2 * PS}, {1: 0.0, 0: 0.0}, {1: 50 * PS, 0: 0.0})
    with pytest.raises(ValueError, match="does not bracket"):
        rxdigital.sampler_decision(*waves, VDD, PERIOD, 1 * PS)
