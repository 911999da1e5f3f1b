import math
from pathlib import Path

import numpy as np

from benches import comparator
from benches.blocks import pi, tx
from model import coil, link
from model.link import CLOCK_EDGE, CODES, GRID, PERIOD, PULSE_BEFORE, UI, ParameterError
from thocs import measure, spice

SAMPLER_WINDOW = "sampler_window_ps"

# the tx bench's clock source starts here
TX_CLOCK_START = 0.47e-9

# the comparator is fitted on this many bits of PRBS7 through the coils, on a coarser grid
CALIBRATION_BITS = 48
CALIBRATION_GRID = 1e-12
CALIBRATION_STEP = 1e-12


def params_from_figures(figures, workdir, corner=None):
    """The link model's parameters from the block benches' printed figures and the files they wrote in workdir."""
    workdir = Path(workdir).resolve()
    corner = corner or spice.corner_from_env("tt")
    needed = ["tx_delay_rise_ps", "tx_delay_fall_ps", "comparator_threshold_pos_mv",
              "comparator_threshold_neg_mv", "sampler_instant_rise_ps", "sampler_instant_fall_ps"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ParameterError(f"block figures lack {', '.join(missing)}")
    if SAMPLER_WINDOW not in figures:
        raise ParameterError(f"the sampler bench printed no {SAMPLER_WINDOW} (its decision window); "
                             "the model takes no aperture in its place")
    files = {
        "bridge": workdir / "tx" / "bridge_current.txt",
        "tx_clock": workdir / "tx" / "tx_hbridge" / "waves.txt",
        "comparator": workdir / "rx" / "comparator_delay.txt",
        "pi_data": workdir / "pi_data" / "pi_delay.txt",
        "pi_edge": workdir / "pi_edge" / "pi_delay.txt",
        "pi_clock": workdir / "pi_data" / "sweep" / "pi_sweep.txt",
        "pi_edge_sweep": workdir / "pi_edge" / "sweep" / "pi_sweep.txt",
    }
    absent = [str(path) for path in files.values() if not path.is_file()]
    if absent:
        raise ParameterError(f"block bench files missing: {', '.join(absent)}")

    vdd = corner["vdd"]
    bridge = np.loadtxt(files["bridge"], skiprows=1, ndmin=2)
    tx_node = tx_clock_node(files["tx_clock"], vdd)
    chosen = isolated_transitions(tx.PATTERN["tx_hbridge"])
    first = tx.FIRST_BIT + tx_node
    zero_rise = first + chosen[+1] * UI + figures["tx_delay_rise_ps"] * 1e-12
    zero_fall = first + chosen[-1] * UI + figures["tx_delay_fall_ps"] * 1e-12
    coil_figures = coil.link_figures(corner)
    loads = receive_loads(corner, workdir / "model" / "loads")
    pulses, shapes = {}, {}
    for direction, near in ((+1, zero_rise), (-1, zero_fall)):
        shapes[direction] = reversal_shape(bridge[:, 0], bridge[:, 1], near, direction)
        pulses[direction] = link.received_pulse(*shapes[direction], coil_figures, loads)

    transmitter = link.fit_tx_delays(*tx_delays_by_run(files["tx_clock"]))
    calibration = comparator_calibration(shapes, corner, workdir / "model" / "comparator")
    fitted = link.fit_comparator_waves(*calibration[:4], figures["comparator_threshold_pos_mv"],
                                       figures["comparator_threshold_neg_mv"], calibration[4])
    table = read_comparator_table(files["comparator"])
    pi_node = pi_clock_node(files["pi_clock"], vdd)
    complements = {load: pi_complement(workdir / f"pi_{load}" / "sweep" / "pi_sweep.txt", vdd)
                   for load in ("data", "edge")}
    data_table = pi_delays(files["pi_data"])
    edge_table = pi_delays(files["pi_edge"])
    params = link.Params(
        corner=corner["name"],
        tx_clock_node_ps=tx_node * 1e12,
        pulse_step_ps=GRID * 1e12,
        pulse_start_ps=-PULSE_BEFORE * 1e12,
        pulse_rise_mv=pulses[+1],
        pulse_fall_mv=pulses[-1],
        threshold_pos_mv=float(figures["comparator_threshold_pos_mv"]),
        threshold_neg_mv=float(figures["comparator_threshold_neg_mv"]),
        pi_clock_node_ps=pi_node * 1e12,
        pi_data_ps=[float(value) for value in data_table],
        pi_edge_ps=[float(value) for value in edge_table],
        pi_data_b_ps=[float(value) for value in data_table + complements["data"] * 1e12],
        pi_edge_b_ps=[float(value) for value in edge_table + complements["edge"] * 1e12],
        sampler_instant_rise_ps=float(figures["sampler_instant_rise_ps"]),
        sampler_instant_fall_ps=float(figures["sampler_instant_fall_ps"]),
        sampler_window_ps=float(figures[SAMPLER_WINDOW]),
        comparator_table_error_ps=0.0,
        sources={
            "bridge": f"tx bench current, reversals at bits {chosen[+1]} (rise) and {chosen[-1]} (fall), "
                      "tx delays after one-bit and longer runs from the same bench",
            "coil": f"model/coil.py misaligned, damping {loads.damping:.4g} ohm and "
                    f"{loads.gate * 1e15:.3g} fF a pin from an ac run of rx_bias and rx_comparator",
            "comparator": f"static thresholds from the ramp, pole, lag and recovery fitted on "
                          f"{CALIBRATION_BITS} bits of PRBS7 through the coils into the transistor "
                          "comparator, checked against comparator_delay.txt",
            "pi": "pi_data and pi_edge delay tables, ckb's rising edge at each code from the same sweeps",
            "sampler": f"decision instants and {SAMPLER_WINDOW}",
        },
        **transmitter,
        **fitted,
    )
    params.comparator_table_error_ps = link.table_error(params, table)
    return params


# block bench files

def pi_delays(path):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] != CODES or table.shape[1] < 2:
        raise ParameterError(f"{path}: expected {CODES} rows of code and delay, got {table.shape}")
    if not np.array_equal(table[:, 0], np.arange(CODES)):
        raise ParameterError(f"{path}: codes are not 0 to {CODES - 1} in order")
    return table[:, 1]


