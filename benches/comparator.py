import argparse
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np
from scipy import special

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import coil  # noqa: E402
from thocs import measure as waves  # noqa: E402
from thocs import spice  # noqa: E402

CELLS = ["rx_bias", "rx_comparator"]
PULSE_DECK = ROOT / "benches" / "comparator_pulses.sp"
LINK_DECK = ROOT / "benches" / "comparator_link.sp"
SOURCE_RESISTANCE = 100.0
STEP = 5e-12

# pulse train
PULSE_PITCH = 1e-9
PULSE_FIRST = 1.5e-9
PRESET_TIME = 0.5e-9
PULSES_EACH = 32
LARGE_TARGET = 0.098
SMALL_TARGET = 0.022
PULSE_EDGE = 80e-12
PULSE_FLAT = 150e-12

# amplitude search
SEARCH_LEVELS = np.arange(20.0, 110.1, 5.0) * 1e-3
SEARCH_PRESET = 0.2

# link
UI = 500e-12
LINK_START = 1e-9
RUNS = [1, 2, 1, 3, 1, 4, 2, 2, 3, 2, 4, 3, 3, 4, 4, 1, 1, 2, 3, 4, 1, 3]
BRIDGE = {"tt": (15e-3, 50e-12), "ss": (12e-3, 65e-12), "ff": (17e-3, 40e-12)}
RING_WINDOW = 500e-12
NEXT_PULSE_GUARD = 120e-12
TOGGLE_LAG = 50e-12


def pulse_shape(time_points):
    """Unit-area derivative of one transmit current step: flat top with raised-cosine edges."""
    t = np.abs(np.asarray(time_points))
    half_flat = PULSE_FLAT / 2
    shape = np.where(t <= half_flat, 1.0, 0.0)
    edge = (t > half_flat) & (t < half_flat + PULSE_EDGE)
    shape[edge] = 0.5 * (1 + np.cos(math.pi * (t[edge] - half_flat) / PULSE_EDGE))
    return shape / (PULSE_FLAT + PULSE_EDGE)


def current_from_steps(grid, times, steps, shape):
    slope = np.zeros_like(grid)
    for centre, step in zip(times, steps):
        slope += step * shape(grid - centre)
    current = np.concatenate([[0.0], np.cumsum(0.5 * (slope[1:] + slope[:-1]) * np.diff(grid))])
    return current, slope


def source_text(grid, current, slope, figures):
    """Source voltage that forces the current through the 100 ohm and the transmit coil."""
    voltage = (SOURCE_RESISTANCE + figures["r"]) * current + figures["l"] * slope
    keep = np.concatenate([[True], np.abs(np.diff(voltage, 2)) > 1e-6, [True]])
    points = " ".join(f"{t:.5e} {v:.6f}" for t, v in zip(grid[keep], voltage[keep]))
    lines = ["vtx src 0 pwl("]
    words = points.split()
    for start in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[start:start + 8]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def pulse_plan(count):
    """Preset, then pairs of a large pulse and a small one of the opposite sign."""
    times, kinds, signs = [PRESET_TIME], ["preset"], [-1]
    for index in range(count):
        large_sign = 1 if index % 2 == 0 else -1
        times += [PULSE_FIRST + 2 * index * PULSE_PITCH, PULSE_FIRST + (2 * index + 1) * PULSE_PITCH]
        kinds += ["large", "small"]
        signs += [large_sign, -large_sign]
    return np.array(times), kinds, np.array(signs)


def search_plan(levels):
    """For each level a preset of the opposite sign, then the trial pulse; positive trials first."""
    times, kinds, signs, targets = [], [], [], []
    for index, level in enumerate(levels):
        for half, sign in enumerate((1, -1)):
            start = PULSE_FIRST + (4 * index + 2 * half) * PULSE_PITCH
            times += [start, start + PULSE_PITCH]
            kinds += ["preset", "trial"]
            signs += [-sign, sign]
            targets += [SEARCH_PRESET, level]
    return np.array(times), kinds, np.array(signs), np.array(targets)


