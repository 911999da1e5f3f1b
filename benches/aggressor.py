#!/usr/bin/env python3
"""Eye width lost at the comparator output to a neighbouring coil that carries its own PRBS."""
import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import lane  # noqa: E402
from thocs import cores, measure, spice  # noqa: E402

ROOT = spice.ROOT
LEAVES = ["dff", "tx_mux2", "tx_predriver", "tx_hbridge", "rx_bias", "rx_comparator", "sampler"]
COPIES = ("quiet", "driven")
UI = lane.UI
PERIOD = lane.PERIOD

# the aggressor sends the same prbs7 64 bits further on, with its clock 0.15 UI ahead of the victims'.
# that lead puts its coupled pulse on the victims' trip points, and lost the most eye of leads from 0 to 0.8 UI at tt.
AGGRESSOR_SHIFT = 64
AGGRESSOR_LEAD = 75e-12

# rising ck_d after rising ck_tx, near the centre of the tt eye at the comparator output
DATA_CLOCK_DELAY = 775e-12

# the victims start from a plain operating point and are compared from SETTLE on, over 128 bit periods,
# so that wherever the eye's centre falls at least one prbs7 period of bits is read
SETTLE = 8e-9
COMPARED_PERIODS = 128
RUN_TAIL = 2e-9
WINDOW_END = 1e-9


def workdir_for(corner):
    given = os.environ.get("SIGNOFF_DIR")
    path = Path(given) if given else ROOT / "build" / "run" / "aggressor" / corner["name"]
    path.mkdir(parents=True, exist_ok=True)
    return path


def bits_simulated(settle):
    """Bits launched so that the compared window, from settle to WINDOW_END before the end, spans
    COMPARED_PERIODS bit periods."""
    span = settle + COMPARED_PERIODS * UI + WINDOW_END - RUN_TAIL - lane.TX_START
    return math.ceil(span / UI - 1e-6)


def victim_bits(count, settle):
    """PRBS7 started so that the bit launched at settle is the sequence's first; a rerun with longer
    settling then compares the same bits."""
    lead = round((settle - lane.TX_START) / UI)
    return measure.prbs7(127)[(np.arange(count) - lead) % 127]


def aggressor_bits(count, settle):
    """The victims' sequence AGGRESSOR_SHIFT bits further on."""
    return victim_bits(count + AGGRESSOR_SHIFT, settle)[AGGRESSOR_SHIFT:]


def compared_window(time_axis, settle):
    return settle, time_axis[-1] - WINDOW_END


def write_stimulus(path, corner, bits, other_bits, tstop):
    vdd = corner["vdd"]
    text = ["* written by benches/aggressor.py for one run"]

    # victims, one set of sources each
    for copy in COPIES:
        text.append(lane.clock_source(f"cktx_{copy}", f"ck_tx_{copy}", lane.TX_START, vdd))
        text.append(lane.clock_source(f"cktxb_{copy}", f"ck_txb_{copy}", lane.TX_START, vdd, inverted=True))
        text.append(lane.data_source(f"deven_{copy}", f"d_even_{copy}", bits[0::2], lane.TX_START - PERIOD, vdd))
        text.append(lane.data_source(f"dodd_{copy}", f"d_odd_{copy}", bits[1::2], lane.TX_START - PERIOD, vdd))
        data_rise = lane.RX_START + DATA_CLOCK_DELAY
        text.append(lane.clock_source(f"ckd_{copy}", f"ck_d_{copy}", data_rise, vdd))
        text.append(lane.clock_source(f"ckdb_{copy}", f"ck_db_{copy}", data_rise, vdd, inverted=True))
        text.append(lane.clock_source(f"cke_{copy}", f"ck_e_{copy}", data_rise + UI / 2, vdd))
        text.append(lane.clock_source(f"ckeb_{copy}", f"ck_eb_{copy}", data_rise + UI / 2, vdd, inverted=True))

    # aggressor
    start = lane.TX_START - AGGRESSOR_LEAD
    text.append(lane.clock_source("ckagg", "ck_agg", start, vdd))
    text.append(lane.clock_source("ckaggb", "ck_aggb", start, vdd, inverted=True))
    text.append(lane.data_source("deagg", "d_even_agg", other_bits[0::2], start - PERIOD, vdd))
    text.append(lane.data_source("doagg", "d_odd_agg", other_bits[1::2], start - PERIOD, vdd))

    text.append(lane.OPERATING_POINT)
    text.append(f".tran 10p {tstop:.4e} 0 20p\n")
    Path(path).write_text("\n".join(text))


