import numpy as np
import pytest

from benches import comparator
from benches.blocks import pi, rx, rxdigital, tx
from thocs import measure, spice
from waves import pwl

VDD = 1.8
PS = 1e-12


def ramp_centre(crossing, level, rising, width, vdd=VDD):
    """Centre of a full-swing linear ramp that passes level at crossing."""
    fraction = level / vdd - 0.5
    return crossing - (fraction if rising else -fraction) * width


# tx helpers

def test_first_after_and_nearest_before():
    times = np.array([1.0, 2.0, 3.0])
    assert list(tx.first_after(times, np.array([0.5, 1.0, 2.5]))) == [1.0, 1.0, 3.0]
    assert list(tx.nearest_before(times, np.array([1.0, 2.5, 9.0]))) == [1.0, 2.0, 3.0]
    with pytest.raises(ValueError, match="later"):
        tx.first_after(times, np.array([3.5]))
    with pytest.raises(ValueError, match="earlier"):
        tx.nearest_before(times, np.array([0.5]))


def test_transitions_skip_flush_bits():
    index, directions = tx.transitions(np.array([1, 0, 0, 1, 1, 0, 1]))
    assert list(index) == [3, 5, 6]
    assert list(directions) == [1, -1, 1]


def test_edge_20_80_each_direction():
    t = np.arange(0, 3e-9, 1 * PS)
    v = np.interp(t, [0, 1e-9, 1.1e-9, 2e-9, 2.2e-9, 3e-9], [-10e-3, -10e-3, 15e-3, 15e-3, -10e-3, -10e-3])
    starts = np.array([0.5e-9, 1.5e-9])
    assert tx.edge_20_80(t, v, -10e-3, 15e-3, starts, [1, -1]) == pytest.approx([60 * PS, 120 * PS], rel=1e-6)
    assert tx.edge_20_80(t, v, -10e-3, 15e-3, starts[:1], [-1]) == pytest.approx([120 * PS], rel=1e-6)
    with pytest.raises(ValueError):
        tx.edge_20_80(t, v, -10e-3, 15e-3, starts[1:], [1])


# tx benches

def clock_pair(t, vdd=VDD):
    """ck and ckb whose difference crosses zero 20 ps before each bit's nominal launch."""
    ck = vdd / 2 * (1 + np.sin(np.pi * (t - tx.FIRST_BIT + 20 * PS) / tx.UI))
    return ck, vdd - ck


def launches(bits):
    index = np.nonzero(np.diff(bits))[0] + 1
    index = index[index >= tx.FLUSH_BITS]
    return index, np.where(bits[index] == 1, 1, -1), tx.FIRST_BIT - 20 * PS + index * tx.UI


def mux_waves(delays, weak=()):
    bits = tx.bits_of("tx_mux2")
    t = np.arange(0, tx.FIRST_BIT + (bits.size + 2) * tx.UI, 1 * PS)
    ck, ckb = clock_pair(t)
    index, directions, launch = launches(bits)
    q_times = launch + np.array([delays["q", direction] for direction in directions])
    qb_times = launch + np.array([delays["qb", -direction] for direction in directions])
    q = pwl(t, VDD * bits[0], q_times, VDD * bits[index], 20 * PS)
    qb = pwl(t, VDD * (1 - bits[0]), qb_times, VDD * (1 - bits[index]), 20 * PS)

    # a weak bit sits at half supply mid-bit without making an edge
    for name, bit in weak:
        middle = tx.FIRST_BIT - 20 * PS + bit * tx.UI + 325 * PS
        (q if name == "q" else qb)[np.abs(t - middle) < 100 * PS] = VDD / 2
    return {"time": t, "v(ck)": ck, "v(ckb)": ckb, "v(q)": q, "v(qb)": qb}


MUX_DELAYS = [
    {("q", 1): 90 * PS, ("q", -1): 70 * PS, ("qb", 1): 80 * PS, ("qb", -1): 60 * PS},
    {("q", 1): 60 * PS, ("q", -1): 80 * PS, ("qb", 1): 70 * PS, ("qb", -1): 95 * PS},
]


@pytest.mark.parametrize("delays", MUX_DELAYS)
def test_mux_clock_to_q(delays):
    figures = tx.mux_from_waves(mux_waves(delays), VDD)
    assert figures["mux_clk_q_ps"] == pytest.approx(max(delays.values()) / PS, abs=0.01)
    assert figures["mux_clk_q_min_ps"] == pytest.approx(min(delays.values()) / PS, abs=0.01)
    assert figures["mux_errors"] == 0
    assert figures["mux_bits"] == len(tx.PATTERN["tx_mux2"]) - tx.FLUSH_BITS