def run_train(corner, workdir, coils, figures, times, signs, steps, name):
    steps = np.asarray(signs) * np.asarray(steps)
    stop = times[-1] + 2 * PULSE_PITCH
    grid = np.arange(0, stop + STEP / 2, STEP)
    current, slope = current_from_steps(grid, times, steps, pulse_shape)
    stimulus = Path(workdir) / f"{name}_source.spice"
    stimulus.write_text(source_text(grid, current, slope, figures))
    printed = spice.run_bench(PULSE_DECK, CELLS, corner, Path(workdir), includes=(coils, stimulus),
                              params={"tstop": f"{stop:.4e}"}, name=name)
    data = waves.load_wrdata(Path(workdir) / "comparator_pulses.dat", ["v(in_a)", "v(in_b)", "v(out)"])
    pins = data["v(in_a)"] - data["v(in_b)"]
    pulses = waves.pulse_figures(data["time"], pins, times, PULSE_PITCH)
    for figure, sign in zip(pulses, signs):
        if np.sign(figure["peak"]) != sign:
            raise spice.SimulationError(f"pulse at {figure['time'] * 1e9:.2f} ns has the wrong sign")
    return data, pulses, printed


def run_pulses(corner, workdir, coils, figures, count, large_step, small_step, name):
    times, kinds, signs = pulse_plan(count)
    steps = [small_step if kind == "small" else large_step for kind in kinds]
    data, pulses, printed = run_train(corner, workdir, coils, figures, times, signs, steps, name)
    return data, times, kinds, signs, pulses, printed


def toggles_in(times, directions, start, stop):
    inside = (times >= start) & (times < stop)
    return directions[inside]


def held_low(time, wave, vdd, instant):
    """True where the wave is within 10% of ground at the instant."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.size < 2 or time.shape != wave.shape or not time[0] <= instant <= time[-1]:
        raise ValueError(f"no waveform around {instant * 1e9:.2f} ns")
    return bool(np.interp(instant, time, wave) < 0.1 * vdd)


def pulse_counts(times, kinds, signs, pulses, edges, directions):
    """Large pulses without exactly one toggle of their sign, toggles on small pulses, and the
    delays from each large pulse's peak to the toggles in its window."""
    missed = false = 0
    delays = []
    for centre, kind, sign, figure in zip(times, kinds, signs, pulses):
        found = toggles_in(edges, directions, centre - 0.3 * PULSE_PITCH, centre + 0.7 * PULSE_PITCH)
        if kind == "large":
            missed += int(not (found.size == 1 and found[0] == sign))
            inside = (edges >= centre - 0.3 * PULSE_PITCH) & (edges < centre + 0.7 * PULSE_PITCH)
            delays += list(edges[inside] - figure["time"])
        elif kind == "small":
            false += int(found.size)
    return missed, false, delays


def search_results(times, kinds, signs, pulses, edges, directions, before):
    """Largest trial pulse missed and smallest that toggled the comparator, overall and by sign.

    before holds the comparator's logic level ahead of each trial, which its preset must have set.
    """
    missed = {1: [], -1: []}
    toggled = {1: [], -1: []}
    trials = [index for index, kind in enumerate(kinds) if kind == "trial"]
    if not trials:
        raise ValueError("no trial pulses")
    if len(before) != len(trials):
        raise ValueError(f"{len(before)} levels ahead of {len(trials)} trials")
    for level, index in zip(before, trials):
        sign, centre = int(signs[index]), times[index]
        if level != (0 if sign > 0 else 1):
            raise ValueError(f"preset left the comparator {'high' if level else 'low'} ahead of the trial at "
                             f"{centre * 1e9:.2f} ns")
        found = toggles_in(edges, directions, centre - 0.3 * PULSE_PITCH, centre + 0.7 * PULSE_PITCH)
        peak = abs(pulses[index]["peak"])
        if found.size:
            toggled[sign].append(peak)
        if not (found.size == 1 and found[0] == sign):
            missed[sign].append(peak)
    # a threshold beyond the searched levels, as a large offset gives, is a result and not a fault:
    # its sign is then not bracketed, and only the figures that the trials give are printed
    results = {}
    for sign, label in ((1, "pos"), (-1, "neg")):
        if missed[sign]:
            results[f"ignore_{label}_mv"] = max(missed[sign]) * 1e3
        if toggled[sign]:
            results[f"catch_{label}_mv"] = min(toggled[sign]) * 1e3
    bracketed = all(missed[sign] and toggled[sign] for sign in (1, -1))
    results["search_bracketed"] = int(bracketed)
    if missed[1] or missed[-1]:
        results["ignore_mv"] = max(missed[1] + missed[-1]) * 1e3
    if toggled[1] or toggled[-1]:
        results["catch_mv"] = min(toggled[1] + toggled[-1]) * 1e3
    if bracketed:
        # pulse threshold and offset, each sign's threshold taken midway between its ignore and catch
        positive = (results["ignore_pos_mv"] + results["catch_pos_mv"]) / 2
        negative = (results["ignore_neg_mv"] + results["catch_neg_mv"]) / 2
        results["pulse_threshold_mv"] = (positive + negative) / 2
        results["pulse_offset_mv"] = (positive - negative) / 2
    return results


