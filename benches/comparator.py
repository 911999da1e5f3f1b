import argparse
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.blocks import tx  # noqa: E402
from model import coil  # noqa: E402
from thocs import measure as waves  # noqa: E402
from thocs import cores, spice  # noqa: E402

CELLS = ["rx_bias", "rx_comparator"]
PULSE_DECK = ROOT / "benches" / "comparator_pulses.sp"
LINK_DECK = ROOT / "benches" / "comparator_link.sp"
SOURCE_RESISTANCE = 100.0

# stimulus grid and each deck's largest time step; --half-step halves them all
GRID = 5e-12
PULSE_STEP = 15e-12
LINK_STEP = 5e-12
BRIDGE_STEP = 5e-12

# pulse train
PULSE_PITCH = 1e-9
PULSE_FIRST = 1.5e-9
PRESET_TIME = 0.5e-9
PULSES_EACH = 32
LARGE_TARGET = 0.098
SMALL_TARGET = 0.022
PULSE_EDGE = 80e-12
PULSE_FLAT = 150e-12

# quiet train, alternating small pulses with no larger pulse among them
QUIET_PULSES = 16
QUIET_TARGET = 0.020

# amplitude search
SEARCH_LEVELS = np.arange(20.0, 110.1, 5.0) * 1e-3
SEARCH_PRESET = 0.2

# transmit bench, run past its first reversals with two quiet bits on each side; the current settles to
# within 0.02 mA 0.3 ns after a reversal at tt, so each reversal is kept over this window
BRIDGE_STOP = 9.2e-9
REVERSAL_BEFORE = 0.4e-9
REVERSAL_AFTER = 0.9e-9

# link
UI = 500e-12
LINK_START = 1e-9
RUNS = [1, 2, 1, 3, 1, 4, 2, 2, 3, 2, 4, 3, 3, 4, 4, 1, 1, 2, 3, 4, 1, 3]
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
    # a behavioural source, since a pwl source breaks the time step at every point of its table, which
    # doubled the pulse train's CPU
    pairs = [f"{t:.5e}, {v:.6f}" for t, v in zip(grid[keep], voltage[keep])]
    lines = ["btx src 0 v=pwl(time,"]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + ", ".join(pairs[start:start + 6]) + ("," if start + 6 < len(pairs) else ""))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def deck_params(stop, step):
    return {"tstop": f"{stop:.4e}", "tmax": f"{step:.4e}"}


def vertex(t, v, index):
    """Top of the parabola through the sample at index and its neighbours, or the sample if it is no top."""
    if index <= 0 or index >= len(t) - 1:
        return float(v[index])
    x = (np.asarray(t[index - 1:index + 2], dtype=float) - t[index]) * 1e12
    y = np.asarray(v[index - 1:index + 2], dtype=float)
    if not x[0] < 0 < x[2] or y[1] < max(y[0], y[2]):
        return float(v[index])
    curve, slope, level = np.polyfit(x, y, 2)
    if curve >= 0:
        return float(v[index])
    return float(np.polyval([curve, slope, level], np.clip(-slope / (2 * curve), x[0], x[2])))


def half_height_centre(t, v, peak_time, peak):
    """Midpoint of the half-height crossings on either side of a pulse's peak."""
    folded = np.sign(peak) * np.asarray(v, dtype=float)
    rising = waves.crossings(t, folded, abs(peak) / 2, 1)
    falling = waves.crossings(t, folded, abs(peak) / 2, -1)
    rising, falling = rising[rising <= peak_time], falling[falling >= peak_time]
    if rising.size == 0 or falling.size == 0:
        raise ValueError(f"pulse at {peak_time * 1e9:.3f} ns has no half-height crossing on one side")
    return float(rising[-1] + falling[0]) / 2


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


def quiet_plan(count):
    """Alternating pulses one pitch apart, the first positive, with no preset ahead of them."""
    index = np.arange(count)
    return PULSE_FIRST + PULSE_PITCH * index, np.where(index % 2 == 0, 1, -1)


def quiet_toggles(times, edges, directions):
    """Toggles in the window of each pulse of the train, the first pulse's apart.

    The run starts from the balanced operating point, so the first pulse may set the comparator's state.
    """
    counts = [toggles_in(edges, directions, centre - 0.3 * PULSE_PITCH, centre + 0.7 * PULSE_PITCH).size
              for centre in times]
    return counts[0], sum(counts[1:])


