from pathlib import Path

import numpy as np

from thocs import measure, spice

BENCHES = Path(__file__).resolve().parent.parent

PUSH_OUT = 0.1


def _corner(corner):
    return spice.corner_from_env(corner) if isinstance(corner, str) else dict(corner)


def _mean_current(t, current, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate([[t_start], t[inside], [t_stop]])
    values = np.interp(grid, t, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (t_stop - t_start))


def sampler_window(t, ck, d, q, vdd, period):
    """Setup, hold and clock to q from a sweep of one data edge a cycle against the clock.

    A cycle is right for the new bit when q holds the data after its edge, and right for
    the old bit when q holds the data before it, in either case with clock to q at most
    PUSH_OUT above its value at wide setup. Setup is the latest data edge before the clock
    from which every earlier edge is right for the new bit, and hold the earliest edge after
    the clock from which every later edge is right for the old bit.
    """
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
    new = (directions[nearest] > 0).astype(int)
    old = 1 - new

    # captured bit and clock to q
    settled = np.interp(clocks + 0.9 * period, t, q)
    unsettled = (settled > measure.LOW * vdd) & (settled < measure.HIGH * vdd)
    captured = (settled >= vdd / 2).astype(int)
    before = np.interp(clocks - 0.05 * period, t, q) >= vdd / 2
    q_edges = measure.crossings(t, q, vdd / 2)
    following = np.searchsorted(q_edges, clocks)
    delay = np.full(clocks.size, np.nan)
    has_edge = following < q_edges.size
    delay[has_edge] = q_edges[following[has_edge]] - clocks[has_edge]
    delay[delay > 0.9 * period] = np.nan
    toggled = captured != before
    if np.any(toggled & np.isnan(delay)):
        raise ValueError("q changed without a crossing after the clock")

    # decision instant of each data direction, from the captured value alone
    instants = {}
    for bit in (0, 1):
        chosen = (new == bit) & ~unsettled
        takes_new = offsets[chosen & (captured == new)]
        takes_old = offsets[chosen & (captured == old)]
        if takes_new.size == 0 or takes_old.size == 0:
            raise ValueError("sweep does not cross the decision instant")
        instants[bit] = 0.5 * (float(np.max(takes_new)) + float(np.min(takes_old)))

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

    limit = np.array([reference[bit] for bit in captured]) * (1 + PUSH_OUT)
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
        "instant_rise": instants[1],
        "instant_fall": instants[0],
        "cycles": int(offsets.size),
        "step": float(np.median(np.diff(offsets))),
        "wide_window": (float(clocks[wide][0]), float(clocks[wide][-1])),
    }


def measure_sampler(corner, workdir):
    corner = _corner(corner)
    workdir = Path(workdir)
    period = 1e-9
    spice.run_bench(BENCHES / "sampler.sp", ["sampler"], corner, workdir)
    names = ["v(ck)", "v(d)", "v(q)", "v(qb)", "i(vsampler)"]
    waves = measure.load_wrdata(workdir / "sampler.txt", names)
    t = waves["time"]
    vdd = corner["vdd"]
    window = sampler_window(t, waves["v(ck)"], waves["v(d)"], waves["v(q)"], vdd, period)
    start, stop = window["wide_window"]
    supply = -_mean_current(t, waves["i(vsampler)"], start, start + period * np.floor((stop - start) / period))
    figures = {
        "sampler_setup_ps": window["setup"] * 1e12,
        "sampler_hold_ps": window["hold"] * 1e12,
        "sampler_aperture_ps": (window["setup"] + window["hold"]) * 1e12,
        "sampler_clk_q_ps": window["clk_q"] * 1e12,
        "sampler_clk_q_rise_ps": window["clk_q_rise"] * 1e12,
        "sampler_clk_q_fall_ps": window["clk_q_fall"] * 1e12,
        "sampler_instant_rise_ps": window["instant_rise"] * 1e12,
        "sampler_instant_fall_ps": window["instant_fall"] * 1e12,
        "sampler_sweep_step_ps": window["step"] * 1e12,
        "sampler_supply_ua": supply * 1e6,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"sampler: {name} is not finite")
    return figures


def _pwl_source(name, node, bits, start, ui, edge, high):
    """PWL of NRZ bits, bit n centred at start + n ui, inverted for the buffer that follows."""
    levels = high * (1 - np.asarray(bits))
    points = [(0.0, levels[0])]
    for n in range(1, levels.size):
        if levels[n] != levels[n - 1]:
            moment = start + (n - 0.5) * ui - edge / 2
            points += [(moment, levels[n - 1]), (moment + edge, levels[n])]
    body = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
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


def measure_demux(corner, workdir, freq_ghz=1.2):
    corner = _corner(corner)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    period = 1e-9 / freq_ghz
    ui = period / 2
    start = 1e-9
    cycles = 100
    count = 2 * cycles + 4

    # stimulus, bit n of each stream centred on its sampler's clock edge
    data_bits = measure.prbs7(count + 64, seed=0x7F)
    edge_bits = measure.prbs7(count + 64, seed=0x15)
    stimulus = workdir / "stimulus.spice"
    stimulus.write_text(
        _pwl_source("srcd", "srcd", data_bits[:count], start, ui, 60e-12, vdd)
        + _pwl_source("srce", "srce", edge_bits[:count], start + ui / 2, ui, 60e-12, vdd)
    )
    params = {"period": f"{period:.6e}", "tclock": f"{start:.6e}", "cycles": cycles}
    spice.run_bench(BENCHES / "demux.sp", ["sampler", "demux"], corner, workdir, includes=[stimulus], params=params)

    outputs = [f"v(data{i})" for i in range(8)] + [f"v(edge{i})" for i in range(8)]
    waves = measure.load_wrdata(workdir / "demux.txt", ["v(ck)", "v(ck_word)", "i(vdemux)"] + outputs)
    t = waves["time"]

    # words after the pipeline has filled
    rising, data, edge = demux_words(t, waves, vdd, 20e-12, skip=3)
    data_errors, edge_errors, compared, word_start = word_errors(data_bits, edge_bits, data, edge, rising, start, ui,
                                                                 max_shift=48)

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