def search_bench(corner, workdir, coils, figures, peak_per_step):
    times, kinds, signs, targets = search_plan(SEARCH_LEVELS)
    data, pulses, _ = run_train(corner, workdir, coils, figures, times, signs, targets / peak_per_step,
                                "comparator_search")
    trials = np.array([kind == "trial" for kind in kinds])
    before = waves.sample_bits(data["time"], data["v(out)"], corner["vdd"], times[trials] - 0.3 * PULSE_PITCH)
    edges, directions = waves.digital_edges(data["time"], data["v(out)"], corner["vdd"])
    return search_results(times, kinds, signs, pulses, edges, directions, before)


def pulse_bench(corner, workdir, coils, figures):
    mutual = figures["m_misaligned"]
    guess = (PULSE_FLAT + PULSE_EDGE) / mutual

    # calibration, one pair
    _, _, kinds, _, pulses, _ = run_pulses(corner, workdir, coils, figures, 1, LARGE_TARGET * guess,
                                           SMALL_TARGET * guess, "comparator_calibrate")
    large_step = LARGE_TARGET * guess * LARGE_TARGET / abs(pulses[kinds.index("large")]["peak"])
    small_step = SMALL_TARGET * guess * SMALL_TARGET / abs(pulses[kinds.index("small")]["peak"])

    # measured train
    data, times, kinds, signs, pulses, printed = run_pulses(corner, workdir, coils, figures, PULSES_EACH,
                                                            large_step, small_step, "comparator_pulses")
    # a comparator that the preset leaves high or midway is a result: its first large pulse then counts as missed
    preset_low = held_low(data["time"], data["v(out)"], corner["vdd"], PULSE_FIRST - 0.3 * PULSE_PITCH)
    edges, directions = waves.digital_edges(data["time"], data["v(out)"], corner["vdd"])
    missed, false, delays = pulse_counts(times, kinds, signs, pulses, edges, directions)
    large = [figure for figure, kind in zip(pulses, kinds) if kind == "large"]
    small = [figure for figure, kind in zip(pulses, kinds) if kind == "small"]
    return {
        "missed_pulses": missed,
        "false_toggles": false,
        "large_peak_mv": max(abs(figure["peak"]) for figure in large) * 1e3,
        "small_peak_mv": min(abs(figure["peak"]) for figure in small) * 1e3,
        "large_fwhm_ps": max(figure["fwhm"] for figure in large) * 1e12,
        "small_fwhm_ps": max(figure["fwhm"] for figure in small) * 1e12,
        "pulses_sent": min(len(large), len(small)),
        "preset_low": int(preset_low),
        # mismatch moves the trip point, and so the delay from the pulse peak to the toggle
        "large_delay_ps": float(np.mean(delays)) * 1e12 if delays else float("nan"),
        "rx_supply_ma": -printed["supply_a"] * 1e3,
    }, float(np.mean([abs(figure["peak"]) for figure in large])) / large_step


def link_bits():
    bits, level = [], 0
    for run in RUNS:
        level ^= 1
        bits += [level] * run
    return np.array(bits)