def run_train(corner, workdir, coils, figures, times, signs, steps, name, divisor):
    steps = np.asarray(signs) * np.asarray(steps)
    stop = times[-1] + 2 * PULSE_PITCH
    grid = np.arange(0, stop + GRID / divisor / 2, GRID / divisor)
    current, slope = current_from_steps(grid, times, steps, pulse_shape)
    stimulus = Path(workdir) / f"{name}_source.spice"
    stimulus.write_text(source_text(grid, current, slope, figures))
    printed = spice.run_bench(PULSE_DECK, CELLS, corner, Path(workdir), includes=(coils, stimulus),
                              params=deck_params(stop, PULSE_STEP / divisor), name=name)
    waveform = (Path(workdir) / "comparator_train.dat").replace(Path(workdir) / f"{name}.dat")
    data = waves.load_wrdata(waveform, ["v(in_a)", "v(in_b)", "v(out)"])
    pins = data["v(in_a)"] - data["v(in_b)"]
    pulses = waves.pulse_figures(data["time"], pins, times, PULSE_PITCH)
    for figure, sign in zip(pulses, signs):
        if np.sign(figure["peak"]) != sign:
            raise spice.SimulationError(f"pulse at {figure['time'] * 1e9:.2f} ns has the wrong sign")
        # a pulse is timed at its centre, because its flat top leaves the sample of its peak several ps
        # off at the time steps used here
        figure["time"] = half_height_centre(data["time"], pins, figure["time"], figure["peak"])
    return data, pulses, printed


def run_pulses(corner, workdir, coils, figures, count, large_step, small_step, name, divisor):
    times, kinds, signs = pulse_plan(count)
    steps = [small_step if kind == "small" else large_step for kind in kinds]
    data, pulses, printed = run_train(corner, workdir, coils, figures, times, signs, steps, name, divisor)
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
    delays from each large pulse's centre to the toggles in its window."""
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


def search_bench(corner, workdir, coils, figures, peak_per_step, divisor):
    times, kinds, signs, targets = search_plan(SEARCH_LEVELS)
    data, pulses, _ = run_train(corner, workdir, coils, figures, times, signs, targets / peak_per_step,
                                "comparator_search", divisor)
    trials = np.array([kind == "trial" for kind in kinds])
    before = waves.sample_bits(data["time"], data["v(out)"], corner["vdd"], times[trials] - 0.3 * PULSE_PITCH)
    edges, directions = waves.digital_edges(data["time"], data["v(out)"], corner["vdd"])
    return search_results(times, kinds, signs, pulses, edges, directions, before)


def quiet_bench(corner, workdir, coils, figures, peak_per_step, divisor):
    times, signs = quiet_plan(QUIET_PULSES)
    steps = np.full(times.size, QUIET_TARGET / peak_per_step)
    data, pulses, _ = run_train(corner, workdir, coils, figures, times, signs, steps, "comparator_quiet", divisor)
    edges, directions = waves.digital_edges(data["time"], data["v(out)"], corner["vdd"])
    first, later = quiet_toggles(times, edges, directions)
    return {
        "quiet_peak_mv": max(abs(figure["peak"]) for figure in pulses) * 1e3,
        "quiet_first_toggles": first,
        "quiet_later_toggles": later,
    }


def pulse_bench(corner, workdir, coils, figures, divisor):
    mutual = figures["m_misaligned"]
    guess = (PULSE_FLAT + PULSE_EDGE) / mutual

    # calibration, one pair
    _, _, kinds, _, pulses, _ = run_pulses(corner, workdir, coils, figures, 1, LARGE_TARGET * guess,
                                           SMALL_TARGET * guess, "comparator_calibrate", divisor)
    large_step = LARGE_TARGET * guess * LARGE_TARGET / abs(pulses[kinds.index("large")]["peak"])
    small_step = SMALL_TARGET * guess * SMALL_TARGET / abs(pulses[kinds.index("small")]["peak"])

    # measured train
    data, times, kinds, signs, pulses, printed = run_pulses(corner, workdir, coils, figures, PULSES_EACH,
                                                            large_step, small_step, "comparator_pulses",
                                                            divisor)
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
        # mismatch moves the trip point, and so the delay from the pulse centre to the toggle
        "large_delay_ps": float(np.mean(delays)) * 1e12 if delays else float("nan"),
        "rx_supply_ma": -printed["supply_a"] * 1e3,
    }, float(np.mean([abs(figure["peak"]) for figure in large])) / large_step


def link_bits():
    bits, level = [], 0
    for run in RUNS:
        level ^= 1
        bits += [level] * run
    return np.array(bits)


