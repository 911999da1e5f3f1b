#!/usr/bin/env python3
"""Block benches and the transistor lane at one corner.

`lane.py blocks` runs every block bench, fits the link model on them and
prints the figures of the blocks and the model's tracking, wake and training.
`lane.py lane` runs the block benches that the model needs, trains the RTL on
the model in Icarus, carries PRBS7 through the whole transistor lane on the
trained codes and compares the lane's sampling margin with the model's. Beside
it, two short lanes run with both codes moved 4 codes early and 4 codes late,
and their data and edge words go through rtl/bbpd.sv in Icarus, whose votes
must point back to the trained codes. Under signoff the corner, header and cell
netlist come from SIGNOFF_*. Outside it, --extracted puts extracted netlists in
place of their cells' schematics. Each bench runs the block benches that it
needs in its own run folder.
"""
import argparse
import concurrent.futures
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from thocs import cores, measure, spice  # noqa: E402
from benches.blocks import pi  # noqa: E402

ROOT = spice.ROOT
LEAVES = ["dff", "tx_mux2", "tx_predriver", "tx_hbridge", "rx_bias", "rx_comparator", "pi", "sampler", "demux"]
LEVELS = [ROOT / "levels" / "tx_slice.spice", ROOT / "levels" / "rx_slice.spice"]
UI = 500e-12
PERIOD = 2 * UI
WORD_PERIOD = 8 * UI
# the receive clocks run from t = 0, and by 12 ns the data clock is within 1.5 ps of its running phase at ss and
# 0.1 ps at tt. The edge-order lanes vote with edge clocks 40 ps and more off the transitions, so 8 ns will do.
LANE_SETTLE = 12e-9
EDGE_ORDER_SETTLE = 8e-9
CLOCK_EDGE = 60e-12
TX_START = 1.0e-9
RX_START = 1.0e-9
SOURCE_OHMS = 50
SUPPLIES = ("mux", "drv", "fe", "pi", "dig")
# the vote's polarity is set by wiring, not by the corner, so the edge-order lanes run at tt alone
EDGE_ORDER_SHIFTS = {"early": -4, "late": 4}
EDGE_ORDER_CORNERS = ("tt",)
EDGE_ORDER_WORDS = 4
VOTE_TESTBENCH = ROOT / "benches" / "bbpd_votes.sv"
VOTE_LINE = re.compile(r"^(words|early_total|late_total) = (\d+)$")
# 16 words hold 128 bits, one more than a PRBS7 period
COMPARED_WORDS = 16
TIE_LINE = re.compile(r"^rtie_(dcode|ecode)([0-5])\s+(\S+)\s+(\S+)\s+\S+\s*$")
CHECKED_CELLS = ("rx_comparator", "rx_bias")
# Newton's direct solve of a whole lane's operating point did not converge at tt or ff in its 100 iterations, so
# gmin stepping starts at once
OPERATING_POINT = ".option noopiter\n"
# a held node's conductance to its level, so that a latch driven against its hold moves it by microvolts
HOLD_SIEMENS = 1e3


def bits_until(words, settle):
    """Bits launched, in whole clock periods, before a lane has read this many words after settling.

    The first rising edge of ck_word after settling comes up to one word period late, and each word is read
    just before the edge that follows it, so words + 1 word periods must pass, and 0.2 ns for the read.
    """
    return 2 * math.ceil((settle + (words + 1) * WORD_PERIOD + 0.2e-9 - TX_START) / PERIOD)


# the main lane ends 2 ns after its last bit is launched
LANE_BITS = bits_until(COMPARED_WORDS, LANE_SETTLE) - 4
EDGE_ORDER_BITS = bits_until(EDGE_ORDER_WORDS, EDGE_ORDER_SETTLE)


