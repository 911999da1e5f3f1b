#!/usr/bin/env python3
"""The comparator's static trip points behind rx_bias, and PRBS7 through one front end read at every phase."""
import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import aggressor, lane  # noqa: E402
from thocs import cores, measure, spice  # noqa: E402

ROOT = spice.ROOT
TRIP_CELLS = ["rx_bias", "rx_comparator"]
PRBS_CELLS = ["dff", "tx_mux2", "tx_predriver", "tx_hbridge", "rx_bias", "rx_comparator", "sampler"]
TRIP_DECK = ROOT / "benches" / "front_end_trip.sp"
PRBS_DECK = ROOT / "benches" / "front_end_prbs.sp"
TRIP_DATA = "front_end_trip.txt"
PRBS_DATA = "front_end_prbs.txt"
SWEEP_VECTORS = ("v(in_a)", "v(in_b)", "v(out)")
SWEEPS = {"rising": 1, "falling": -1}
TYPICAL = {"name": "typical", "process": "tt", "vdd": 1.8, "temp": 25, "res": "nom", "cap": "nom"}
UI = lane.UI
PHASE_STEP = 5e-12
LEAST_BITS = 127
# the latch's kick at a flip pulled the pins back at most 0.052 mV in 768 sweeps, 752 of them on the extracted
# cells and most of those with mismatch; a larger step back is a ramp that turned
KICK_LIMIT = 0.5e-3


class TripError(ValueError):
    pass


# trip points