def read_comparator_table(path):
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    columns = ["overdrive_mv", "peak_rise_mv", "delay_rise_ps", "peak_fall_mv", "delay_fall_ps"]
    if any(column not in header for column in columns):
        raise ParameterError(f"{path}: header lacks one of {columns}")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        values = [float(value) for value in line.split()]
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise ParameterError(f"{path}: bad row {line!r}")
        rows.append(dict(zip(header, values)))
    if len(rows) < 2:
        raise ParameterError(f"{path}: fewer than two overdrives")
    return rows


def tx_delays_by_run(path):
    """Direction, length of the run before and delay from the launching clock crossing to the bridge
    current's zero crossing (s) of each transition of the tx bench."""
    waves = measure.load_wrdata(path, ["v(ck)", "v(ckb)", "i(vsense)"])
    index, directions = tx.transitions(tx.bits_of("tx_hbridge"))
    try:
        launch = tx.launch_times(waves, index)
        zero, _ = tx.zero_crossings(waves)
    except ValueError as error:
        raise ParameterError(f"{path}: {error}") from error
    return directions, np.diff(index, prepend=0), zero - launch


def isolated_transitions(pattern):
    """Bit index of the rising and of the falling transition with the longest runs on both sides."""
    bits = np.array([int(bit) for bit in pattern])
    index, directions = link.transitions_of(bits)
    edges = np.concatenate([[0], index, [bits.size]])
    best = {}
    for position in range(index.size):
        quiet = min(edges[position + 1] - edges[position], edges[position + 2] - edges[position + 1])
        direction = int(directions[position])
        if quiet > best.get(direction, (0, 0))[0]:
            best[direction] = (quiet, int(index[position]))
    if set(best) != {1, -1} or min(quiet for quiet, _ in best.values()) < 3:
        raise ParameterError("the tx bench pattern lacks a transition of each direction between runs of three")
    return {direction: position for direction, (quiet, position) in best.items()}