def bridge_bench(corner, workdir, coils, divisor):
    """The corner's transmit bench, bridge into the coils, its current written to tx/bridge_current.txt."""
    folder = Path(workdir) / "tx"
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header_path(corner, folder)
    netlist = spice.netlist_path(tx.CELLS, folder)
    text = spice.compose(tx.BENCHES / "tx_hbridge.sp", header, netlist, includes=[coils])
    # the bench's own tran line is replaced, since its 20.7 ns at 2 ps cost 37 CPU s at tt and the link
    # needs only its first reversals with two quiet bits on each side
    step = BRIDGE_STEP / divisor
    tran = f"tran {step:.4e} {BRIDGE_STOP:.4e} 0 {step:.4e}"
    text, count = re.subn(r"^tran\s.*$", tran, text, flags=re.M | re.I)
    if count != 1:
        raise spice.SimulationError(f"tx_hbridge.sp holds {count} tran lines, not one")
    spice.run(text, folder, "tx_hbridge")
    wave = waves.load_wrdata(folder / "waves.txt", ["i(vsense)"])
    path = folder / "bridge_current.txt"
    np.savetxt(path, np.column_stack([wave["time"], wave["i(vsense)"]]), header="time current", comments="")
    return path


def read_bridge(path):
    """Amplitude, slowest 20-80 % reversal and one rising and one falling reversal of a bridge current file.

    Each reversal is the one with the longest quiet time on both sides among those whose window, from
    REVERSAL_BEFORE ahead of the zero crossing to REVERSAL_AFTER behind it, holds no other reversal.
    """
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"bridge current {path} not found")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != ["time", "current"]:
        raise spice.SimulationError(f"{path}: no 'time current' header")
    rows = [line for line in lines[1:] if line.strip()]
    if len(rows) < 10:
        raise spice.SimulationError(f"{path}: {len(rows)} rows of time and current")
    try:
        table = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from error
    if table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path}: expected rows of finite time and current, got {table.shape}")
    t, current = table[:, 0], table[:, 1]
    if np.any(np.diff(t) <= 0):
        raise spice.SimulationError(f"{path}: time does not increase")

    found = {direction: waves.crossings(t, current, 0.0, direction) for direction in (1, -1)}
    every = np.sort(np.concatenate(list(found.values())))
    gaps = np.diff(np.concatenate([[t[0]], every, [t[-1]]]))
    before, after = gaps[:-1], gaps[1:]
    shapes, swings, reversals = {}, {}, []
    for direction, zeros in found.items():
        index = np.searchsorted(every, zeros)
        index = index[(before[index] > REVERSAL_BEFORE) & (after[index] > REVERSAL_AFTER)]
        if index.size == 0:
            raise spice.SimulationError(f"{path}: no {'rising' if direction > 0 else 'falling'} reversal "
                                        f"with {REVERSAL_BEFORE * 1e9:.1f} ns ahead and "
                                        f"{REVERSAL_AFTER * 1e9:.1f} ns behind it quiet")
        zero = every[index[np.argmax(np.minimum(before[index], after[index]))]]
        inside = (t > zero - REVERSAL_BEFORE) & (t < zero + REVERSAL_AFTER)
        axis = np.concatenate([[-REVERSAL_BEFORE], t[inside] - zero, [REVERSAL_AFTER]])
        shape = np.interp(axis + zero, t, current)
        swing = shape[-1] - shape[0]
        if direction * swing <= 0:
            raise spice.SimulationError(f"{path}: the reversal at {zero * 1e9:.3f} ns ends where it began")
        low = waves.crossings(axis, direction * shape, direction * shape[0] + 0.2 * abs(swing), 1)
        high = waves.crossings(axis, direction * shape, direction * shape[0] + 0.8 * abs(swing), 1)
        if low.size:
            high = high[high >= low[0]]
        if low.size == 0 or high.size == 0:
            raise spice.SimulationError(f"{path}: the reversal at {zero * 1e9:.3f} ns has no 20-80 % edge")
        shapes[direction], swings[direction] = (axis, shape), swing
        reversals.append(high[0] - low[0])
    return {"amplitude": (swings[1] - swings[-1]) / 4, "reversal": max(reversals), "shapes": shapes}