def test_mux_errors_count_bits_not_outputs():
    delays = MUX_DELAYS[0]
    assert tx.mux_from_waves(mux_waves(delays, weak=[("q", 9)]), VDD)["mux_errors"] == 1
    assert tx.mux_from_waves(mux_waves(delays, weak=[("q", 9), ("qb", 9)]), VDD)["mux_errors"] == 1
    assert tx.mux_from_waves(mux_waves(delays, weak=[("q", 9), ("qb", 14)]), VDD)["mux_errors"] == 2
    last = len(tx.PATTERN["tx_mux2"]) - 1
    assert tx.mux_from_waves(mux_waves(delays, weak=[("qb", tx.FLUSH_BITS), ("q", last)]), VDD)["mux_errors"] == 2


def test_mux_bad_input():
    waves = mux_waves(MUX_DELAYS[0])
    with pytest.raises(KeyError):
        tx.mux_from_waves({name: value for name, value in waves.items() if name != "v(qb)"}, VDD)
    waves["v(q)"] = np.zeros_like(waves["v(q)"])
    with pytest.raises(ValueError):
        tx.mux_from_waves(waves, VDD)


# gate ramp widths by gate and its own direction, 20-80 % is 0.6 of each
GATE_WIDTHS = {
    ("pa", -1): 80 * PS, ("pa", 1): 50 * PS,
    ("na", 1): 70 * PS, ("na", -1): 40 * PS,
    ("pb", 1): 60 * PS, ("pb", -1): 90 * PS,
    ("nb", -1): 30 * PS, ("nb", 1): 100 * PS,
}

# time after launch at which each gate passes its conduction threshold, by direction of a
GATE_CROSSINGS = {
    (1, "na"): 100 * PS, (1, "pa"): 130 * PS, (1, "pb"): 110 * PS, (1, "nb"): 150 * PS,
    (-1, "pa"): 100 * PS, (-1, "na"): 125 * PS, (-1, "nb"): 105 * PS, (-1, "pb"): 140 * PS,
}
Q_DELAY = 50 * PS


def predriver_waves(crossings):
    bits = tx.bits_of("tx_predriver")
    t = np.arange(0, tx.FIRST_BIT + (bits.size + 2) * tx.UI, 1 * PS)
    ck, ckb = clock_pair(t)
    index, directions, launch = launches(bits)
    waves = {"time": t, "v(ck)": ck, "v(ckb)": ckb}
    waves["v(q)"] = pwl(t, VDD * bits[0], launch + Q_DELAY, VDD * bits[index], 20 * PS)
    waves["v(qb)"] = VDD - waves["v(q)"]
    centres = {}
    for gate in ("pa", "na", "pb", "nb"):
        level = tx.NFET_ON_V if gate[0] == "n" else VDD - tx.PFET_ON_BELOW_VDD_V
        follows_a = gate[1] == "b"
        times, levels = [], []
        for start, direction in zip(launch, directions):
            sense = direction if follows_a else -direction
            width = GATE_WIDTHS[gate, sense]
            begin = ramp_centre(start + crossings[direction, gate], level, sense > 0, width) - width / 2
            times += [begin, begin + width]
            levels += [VDD * (sense < 0), VDD * (sense > 0)]
            centres.setdefault(gate, []).append(begin + width / 2)
        first = VDD * (bits[0] if follows_a else 1 - bits[0])
        waves[f"v({gate})"] = np.interp(t, [t[0]] + times + [t[-1]], [first] + levels + [levels[-1]])
    return waves, launch, centres


def test_predriver_edges_take_the_slower_direction():
    waves, _, _ = predriver_waves(GATE_CROSSINGS)
    figures = tx.predriver_from_waves(waves, VDD)
    for gate in ("pa", "na", "pb", "nb"):
        slowest = max(GATE_WIDTHS[gate, 1], GATE_WIDTHS[gate, -1])
        assert figures[f"pre_{gate}_edge_ps"] == pytest.approx(0.6 * slowest / PS, abs=0.01)
    assert figures["pre_edge_ps"] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("change, expected", [
    ({}, 25.0),
    ({(1, "pa"): 110 * PS}, 10.0),
    ({(1, "nb"): 112 * PS}, 2.0),
    ({(-1, "pb"): 90 * PS}, -15.0),
    ({(1, "pa"): 80 * PS}, -20.0),
])
def test_predriver_nonoverlap_keeps_sign(change, expected):
    waves, _, _ = predriver_waves({**GATE_CROSSINGS, **change})
    assert tx.predriver_from_waves(waves, VDD)["pre_nonoverlap_ps"] == pytest.approx(expected, abs=0.01)


def test_predriver_delay_from_a_to_nb():
    waves, launch, centres = predriver_waves(GATE_CROSSINGS)
    expected = np.mean(np.array(centres["nb"]) - (launch + Q_DELAY)) / PS
    assert tx.predriver_from_waves(waves, VDD)["pre_delay_ps"] == pytest.approx(expected, abs=0.01)
    assert 50 < expected < 117


def test_predriver_missing_gate():
    waves, _, _ = predriver_waves(GATE_CROSSINGS)
    del waves["v(pb)"]
    with pytest.raises(KeyError):
        tx.predriver_from_waves(waves, VDD)