def source_crossings(t, v, level, first, period, direction):
    """Offsets of a waveform's crossings from a source's ideal crossing instants first + k period."""
    found = measure.crossings(t, v, level, direction)
    found = found[found > first - period / 4]
    if found.size < 3:
        raise ParameterError("too few clock crossings to place the clock node")
    offsets = (found - first + period / 2) % period - period / 2
    # a node more than 20 ps behind its source means the bench's clock source has moved
    if not np.all(np.abs(offsets) < 20e-12):
        raise ParameterError("clock crossings lie off the source's instants; the bench's clock timing has changed")
    return float(np.median(offsets))


def tx_clock_node(path, vdd):
    """Delay from the tx source's ideal crossing to ck - ckb = 0 at the mux pins (s)."""
    wave = measure.load_wrdata(path, ["v(ck)", "v(ckb)"])
    difference = wave["v(ck)"] - wave["v(ckb)"]
    return CLOCK_EDGE / 2 + source_crossings(wave["time"], difference, 0.0, TX_CLOCK_START + CLOCK_EDGE / 2,
                                             UI, 0)


def pi_clock_node(path, vdd):
    """Delay from the pi bench source's start to ck_i at half supply (s); its source starts at 0."""
    wave = measure.load_wrdata(path, ["v(ck_i)"])
    return CLOCK_EDGE / 2 + source_crossings(wave["time"], wave["v(ck_i)"], vdd / 2, CLOCK_EDGE / 2, PERIOD, +1)


def pi_complement(path, vdd):
    """Delay from ck's rising edge to ckb's at each code of a pi sweep (s)."""
    wave = measure.load_wrdata(path, ["v(ck_i)", "v(ck)", "v(ckb)"])
    try:
        _, rising = pi.code_phases(wave["time"], wave["v(ck_i)"], wave["v(ck)"], vdd)[:2]
        _, complement = pi.code_phases(wave["time"], wave["v(ck_i)"], wave["v(ckb)"], vdd)[:2]
    except ValueError as error:
        raise ParameterError(f"{path}: {error}") from error
    offset = link.wrap(complement[:CODES] - rising[:CODES] - UI) + UI
    if np.any(np.abs(offset - UI) > 0.2 * UI):
        raise ParameterError(f"{path}: ckb lies more than 0.2 UI from half a period after ck")
    return offset


def reversal_shape(t, current, near, direction):
    """One measured reversal on the model's grid, time from its zero crossing, flat outside its window."""
    zero = measure.crossings(t, current, 0.0, direction)
    if zero.size == 0:
        raise ParameterError("bridge current has no zero crossing in that direction")
    zero = zero[np.argmin(np.abs(zero - near))]
    if abs(zero - near) > UI / 2:
        raise ParameterError(f"bridge current crosses zero {1e12 * (zero - near):.0f} ps from where expected")
    time_axis = np.arange(-link.REVERSAL_BEFORE - 0.2e-9, link.REVERSAL_AFTER + 0.4e-9, GRID)
    inside = np.clip(time_axis, -link.REVERSAL_BEFORE, link.REVERSAL_AFTER)
    if zero - link.REVERSAL_BEFORE < t[0] or zero + link.REVERSAL_AFTER > t[-1]:
        raise ParameterError("reversal window outside the bridge current")
    return time_axis, np.interp(zero + inside, t, current)


# decks of the fit

