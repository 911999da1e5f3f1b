import sys
from pathlib import Path

import numpy as np

from thocs import measure as wave
from thocs import spice

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CELLS = ["dff", "tx_mux2", "tx_predriver", "tx_hbridge", "rx_bias", "rx_comparator"]

UI = 0.5e-9
FIRST_BIT = 1.5e-9
PATTERN = {
    "tx_mux2": "0000001001111001001110011100",
    "tx_predriver": "00000010110011100011110000101101000110",
    "tx_hbridge": "00000010110011100011110000101101000110",
}
FLUSH_BITS = 2
GATES = ["v(pa)", "v(na)", "v(pb)", "v(nb)"]

# conduction thresholds of the bridge gates, 1 ua/um in the gm/id tables
NFET_ON_V = 0.6
PFET_ON_BELOW_VDD_V = 0.7


def coil_netlist(corner, folder):
    from model import coil

    path = Path(folder) / "coils.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    coil.write_netlist(path, corner)
    return path


def run_deck(name, corner, workdir, names):
    folder = Path(workdir) / name
    spice.run_bench(BENCHES / f"{name}.sp", CELLS, corner, folder, includes=[coil_netlist(corner, folder)])
    return wave.load_wrdata(folder / "waves.txt", names)


def bits_of(name):
    return np.array([int(bit) for bit in PATTERN[name]])


def transitions(bits):
    """Indices of bits that differ from the one before, with their direction (+1 to a one)."""
    index = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    index = index[index >= FLUSH_BITS]
    return index, np.where(bits[index] == 1, 1, -1)


def clock_crossings(waves):
    return wave.crossings(waves["time"], waves["v(ck)"] - waves["v(ckb)"], 0.0)


def nearest_before(times, when):
    """The latest of times at or before each of when."""
    position = np.searchsorted(times, when, side="right") - 1
    if np.any(position < 0):
        raise ValueError("no earlier crossing")
    return times[position]


def first_after(times, when):
    position = np.searchsorted(times, when, side="left")
    if np.any(position >= times.size):
        raise ValueError("no later crossing")
    return times[position]


def launch_times(waves, index):
    """The ck crossing that launches each bit onto q."""
    return nearest_before(clock_crossings(waves), FIRST_BIT + index * UI + 0.1 * UI)


def edge_20_80(t, v, low, high, starts, directions):
    """20-80% time of the first edge after each start, in the direction given."""
    span = high - low
    result = []
    for start, direction in zip(starts, directions):
        first, last = (0.2, 0.8) if direction > 0 else (0.8, 0.2)
        begin = first_after(wave.crossings(t, v, low + first * span, direction), start)
        end = first_after(wave.crossings(t, v, low + last * span, direction), begin)
        result.append(end - begin)
    return np.array(result)


def mux_figures(corner, workdir):
    waves = run_deck("tx_mux2", corner, workdir, ["v(ck)", "v(ckb)", "v(q)", "v(qb)"])
    return mux_from_waves(waves, corner["vdd"])


def mux_from_waves(waves, vdd):
    t = waves["time"]
    bits = bits_of("tx_mux2")
    index, directions = transitions(bits)
    launch = launch_times(waves, index)

    # clock to q, both outputs and both edges
    delays = []
    for name, sense in (("v(q)", 1), ("v(qb)", -1)):
        edges, edge_directions = wave.digital_edges(t, waves[name], vdd)
        for direction in (1, -1):
            chosen = launch[directions * sense == direction]
            found = first_after(edges[edge_directions == direction], chosen)
            delays.append(found - chosen)
        counted = np.count_nonzero(edges > FIRST_BIT + (FLUSH_BITS - 0.5) * UI)
        if counted != index.size:
            raise ValueError(f"{name}: {counted} edges for {index.size} transitions")
    delays = np.concatenate(delays)

    # bits sampled mid-bit
    every = np.arange(FLUSH_BITS, bits.size)
    centres = launch_times(waves, every) + 0.5 * UI + np.mean(delays)
    sampled_q = np.interp(centres, t, waves["v(q)"])
    sampled_qb = np.interp(centres, t, waves["v(qb)"])
    wrong = (np.abs(sampled_q - vdd * bits[every]) > 0.3 * vdd) | (np.abs(sampled_qb - vdd * (1 - bits[every])) > 0.3 * vdd)
    return {
        "mux_clk_q_ps": 1e12 * np.max(delays),
        "mux_clk_q_min_ps": 1e12 * np.min(delays),
        "mux_errors": int(np.count_nonzero(wrong)),
        "mux_bits": int(every.size),
    }