def lane_bits(count):
    """PRBS7 bits to launch, started so that the bit launched at LANE_SETTLE is the sequence's first.

    A rerun with other settling then compares the same bits.
    """
    lead = round((LANE_SETTLE - TX_START) / UI)
    return measure.prbs7(127)[(np.arange(count) - lead) % 127]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_figures(figures, started, load):
    """The bench's figures as name = value, then its CPU and wall seconds and the load that it ran under.

    A figure that is no number stops it.
    """
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise SystemExit(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    print(f"wall_seconds = {time.time() - started:.1f}")
    for name, value in load.figures().items():
        print(f"{name} = {value:.2f}")


def workdir_for(mode, corner):
    given = os.environ.get("SIGNOFF_DIR")
    path = Path(given) if given else ROOT / "build" / "run" / f"{mode}_{corner['name']}"
    path.mkdir(parents=True, exist_ok=True)
    return path


def coil_netlist(corner, workdir):
    from model import coil

    path = Path(workdir) / "coils.spice"
    coil.write_netlist(path, corner)
    return path


# block benches

def _tx(corner, workdir):
    from benches.blocks import tx
    return tx.measure(corner, workdir / "tx")


def _rx(corner, workdir):
    from benches.blocks import rx
    return rx.measure(corner, workdir / "rx")


def _pi(corner, workdir, load):
    figures = pi.measure(corner, workdir / f"pi_{load}", load=load)
    return {name.replace("pi_", f"pi_{load}_", 1): value for name, value in figures.items()}


def _pi_idle(corner, workdir):
    figures = pi.measure_idle(corner, workdir / "pi_data_idle", load="data")
    return {name.replace("pi_", "pi_data_", 1): value for name, value in figures.items()}


def _sampler(corner, workdir):
    from benches.blocks import rxdigital
    return rxdigital.measure_sampler(corner, workdir / "sampler")


def _demux(corner, workdir):
    from benches.blocks import rxdigital
    return rxdigital.measure_demux(corner, workdir / "demux", freq_ghz=1.2)


def _coil(corner, workdir):
    from model import coil
    return {"coil_srf_ghz": coil.srf_ghz(corner, workdir / "coil")}


JOBS = {
    "pi_data": partial(_pi, load="data"),
    "pi_edge": partial(_pi, load="edge"),
    "pi_idle": _pi_idle,
    "tx": _tx,
    "rx": _rx,
    "sampler": _sampler,
    "demux": _demux,
    "coil": _coil,
}
# the model is fitted on these, so the lane needs them too; the interpolator's idle episodes, the demux and the
# coil's resonance are the blocks' alone
FITTED = ("pi_data", "pi_edge", "tx", "rx", "sampler")
# longest first
BENCHES = {
    "blocks": ["pi_data", "pi_edge", "pi_idle", "tx", "rx", "sampler", "demux", "coil"],
    "lane": list(FITTED),
    # the interpolators' own rows at a corner where no lane runs
    "sweeps": ["pi_data", "pi_edge"],
}


def _call(job):
    name, corner, workdir = job
    with cores.hold():
        return JOBS[name](corner, Path(workdir))


def block_figures(corner, workdir, names):
    """Block benches in parallel worker processes, one ngspice thread each, all in this run's workdir.

    Each worker waits for a core token, so the pool is as wide as the benches, and this process lends its own
    token while it waits. Returns all the figures and those of FITTED alone, which the model is fitted on.
    """
    jobs = [(name, corner, str(workdir)) for name in names]
    figures, fitted = {}, {}
    with cores.lent(), concurrent.futures.ProcessPoolExecutor(max_workers=len(jobs)) as pool:
        for name, result in zip(names, pool.map(_call, jobs)):
            figures.update(result)
            if name in FITTED:
                fitted.update(result)
    return figures, fitted


def fitted_params(corner, workdir, fitted):
    """The link model's parameters from this run's fitted block benches, saved in workdir as params.json."""
    from benches.blocks import fit
    from model import link

    workdir = Path(workdir)
    params = fit.params_from_figures(fitted, workdir, corner)
    params.save(workdir / "params.json", generated_by=f"benches/lane.py at {corner['name']}")
    return link.Params.load(workdir / "params.json")


def fitted_model(corner, workdir):
    """Runs the block benches that the model is fitted on in workdir and fits it: (params, their figures)."""
    _, fitted = block_figures(corner, workdir, list(FITTED))
    return fitted_params(corner, workdir, fitted), fitted


def trained_codes(workdir):
    """Data and edge codes that the RTL's training found on the model, in Icarus."""
    from benches.logic import train

    result = train.train(Path(workdir) / "params.json", Path(workdir) / "train", seed=1)
    return int(result["data_code"]), int(result["edge_code"]), result


# lane

def clock_pulse(name, plus, minus, first_edge, vdd, inverted=False):
    """The pulse source of a clock. An inverted clock starts high and falls at first_edge."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    width = PERIOD / 2 - CLOCK_EDGE
    return (f"v{name} {plus} {minus} pulse({low} {high} {first_edge:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e}"
            f" {width:.4e} {PERIOD:.4e})\n")


def clock_source(name, node, first_edge, vdd, inverted=False):
    """A clock behind the source resistance. A pair is complementary in the operating point too: with both
    halves low there, every flop of the transmit mux saw both of its clocks in one state.
    """
    return (clock_pulse(name, f"{node}_src", "0", first_edge, vdd, inverted)
            + f"r{name} {node}_src {node} {SOURCE_OHMS}\n")


def running_clock(name, node, first_edge, vdd, inverted=False):
    """A receive clock that runs from t = 0 and stands at half the supply in the operating point.

    With all four clocks at half the supply, each CML half carries half its tail, as it does on average while
    running. This start was chosen for the ac-coupled stage that the interpolators had before; with the
    dc-coupled stage the mixer then sits balanced, and start_holds holds the stage's first CMOS nodes.
    """
    low = vdd if inverted else 0.0
    return (clock_pulse(name, f"{node}_src", f"{node}_start", first_edge, vdd, inverted)
            + f"v{name}_start {node}_start 0 pwl(0 {vdd / 2 - low:.4f} {CLOCK_EDGE:.3e} 0)\n"
            + f"r{name} {node}_src {node} {SOURCE_OHMS}\n")


def data_source(name, node, bits, first_change, vdd):
    points = [(0.0, vdd * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = first_change + index * PERIOD
            points.append((start, vdd * bits[index - 1]))
            points.append((start + CLOCK_EDGE, vdd * bits[index]))
    body = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
    return f"v{name} {node}_src 0 pwl({body})\nr{name} {node}_src {node} {SOURCE_OHMS}\n"


def code_ties(prefix, code):
    pins = pi.gray(code)
    lines = []
    for bit in range(6):
        rail = "vdd_rx" if (pins >> bit) & 1 else "0"
        lines.append(f"rtie_{prefix}{bit} {prefix}{bit} {rail} 1k")
    return "\n".join(lines) + "\n"


def hold_source(name, node, level):
    """A source that holds node at level through the operating point and lets go at the first time step, as .ic.

    ngspice zeroes the matrix row of every .ic node by looking up each node of the circuit, on every iteration of
    the operating point. With the 76 latch nodes of a lane's interpolators that cost about 0.3 CPU s an iteration,
    several times the devices' own load, and a conductance stamped by a source costs nothing.
    """
    return f"b{name} {node} 0 i={HOLD_SIEMENS:g}*(v({node})-{level:g})*(time > 0 ? 0 : 1)\n"


def start_holds(instance, code, vdd):
    """Holds for an interpolator's latches at the levels of pi.start_levels for this code."""
    tag = instance.replace(".", "_")
    return "".join(hold_source(f"hold_{tag}_{index}", f"{instance}.{name}", level)
                   for index, (name, level) in enumerate(pi.start_levels(code, vdd).items()))


class CodeError(RuntimeError):
    pass


def binary(pins):
    code = 0
    while pins:
        code ^= pins
        pins >>= 1
    return code


def tied_codes(text):
    """Data and edge codes that a written stimulus ties to the interpolators' Gray-coded pins."""
    pins = {"dcode": {}, "ecode": {}}
    for line in text.splitlines():
        if not line.startswith(("rtie_dcode", "rtie_ecode")):
            continue
        match = TIE_LINE.match(line)
        if not match:
            raise CodeError(f"unreadable code tie: {line!r}")
        prefix, bit, node, rail = match.groups()
        if node != f"{prefix}{bit}" or rail not in ("vdd_rx", "0"):
            raise CodeError(f"code tie to an unexpected node or rail: {line!r}")
        if int(bit) in pins[prefix]:
            raise CodeError(f"{prefix}{bit} is tied twice")
        pins[prefix][int(bit)] = int(rail == "vdd_rx")
    codes = []
    for prefix in ("dcode", "ecode"):
        missing = [str(bit) for bit in range(6) if bit not in pins[prefix]]
        if missing:
            raise CodeError(f"no tie for {prefix} bits {', '.join(missing)}")
        codes.append(binary(sum(level << bit for bit, level in pins[prefix].items())))
    return tuple(codes)


def logic_codes(path):
    """Data and edge codes that the RTL's training run wrote into its result file."""
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CodeError(f"no readable training result in {path}: {error}") from error
    codes = []
    for name in ("data_code", "edge_code"):
        value = result.get(name) if isinstance(result, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 64:
            raise CodeError(f"{path} holds no {name} from 0 to 63")
        codes.append(value)
    return tuple(codes)


def codes_agree(stimulus, result):
    """1 when the codes tied in a lane's stimulus are those that the training run wrote, else 0."""
    try:
        tied = tied_codes(Path(stimulus).read_text())
    except OSError as error:
        raise CodeError(f"no readable stimulus: {error}") from error
    return int(tied == logic_codes(result))


def write_stimulus(path, corner, bits, data_code, edge_code, tstop):
    vdd = corner["vdd"]
    even, odd = bits[0::2], bits[1::2]
    text = ["* written by benches/lane.py for one run"]
    text.append(clock_source("cktx", "ck_tx", TX_START, vdd))
    text.append(clock_source("cktxb", "ck_txb", TX_START, vdd, inverted=True))
    # tx_mux2 samples both inputs on the falling edge, so the data changes on the rising edge
    text.append(data_source("deven", "d_even", even, TX_START - PERIOD, vdd))
    text.append(data_source("dodd", "d_odd", odd, TX_START - PERIOD, vdd))
    # the receive clocks run from t = 0, one period before RX_START, so the interpolators start at once
    first = RX_START - PERIOD
    text.append(running_clock("cki", "ck_i", first, vdd))
    text.append(running_clock("ckib", "ck_ib", first, vdd, inverted=True))
    text.append(running_clock("ckq", "ck_q", first + PERIOD / 4, vdd))
    text.append(running_clock("ckqb", "ck_qb", first + PERIOD / 4, vdd, inverted=True))
    text.append(code_ties("dcode", data_code))
    text.append(code_ties("ecode", edge_code))
    text.append("rtie_idle idle 0 1k\n")
    text.append(start_holds("xrx.xpid", data_code, vdd))
    text.append(start_holds("xrx.xpie", edge_code, vdd))
    text.append(OPERATING_POINT)
    text.append(f".tran 10p {tstop:.4e} 0 20p\n")
    Path(path).write_text("\n".join(text))


def received_bits(wave, vdd, settle=None):
    settle = LANE_SETTLE if settle is None else settle
    rises = measure.crossings(wave["time"], wave["v(ck_word)"], vdd / 2, +1)
    rises = rises[(rises > settle) & (rises < wave["time"][-1] - 0.1e-9)]
    if len(rises) < 2:
        raise ValueError("ck_word has too few rising edges in the compared window")
    # each word is read just before the next rising edge, as the logic would
    stamps = rises[1:] - 50e-12
    columns = [measure.logic_levels(wave["time"], wave[f"v(data{index})"], vdd, stamps) for index in range(8)]
    bits = np.stack([column[0] for column in columns], axis=1).reshape(-1)
    unsettled = np.stack([column[1] for column in columns], axis=1).reshape(-1)
    return bits, unsettled, stamps


def compared_window(time_axis, settle):
    """Span of the run in which edges and the model are compared, after settling."""
    return settle, time_axis[-1] - 1e-9


def lane_figures(corner, workdir, codes, transition, bits, wave, model=None, codes_from_logic=0):
    vdd = corner["vdd"]
    time_axis = wave["time"]
    received, unsettled, stamps = received_bits(wave, vdd)
    phase, errors, compared = measure.align_periodic(bits[:127], received)

    # a bit read between the logic levels is an error even where it happens to match
    expected = bits[:127][(np.arange(received.size) + phase) % 127]
    errors += int(np.count_nonzero(unsettled & (received == expected)))

    window = compared_window(time_axis, LANE_SETTLE)
    out_edges, out_directions = measure.digital_edges(time_axis, wave["v(xrx.out)"], vdd)
    inside = (out_edges > window[0]) & (out_edges < window[1])
    out_edges, out_directions = out_edges[inside], out_directions[inside]
    eye = measure.eye_width(out_edges, UI, transition)

    current = wave["@l.xcoil.ltx[i]"]
    zero = measure.crossings(time_axis, current - 0.0, 0.0, 0)
    zero = zero[(zero > window[0]) & (zero < window[1] - UI)]
    differential = wave["v(rx_a)"] - wave["v(rx_b)"]
    pulses = measure.pulse_figures(time_axis, differential, zero, UI)
    gaps = np.diff(np.append(zero, np.inf))
    isolated = [pulse["ring"] for pulse, gap in zip(pulses, gaps) if gap > 1.5 * UI]

    clock_edges = np.concatenate([
        measure.crossings(time_axis, wave["v(xrx.ck_d)"], vdd / 2, +1),
        measure.crossings(time_axis, wave["v(xrx.ck_db)"], vdd / 2, +1),
    ])
    clock_edges = np.sort(clock_edges[(clock_edges > window[0]) & (clock_edges < window[1])])
    margin = measure.sampling_margin(clock_edges, out_edges, UI)

    currents = {name: wave[f"i(vm_{name})"] for name in SUPPLIES}
    bits_in_window = (window[1] - window[0]) / UI
    total, parts = measure.energy_per_bit(time_axis, currents, vdd, window[0], window[1], bits_in_window)

    figures = {
        "bit_errors": errors,
        "bits_compared": compared,
        "bits_simulated": len(bits),
        "codes_from_logic": codes_from_logic,
        "data_code": codes[0],
        "edge_code": codes[1],
        "pulse_peak_mv": 1e3 * min(abs(pulse["peak"]) for pulse in pulses),
        "pulse_count": len(pulses),
        "ring_peak_mv": 1e3 * max(isolated) if isolated else float("nan"),
        "eye_width_ui": eye,
        "margin_ui": margin,
        "energy_pj_per_bit": total,
    }
    for name, value in parts.items():
        figures[f"energy_{name}_pj_per_bit"] = value

    # model at the same codes, on the same bits, reference jitter off
    if model is not None:
        figures["model_margin_ui"] = model["margin_clock_ui"]
        figures["margin_error_pct"] = 100 * abs(model["margin_clock_ui"] - margin) / margin
        figures["model_transition_error_ps"] = 1e12 * measure.transition_difference(
            model["transition_times"], model["transition_directions"], out_edges, out_directions)
    return figures


# edge order

class VoteError(RuntimeError):
    pass


def received_words(wave, vdd, settle=None):
    """Data and edge words as the logic reads them, one row a ck_word cycle with bit 0 first."""
    data, unsettled, stamps = received_bits(wave, vdd, settle)
    columns = [measure.logic_levels(wave["time"], wave[f"v(edge{index})"], vdd, stamps) for index in range(8)]
    edges = np.stack([column[0] for column in columns], axis=1)
    unsettled = unsettled.reshape(-1, 8) | np.stack([column[1] for column in columns], axis=1)
    return data.reshape(-1, 8), edges, unsettled


def write_words(path, data, edges):
    data, edges = np.asarray(data), np.asarray(edges)
    if data.ndim != 2 or data.shape[1] != 8 or data.shape != edges.shape or data.shape[0] == 0:
        raise VoteError(f"words must be rows of 8 bits, got {data.shape} and {edges.shape}")
    if np.any((data != 0) & (data != 1)) or np.any((edges != 0) & (edges != 1)):
        raise VoteError("words hold values other than 0 and 1")
    lines = ["".join(str(int(bit)) for bit in data_row[::-1]) + " " + "".join(str(int(bit)) for bit in edge_row[::-1])
             for data_row, edge_row in zip(data, edges)]
    Path(path).write_text("\n".join(lines) + "\n")


def parse_votes(text, words):
    """Early and late totals from the vote testbench's output, which must have read every word."""
    found = {}
    for line in text.splitlines():
        match = VOTE_LINE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise VoteError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in ("words", "early_total", "late_total") if name not in found]
    if missing:
        raise VoteError(f"vote testbench printed no {', '.join(missing)}")
    if found["words"] != words:
        raise VoteError(f"vote testbench read {found['words']} words of {words}")
    return found["early_total"], found["late_total"]


def count_votes(data, edges, workdir):
    """Alexander votes of rtl/bbpd.sv behind rtl/deser.sv over these words, summed, from an Icarus run."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    words = workdir / "words.txt"
    write_words(words, data, edges)
    program = workdir / "bbpd_votes.vvp"
    log = workdir / "bbpd_votes.log"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(VOTE_TESTBENCH),
                                str(ROOT / "rtl" / "deser.sv"), str(ROOT / "rtl" / "bbpd.sv"),
                                str(ROOT / "rtl" / "saturating_counter.sv")],
                               capture_output=True, text=True)
        if built.returncode != 0:
            log.write_text(built.stdout + built.stderr)
            raise VoteError(f"iverilog failed, see {log}")
        run = subprocess.run(["vvp", "-n", str(program), f"+words={words}"], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise VoteError(f"Icarus is not installed: {error}") from error
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise VoteError(f"vote testbench failed, see {log}")
    return parse_votes(run.stdout, len(np.asarray(data)))


def net_votes(shift, early, late):
    """Votes that point back to the trained codes less those pointing away.

    An early vote asks for a higher code, a later clock, so it points back when the codes were moved down.
    """
    if shift < 0:
        return early - late
    if shift > 0:
        return late - early
    raise ValueError("a shift of no codes has no direction")


def edge_order_lane(corner, workdir, params, codes, name):
    """A short lane with both codes moved together by the same shift, and its votes in rtl/bbpd.sv."""
    from model import link

    started = cpu_seconds()
    shift = EDGE_ORDER_SHIFTS[name]
    data_code, edge_code = ((code + shift) % 64 for code in codes)
    run_dir = Path(workdir) / f"edge_order_{name}"
    run_dir.mkdir(parents=True, exist_ok=True)
    bits = lane_bits(EDGE_ORDER_BITS + 8)
    stimulus = run_dir / "stimulus.spice"
    write_stimulus(stimulus, corner, bits, data_code, edge_code, TX_START + EDGE_ORDER_BITS * UI)
    includes = LEVELS + [coil_netlist(corner, run_dir), stimulus]
    spice.run_bench(ROOT / "benches" / "lane.sp", LEAVES, corner, run_dir, includes=includes)
    names = ["v(ck_word)"] + [f"v(data{index})" for index in range(8)] + [f"v(edge{index})" for index in range(8)]
    wave = measure.load_wrdata(run_dir / "lane.txt", names)

    data, edges, unsettled = received_words(wave, corner["vdd"], EDGE_ORDER_SETTLE)
    if len(data) < EDGE_ORDER_WORDS:
        raise VoteError(f"{name} shift: {len(data)} words after settling, {EDGE_ORDER_WORDS} needed")
    data, edges, unsettled = data[:EDGE_ORDER_WORDS], edges[:EDGE_ORDER_WORDS], unsettled[:EDGE_ORDER_WORDS]
    _, errors, _ = measure.align_periodic(lane_bits(127), data.reshape(-1))
    early, late = count_votes(data, edges, run_dir / "votes")

    table = params.pi_table("edge")
    moved = link.wrap(table[edge_code] - table[codes[1]], PERIOD)
    prefix = f"edge_order_{name}_shift"
    return {
        f"{prefix}_data_code": data_code,
        f"{prefix}_edge_code": edge_code,
        f"{prefix}_edge_clock_ps": 1e12 * moved,
        f"{prefix}_words": len(data),
        f"{prefix}_bit_errors": errors,
        f"{prefix}_unsettled_bits": int(np.count_nonzero(unsettled)),
        f"{prefix}_early_votes": early,
        f"{prefix}_late_votes": late,
        f"{prefix}_net_votes": net_votes(shift, early, late),
        f"{prefix}_cpu_seconds": cpu_seconds() - started,
    }


def main_lane(corner, workdir, params, codes, training):
    """PRBS7 through the whole lane on the trained codes, with its figures and the model's margin beside it."""
    from model import link

    started = cpu_seconds()
    data_code, edge_code = codes
    bits = lane_bits(LANE_BITS + 8)
    tstop = TX_START + LANE_BITS * UI + 2e-9
    lane_dir = Path(workdir) / "lane"
    lane_dir.mkdir(parents=True, exist_ok=True)
    stimulus = lane_dir / "stimulus.spice"
    write_stimulus(stimulus, corner, bits, data_code, edge_code, tstop)
    includes = LEVELS + [coil_netlist(corner, lane_dir), stimulus]
    spice.run_bench(ROOT / "benches" / "lane.sp", LEAVES, corner, lane_dir, includes=includes)
    names = ["v(rx_a)", "v(rx_b)", "v(xrx.out)", "v(xrx.ck_d)", "v(xrx.ck_db)", "v(ck_tx)", "v(ck_word)"]
    names += [f"v(data{index})" for index in range(8)] + [f"v(edge{index})" for index in range(8)]
    names += [f"i(vm_{name})" for name in SUPPLIES] + ["i(vtx)", "i(vrx)", "@l.xcoil.ltx[i]"]
    wave = measure.load_wrdata(lane_dir / "lane.txt", names)
    model = link.lane_margin(params, bits, data_code, edge_code, TX_START, RX_START,
                             window=compared_window(wave["time"], LANE_SETTLE))
    agreed = codes_agree(stimulus, Path(workdir) / "train" / "train_result.json")
    result = lane_figures(corner, workdir, codes, TX_START, bits[:LANE_BITS], wave,
                          model=model, codes_from_logic=agreed)
    result["training_words"] = training["training_words"]
    result["main_lane_cpu_seconds"] = cpu_seconds() - started
    return result


def shifted_lanes(corner, workdir, params, codes):
    """The edge-order lanes, one after the other."""
    result = {}
    for name in EDGE_ORDER_SHIFTS:
        result.update(edge_order_lane(corner, workdir, params, codes, name))
    result["shifted_lanes_cpu_seconds"] = sum(result[f"edge_order_{name}_shift_cpu_seconds"]
                                              for name in EDGE_ORDER_SHIFTS)
    return result


def netlist_sources(deck, cells=CHECKED_CELLS):
    """Where a composed deck takes each cell from: (kind, file, the comment line above its definition)."""
    from benches.corners import cell_definitions

    sources = {}
    for cell in cells:
        found = cell_definitions(deck, cell)
        if len(found) != 1:
            raise spice.SimulationError(f"{deck} defines {cell} {len(found)} times through its includes")
        sources[cell] = found[0]
    return sources


def run_lane(corner, workdir, fitted):
    params = fitted_params(corner, workdir, fitted)
    started = cpu_seconds()
    data_code, edge_code, training = trained_codes(workdir)
    codes = (data_code, edge_code)
    result = {"training_cpu_seconds": cpu_seconds() - started}

    if corner["name"] not in EDGE_ORDER_CORNERS:
        result.update(main_lane(corner, workdir, params, codes, training))
        return result

    # the shifted lanes run one after the other beside the main lane, so that a lane bench holds two lanes at
    # once: each lane's ngspice holds about 1.8 GB, and lanes of several runs at once have run a 23 GB machine
    # out of memory. Each runs in a process of its own, so that the CPU of its children is counted apart.
    with cores.lent(), concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        whole = pool.submit(cores.held, main_lane, corner, workdir, params, codes, training)
        shifted = pool.submit(cores.held, shifted_lanes, corner, workdir, params, codes)
        result.update(whole.result())
        result.update(shifted.result())
    return result


def extracted_netlist(extracted, workdir):
    """Joins these extracted cells and the other cells' schematics into the cell netlist that every run takes.

    Returns the extracted files by cell.
    """
    from benches.corners import extracted_cell, joined_netlist

    if os.environ.get("SIGNOFF_NETLIST"):
        raise SystemExit("--extracted is for runs outside signoff, whose SIGNOFF_NETLIST already names the cells")
    path = Path(workdir) / "cells_extracted.spice"
    joined_netlist(extracted, LEAVES, path)
    os.environ["SIGNOFF_NETLIST"] = str(path)
    return {extracted_cell(source): Path(source) for source in extracted}


def print_netlists(workdir, extracted):
    """Prints where the main lane took each checked cell from, and stops when a given extracted one was not used."""
    sources = netlist_sources(Path(workdir) / "lane" / "lane.sp")
    for cell, (kind, path, comment) in sources.items():
        origin = f", joined from {extracted[cell]}" if cell in extracted else ""
        label = f" ({comment.lstrip('* ')})" if comment else ""
        print(f"{cell} netlist: {kind}, {path}{origin}{label}")
    wrong = [cell for cell in extracted if sources.get(cell, ("schematic",))[0] != "extracted"]
    if wrong:
        raise SystemExit(f"{', '.join(wrong)} ran from the schematic, not from the extracted netlist given")
    return {f"{cell}_extracted": int(kind == "extracted") for cell, (kind, _, _) in sources.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=tuple(BENCHES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--extracted", type=Path, action="append", default=[],
                        help="extracted netlist that stands in for its cell's schematic, repeatable")
    args = parser.parse_args()
    started, load = time.time(), cores.Load()
    corner = spice.corner_from_env(args.corner)
    workdir = workdir_for(args.mode, corner)
    extracted = extracted_netlist(args.extracted, workdir) if args.extracted else {}

    with cores.hold():
        blocks_started = cpu_seconds()
        figures, fitted = block_figures(corner, workdir, BENCHES[args.mode])
        if args.mode == "lane":
            figures["fitted_blocks_cpu_seconds"] = cpu_seconds() - blocks_started
            figures.update(run_lane(corner, workdir, fitted))
            figures.update(print_netlists(workdir, extracted))
        elif args.mode == "blocks":
            from model import rows
            figures.update(rows.figures(fitted_params(corner, workdir, fitted), seed=1))
    print_figures(figures, started, load)


if __name__ == "__main__":
    main()
