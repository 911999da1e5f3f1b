#!/usr/bin/env python3
"""Block benches and the transistor lane at one corner.

`lane.py blocks` runs every block bench, fits the link model on them and
prints the figures of the blocks and the model's tracking, wake and training.
`lane.py lane` runs the block benches that the model needs, trains the RTL on
the model in Icarus, carries PRBS7 through the whole transistor lane on the
trained codes and compares the lane's sampling margin with the model's. Under
signoff the corner, header and cell netlist come from SIGNOFF_*.
"""
import argparse
import concurrent.futures
import math
import os
import resource
import sys
import time
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from thocs import measure, spice  # noqa: E402
from benches.blocks import pi  # noqa: E402

ROOT = spice.ROOT
LEAVES = ["dff", "tx_mux2", "tx_predriver", "tx_hbridge", "rx_bias", "rx_comparator", "pi", "sampler", "demux"]
LEVELS = [ROOT / "levels" / "tx_slice.spice", ROOT / "levels" / "rx_slice.spice"]
UI = 500e-12
PERIOD = 2 * UI
BITS_SIMULATED = 168
SETTLE = 16e-9
CLOCK_EDGE = 60e-12
TX_START = 1.0e-9
RX_START = 1.0e-9
SOURCE_OHMS = 50
WORKERS = int(os.environ.get("THOCS_WORKERS", "3"))
SUPPLIES = ("mux", "drv", "fe", "pi", "dig")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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


def _sampler(corner, workdir):
    from benches.blocks import rxdigital
    return rxdigital.measure_sampler(corner, workdir / "sampler")


def _demux(corner, workdir):
    from benches.blocks import rxdigital
    return rxdigital.measure_demux(corner, workdir / "demux", freq_ghz=1.2)


def _coil(corner, workdir):
    from model import coil
    return {"coil_srf_ghz": coil.srf_ghz(corner, workdir / "coil")}


# the lane needs what the model is fitted on, not the demux or the coil's resonance
BENCHES = {
    "blocks": [partial(_pi, load="data"), partial(_pi, load="edge"), _demux, _tx, _rx, _sampler, _coil],
    "lane": [partial(_pi, load="data"), partial(_pi, load="edge"), _tx, _rx, _sampler],
}


def _call(job):
    function, corner, workdir = job
    return function(corner, Path(workdir))


def block_figures(corner, workdir, mode="blocks", workers=WORKERS):
    """Block benches in parallel worker processes, one ngspice thread each."""
    jobs = [(function, corner, str(workdir)) for function in BENCHES[mode]]
    figures = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        for result in pool.map(_call, jobs):
            figures.update(result)
    return figures


def fitted_params(corner, workdir, figures):
    """The link model's parameters from this corner's block benches, saved beside them."""
    from model import link

    params = link.Params.from_figures(figures, workdir, corner)
    params.save(Path(workdir) / "params.json", generated_by=f"benches/lane.py at {corner['name']}")
    return params


def trained_codes(workdir):
    """Data and edge codes that the RTL's training found on the model, in Icarus."""
    from benches.logic import train

    result = train.train(Path(workdir) / "params.json", Path(workdir) / "train", seed=1)
    return int(result["data_code"]), int(result["edge_code"]), result


# lane

def clock_source(name, node, first_rise, vdd):
    high = PERIOD / 2 - CLOCK_EDGE
    return (f"v{name} {node}_src 0 pulse(0 {vdd} {first_rise:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e}"
            f" {high:.4e} {PERIOD:.4e})\nr{name} {node}_src {node} {SOURCE_OHMS}\n")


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
    lines = []
    for bit in range(6):
        rail = "vdd_rx" if (code >> bit) & 1 else "0"
        lines.append(f"rtie_{prefix}{bit} {prefix}{bit} {rail} 1k")
    return "\n".join(lines) + "\n"