def predriver_figures(corner, workdir):
    waves = run_deck("tx_predriver", corner, workdir, ["v(ck)", "v(ckb)", "v(q)", "v(qb)"] + GATES)
    return predriver_from_waves(waves, corner["vdd"])


def predriver_from_waves(waves, vdd):
    t = waves["time"]
    index, directions = transitions(bits_of("tx_predriver"))
    launch = launch_times(waves, index)

    # gate edges, pa and na follow ab, pb and nb follow a
    figures = {}
    for name in GATES:
        sense = 1 if name in ("v(pb)", "v(nb)") else -1
        times = edge_20_80(t, waves[name], 0.0, vdd, launch, directions * sense)
        figures[f"pre_{name[2:-1]}_edge_ps"] = 1e12 * np.max(times)
    figures["pre_edge_ps"] = max(figures.values())

    # turn-off ahead of turn-on in each leg
    nfet_on = NFET_ON_V
    pfet_on = vdd - PFET_ON_BELOW_VDD_V
    margins = []
    for start, direction in zip(launch, directions):
        def cross(name, level, sense):
            return first_after(wave.crossings(t, waves[name], level, sense), start)
        if direction > 0:
            margins.append(cross("v(pa)", pfet_on, -1) - cross("v(na)", nfet_on, -1))
            margins.append(cross("v(nb)", nfet_on, 1) - cross("v(pb)", pfet_on, 1))
        else:
            margins.append(cross("v(na)", nfet_on, 1) - cross("v(pa)", pfet_on, 1))
            margins.append(cross("v(pb)", pfet_on, -1) - cross("v(nb)", nfet_on, -1))
    figures["pre_nonoverlap_ps"] = 1e12 * np.min(margins)

    # a to the bridge gates
    q_edges = wave.digital_edges(t, waves["v(q)"], vdd)[0]
    gate_edges = wave.digital_edges(t, waves["v(nb)"], vdd)[0]
    starts = first_after(q_edges, launch)
    figures["pre_delay_ps"] = 1e12 * np.mean(first_after(gate_edges, starts) - starts)
    return figures


# drain currents of the bridge devices, each positive in its own conduction direction
BRIDGE_LEGS = {
    "a": ("@m.xbr.xpa.msky130_fd_pr__pfet_01v8[id]", "@m.xbr.xna.msky130_fd_pr__nfet_01v8[id]"),
    "b": ("@m.xbr.xpb.msky130_fd_pr__pfet_01v8[id]", "@m.xbr.xnb.msky130_fd_pr__nfet_01v8[id]"),
}
RECEIVED = ["v(rx_a)", "v(rx_b)"]

# a lobe counts as a peak above half the pulse peak, and as its own peak
# only when the dip before it is a tenth of the pulse peak deep
PEAK_HEIGHT = 0.5
PEAK_DIP = 0.1


def bridge_figures(corner, workdir):
    names = ["v(ck)", "v(ckb)", "v(q)", "i(vsense)", "i(vmux)", "i(vpre)", "i(vbr)"] + RECEIVED
    names += [name for leg in BRIDGE_LEGS.values() for name in leg]
    waves = run_deck("tx_hbridge", corner, workdir, names)
    figures, trace = bridge_from_waves(waves)
    figures.update(pulse_from_waves(waves))
    figures.update(through_from_waves(waves))
    return figures, trace


def bridge_from_waves(waves):
    t = waves["time"]
    current = waves["i(vsense)"]
    bits = bits_of("tx_hbridge")
    index, directions = transitions(bits)
    launch = launch_times(waves, index)

    # steady current at the end of each run of three or more
    runs = np.diff(np.concatenate([[FLUSH_BITS], index]))
    ends = launch[1:][runs[1:] >= 3]
    levels = np.interp(ends, t, current)
    before = -directions[1:][runs[1:] >= 3]
    positive = levels[before > 0]
    negative = levels[before < 0]
    if positive.size == 0 or negative.size == 0:
        raise ValueError("pattern lacks a long run in each direction")
    high, low = np.min(positive), np.max(negative)

    # reversal and delay
    reversal = edge_20_80(t, current, low, high, launch, directions)
    zero = np.array([first_after(wave.crossings(t, current, 0.0, direction), start)
                     for start, direction in zip(launch, directions)])
    delay = zero - launch

    # supply over whole bits
    start = FIRST_BIT + FLUSH_BITS * UI
    stop = FIRST_BIT + bits.size * UI
    window = (t >= start) & (t <= stop)
    supply = {name: np.trapezoid(waves[name][window], t[window]) / (t[window][-1] - t[window][0])
              for name in ("i(vmux)", "i(vpre)", "i(vbr)")}
    slope = np.gradient(current, t)
    return {
        "bridge_current_ma": 1e3 * min(high, -low),
        "bridge_current_pos_ma": 1e3 * high,
        "bridge_current_neg_ma": 1e3 * low,
        "bridge_reversal_ps": 1e12 * np.max(reversal),
        "bridge_reversal_min_ps": 1e12 * np.min(reversal),
        "tx_delay_ps": 1e12 * np.mean(delay),
        "tx_delay_spread_ps": 1e12 * (np.max(delay) - np.min(delay)),
        "tx_delay_rise_ps": 1e12 * np.mean(delay[directions > 0]),
        "tx_delay_fall_ps": 1e12 * np.mean(delay[directions < 0]),
        "tx_supply_ma": 1e3 * sum(supply.values()),
        "tx_supply_bridge_ma": 1e3 * supply["i(vbr)"],
        "tx_supply_predriver_ma": 1e3 * supply["i(vpre)"],
        "tx_supply_mux_ma": 1e3 * supply["i(vmux)"],
        "bridge_didt_ma_per_ps": 1e-9 * np.max(np.abs(slope[window])),
    }, (t, current)