def receive_loads(corner, workdir):
    """Damping resistance and pin capacitance of rx_bias with rx_comparator, from a small-signal run."""
    low, high = 10e6, 3e9
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "receive_loads.sp"
    deck.write_text("\n".join([
        "receive loads of the coil",
        "xbias ct in_a in_b vdd 0 rx_bias",
        "xcmp in_a in_b out outb vdd 0 rx_comparator",
        "* sampler inputs and wire, estimated",
        "cla out 0 30f",
        "clb outb 0 30f",
        "vdd vdd 0 {vdd}",
        "iin in_b in_a dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {low:.6g} {low:.6g}",
        "let z_low_re = real(v(in_a) - v(in_b))",
        "let z_low_im = imag(v(in_a) - v(in_b))",
        'echo "z_low_re = $&z_low_re"',
        'echo "z_low_im = $&z_low_im"',
        f"ac lin 1 {high:.6g} {high:.6g}",
        "let z_high_re = real(v(in_a) - v(in_b))",
        "let z_high_im = imag(v(in_a) - v(in_b))",
        'echo "z_high_re = $&z_high_re"',
        'echo "z_high_im = $&z_high_im"',
        ".endc",
        ".end",
    ]) + "\n")
    printed = spice.run_bench(deck, ["rx_bias", "rx_comparator"], corner, workdir)
    names = ("z_low_re", "z_low_im", "z_high_re", "z_high_im")
    if any(name not in printed for name in names):
        raise ParameterError("receive loads: the ac run printed no impedance")
    low_admittance = 1 / complex(printed["z_low_re"], printed["z_low_im"])
    high_admittance = 1 / complex(printed["z_high_re"], printed["z_high_im"])
    damping = 1 / (2 * low_admittance.real)
    # differential admittance is 1/(2 r) + j w c/2 with c on each pin
    gate = 2 * high_admittance.imag / (2 * math.pi * high)
    if not (10 < damping < 1e4 and 0 < gate < 1e-12):
        raise ParameterError(f"receive loads out of range: {damping:.4g} ohm, {gate * 1e15:.4g} fF")
    return coil.Loads(gate=gate, damping=damping)


def calibration_current(shapes, bits, start, step=1e-12):
    """Bridge current for bits from the measured reversals, bit n's zero crossing at start + n UI."""
    index, directions = link.transitions_of(bits)
    stop = start + (len(bits) + 2) * UI
    grid = np.arange(0.0, stop, step)
    levels = {direction: (shape[1][0], shape[1][-1]) for direction, shape in shapes.items()}
    current = np.full(grid.size, levels[-1][1] if bits[0] == 0 else levels[+1][1])
    for position, direction in zip(index, directions):
        time_axis, shape = shapes[direction]
        zero = start + position * UI
        current += np.interp(grid - zero, time_axis, shape, left=shape[0], right=shape[-1]) - shape[0]
    return grid, current


def comparator_calibration(shapes, corner, workdir):
    """Transistor comparator behind rx_bias on the coil model's pulses from the measured bridge current.

    The run is benches/comparator.py's link deck with the stimulus replaced; it returns the pin
    voltage on the model's grid, the output edges and the comparator's state before the first pulse.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    bits = measure.prbs7(CALIBRATION_BITS)
    start = 1e-9
    grid, current = calibration_current(shapes, bits, start)
    figures = coil.link_figures(corner)
    coils = workdir / "coils.spice"
    coil.write_netlist(coils, corner, figures)
    stimulus = workdir / "calibration_source.spice"
    stimulus.write_text(comparator.source_text(grid, current, np.gradient(current, grid), figures))
    stop = grid[-1]
    spice.run_bench(comparator.LINK_DECK, ["rx_bias", "rx_comparator"], corner, workdir,
                    includes=(coils, stimulus), params={"tstop": f"{stop:.4e}", "tmax": f"{CALIBRATION_STEP:.4e}"},
                    name="comparator_calibration")
    return read_calibration(workdir / "comparator_link.dat", corner["vdd"])


def read_calibration(path, vdd, grid=CALIBRATION_GRID):
    """Pin voltage on a uniform grid, output edges and the starting state of a comparator link run."""
    wave = measure.load_wrdata(path, ["v(in_a)", "v(in_b)", "v(out)"])
    time_axis = np.arange(wave["time"][0], wave["time"][-1], grid)
    pins = np.interp(time_axis, wave["time"], wave["v(in_a)"] - wave["v(in_b)"])
    edges, directions = measure.digital_edges(wave["time"], wave["v(out)"], vdd)
    initial = int(wave["v(out)"][0] > vdd / 2)
    return time_axis, pins, edges, directions, initial