def bridge_waves(positive, negative, widths, delays, supplies=(1e-3, 2e-3, 3e-3), scales=None):
    """Bridge current of +positive for a one and -negative for a zero, reversing linearly.

    scales, if given, multiplies the level of each run (the run before the first transition first).
    """
    bits = tx.bits_of("tx_hbridge")
    t = np.arange(0, tx.FIRST_BIT + (bits.size + 3) * tx.UI, 1 * PS)
    ck, ckb = clock_pair(t)
    index, directions, launch = launches(bits)
    if scales is None:
        scales = np.ones(index.size + 1)
    xs, ys = [t[0]], [(-negative if bits[0] == 0 else positive) * scales[0]]
    for run, (start, direction) in enumerate(zip(launch, directions)):
        before, after = (-negative, positive) if direction > 0 else (positive, -negative)
        before, after = before * scales[run], after * scales[run + 1]
        width = widths[direction]
        begin = start + delays[direction] - width * before / (before - after)
        xs += [begin, begin + width]
        ys += [before, after]
    waves = {"time": t, "v(ck)": ck, "v(ckb)": ckb, "i(vsense)": np.interp(t, xs + [t[-1]], ys + [ys[-1]])}
    for name, current in zip(("i(vmux)", "i(vpre)", "i(vbr)"), supplies):
        waves[name] = np.full(t.size, current)
    return waves


@pytest.mark.parametrize("positive, negative", [(15e-3, 12e-3), (12e-3, 15e-3)])
def test_bridge_current_is_the_weaker_direction(positive, negative):
    waves = bridge_waves(positive, negative, {1: 80 * PS, -1: 120 * PS}, {1: 150 * PS, -1: 110 * PS})
    figures, _ = tx.bridge_from_waves(waves)
    assert figures["bridge_current_ma"] == pytest.approx(12.0, rel=1e-6)
    assert figures["bridge_current_pos_ma"] == pytest.approx(positive * 1e3, rel=1e-6)
    assert figures["bridge_current_neg_ma"] == pytest.approx(-negative * 1e3, rel=1e-6)
    assert figures["bridge_didt_ma_per_ps"] == pytest.approx(27e-3 / 80e-12 * 1e-9, rel=1e-6)


def test_bridge_current_takes_the_weakest_run():
    index, directions, _ = launches(tx.bits_of("tx_hbridge"))
    scales = 1 + 0.05 * (np.arange(index.size + 1) % 5)
    figures, _ = tx.bridge_from_waves(bridge_waves(15e-3, 12e-3, {1: 80 * PS, -1: 120 * PS},
                                                   {1: 150 * PS, -1: 110 * PS}, scales=scales))

    # runs of three bits or more that end in a transition
    long = np.nonzero(np.diff(index) >= 3)[0] + 1
    positive = [15.0 * scales[run] for run in long if directions[run] < 0]
    negative = [-12.0 * scales[run] for run in long if directions[run] > 0]
    assert len(set(positive)) > 1 and len(set(negative)) > 1
    assert figures["bridge_current_pos_ma"] == pytest.approx(min(positive), rel=1e-9)
    assert figures["bridge_current_neg_ma"] == pytest.approx(max(negative), rel=1e-9)
    assert figures["bridge_current_ma"] == pytest.approx(min(min(positive), -max(negative)), rel=1e-9)


@pytest.mark.parametrize("widths", [{1: 80 * PS, -1: 120 * PS}, {1: 130 * PS, -1: 70 * PS}])
def test_bridge_reversal_20_80(widths):
    waves = bridge_waves(15e-3, 12e-3, widths, {1: 150 * PS, -1: 110 * PS})
    figures, _ = tx.bridge_from_waves(waves)
    assert figures["bridge_reversal_ps"] == pytest.approx(0.6 * max(widths.values()) / PS, abs=0.01)
    assert figures["bridge_reversal_min_ps"] == pytest.approx(0.6 * min(widths.values()) / PS, abs=0.01)


@pytest.mark.parametrize("delays", [{1: 150 * PS, -1: 110 * PS}, {1: 100 * PS, -1: 160 * PS}])
def test_bridge_delay_and_spread(delays):
    waves = bridge_waves(15e-3, 12e-3, {1: 80 * PS, -1: 120 * PS}, delays)
    figures, _ = tx.bridge_from_waves(waves)
    _, directions, _ = launches(tx.bits_of("tx_hbridge"))
    expected = np.mean([delays[direction] for direction in directions]) / PS
    assert figures["tx_delay_ps"] == pytest.approx(expected, abs=0.01)
    assert figures["tx_delay_rise_ps"] == pytest.approx(delays[1] / PS, abs=0.01)
    assert figures["tx_delay_fall_ps"] == pytest.approx(delays[-1] / PS, abs=0.01)
    assert figures["tx_delay_spread_ps"] == pytest.approx(abs(delays[1] - delays[-1]) / PS, abs=0.01)


