from pathlib import Path

import numpy as np

from thocs import measure, spice

BENCHES = Path(__file__).resolve().parent.parent

PUSH_OUT = 0.1
FEMTOSECOND = 1e-15
DEMUX_CELLS = ["dff", "sampler", "demux"]


def _corner(corner):
    return spice.corner_from_env(corner) if isinstance(corner, str) else dict(corner)


def _mean_current(t, current, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate([[t_start], t[inside], [t_stop]])
    values = np.interp(grid, t, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (t_stop - t_start))


def sweep_cycles(t, ck, d, vdd, period):
    """Rising clock edges of a sweep, each with the offset and new bit of its nearest data edge."""
    clocks = measure.crossings(t, ck, vdd / 2, +1)
    edges, directions = measure.digital_edges(t, d, vdd)
    if clocks.size < 20 or edges.size < 20:
        raise ValueError("too few clock or data edges")

    # one data edge per clock edge
    clocks = clocks[(clocks > edges[0] + period / 4) & (clocks < t[-1] - period)]
    nearest = np.clip(np.searchsorted(edges, clocks), 1, edges.size - 1)
    nearest = np.where(np.abs(edges[nearest - 1] - clocks) < np.abs(edges[nearest] - clocks), nearest - 1, nearest)
    offsets = edges[nearest] - clocks
    if np.any(np.abs(offsets) > period / 2):
        raise ValueError("a clock edge has no data edge within half a period")
    return clocks, offsets, (directions[nearest] > 0).astype(int)


def sampler_outcomes(t, q, vdd, clocks, period):
    """Bit that q settles to in each clock period, clock to q, and q before the clock.

    A cycle whose q is still between the logic thresholds at 0.9 period, or crosses
    half supply more than once, or after 0.9 period, is undecided (-1).
    """
    settled = np.interp(clocks + 0.9 * period, t, q)
    outcome = (settled >= vdd / 2).astype(int)
    outcome[(settled > measure.LOW * vdd) & (settled < measure.HIGH * vdd)] = -1
    before = (np.interp(clocks - 0.05 * period, t, q) >= vdd / 2).astype(int)

    q_edges = measure.crossings(t, q, vdd / 2)
    first = np.searchsorted(q_edges, clocks)
    count = np.searchsorted(q_edges, clocks + period) - first
    late = np.searchsorted(q_edges, clocks + period) - np.searchsorted(q_edges, clocks + 0.9 * period)
    outcome[(count > 1) | (late > 0)] = -1
    delay = np.full(clocks.size, np.nan)
    toggled = (outcome >= 0) & (outcome != before)
    if np.any(toggled & (count == 0)):
        raise ValueError("q changed without a crossing after the clock")
    delay[toggled] = q_edges[first[toggled]] - clocks[toggled]
    return outcome, delay, before


def decision_window(offsets, new, outcome):
    """Uncertain range of data-to-clock offset for each data direction, as (start, stop).

    Every cycle at or before start took the new bit, and every cycle at or after stop kept
    the old one, so the decision is uncertain only between them. The range holds at least
    one sweep step, whose resolution it carries.
    """
    offsets, new, outcome = (np.asarray(values) for values in (offsets, new, outcome))
    if not offsets.size == new.size == outcome.size:
        raise ValueError("offsets, bits and outcomes differ in length")
    ranges = {}
    for bit in (0, 1):
        chosen = np.nonzero(new == bit)[0]
        sorted_offsets = np.sort(offsets[chosen])
        chosen = chosen[np.argsort(offsets[chosen])]
        took_new = outcome[chosen] == bit
        kept_old = outcome[chosen] == 1 - bit
        if chosen.size < 4 or np.all(took_new) or np.all(kept_old):
            raise ValueError("sweep does not cross the decision instant")

        # cycles at the same offset as a wrong one are not taken as right
        early = sorted_offsets[sorted_offsets < sorted_offsets[np.argmin(took_new)]]
        late = sorted_offsets[sorted_offsets > sorted_offsets[chosen.size - 1 - np.argmin(kept_old[::-1])]]
        if early.size == 0 or late.size == 0:
            raise ValueError("sweep does not cross the decision instant")
        ranges[bit] = (float(early[-1]), float(late[0]))
    return ranges


def sampler_window(t, ck, d, q, vdd, period):
    """Setup, hold, clock to q and decision ranges from a sweep of one data edge a cycle.

    A cycle is right for the new bit when q holds the data after its edge, and right for
    the old bit when q holds the data before it, in either case with clock to q at most
    PUSH_OUT above its value at wide hold. Setup is the latest data edge before the clock
    from which every earlier edge is right for the new bit, and hold the earliest edge after
    the clock from which every later edge is right for the old bit.
    """
    clocks, offsets, new = sweep_cycles(t, ck, d, vdd, period)
    old = 1 - new
    captured, delay, before = sampler_outcomes(t, q, vdd, clocks, period)
    unsettled = captured < 0
    toggled = ~unsettled & (captured != before)
    ranges = decision_window(offsets, new, captured)

    # reference at wide hold, each q direction: there the data has been still for most of a
    # period before the clock, where at wide setup it moved shortly before and slows the decision
    wide = offsets < offsets.min() + 0.25 * (offsets.max() - offsets.min())
    late = offsets > offsets.max() - 0.25 * (offsets.max() - offsets.min())
    reference = {}
    for bit in (0, 1):
        if np.count_nonzero(wide & toggled & (captured == bit) & (captured == new)) < 3:
            raise ValueError("too few wide-setup cycles to bound the aperture")
        chosen = late & toggled & (captured == bit) & (captured == old)
        if np.count_nonzero(chosen) < 3:
            raise ValueError("too few wide-hold cycles for a clock to q reference")
        reference[bit] = float(np.median(delay[chosen]))

    limit = np.array([reference[max(bit, 0)] for bit in captured]) * (1 + PUSH_OUT)
    timely = ~toggled | (delay <= limit)
    right_new = ~unsettled & (captured == new) & timely
    right_old = ~unsettled & (captured == old) & timely

    order = np.argsort(offsets)
    offsets, right_new, right_old = offsets[order], right_new[order], right_old[order]
    wrong_new = np.nonzero(~right_new)[0]
    wrong_old = np.nonzero(~right_old)[0]
    if wrong_new.size == 0 or wrong_old.size == 0:
        raise ValueError("sweep does not reach past the sampling instant")
    for bit in (0, 1):
        cycles = np.nonzero(new[order] == bit)[0]
        if not right_new[cycles[0]] or not right_old[cycles[-1]]:
            raise ValueError("sweep starts or ends inside the aperture")
    setup = -offsets[wrong_new[0] - 1]
    hold = offsets[wrong_old[-1] + 1]
    return {
        "setup": float(setup),
        "hold": float(hold),
        "clk_q": max(reference.values()),
        "clk_q_rise": reference[1],
        "clk_q_fall": reference[0],
        "instant_rise": 0.5 * sum(ranges[1]),
        "instant_fall": 0.5 * sum(ranges[0]),
        "window_rise": ranges[1][1] - ranges[1][0],
        "window_fall": ranges[0][1] - ranges[0][0],
        "ranges": ranges,
        "cycles": int(offsets.size),
        "step": float(np.median(np.diff(offsets))),
        "wide_window": (float(clocks[wide][0]), float(clocks[wide][-1])),
    }


def sampler_decision(t, ck, d, q, vdd, period, step):
    """Decision instant, uncertain range and memory of each data direction from a fine sweep around them.

    The sweep must hold cycles with q resting at the old bit and cycles with q already at the new
    bit, on a grid of the given step. The range spans the ranges of both, and the memory is the
    instant with q at the new bit less the instant with q at the old bit. The returned step is the
    widest gap found next to an end of a range.
    """
    clocks, offsets, new = sweep_cycles(t, ck, d, vdd, period)
    outcome, _, before = sampler_outcomes(t, q, vdd, clocks, period)
    resting = before == new
    by_history = {}
    steps = []
    for rest in (False, True):
        chosen = resting == rest
        if np.count_nonzero(chosen) < 8:
            raise ValueError("sweep lacks one of the two histories")
        by_history[rest] = decision_window(offsets[chosen], new[chosen], outcome[chosen])

        # the cycles next to each end of the range must be a step away, or the grid missed the instant
        for bit in (0, 1):
            grid = np.sort(offsets[chosen & (new == bit)])
            start, stop = by_history[rest][bit]
            gaps = (grid[grid > start][0] - start, stop - grid[grid < stop][-1])
            if max(gaps) > 1.5 * step:
                raise ValueError("fine sweep does not bracket the decision instant")
            steps += gaps
    memory = {bit: 0.5 * (sum(by_history[True][bit]) - sum(by_history[False][bit])) for bit in (0, 1)}
    ranges = {bit: (min(by_history[rest][bit][0] for rest in (False, True)),
                    max(by_history[rest][bit][1] for rest in (False, True))) for bit in (0, 1)}
    return {
        "instant_rise": 0.5 * sum(ranges[1]),
        "instant_fall": 0.5 * sum(ranges[0]),
        "window_rise": ranges[1][1] - ranges[1][0],
        "window_fall": ranges[0][1] - ranges[0][0],
        "memory_rise": memory[1],
        "memory_fall": memory[0],
        "step": float(max(steps)),
    }


def data_edge_20_80(t, d, vdd):
    """Median 20-80% time of the rising and of the falling data edges."""
    edges, directions = measure.digital_edges(t, d, vdd)
    times = {}
    for direction in (1, -1):
        lower = measure.crossings(t, d, 0.2 * vdd, direction)
        upper = measure.crossings(t, d, 0.8 * vdd, direction)
        begin, end = (lower, upper) if direction > 0 else (upper, lower)
        chosen = edges[directions == direction]
        if chosen.size == 0 or begin.size == 0 or end.size == 0:
            raise ValueError("no data edge in one direction")
        starts = begin[np.clip(np.searchsorted(begin, chosen) - 1, 0, None)]
        stops = end[np.clip(np.searchsorted(end, chosen), None, end.size - 1)]
        widths = stops - starts
        if np.any((widths <= 0) | (starts > chosen) | (stops < chosen)):
            raise ValueError("data edge without its 20% and 80% crossings")
        times[direction] = float(np.median(widths))
    return times[1], times[-1]


def sampler_stimulus(offsets, start, period, edge, vdd):
    """PWL sources for the two buffers, one data edge a cycle with d rising first.

    Edge n is centred at start + n period + offsets[n] at the source, so d crosses later by the buffer delay.
    """
    offsets = np.asarray(offsets, dtype=float)
    centres = start + period * np.arange(offsets.size) + offsets
    if offsets.size == 0 or np.any(np.diff(centres) <= edge):
        raise ValueError("data edges overlap or are missing")
    source = [(0.0, 0.0)]
    for n, centre in enumerate(centres):
        level = vdd * (1 - n % 2)
        source += [(centre - edge / 2, vdd - level), (centre + edge / 2, level)]
    body = " ".join(f"{time:.6e} {level:.4g}" for time, level in source)
    complement = " ".join(f"{time:.6e} {vdd - level:.4g}" for time, level in source)
    return f"vdin din 0 pwl({body})\nvdbin dbin 0 pwl({complement})\n"


def check_complement(t, d, db, vdd, period):
    """Raise unless every edge of d has an opposite edge of db within a tenth of a period."""
    edges, directions = measure.digital_edges(t, d, vdd)
    others, other_directions = measure.digital_edges(t, db, vdd)
    if edges.size == 0 or edges.size != others.size:
        raise ValueError("d and db differ in edge count")
    if np.any(np.abs(edges - others) > 0.1 * period) or np.any(directions != -other_directions):
        raise ValueError("d and db are not complementary")


def crossing_skew(t, d, db, vdd, period, clocks=None):
    """Median time from the crossing of d and db to the half-supply crossing of d, for rising (1) and falling (0) d.

    Given clock edges, only data edges within a fifth of a period of one are taken, since the
    sampler's kickback while it decides changes the edges.
    """
    edges, directions = measure.digital_edges(t, d, vdd)
    if clocks is not None:
        clocks = np.sort(np.asarray(clocks))
        after = np.clip(np.searchsorted(clocks, edges), 0, clocks.size - 1)
        before = np.clip(after - 1, 0, None)
        near = np.minimum(np.abs(edges - clocks[before]), np.abs(edges - clocks[after])) < 0.2 * period
        edges, directions = edges[near], directions[near]
    skew = {}
    for bit, direction in ((1, 1), (0, -1)):
        chosen = edges[directions == direction]
        meets = measure.crossings(t, np.asarray(d) - np.asarray(db), 0.0, direction)
        if chosen.size == 0 or meets.size == 0:
            raise ValueError("no data edge in one direction")
        index = np.clip(np.searchsorted(meets, chosen), 1, meets.size - 1)
        index = np.where(np.abs(meets[index - 1] - chosen) < np.abs(meets[index] - chosen), index - 1, index)
        lag = chosen - meets[index]
        if np.any(np.abs(lag) > 0.1 * period):
            raise ValueError("d and db do not cross near a data edge")
        skew[bit] = float(np.median(lag))
    return skew


SAMPLER_PERIOD = 1e-9
SAMPLER_START = 1e-9
# source edge ahead of the two-stage buffer, which gives d and db edges of 30 to 60 ps over the corners
SAMPLER_SOURCE_EDGE = 60e-12
COARSE_STEP = 8e-12
FINE_STEP = 1e-12
FINE_MARGIN = 15e-12
LEAD = np.array([-300e-12, -300e-12])
# data edges that every sampler at every corner takes as new or keeps as old
EARLY = -250e-12
LATE = 300e-12


def fine_sweep(ranges, lag, step, margin):
    """Source offsets for the fine sweep, falling tests first, each test led by a cycle of the other direction.

    The leading cycle's edge is EARLY or LATE, so q rests at the test's old or new bit, and every
    grid offset is tried with both. ranges and the grid are in d-crossing offsets, and lag (the
    buffer delay of each direction) converts them to source offsets.
    """
    span = max(stop - start for start, stop in ranges.values()) + 2 * margin
    count = int(np.ceil(span / step)) + 1
    sequence = list(LEAD)
    for bit in (0, 1):
        if bit:
            # bridge, so that the rising tests fall on even cycles
            sequence.append(LEAD[0])
        grid = 0.5 * sum(ranges[bit]) + step * (np.arange(count) - (count - 1) / 2) - lag[bit]
        for offset in grid:
            for lead in (EARLY, LATE):
                sequence += [lead - lag[1 - bit], offset]
    return np.array(sequence)


def _run_sweep(corner, workdir, offsets):
    workdir.mkdir(parents=True, exist_ok=True)
    stimulus = workdir / "stimulus.spice"
    stimulus.write_text(sampler_stimulus(offsets, SAMPLER_START, SAMPLER_PERIOD, SAMPLER_SOURCE_EDGE, corner["vdd"]))
    params = {"period": f"{SAMPLER_PERIOD:.6e}", "tclock": f"{SAMPLER_START:.6e}", "cycles": offsets.size}
    spice.run_bench(BENCHES / "sampler.sp", ["sampler"], corner, workdir, includes=[stimulus], params=params)
    names = ["v(ck)", "v(d)", "v(db)", "v(q)", "v(qb)", "i(vsampler)"]
    waves = measure.load_wrdata(workdir / "sampler.txt", names)
    check_complement(waves["time"], waves["v(d)"], waves["v(db)"], corner["vdd"], SAMPLER_PERIOD)
    return waves, offsets


def _stage_delays(waves, source_offsets, vdd):
    """Median time from the source edge's centre to the d crossing, for each data direction."""
    t = waves["time"]
    clocks, offsets, new = sweep_cycles(t, waves["v(ck)"], waves["v(d)"], vdd, SAMPLER_PERIOD)
    index = np.rint((clocks - SAMPLER_START) / SAMPLER_PERIOD).astype(int)
    if np.any((index < 0) | (index >= source_offsets.size)):
        raise ValueError("clock edge outside the stimulus")
    lag = offsets - source_offsets[index]
    return {bit: float(np.median(lag[new == bit])) for bit in (0, 1)}


def measure_sampler(corner, workdir):
    corner = _corner(corner)
    workdir = Path(workdir)
    vdd = corner["vdd"]

    # coarse sweep, wide enough for setup and hold at every corner
    coarse = np.concatenate([LEAD, np.repeat(np.arange(-280e-12, 140e-12 + 1e-15, COARSE_STEP), 2)])
    waves, source_offsets = _run_sweep(corner, workdir / "coarse", coarse)
    t = waves["time"]
    window = sampler_window(t, waves["v(ck)"], waves["v(d)"], waves["v(q)"], vdd, SAMPLER_PERIOD)
    start, stop = window["wide_window"]
    whole = SAMPLER_PERIOD * np.floor((stop - start) / SAMPLER_PERIOD)
    supply = -_mean_current(t, waves["i(vsampler)"], start, start + whole)
    edge_rise, edge_fall = data_edge_20_80(t, waves["v(d)"], vdd)
    lag = _stage_delays(waves, source_offsets, vdd)

    # fine sweep across each direction's uncertain range, with q resting at either bit
    waves, _ = _run_sweep(corner, workdir / "fine", fine_sweep(window["ranges"], lag, FINE_STEP, FINE_MARGIN))
    decision = sampler_decision(waves["time"], waves["v(ck)"], waves["v(d)"], waves["v(q)"], vdd, SAMPLER_PERIOD,
                                FINE_STEP)
    clocks = measure.crossings(waves["time"], waves["v(ck)"], vdd / 2, +1)
    skew = crossing_skew(waves["time"], waves["v(d)"], waves["v(db)"], vdd, SAMPLER_PERIOD, clocks)
    own_rise = decision["instant_rise"] - skew[1]
    own_fall = decision["instant_fall"] - skew[0]

    figures = {
        "sampler_window_ps": max(decision["window_rise"], decision["window_fall"]) * 1e12,
        "sampler_window_rise_ps": decision["window_rise"] * 1e12,
        "sampler_window_fall_ps": decision["window_fall"] * 1e12,
        "sampler_window_step_ps": decision["step"] * 1e12,
        "sampler_memory_ps": max(abs(decision["memory_rise"]), abs(decision["memory_fall"])) * 1e12,
        "sampler_instant_rise_ps": decision["instant_rise"] * 1e12,
        "sampler_instant_fall_ps": decision["instant_fall"] * 1e12,
        "sampler_instant_spread_ps": abs(decision["instant_rise"] - decision["instant_fall"]) * 1e12,
        # the same two instants taken from the crossing of d and db, which leaves out the driver's imbalance
        "sampler_own_spread_ps": abs(own_rise - own_fall) * 1e12,
        "sampler_setup_ps": window["setup"] * 1e12,
        "sampler_hold_ps": window["hold"] * 1e12,
        "sampler_aperture_ps": (window["setup"] + window["hold"]) * 1e12,
        "sampler_clk_q_ps": window["clk_q"] * 1e12,
        "sampler_clk_q_rise_ps": window["clk_q_rise"] * 1e12,
        "sampler_clk_q_fall_ps": window["clk_q_fall"] * 1e12,
        "sampler_sweep_step_ps": window["step"] * 1e12,
        "sampler_data_edge_ps": max(edge_rise, edge_fall) * 1e12,
        "sampler_supply_ua": supply * 1e6,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"sampler: {name} is not finite")
    return figures


def _pwl_source(name, node, bits, start, ui, edge, high):
    """PWL of NRZ bits, bit n centred at start + n ui, inverted for the buffer that follows.

    Times are written in whole femtoseconds. An edge that falls on a clock edge of the same
    grid then makes one ngspice breakpoint, where two a few attoseconds to femtoseconds
    apart would each restart the time step from almost nothing.
    """
    levels = high * (1 - np.asarray(bits))
    points = [(0.0, levels[0])]
    for n in range(1, levels.size):
        if levels[n] != levels[n - 1]:
            moment = start + (n - 0.5) * ui - edge / 2
            points += [(moment, levels[n - 1]), (moment + edge, levels[n])]
    body = " ".join(f"{round(time / FEMTOSECOND)}e-15 {level:.4g}" for time, level in points)
    return f"v{name} {node} 0 pwl({body})\n"


def demux_words(t, waves, vdd, delay, skip):
    """Data and edge words read at each ck_word rising edge plus delay, oldest bit first."""
    rising = measure.crossings(t, waves["v(ck_word)"], vdd / 2, +1)
    rising = rising[skip:]
    rising = rising[rising + delay < t[-1]]
    if rising.size < 2:
        raise ValueError("too few ck_word edges")
    times = rising + delay
    data = np.stack([measure.sample_bits(t, waves[f"v(data{i})"], vdd, times) for i in range(8)], axis=1)
    edge = np.stack([measure.sample_bits(t, waves[f"v(edge{i})"], vdd, times) for i in range(8)], axis=1)
    return rising, data, edge


def word_errors(data_bits, edge_bits, data, edge, rising, start, ui, max_shift):
    """Data and edge errors of the words against the sent streams, bit n of which is centred at start + n ui.

    Returns (data errors, edge errors, bits compared, sent bit of the first received bit).
    A word that starts on an odd bit makes every compared data bit an error.
    """
    received = data.reshape(-1)
    received_edges = edge.reshape(-1)
    first = int(np.floor((rising[0] - start) / ui))
    shift, data_errors, compared = measure.align_bits(data_bits[first:], received, max_shift)
    expected_edges = edge_bits[first:first + compared]
    edge_errors = int(np.count_nonzero(received_edges[shift:shift + compared] != expected_edges))
    word_start = first - shift
    if word_start % 2:
        data_errors += compared
    return data_errors, edge_errors, compared, word_start


def settling_after(t, waves, names, vdd, rising):
    """Longest time from a ck_word rising edge to an output edge that follows it."""
    worst = 0.0
    for name in names:
        edges, _ = measure.digital_edges(t, waves[name], vdd)
        edges = edges[edges > rising[0]]
        if edges.size == 0:
            continue
        before = rising[np.searchsorted(rising, edges) - 1]
        worst = max(worst, float(np.max(edges - before)))
    return worst


def check_coverage(data, edge, compared):
    """Raise unless every data and edge position of the wholly compared words held both a 0 and a 1."""
    whole = compared // 8
    if whole < 2:
        raise ValueError(f"only {whole} whole words compared")
    for name, words in (("data", data), ("edge", edge)):
        seen = np.asarray(words)[-whole:]
        missing = [index for index in range(8) if np.all(seen[:, index] == seen[0, index])]
        if missing:
            raise ValueError(f"{name} bits {missing} never changed in {whole} words")


def period_on_grid(freq_ghz):
    """Clock period in whole femtoseconds, a multiple of 4 so that its quarter is whole too."""
    if not freq_ghz > 0:
        raise ValueError(f"frequency must be positive, not {freq_ghz}")
    return 4 * round(1e6 / freq_ghz / 4)


def measure_demux(corner, workdir, freq_ghz=1.2, cycles=48):
    corner = _corner(corner)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    period_fs = period_on_grid(freq_ghz)
    period = period_fs * FEMTOSECOND
    ui = period / 2
    start = 1e-9
    count = 2 * cycles + 4

    # stimulus, bit n of each stream centred on its sampler's clock edge
    data_bits = measure.prbs7(count + 64, seed=0x7F)
    edge_bits = measure.prbs7(count + 64, seed=0x15)
    stimulus = workdir / "stimulus.spice"
    stimulus.write_text(
        _pwl_source("srcd", "srcd", data_bits[:count], start, ui, 60e-12, vdd)
        + _pwl_source("srcdb", "srcdb", 1 - data_bits[:count], start, ui, 60e-12, vdd)
        + _pwl_source("srce", "srce", edge_bits[:count], start + ui / 2, ui, 60e-12, vdd)
        + _pwl_source("srceb", "srceb", 1 - edge_bits[:count], start + ui / 2, ui, 60e-12, vdd)
    )
    params = {"period": f"{period_fs}e-15", "tclock": f"{round(start / FEMTOSECOND)}e-15", "cycles": cycles}
    spice.run_bench(BENCHES / "demux.sp", DEMUX_CELLS, corner, workdir, includes=[stimulus], params=params)

    outputs = [f"v(data{i})" for i in range(8)] + [f"v(edge{i})" for i in range(8)]
    waves = measure.load_wrdata(workdir / "demux.txt", ["v(ck)", "v(ck_word)", "i(vdemux)"] + outputs)
    t = waves["time"]

    # words after the pipeline has filled
    rising, data, edge = demux_words(t, waves, vdd, 20e-12, skip=3)
    data_errors, edge_errors, compared, word_start = word_errors(data_bits, edge_bits, data, edge, rising, start, ui,
                                                                 max_shift=40)
    check_coverage(data, edge, compared)

    supply = -_mean_current(t, waves["i(vdemux)"], rising[0], rising[-1])
    settling = settling_after(t, waves, outputs, vdd, rising)
    figures = {
        "demux_errors": data_errors + edge_errors,
        "demux_data_errors": data_errors,
        "demux_edge_errors": edge_errors,
        "demux_words_checked": compared // 8,
        "demux_bits_checked": compared,
        "demux_read_latency_ui": float((rising[0] - start) / ui - word_start),
        "demux_supply_ua": supply * 1e6,
        "demux_ckword_to_data_ps": settling * 1e12,
        "demux_freq_ghz": freq_ghz,
    }
    return figures