def link_current(grid, transitions, rising, start_high, bridge):
    """Transmit current and its slope: the measured reversals laid at each transition.

    Each reversal is scaled to a swing of twice the amplitude, so that the level does not creep
    when the rising and falling swings differ.
    """
    amplitude = bridge["amplitude"]
    current = np.full_like(grid, amplitude if start_high else -amplitude)
    slope = np.zeros_like(grid)
    for centre, up in zip(transitions, rising):
        direction = 1 if up else -1
        axis, shape = bridge["shapes"][direction]
        scale = 2 * amplitude / abs(shape[-1] - shape[0])
        current += scale * (np.interp(grid - centre, axis, shape) - shape[0])
        slope += scale * np.interp(grid - centre, axis, np.gradient(shape, axis), left=0.0, right=0.0)
    return current, slope


def link_bench(corner, workdir, coils, figures, divisor):
    bridge = read_bridge(bridge_bench(corner, workdir, coils, divisor))
    amplitude, rise = bridge["amplitude"], bridge["reversal"]
    bits = link_bits()
    boundaries = LINK_START + UI * np.arange(1, len(bits))
    changes = np.nonzero(np.diff(bits))[0]
    transitions = boundaries[changes]
    rising = bits[changes + 1] == 1
    stop = LINK_START + UI * (len(bits) + 2)
    grid = np.arange(0, stop + GRID / divisor / 2, GRID / divisor)

    current, slope = link_current(grid, transitions, rising, bits[0] == 1, bridge)
    stimulus = Path(workdir) / "comparator_link_source.spice"
    stimulus.write_text(source_text(grid, current, slope, figures))
    spice.run_bench(LINK_DECK, CELLS, corner, Path(workdir), includes=(coils, stimulus),
                    params=deck_params(stop, LINK_STEP / divisor), name="comparator_link")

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
        peaks.append(vertex(t, sign * pins, index))
        after = np.nonzero((t > t[index]) & (t <= min(t[index] + RING_WINDOW, following - NEXT_PULSE_GUARD)))[0]
        if after.size:
            rings.append(max(0.0, vertex(t, -sign * pins, after[np.argmax(-sign * pins[after])])))
        else:
            rings.append(0.0)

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
        "link_bridge_current_ma": amplitude * 1e3,
        "link_bridge_reversal_ps": rise * 1e12,
    }


def main():
    parser = argparse.ArgumentParser(description="comparator pulses through the receive coil, with mismatch")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--pulses-only", action="store_true",
                        help="only the 32 + 32 pulse train, with its wrong toggles summed")
    parser.add_argument("--quiet-train", action="store_true",
                        help="also 16 alternating pulses of 20 mV with no larger pulse among them")
    parser.add_argument("--half-step", action="store_true",
                        help="every deck at half its time step and stimulus grid, to check the step")
    arguments = parser.parse_args()
    wall, load = time.time(), cores.Load()
    with cores.hold():
        run(arguments, wall, load)


def run(arguments, wall, load):
    corner = spice.corner_from_env(arguments.corner or "tt")
    unset = [key for key in ("process", "vdd", "temp") if corner.get(key) is None]
    if unset:
        raise spice.SimulationError(f"corner {corner['name']!r} has no {', '.join(unset)}")
    divisor = 2 if arguments.half_step else 1
    if arguments.seed is not None and not os.environ.get("SIGNOFF_HEADER"):
        corner["seed"] = arguments.seed
    label = corner["name"] + (f"_seed{corner['seed']}" if corner.get("seed") else "")
    workdir = Path(arguments.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "comparator" / label)
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    coils = workdir / "coils.spice"
    figures = coil.write_netlist(coils, corner)
    results = {}
    try:
        counted, peak_per_step = pulse_bench(corner, workdir, coils, figures, divisor)
        results.update(counted)
        results["wrong_toggles"] = counted["missed_pulses"] + counted["false_toggles"]
        if not arguments.pulses_only:
            results.update(link_bench(corner, workdir, coils, figures, divisor))
        if arguments.quiet_train:
            results.update(quiet_bench(corner, workdir, coils, figures, peak_per_step, divisor))
    except ValueError as error:
        raise spice.SimulationError(f"comparator waveform: {error}") from error

    # a failed search still lets the counts above be printed, then fails the bench
    search_error = None
    if not arguments.pulses_only:
        try:
            results.update(search_bench(corner, workdir, coils, figures, peak_per_step, divisor))
        except ValueError as error:
            search_error = error

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_seconds"] = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    results["wall_seconds"] = time.time() - wall
    results.update(load.figures())
    print(f"* comparator bench, corner {corner['name']}, seed {corner.get('seed')}, run folder {workdir}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    if search_error:
        raise spice.SimulationError(f"comparator amplitude search: {search_error}")


if __name__ == "__main__":
    main()