def test_bridge_supply():
    waves = bridge_waves(15e-3, 12e-3, {1: 80 * PS, -1: 120 * PS}, {1: 150 * PS, -1: 110 * PS})
    figures, (t, current) = tx.bridge_from_waves(waves)
    assert figures["tx_supply_ma"] == pytest.approx(6.0, rel=1e-9)
    assert figures["tx_supply_mux_ma"] == pytest.approx(1.0, rel=1e-9)
    assert figures["tx_supply_predriver_ma"] == pytest.approx(2.0, rel=1e-9)
    assert figures["tx_supply_bridge_ma"] == pytest.approx(3.0, rel=1e-9)
    assert current is waves["i(vsense)"]


def test_bridge_bad_input():
    waves = bridge_waves(15e-3, 12e-3, {1: 80 * PS, -1: 120 * PS}, {1: 150 * PS, -1: 110 * PS})
    with pytest.raises(KeyError):
        tx.bridge_from_waves({name: value for name, value in waves.items() if name != "i(vbr)"})
    waves["i(vsense)"] = np.full(waves["time"].size, 15e-3)
    with pytest.raises(ValueError):
        tx.bridge_from_waves(waves)


# pi

def clock_edges(rises, duties, period):
    times, levels = [], []
    for rise, duty in zip(rises, duties):
        times += [rise, rise + duty * period]
        levels += [VDD, 0.0]
    return times, levels


def test_code_phases_and_duty():
    period, hold, warm = 1e-9, 2, 1
    phases = np.array([0.1, 0.35, 0.6, 0.85, 0.05]) * period
    duties = np.array([0.5, 0.46, 0.53, 0.5, 0.49])
    last = pi.reading_edge(phases.size - 1, hold, warm) + 2
    t = np.arange(0, (last + 2) * period, 2 * PS)
    reference = np.arange(0.3e-9, t[-1] - period, period)
    ck_i = pwl(t, 0.0, *clock_edges(reference, np.full(reference.size, 0.5), period), 20 * PS)
    rises, duty = [], []
    for number in range(1, last + 1):
        # the step whose reading edge is the first at or after this edge
        step = min(max(int(np.ceil((number - pi.reading_edge(0, hold, warm)) / hold)), 0), phases.size - 1)
        rises.append(number * period + 0.3e-9 + phases[step])
        duty.append(duties[step])
    ck = pwl(t, 0.0, *clock_edges(rises, duty, period), 20 * PS)
    found_period, found_phases, found_duties = pi.code_phases(t, ck_i, ck, VDD, hold=hold, warm=warm,
                                                              steps=phases.size)
    assert found_period == pytest.approx(period, rel=1e-9)
    assert found_phases == pytest.approx(phases, abs=1e-15)
    assert found_duties == pytest.approx(duties, abs=1e-9)
    assert pi.worst_duty_pct(found_duties) == pytest.approx(46.0)


@pytest.mark.parametrize("duties, expected", [([0.48, 0.53, 0.5], 53.0), ([0.47, 0.52, 0.5], 47.0)])
def test_worst_duty_either_side(duties, expected):
    assert pi.worst_duty_pct(np.array(duties)) == pytest.approx(expected)


def test_code_phases_missing_edges():
    t = np.arange(0, 20e-9, 2 * PS)
    ck_i = pwl(t, 0.0, *clock_edges(np.arange(0.3e-9, 19e-9, 1e-9), np.full(19, 0.5), 1e-9), 20 * PS)
    with pytest.raises(ValueError, match="counting edges"):
        pi.code_phases(t, ck_i, np.zeros_like(t), VDD, hold=2, warm=1, steps=3)
    with pytest.raises(ValueError, match="too few"):
        pi.code_phases(t, np.zeros_like(t), ck_i, VDD, hold=2, warm=1, steps=3)


PERIOD = 1e-9
LSB = PERIOD / pi.CODES
DEGREES = 360 / PERIOD


def ideal_phases(start=0.3 * PERIOD):
    return (start + LSB * np.arange(pi.CODES + 1)) % PERIOD


def test_code_figures_ideal():
    delays, figures = pi.code_figures(PERIOD, ideal_phases())
    assert figures["pi_codes_per_period"] == pytest.approx(64.0)
    assert figures["pi_reversals"] == 0
    assert figures["pi_inl_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pi_dnl_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pi_step_min_ps"] == pytest.approx(LSB / PS)
    assert figures["pi_step_max_ps"] == pytest.approx(LSB / PS)
    assert delays == pytest.approx(0.3 * PERIOD + LSB * np.arange(pi.CODES), abs=1e-18)


def test_code_figures_bow_gives_inl():
    bow = 2 * PS * np.cos(2 * np.pi * np.arange(pi.CODES + 1) / pi.CODES)
    _, figures = pi.code_figures(PERIOD, (ideal_phases() + 5 * PS + bow) % PERIOD)
    assert figures["pi_inl_deg"] == pytest.approx(2 * PS * DEGREES, rel=1e-6)
    assert figures["pi_reversals"] == 0