def zero_crossings(waves):
    """Zero crossing of the bridge current at each transition, in the transition's direction."""
    t = waves["time"]
    current = waves["i(vsense)"]
    index, directions = transitions(bits_of("tx_hbridge"))
    launch = launch_times(waves, index)
    zero = np.array([first_after(wave.crossings(t, current, 0.0, direction), start)
                     for start, direction in zip(launch, directions)])
    return zero, directions


def count_peaks(v, peak):
    """Lobes of v that reach PEAK_HEIGHT of peak and rise and fall by PEAK_DIP of peak around them."""
    count, inside, top, bottom = 0, False, -np.inf, np.inf
    for value in v:
        if inside:
            top = max(top, value)
            if value <= top - PEAK_DIP * peak:
                inside, bottom = False, value
        else:
            bottom = min(bottom, value)
            if value >= PEAK_HEIGHT * peak and value >= bottom + PEAK_DIP * peak:
                count += 1
                inside, top = True, value
    return count


def pulse_from_waves(waves):
    """Received pulse at the comparator pins: weakest and strongest peak, and peaks in each pulse."""
    t = waves["time"]
    received = waves["v(rx_a)"] - waves["v(rx_b)"]
    zero, directions = zero_crossings(waves)

    # one window of 1 ui around each reversal
    peaks, counts, polarities = [], [], []
    for centre, direction in zip(zero, directions):
        window = (t >= centre - UI / 2) & (t <= centre + UI / 2)
        if np.count_nonzero(window) < 10:
            raise ValueError(f"too few samples around the reversal at {centre:.4g} s")
        v = received[window]
        extreme = v[np.argmax(np.abs(v))]
        polarity = np.sign(extreme) * direction
        signed = np.sign(extreme) * v
        peaks.append(abs(extreme))
        counts.append(count_peaks(signed, abs(extreme)))
        polarities.append(polarity)
    if len(set(polarities)) != 1:
        raise ValueError("received pulse polarity does not follow the data")
    return {
        "rx_pulse_peak_mv": 1e3 * min(peaks),
        "rx_pulse_peak_max_mv": 1e3 * max(peaks),
        "rx_pulse_peaks": max(counts),
        "rx_pulse_notched": int(np.count_nonzero(np.array(counts) > 1)),
    }


def through_from_waves(waves):
    """Largest current through both devices of one leg at once (shoot-through), in mA."""
    worst = 0.0
    for high, low in BRIDGE_LEGS.values():
        both = np.minimum(waves[high], waves[low])
        worst = max(worst, float(np.max(both)))
    return {"bridge_through_ma": 1e3 * worst}


def measure_corner(corner, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    figures = {}
    figures.update(mux_figures(corner, workdir))
    figures.update(predriver_figures(corner, workdir))
    bridge, (t, current) = bridge_figures(corner, workdir)
    figures.update(bridge)
    np.savetxt(workdir / "bridge_current.txt", np.column_stack([t, current]), header="time current",
               comments="")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"{name} is not finite")
    return figures


def measure(corner, workdir):
    """Figures of the mux, predriver and bridge benches; writes workdir/bridge_current.txt (s, A)."""
    if isinstance(corner, str):
        corner = spice.corner_from_env(corner)
    return measure_corner(corner, workdir)


if __name__ == "__main__":
    chosen = spice.corner_from_env(sys.argv[1] if len(sys.argv) > 1 else "tt")
    for key, number in measure(chosen, Path(sys.argv[2] if len(sys.argv) > 2 else "build/tx") ).items():
        print(f"{key} = {number:.4g}")