def read_sweep(path):
    """Pin difference v(in_a) - v(in_b) and v(out) of one ramp written by wrdata, in time order."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"sweep data {path} not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise TripError(f"{path}: empty file")
    header = [field.lower() for field in lines[0].split()]
    missing = [name for name in SWEEP_VECTORS if name not in header[1:]]
    if missing:
        raise TripError(f"{path}: header {lines[0].split()} lacks {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TripError(f"{path}: data row {number} is not numeric: {line.strip()!r}") from None
        if len(values) != len(header):
            raise TripError(f"{path}: data row {number} has {len(values)} columns, header has {len(header)}")
        rows.append(values)
    if len(rows) < 3:
        raise TripError(f"{path}: {len(rows)} data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TripError(f"{path}: data holds NaN or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TripError(f"{path}: the time column does not rise at every point")
    columns = {name: data[:, header.index(name)] for name in SWEEP_VECTORS}
    return columns["v(in_a)"] - columns["v(in_b)"], columns["v(out)"]


def trip_point(pins, out, vdd, direction):
    """Pin difference at which out crosses vdd/2 on one ramp, which must cross once and in its own direction.

    The pins must end the ramp beyond where they began, in its direction; they may step back by up to KICK_LIMIT
    where the latch flips, since its gates kick the pins through their capacitance."""
    pins, out = np.asarray(pins, dtype=float), np.asarray(out, dtype=float)
    label, sense = ("rising", "up") if direction > 0 else ("falling", "down")
    if pins.shape != out.shape or pins.size < 2:
        raise TripError(f"{label} sweep: {pins.size} pin values and {out.size} of out")
    if direction * (pins[-1] - pins[0]) <= 0:
        raise TripError(f"{label} sweep: the pin difference does not move {sense} from its first point to its last")
    back = -float(np.min(direction * np.diff(pins)))
    if back > KICK_LIMIT:
        raise TripError(f"{label} sweep: the pin difference steps back {1e3 * back:.3f} mV, more than the latch's "
                        f"kick of {1e3 * KICK_LIMIT:.1f} mV")
    index = np.arange(pins.size, dtype=float)
    found = measure.crossings(index, out, vdd / 2)
    if found.size == 0:
        raise TripError(f"{label} sweep: out never crosses {vdd / 2:.3f} V between {1e3 * pins.min():.2f} and "
                        f"{1e3 * pins.max():.2f} mV")
    places = ", ".join(f"{1e3 * np.interp(place, index, pins):.3f}" for place in found)
    if found.size > 1:
        raise TripError(f"{label} sweep: out crosses {vdd / 2:.3f} V {found.size} times, at {places} mV")
    if measure.crossings(index, out, vdd / 2, direction).size != 1:
        raise TripError(f"{label} sweep: out moves against the input at {places} mV")
    return float(np.interp(found[0], index, pins))


def trip_figures(rising, falling):
    """Trip points in mV, with the hysteresis as half their distance and the offset as their mean.

    The static margin is the distance from zero input to the nearer trip point, negative when zero input lies
    outside the loop and so holds one state alone."""
    return {
        "trip_rising_mv": 1e3 * rising,
        "trip_falling_mv": 1e3 * falling,
        "hysteresis_mv": 1e3 * (rising - falling) / 2,
        "offset_mv": 1e3 * (rising + falling) / 2,
        "static_margin_mv": 1e3 * min(rising, -falling),
    }


def hysteresis_ratio(hysteresis, typical):
    if not (math.isfinite(typical) and typical > 0):
        raise TripError(f"the typical corner's hysteresis is {typical:.4g} mV, so no ratio can be taken")
    return hysteresis / typical


def trip_sweeps(header, netlist, vdd, workdir):
    """Trip figures of a rising and a falling sweep on one header and one cell netlist."""
    points = {}
    for name, direction in SWEEPS.items():
        folder = Path(workdir) / name
        folder.mkdir(parents=True, exist_ok=True)

        # latch state at the first point
        params = {"direction": direction, "sweep": 0,
                  "start_nl": vdd * (1 + direction) / 2, "start_nr": vdd * (1 - direction) / 2}
        start = spice.run(spice.compose(TRIP_DECK, header, netlist, params=params), folder, "front_end_trip_start")
        missing = [key for key in ("start_nl", "start_nr") if key not in start]
        if missing:
            raise spice.SimulationError(f"{name} sweep: the first point printed no {', '.join(missing)}")

        # sweep from that state
        params.update(sweep=1, start_nl=start["start_nl"], start_nr=start["start_nr"])
        printed = spice.run(spice.compose(TRIP_DECK, header, netlist, params=params), folder, "front_end_trip")
        if printed.get("sweep_done") != 1:
            raise spice.SimulationError(f"{name} sweep: the deck did not finish")
        pins, out = read_sweep(folder / TRIP_DATA)
        points[name] = trip_point(pins, out, vdd, direction)
    return trip_figures(points["rising"], points["falling"])


def run_trip(corner, workdir):
    netlist = spice.netlist_path(TRIP_CELLS, workdir)
    header = spice.header_path(corner, workdir)
    figures = trip_sweeps(header, netlist, corner["vdd"], Path(workdir) / "corner")

    # the typical corner on this run's own header, the same die where a seed is set
    typical = dict(TYPICAL, seed=corner.get("seed"))
    folder = Path(workdir) / "typical"
    folder.mkdir(parents=True, exist_ok=True)
    typical_header = folder / "header.spice"
    typical_header.write_text(spice.header_text(typical))
    reference = trip_sweeps(typical_header, netlist, typical["vdd"], folder)

    for name in ("trip_rising_mv", "trip_falling_mv", "hysteresis_mv", "static_margin_mv"):
        figures[f"typical_{name}"] = reference[name]
    figures["hysteresis_ratio"] = hysteresis_ratio(figures["hysteresis_mv"], reference["hysteresis_mv"])
    return figures


# prbs

def write_stimulus(path, corner, bits, tstop):
    vdd = corner["vdd"]
    data_rise = lane.RX_START + aggressor.DATA_CLOCK_DELAY
    text = [
        "* written by benches/front_end.py for one run",
        lane.clock_source("cktx", "ck_tx", lane.TX_START, vdd),
        lane.clock_source("cktxb", "ck_txb", lane.TX_START, vdd, inverted=True),
        lane.data_source("deven", "d_even", bits[0::2], lane.TX_START - lane.PERIOD, vdd),
        lane.data_source("dodd", "d_odd", bits[1::2], lane.TX_START - lane.PERIOD, vdd),
        lane.clock_source("ckd", "ck_d", data_rise, vdd),
        lane.clock_source("ckdb", "ck_db", data_rise, vdd, inverted=True),
        lane.clock_source("cke", "ck_e", data_rise + UI / 2, vdd),
        lane.clock_source("ckeb", "ck_eb", data_rise + UI / 2, vdd, inverted=True),
        lane.OPERATING_POINT,
        f".tran 10p {tstop:.4e} 0 20p\n",
    ]
    Path(path).write_text("\n".join(text))


def longest_run(mask):
    """Start and length of the longest run of true entries around the circle; the first of equal runs wins."""
    mask = np.asarray(mask, dtype=bool)
    if mask.size == 0:
        raise ValueError("no entries")
    if mask.all():
        return 0, int(mask.size)
    shift = int(np.argmin(mask))
    rolled = np.append(np.roll(mask, -shift), False)
    best_start, best_length, start = 0, 0, None
    for index, value in enumerate(rolled):
        if value and start is None:
            start = index
        elif not value and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    return (best_start + shift) % mask.size, best_length


def phase_errors(time_axis, out, vdd, bits, window, origin, step=PHASE_STEP):
    """Phases across one UI from origin, and the errors and compared bits of out read at each."""
    count = round(UI / step)
    if count < 2 or not math.isclose(count * step, UI, rel_tol=1e-9):
        raise ValueError(f"a phase step of {step * 1e12:.3g} ps does not divide the UI")
    phases = step * np.arange(count)
    errors, compared = [], []
    for phase in phases:
        # a sample on the window's edge is kept, whatever the rounding of the phase
        first = math.ceil((window[0] - origin - phase) / UI - 1e-6)
        last = math.floor((window[1] - origin - phase) / UI + 1e-6)
        if last - first + 1 < LEAST_BITS:
            raise ValueError(f"only {last - first + 1} bits in the compared window at phase {phase * 1e12:.0f} ps")
        samples = origin + phase + UI * np.arange(first, last + 1)
        wrong, read = aggressor.comparator_errors(time_axis, out, vdd, samples, bits)
        errors.append(wrong)
        compared.append(read)
    return phases, np.array(errors), np.array(compared)


def phase_figures(phases, errors, compared):
    """Errors at the best phase, the middle of the widest run of phases with the fewest errors, and the width
    of the widest run read without error, each phase standing for one grid step."""
    phases, errors, compared = (np.asarray(values) for values in (phases, errors, compared))
    if phases.size < 2 or errors.shape != phases.shape or compared.shape != phases.shape:
        raise ValueError(f"{phases.size} phases, {errors.size} error counts and {compared.size} bit counts")
    step = float(phases[1] - phases[0])
    fewest = int(errors.min())
    start, length = longest_run(errors == fewest)
    best = (start + (length - 1) // 2) % phases.size
    _, clean = longest_run(errors == 0)
    return {
        "bit_errors": fewest,
        "bits_compared": int(compared[best]),
        "best_phase_ps": 1e12 * float(phases[best]),
        "error_free_phases_ui": clean * step / UI,
    }


def read_prbs(path):
    return measure.load_wrdata(path, ["v(out)", "v(rx_a)", "v(rx_b)"])


def prbs_figures(wave, vdd, bits, settle=aggressor.SETTLE):
    time_axis = wave["time"]
    window = aggressor.compared_window(time_axis, settle)
    phases, errors, compared = phase_errors(time_axis, wave["v(out)"], vdd, bits, window, lane.TX_START)
    figures = phase_figures(phases, errors, compared)
    inside = (time_axis >= window[0]) & (time_axis <= window[1])
    figures["input_peak_mv"] = 1e3 * float(np.max(np.abs(wave["v(rx_a)"] - wave["v(rx_b)"])[inside]))
    return figures


def run_prbs(corner, workdir):
    count = aggressor.bits_simulated(aggressor.SETTLE)
    bits = aggressor.victim_bits(count + 8, aggressor.SETTLE)
    tstop = lane.TX_START + count * UI + aggressor.RUN_TAIL
    stimulus = Path(workdir) / "stimulus.spice"
    write_stimulus(stimulus, corner, bits, tstop)
    includes = [ROOT / "levels" / "tx_slice.spice", lane.coil_netlist(corner, workdir), stimulus]
    printed = spice.run_bench(PRBS_DECK, PRBS_CELLS, corner, workdir, includes=includes)
    if printed.get("prbs_done") != 1:
        raise spice.SimulationError("the prbs deck did not finish")
    return prbs_figures(read_prbs(Path(workdir) / PRBS_DATA), corner["vdd"], bits[:count])


RUNS = {"trip": run_trip, "prbs": run_prbs}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=tuple(RUNS))
    parser.add_argument("--corner", default="tt_cold")
    args = parser.parse_args()
    started, load = time.time(), cores.Load()
    corner = spice.corner_from_env(args.corner)
    label = corner["name"] + (f"_seed{corner['seed']}" if corner.get("seed") else "")
    workdir = lane.workdir_for(f"front_end_{args.mode}", dict(corner, name=label))
    try:
        with cores.hold():
            result = RUNS[args.mode](corner, workdir)
    except (spice.SimulationError, ValueError, OSError) as error:
        raise SystemExit(f"front end {args.mode} at {label}: {error}") from error
    lane.print_figures(result, started, load)


if __name__ == "__main__":
    main()