def test_code_figures_wide_step_gives_dnl():
    phases = ideal_phases()
    phases[10] += 3 * PS
    _, figures = pi.code_figures(PERIOD, phases % PERIOD)
    assert figures["pi_dnl_deg"] == pytest.approx(3 * PS * DEGREES, rel=1e-6)
    assert figures["pi_inl_deg"] == pytest.approx(3 * PS * 63 / 64 * DEGREES, rel=1e-6)
    assert figures["pi_step_max_ps"] == pytest.approx(LSB / PS + 3, rel=1e-9)
    assert figures["pi_step_min_ps"] == pytest.approx(LSB / PS - 3, rel=1e-9)


def test_code_figures_short_step_sets_dnl():
    phases = ideal_phases()
    phases[10] -= 4 * PS
    phases[11] -= 2 * PS
    _, figures = pi.code_figures(PERIOD, phases % PERIOD)
    assert figures["pi_dnl_deg"] == pytest.approx(4 * PS * DEGREES, rel=1e-6)
    assert figures["pi_inl_deg"] == pytest.approx((4 - 6 / 64) * PS * DEGREES, rel=1e-6)
    assert figures["pi_step_min_ps"] == pytest.approx(LSB / PS - 4, rel=1e-9)
    assert figures["pi_step_max_ps"] == pytest.approx(LSB / PS + 2, rel=1e-9)


def test_code_figures_stalled_step_is_a_reversal():
    phases = ideal_phases()
    phases[20] = phases[19]
    _, figures = pi.code_figures(PERIOD, phases)
    assert figures["pi_reversals"] == 1
    assert figures["pi_codes_per_period"] == pytest.approx(63.0)
    assert figures["pi_step_min_ps"] == pytest.approx(0.0, abs=1e-9)


def test_code_figures_jump_past_half_period_is_a_reversal():
    phases = ideal_phases()
    phases[30] = (phases[29] + 0.6 * PERIOD) % PERIOD
    _, figures = pi.code_figures(PERIOD, phases)
    assert figures["pi_reversals"] == 1
    assert figures["pi_codes_per_period"] == pytest.approx(63.0)


def test_code_figures_two_turns():
    phases = (0.3 * PERIOD + 2 * LSB * np.arange(pi.CODES + 1)) % PERIOD
    _, figures = pi.code_figures(PERIOD, phases)
    assert figures["pi_reversals"] == 0
    assert figures["pi_codes_per_period"] == pytest.approx(32.0)


def test_code_figures_wrong_count():
    with pytest.raises(ValueError, match="phases"):
        pi.code_figures(PERIOD, ideal_phases()[:-1])


# sampler

def sampler_waves(setup, hold, delay, first_level=0, offsets=None, period=1e-9):
    """One data edge a cycle swept across a rising ck edge, q from a sampler with the given window.

    Inside the window q takes the new bit at twice its clock to q, past the push-out limit.
    """
    if offsets is None:
        offsets = -300 * PS + 3 * PS * np.arange(200)
    clocks = 1e-9 + period * np.arange(offsets.size)
    t = np.arange(0, clocks[-1] + 2 * period, 2 * PS)
    ck = pwl(t, 0.0, *clock_edges(clocks, [0.5] * clocks.size, period), 20 * PS)
    news = (np.arange(offsets.size) + 1 - first_level) % 2
    d = pwl(t, first_level, clocks + offsets, news, 20 * PS) * VDD

    q_times, q_levels, state = [], [], first_level
    for clock, offset, new in zip(clocks, offsets, news):
        bit = 1 if new else -1
        if offset <= -setup[bit]:
            captured, late = new, 1
        elif offset < hold[bit]:
            captured, late = new, 2
        else:
            captured, late = 1 - new, 1
        if captured != state:
            q_times.append(clock + late * delay[1 if captured else -1])
            q_levels.append(captured)
            state = captured
    q = pwl(t, first_level, q_times, q_levels, 20 * PS) * VDD
    return t, ck, d, q


WINDOWS = [
    ({1: 100 * PS, -1: 60 * PS}, {1: 40 * PS, -1: 80 * PS}, {1: 90 * PS, -1: 70 * PS}),
    ({1: 60 * PS, -1: 100 * PS}, {1: 80 * PS, -1: 40 * PS}, {1: 70 * PS, -1: 90 * PS}),
]


@pytest.mark.parametrize("first_level", [0, 1])
@pytest.mark.parametrize("setup, hold, delay", WINDOWS)
def test_sampler_window(setup, hold, delay, first_level):
    window = rxdigital.sampler_window(*sampler_waves(setup, hold, delay, first_level), VDD, 1e-9)
    step = 3 * PS
    assert window["setup"] == pytest.approx(100 * PS, abs=step)
    assert window["hold"] == pytest.approx(80 * PS, abs=step)
    assert window["setup"] + window["hold"] == pytest.approx(180 * PS, abs=2 * step)
    assert window["clk_q"] == pytest.approx(90 * PS, abs=0.01 * PS)
    assert window["clk_q_rise"] == pytest.approx(delay[1], abs=0.01 * PS)
    assert window["clk_q_fall"] == pytest.approx(delay[-1], abs=0.01 * PS)
    assert window["instant_rise"] == pytest.approx(hold[1], abs=step)
    assert window["instant_fall"] == pytest.approx(hold[-1], abs=step)
    assert window["step"] == pytest.approx(step, rel=1e-6)
    assert window["cycles"] == 200