def write_stimulus(path, corner, bits, data_code, edge_code, tstop):
    vdd = corner["vdd"]
    even, odd = bits[0::2], bits[1::2]
    text = ["* written by benches/lane.py for one run"]
    text.append(clock_source("cktx", "ck_tx", TX_START, vdd))
    text.append(clock_source("cktxb", "ck_txb", TX_START + PERIOD / 2, vdd))
    # tx_mux2 samples both inputs on the falling edge, so the data changes on the rising edge
    text.append(data_source("deven", "d_even", even, TX_START - PERIOD, vdd))
    text.append(data_source("dodd", "d_odd", odd, TX_START - PERIOD, vdd))
    text.append(clock_source("cki", "ck_i", RX_START, vdd))
    text.append(clock_source("ckib", "ck_ib", RX_START + PERIOD / 2, vdd))
    text.append(clock_source("ckq", "ck_q", RX_START + PERIOD / 4, vdd))
    text.append(clock_source("ckqb", "ck_qb", RX_START + 3 * PERIOD / 4, vdd))
    text.append(code_ties("dcode", data_code))
    text.append(code_ties("ecode", edge_code))
    text.append("rtie_idle idle 0 1k\n")
    text.append(pi.start_state("xrx.xpid", data_code, vdd))
    text.append(pi.start_state("xrx.xpie", edge_code, vdd))
    text.append(f".tran 10p {tstop:.4e} 0 20p\n")
    Path(path).write_text("\n".join(text))


def received_bits(wave, vdd):
    rises = measure.crossings(wave["time"], wave["v(ck_word)"], vdd / 2, +1)
    rises = rises[(rises > SETTLE) & (rises < wave["time"][-1] - 0.1e-9)]
    if len(rises) < 2:
        raise ValueError("ck_word has too few rising edges in the compared window")
    # each word is read just before the next rising edge, as the logic would
    stamps = rises[1:] - 50e-12
    columns = [measure.logic_levels(wave["time"], wave[f"v(data{index})"], vdd, stamps) for index in range(8)]
    bits = np.stack([column[0] for column in columns], axis=1).reshape(-1)
    unsettled = np.stack([column[1] for column in columns], axis=1).reshape(-1)
    return bits, unsettled, stamps


def compared_window(time_axis):
    """Span of the run in which edges and the model are compared, after settling."""
    return SETTLE, time_axis[-1] - 1e-9


def lane_figures(corner, workdir, codes, transition, bits, wave, model=None, codes_from_logic=0):
    vdd = corner["vdd"]
    time_axis = wave["time"]
    received, unsettled, stamps = received_bits(wave, vdd)
    phase, errors, compared = measure.align_periodic(bits[:127], received)

    # a bit read between the logic levels is an error even where it happens to match
    expected = bits[:127][(np.arange(received.size) + phase) % 127]
    errors += int(np.count_nonzero(unsettled & (received == expected)))

    window = compared_window(time_axis)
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


def run_lane(corner, workdir, figures):
    from model import link

    params = fitted_params(corner, workdir, figures)
    data_code, edge_code, training = trained_codes(workdir)
    bits = measure.prbs7(BITS_SIMULATED + 8)
    tstop = TX_START + BITS_SIMULATED * UI + 2e-9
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
                             window=compared_window(wave["time"]))
    result = lane_figures(corner, workdir, (data_code, edge_code), TX_START, bits[:BITS_SIMULATED], wave,
                          model=model, codes_from_logic=1)
    result["training_words"] = training["training_words"]
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("blocks", "lane"))
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    started = time.time()
    corner = spice.corner_from_env(args.corner)
    workdir = workdir_for(args.mode, corner)

    figures = block_figures(corner, workdir, args.mode)
    if args.mode == "lane":
        figures.update(run_lane(corner, workdir, figures))
    else:
        from model import rows
        figures.update(rows.figures(fitted_params(corner, workdir, figures), seed=1))
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise SystemExit(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    print(f"wall_seconds = {time.time() - started:.1f}")


if __name__ == "__main__":
    main()