def eye_loss(quiet, driven):
    """Eye width lost to the aggressor (UI): positive when the driven copy's eye is narrower."""
    for name, value in (("quiet", quiet), ("aggressor", driven)):
        if value is None or not math.isfinite(value):
            raise ValueError(f"{name} eye width is not a number")
    return quiet - driven


def comparator_errors(time_axis, out, vdd, sample_times, bits):
    """Errors of the comparator output read at each sample time against the repeating PRBS7."""
    received, unsettled = measure.logic_levels(time_axis, out, vdd, sample_times)
    phase, errors, compared = measure.align_periodic(bits[:127], received)

    # a level read between the logic thresholds is an error even where it happens to match
    expected = bits[:127][(np.arange(received.size) + phase) % 127]
    errors += int(np.count_nonzero(unsettled & (received == expected)))
    return errors, compared


def figures(wave, vdd, bits, settle=SETTLE):
    time_axis = wave["time"]
    window = compared_window(time_axis, settle)

    # eyes, as the lane measures them
    edges, eyes = {}, {}
    for copy in COPIES:
        times, _ = measure.digital_edges(time_axis, wave[f"v(x{copy}.out)"], vdd)
        edges[copy] = times[(times > window[0]) & (times < window[1])]
        eyes[copy] = measure.eye_width(edges[copy], UI, lane.TX_START)

    # bits, both read at the centre of the quiet eye
    centre = measure.eye_centre(edges["quiet"], UI, lane.TX_START)
    first = math.ceil((window[0] - centre) / UI)
    last = math.floor((window[1] - centre) / UI)
    if last - first + 1 < 127:
        raise ValueError(f"only {last - first + 1} bits in the compared window")
    samples = centre + UI * np.arange(first, last + 1)
    errors = {copy: comparator_errors(time_axis, wave[f"v(x{copy}.out)"], vdd, samples, bits) for copy in COPIES}

    # what the aggressor does
    inside = (time_axis >= window[0]) & (time_axis <= window[1])
    quiet_input = wave["v(xquiet.rx_a)"] - wave["v(xquiet.rx_b)"]
    driven_input = wave["v(xdriven.rx_a)"] - wave["v(xdriven.rx_b)"]
    crosstalk = np.max(np.abs(driven_input - quiet_input)[inside])
    current = wave["@l.xdriven.xcoil.lagg[i]"]
    reversals = measure.crossings(time_axis, current, 0.0, 0)
    reversals = reversals[(reversals > window[0]) & (reversals < window[1])]
    if reversals.size == 0:
        raise ValueError("the aggressor coil current never reverses in the compared window")
    coil_voltage = wave["v(agg_a_driven)"] - wave["v(agg_b_driven)"]

    return {
        "eye_width_quiet_ui": eyes["quiet"],
        "eye_width_aggressor_ui": eyes["driven"],
        "eye_loss_ui": eye_loss(eyes["quiet"], eyes["driven"]),
        "bits_compared": errors["quiet"][1],
        "bit_errors_quiet": errors["quiet"][0],
        "bit_errors_aggressor": errors["driven"][0],
        "crosstalk_peak_mv": 1e3 * crosstalk,
        "aggressor_current_ma": 1e3 * np.max(np.abs(current[inside])),
        "aggressor_reversals": int(reversals.size),
        "aggressor_coil_peak_v": float(np.max(np.abs(coil_voltage[inside]))),
    }


def run(corner, workdir, settle=SETTLE):
    count = bits_simulated(settle)
    bits = victim_bits(count + 8, settle)
    other = aggressor_bits(count + 8, settle)
    tstop = lane.TX_START + count * UI + RUN_TAIL
    stimulus = Path(workdir) / "stimulus.spice"
    write_stimulus(stimulus, corner, bits, other, tstop)
    includes = [ROOT / "levels" / "tx_slice.spice", lane.coil_netlist(corner, workdir), stimulus]
    spice.run_bench(ROOT / "benches" / "aggressor.sp", LEAVES, corner, workdir, includes=includes)
    names = [f"v(x{copy}.{node})" for copy in COPIES for node in ("out", "rx_a", "rx_b")]
    names += ["v(agg_a_driven)", "v(agg_b_driven)", "@l.xdriven.xcoil.lagg[i]"]
    wave = measure.load_wrdata(Path(workdir) / "aggressor.txt", names)
    return figures(wave, corner["vdd"], bits[:count], settle)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--settle-ns", type=float, default=SETTLE * 1e9,
                        help="settling ahead of the compared window, to check SETTLE by a longer rerun")
    args = parser.parse_args()
    started, load = time.time(), cores.Load()
    corner = spice.corner_from_env(args.corner)
    with cores.hold():
        result = run(corner, workdir_for(corner), args.settle_ns * 1e-9)
    lane.print_figures(result, started, load)


if __name__ == "__main__":
    main()