def test_sampler_window_sweep_too_short():
    setup, hold, delay = WINDOWS[0]
    with pytest.raises(ValueError, match="does not cross"):
        rxdigital.sampler_window(*sampler_waves(setup, hold, delay, offsets=100 * PS + 2 * PS * np.arange(150)),
                                 VDD, 1e-9)
    with pytest.raises(ValueError, match="does not cross"):
        rxdigital.sampler_window(*sampler_waves(setup, hold, delay, offsets=-300 * PS + 1 * PS * np.arange(150)),
                                 VDD, 1e-9)


def test_sampler_window_sweep_starting_inside_the_aperture():
    setup, hold, delay = WINDOWS[0]
    with pytest.raises(ValueError, match="inside the aperture"):
        rxdigital.sampler_window(*sampler_waves(setup, hold, delay, offsets=-80 * PS + 3 * PS * np.arange(150)),
                                 VDD, 1e-9)


def test_sampler_window_bad_input():
    t, ck, d, q = sampler_waves(*WINDOWS[0])
    with pytest.raises(ValueError, match="too few"):
        rxdigital.sampler_window(t, ck, np.zeros_like(d), q, VDD, 1e-9)
    with pytest.raises(ValueError):
        rxdigital.sampler_window(t, ck, d, q[:-5], VDD, 1e-9)


# demux

WORD = 4e-9


def demux_waves(data_words, edge_words):
    count = len(data_words)
    rising = 3e-9 + WORD * np.arange(count)
    t = np.arange(0, rising[-1] + WORD, 5 * PS)
    waves = {"time": t}
    waves["v(ck_word)"] = pwl(t, 0.0, *clock_edges(rising, [0.5] * count, WORD), 50 * PS)
    changes = rising - WORD / 2
    for i in range(8):
        waves[f"v(data{i})"] = pwl(t, 0.0, changes, VDD * data_words[:, i], 50 * PS)
        waves[f"v(edge{i})"] = pwl(t, 0.0, changes, VDD * edge_words[:, i], 50 * PS)
    return t, waves, rising


def words(seed, count, first=0):
    return measure.prbs7(first + 8 * count, seed=seed)[first:].reshape(count, 8)


def test_demux_words_read_each_word_in_order():
    data_words, edge_words = words(0x7F, 12), words(0x15, 12)
    t, waves, rising = demux_waves(data_words, edge_words)
    found, data, edge = rxdigital.demux_words(t, waves, VDD, 20 * PS, skip=3)
    assert found == pytest.approx(rising[3:], abs=1e-15)
    assert np.array_equal(data, data_words[3:])
    assert np.array_equal(edge, edge_words[3:])

    found, data, _ = rxdigital.demux_words(t, waves, VDD, WORD / 2 + 500 * PS, skip=3)
    assert found == pytest.approx(rising[3:], abs=1e-15)
    assert np.array_equal(data, np.vstack([data_words[4:], data_words[-1:]]))

    flipped = data_words.copy()
    flipped[6, 5] ^= 1
    _, waves, _ = demux_waves(flipped, edge_words)
    _, data, _ = rxdigital.demux_words(t, waves, VDD, 20 * PS, skip=3)
    assert np.argwhere(data != data_words[3:]).tolist() == [[3, 5]]


def test_demux_words_bad_input():
    t, waves, _ = demux_waves(words(0x7F, 12), words(0x15, 12))
    with pytest.raises(ValueError, match="not settled"):
        rxdigital.demux_words(t, waves, VDD, -WORD / 2, skip=3)
    with pytest.raises(ValueError, match="too few"):
        rxdigital.demux_words(t, waves, VDD, 20 * PS, skip=11)
    del waves["v(edge4)"]
    with pytest.raises(KeyError):
        rxdigital.demux_words(t, waves, VDD, 20 * PS, skip=3)


DEMUX_UI = 1e-9 / 1.2 / 2
DEMUX_START = 1e-9


def received_words(word_start, latency, count=20):
    data_bits = measure.prbs7(400, seed=0x7F)
    edge_bits = measure.prbs7(400, seed=0x15)
    data = data_bits[word_start:word_start + 8 * count].reshape(count, 8).copy()
    edge = edge_bits[word_start:word_start + 8 * count].reshape(count, 8).copy()
    rising = DEMUX_START + (word_start + latency + 0.5) * DEMUX_UI + 8 * DEMUX_UI * np.arange(count)
    return data_bits, edge_bits, data, edge, rising


def word_errors(data_bits, edge_bits, data, edge, rising):
    return rxdigital.word_errors(data_bits, edge_bits, data, edge, rising, DEMUX_START, DEMUX_UI, max_shift=48)


def test_word_errors_clean():
    data_bits, edge_bits, data, edge, rising = received_words(20, 11)
    assert word_errors(data_bits, edge_bits, data, edge, rising) == (0, 0, 160 - 11, 20)