def link_bench(corner, workdir, coils, figures):
    amplitude, rise = BRIDGE.get(corner["name"], BRIDGE["tt"])
    bits = link_bits()
    boundaries = LINK_START + UI * np.arange(1, len(bits))
    changes = np.nonzero(np.diff(bits))[0]
    transitions = boundaries[changes]
    rising = bits[changes + 1] == 1
    stop = LINK_START + UI * (len(bits) + 2)
    grid = np.arange(0, stop + STEP / 2, STEP)

    # erf reversals of the bridge current
    sigma = rise / (2 * special.ndtri(0.8))
    current = np.full_like(grid, amplitude if bits[0] else -amplitude)
    slope = np.zeros_like(grid)
    for centre, up in zip(transitions, rising):
        sign = 1 if up else -1
        current += sign * amplitude * (1 + special.erf((grid - centre) / (sigma * math.sqrt(2))))
        slope += sign * 2 * amplitude * np.exp(-0.5 * ((grid - centre) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))
    stimulus = Path(workdir) / "comparator_link_source.spice"
    stimulus.write_text(source_text(grid, current, slope, figures))
    spice.run_bench(LINK_DECK, CELLS, corner, Path(workdir), includes=(coils, stimulus),
                    params={"tstop": f"{stop:.4e}"}, name="comparator_link")

    data = waves.load_wrdata(Path(workdir) / "comparator_link.dat", ["v(in_a)", "v(in_b)", "v(out)", "i(l.xcoil.ltx)"])
    t = data["time"]
    pins = data["v(in_a)"] - data["v(in_b)"]
    drive = data["i(l.xcoil.ltx)"]

    # reversal time of the transmit winding current, 20 to 80 %
    first = transitions[rising][0]
    window = (t > first - 4 * rise) & (t < first + 4 * rise)
    low = waves.crossings(t[window], drive[window], -0.6 * amplitude, +1)
    high = waves.crossings(t[window], drive[window], 0.6 * amplitude, +1)
    if low.size != 1 or high.size != 1:
        raise spice.SimulationError("first rising reversal of the transmit current not found")
    reversal = float(high[0] - low[0])

    # pulses and rings; the ring window stops short of the next pulse
    peaks, rings = [], []
    ends = np.append(transitions[1:], stop)
    for centre, up, following in zip(transitions, rising, ends):
        sign = 1 if up else -1
        around = (t >= centre - 100e-12) & (t <= centre + 150e-12)
        index = np.nonzero(around)[0][np.argmax(sign * pins[around])]
        peaks.append(sign * pins[index])
        after = (t > t[index]) & (t <= min(t[index] + RING_WINDOW, following - NEXT_PULSE_GUARD))
        rings.append(max(0.0, float(np.max(-sign * pins[after]))) if np.any(after) else 0.0)

    # one toggle per transition; the first transition sets the state
    edges, directions = waves.digital_edges(t, data["v(out)"], corner["vdd"])
    extra = missed = 0
    for centre, up, following in list(zip(transitions, rising, ends))[1:]:
        found = toggles_in(edges, directions, centre + TOGGLE_LAG, following + TOGGLE_LAG)
        if found.size == 0 or found[-1] != (1 if up else -1):
            missed += 1
        extra += max(found.size - 1, 0)
    return {
        "link_extra_toggles": extra,
        "link_missed": missed,
        "link_ring_mv": max(rings) * 1e3,
        "link_peak_mv": min(peaks) * 1e3,
        "link_transitions": len(transitions) - 1,
        "link_reversal_ps": reversal * 1e12,
    }


def main():
    parser = argparse.ArgumentParser(description="comparator pulses through the receive coil, with mismatch")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--pulses-only", action="store_true",
                        help="only the 32 + 32 pulse train, with its wrong toggles summed")
    arguments = parser.parse_args()
    wall = time.time()

    corner = spice.corner_from_env(arguments.corner or "tt")
    if arguments.seed is not None and not os.environ.get("SIGNOFF_HEADER"):
        corner["seed"] = arguments.seed
    label = corner["name"] + (f"_seed{corner['seed']}" if corner.get("seed") else "")
    workdir = Path(arguments.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "comparator" / label)
    workdir.mkdir(parents=True, exist_ok=True)

    coils = workdir / "coils.spice"
    figures = coil.write_netlist(coils, corner)
    results = {}
    try:
        counted, peak_per_step = pulse_bench(corner, workdir, coils, figures)
        results.update(counted)
        results["wrong_toggles"] = counted["missed_pulses"] + counted["false_toggles"]
        if not arguments.pulses_only:
            results.update(link_bench(corner, workdir, coils, figures))
    except ValueError as error:
        raise spice.SimulationError(f"comparator waveform: {error}") from error

    # a failed search still lets the counts above be printed, then fails the bench
    search_error = None
    if not arguments.pulses_only:
        try:
            results.update(search_bench(corner, workdir, coils, figures, peak_per_step))
        except ValueError as error:
            search_error = error

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_seconds"] = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    results["wall_seconds"] = time.time() - wall
    print(f"* comparator bench, corner {corner['name']}, seed {corner.get('seed')}, run folder {workdir}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    if search_error:
        raise spice.SimulationError(f"comparator amplitude search: {search_error}")


if __name__ == "__main__":
    main()