def test_word_errors_one_flipped_bit_each_stream():
    data_bits, edge_bits, data, edge, rising = received_words(20, 11)
    data[7, 2] ^= 1
    assert word_errors(data_bits, edge_bits, data, edge, rising) == (1, 0, 149, 20)
    data[7, 2] ^= 1
    edge[4, 6] ^= 1
    assert word_errors(data_bits, edge_bits, data, edge, rising) == (0, 1, 149, 20)


def test_word_errors_shifted_boundary():
    data_bits, edge_bits, data, edge, rising = received_words(21, 11)
    assert word_errors(data_bits, edge_bits, data, edge, rising) == (149, 0, 149, 21)


def test_word_errors_inverted_stream():
    data_bits, edge_bits, data, edge, rising = received_words(20, 11)
    data_errors, edge_errors, _, _ = word_errors(data_bits, edge_bits, 1 - data, 1 - edge, rising)
    assert data_errors > 40 and edge_errors > 40


def test_word_errors_garbled_words():
    data_bits, edge_bits, data, edge, rising = received_words(20, 11)
    data[3, 3] = 2
    with pytest.raises(ValueError, match="other than 0 and 1"):
        word_errors(data_bits, edge_bits, data, edge, rising)


def test_settling_after_takes_the_latest_output():
    rising = 2e-9 + WORD * np.arange(6)
    t = np.arange(0, rising[-1] + WORD, 5 * PS)
    waves = {"v(data0)": pwl(t, 0.0, [1e-9, rising[1] + 150 * PS, rising[4] + 170 * PS], [VDD, 0, VDD], 20 * PS),
             "v(data3)": pwl(t, 0.0, [rising[2] + 230 * PS], [VDD], 20 * PS),
             "v(edge5)": np.zeros_like(t)}
    names = ["v(data0)", "v(data3)", "v(edge5)"]
    assert rxdigital.settling_after(t, waves, names, VDD, rising) == pytest.approx(230 * PS, abs=1e-15)
    waves["v(data3)"] = pwl(t, 0.0, [rising[2] + 130 * PS], [VDD], 20 * PS)
    assert rxdigital.settling_after(t, waves, names, VDD, rising) == pytest.approx(170 * PS, abs=1e-15)
    with pytest.raises(KeyError):
        rxdigital.settling_after(t, waves, names + ["v(edge6)"], VDD, rising)


# rx comparator

DELAYS = {100: (300 * PS, 250 * PS), 200: (180 * PS, 210 * PS), 300: (150 * PS, 140 * PS)}


def comparator_waves(threshold_pos, threshold_neg, delays=DELAYS):
    """Slow ramps through the thresholds, then one pulse of each sign per overdrive."""
    t = np.arange(0, 100e-9, 5 * PS)
    xs = [0.0, rx.RAMP_UP[0], rx.RAMP_UP[1], rx.RAMP_DOWN[1], 87e-9]
    ys = [-40e-3, -40e-3, 40e-3, -40e-3, 0.0]
    out_times = [rx.RAMP_UP[0] + (threshold_pos + 40e-3) / 4e-3 * 1e-9,
                 rx.RAMP_UP[1] + (40e-3 - threshold_neg) / 2e-3 * 1e-9]
    out_levels = [VDD, 0.0]
    for overdrive, starts in rx.PULSE_STARTS.items():
        for start, sign, delay in zip(starts, (1, -1), delays[overdrive]):
            xs += [start + 0.2e-9, start + 0.5e-9, start + 0.8e-9]
            ys += [0.0, sign * overdrive * 1e-3, 0.0]
            out_times.append(start + 0.35e-9 + delay)
            out_levels.append(VDD if sign > 0 else 0.0)
    pins = np.interp(t, xs + [t[-1]], ys + [0.0])
    return t, pins, pwl(t, 0.0, out_times, out_levels, 20 * PS)


@pytest.mark.parametrize("threshold_pos, threshold_neg", [(7e-3, -3e-3), (3e-3, -7e-3), (-2e-3, -9e-3)])
def test_comparator_thresholds(threshold_pos, threshold_neg):
    figures, _ = rx.analyse_waves(*comparator_waves(threshold_pos, threshold_neg), VDD)
    assert figures["comparator_threshold_pos_mv"] == pytest.approx(threshold_pos * 1e3, abs=1e-6)
    assert figures["comparator_threshold_neg_mv"] == pytest.approx(threshold_neg * 1e3, abs=1e-6)


def test_comparator_delay_takes_the_slower_edge():
    figures, table = rx.analyse_waves(*comparator_waves(7e-3, -3e-3), VDD)
    assert figures["comparator_delay_100mv_ps"] == pytest.approx(300, abs=1e-3)
    assert figures["comparator_delay_ps"] == pytest.approx(210, abs=1e-3)
    assert figures["comparator_delay_300mv_ps"] == pytest.approx(150, abs=1e-3)
    for row in table:
        rise, fall = DELAYS[row["overdrive_mv"]]
        assert row["delay_rise_ps"] == pytest.approx(rise / PS, abs=1e-3)
        assert row["delay_fall_ps"] == pytest.approx(fall / PS, abs=1e-3)
        assert row["peak_rise_mv"] == pytest.approx(row["overdrive_mv"])
        assert row["peak_fall_mv"] == pytest.approx(row["overdrive_mv"])


def test_comparator_analyse_reads_pins_as_a_minus_b(tmp_path):
    t, pins, out = comparator_waves(7e-3, -3e-3)
    table = np.column_stack([t, 0.9 + pins / 2, 0.9 - pins / 2, out, VDD - out])
    np.savetxt(tmp_path / "rx_comparator.dat", table, header="time v(in_a) v(in_b) v(out) v(outb)", comments="")
    figures, _ = rx.analyse(tmp_path, VDD)
    assert figures["comparator_threshold_pos_mv"] == pytest.approx(7.0, abs=1e-6)
    assert figures["comparator_delay_ps"] == pytest.approx(210, abs=1e-3)


def test_comparator_bad_input(tmp_path):
    t, pins, out = comparator_waves(7e-3, -3e-3)
    chatter = out + pwl(t, 0.0, [10e-9, 10.2e-9], [VDD, 0.0], 20 * PS)
    with pytest.raises(spice.SimulationError, match="one rising"):
        rx.analyse_waves(t, pins, chatter, VDD)
    quiet = pins.copy()
    quiet[(t >= 92e-9) & (t < 94e-9)] = 0.0
    with pytest.raises(spice.SimulationError, match="no input pulse"):
        rx.analyse_waves(t, quiet, out, VDD)
    with pytest.raises(FileNotFoundError):
        rx.analyse(tmp_path, VDD)


# comparator pulse counts

def pulse_train(count=4, delay=200 * PS):
    times, kinds, signs = comparator.pulse_plan(count)
    pulses = [{"time": time + 30 * PS, "peak": 0.1 * sign} for time, sign in zip(times, signs)]
    large = [index for index, kind in enumerate(kinds) if kind == "large"]
    edges = [pulses[index]["time"] + delay for index in large]
    directions = [signs[index] for index in large]
    return times, kinds, signs, pulses, edges, directions


def counts(times, kinds, signs, pulses, edges, directions):
    order = np.argsort(edges)
    return comparator.pulse_counts(times, kinds, signs, pulses, np.array(edges)[order],
                                   np.array(directions)[order])


def test_pulse_counts_clean():
    missed, false, delays = counts(*pulse_train())
    assert (missed, false) == (0, 0)
    assert delays == pytest.approx([200 * PS] * 4, abs=1e-15)


def test_pulse_counts_missed_large_pulse_counts_once():
    times, kinds, signs, pulses, edges, directions = pulse_train()
    assert counts(times, kinds, signs, pulses, edges[:-1], directions[:-1])[:2] == (1, 0)
    assert counts(times, kinds, signs, pulses, edges[:1] + edges[2:], directions[:1] + directions[2:])[:2] == (1, 0)


def test_pulse_counts_toggle_on_small_pulse():
    times, kinds, signs, pulses, edges, directions = pulse_train()
    last_small = len(kinds) - 1
    edges.append(pulses[last_small]["time"] + 200 * PS)
    directions.append(signs[last_small])
    assert counts(times, kinds, signs, pulses, edges, directions)[:2] == (0, 1)

    # the comparator follows a small pulse down and so cannot fall on the next large one
    times, kinds, signs, pulses, edges, directions = pulse_train()
    edges[1] = pulses[2]["time"] + 200 * PS
    assert counts(times, kinds, signs, pulses, edges, directions)[:2] == (1, 1)


def test_pulse_counts_wrong_direction_is_missed():
    times, kinds, signs, pulses, edges, directions = pulse_train()
    directions[2] = -directions[2]
    assert counts(times, kinds, signs, pulses, edges, directions)[:2] == (1, 0)
    edges.append(edges[2] + 100 * PS)
    directions.append(-directions[2])
    assert counts(times, kinds, signs, pulses, edges, directions)[:2] == (1, 0)


def test_pulse_counts_delay_is_the_mean():
    times, kinds, signs, pulses, edges, directions = pulse_train()
    edges = [edge + shift for edge, shift in zip(edges, [-40 * PS, 40 * PS, 10 * PS, 30 * PS])]
    _, _, delays = counts(times, kinds, signs, pulses, edges, directions)
    assert float(np.mean(delays)) == pytest.approx(210 * PS, abs=1e-15)
    assert min(delays) == pytest.approx(160 * PS, abs=1e-15)


def test_pulse_counts_bad_input():
    times, kinds, signs, pulses, edges, directions = pulse_train()
    with pytest.raises(IndexError):
        comparator.pulse_counts(times, kinds, signs, pulses, np.array(edges), np.array(directions[:-1]))
    del pulses[1]["time"]
    with pytest.raises(KeyError):
        comparator.pulse_counts(times, kinds, signs, pulses, np.array(edges), np.array(directions))
