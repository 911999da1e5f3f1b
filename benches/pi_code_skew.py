#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import lane  # noqa: E402
from benches.blocks import pi  # noqa: E402
from thocs import cores, spice  # noqa: E402
from thocs.measure import crossings, load_wrdata, logic_levels  # noqa: E402

ROOT = spice.ROOT
DECK = ROOT / "benches" / "pi_code_skew.sp"
CELLS = ["dff", "pi", "sampler"]
CODES = 64
PERIOD = 1e-9
SETTLE = 16e-9

# One change every period and nine sixteenths. Each pin then holds every code for more than a register period
# after the skew and the edge, so the register passes single steps only. The register's clock moves 15.6 ps
# a code, so in each half the arrival meets it once at every 64th of the period.
STEP = PERIOD
SLIP = 9 * PERIOD / 16
# the register passes a change in two periods and the output settles in up to three more
AFTER = 5e-9
STOP = SETTLE + (CODES - 1) * (STEP + SLIP) + AFTER + PERIOD
CODE_EDGE = 100e-12
SKEW_UP = (0.0, 40e-12, 80e-12, 120e-12, 160e-12, 200e-12)
SKEW_DOWN = SKEW_UP[::-1]

# the way up and the way down are two runs side by side, each from code 0 (64 on the way down); 64 changes
# span 100 ns, a whole number of periods, so each change meets the clocks as it would in one long run
HALVES = ("up", "down")
START_CODE = {"up": 0, "down": CODES}

# the pins feed the first register rank, so a change meets the register edge when an edge falls within
# this of its first or last bit's crossing
EDGE_WINDOW = 50e-12


def pin_code(code):
    """Levels of code5 to code0 for a code, as the logic drives them."""
    return pi.gray(code)


def code_changes(half):
    """Unwrapped code after each change: up from 0 through the wrap to 64, or down from 64 through it to 0."""
    if half == "up":
        return list(range(1, CODES + 1))
    if half == "down":
        return list(range(CODES - 1, -1, -1))
    raise ValueError(f"no half {half!r}")


def change_times():
    return SETTLE + np.arange(CODES) * (STEP + SLIP)


def bit_times(index, old, new):
    """Pin, skew and crossing time of every bit that change index moves from code old to code new."""
    skews = SKEW_UP if new > old else SKEW_DOWN
    moved = pin_code(old % CODES) ^ pin_code(new % CODES)
    start = change_times()[index]
    return [(bit, skews[bit], start + skews[bit]) for bit in range(6) if (moved >> bit) & 1]


def code_sources(vdd, half):
    """PWL source and 1 kohm series resistor for each code pin, starting at code 0."""
    points = {bit: [(0.0, 0.0)] for bit in range(6)}
    old = START_CODE[half]
    for index, new in enumerate(code_changes(half)):
        level = pin_code(new % CODES)
        for bit, _, middle in bit_times(index, old, new):
            points[bit].append((middle - CODE_EDGE / 2, points[bit][-1][1]))
            points[bit].append((middle + CODE_EDGE / 2, vdd * ((level >> bit) & 1)))
        old = new
    lines = []
    for bit in range(6):
        pairs = [f"{t:.5e} {v:g}" for t, v in points[bit]]
        lines.append(f"vcode{bit} scode{bit} 0 pwl(")
        lines += ["+ " + " ".join(pairs[first:first + 8]) for first in range(0, len(pairs), 8)]
        lines.append("+ )")
        lines.append(f"rcode{bit} scode{bit} code{bit} 1k")
    return "\n".join(lines) + "\n"


def pin_codes(t, pins, vdd, times):
    """Codes read back from the six pins at each time. An unsettled pin is an error."""
    values = np.zeros(np.size(times), dtype=int)
    for bit in range(6):
        levels, unsettled = logic_levels(t, pins[bit], vdd, times)
        if np.any(unsettled):
            raise ValueError(f"code{bit} is not settled at {np.atleast_1d(times)[np.argmax(unsettled)]:.4e} s")
        values |= levels << bit
    decoded = np.zeros_like(values)
    for code in range(CODES):
        decoded[values == pin_code(code)] = code
    return decoded


def applied_changes(t, pins, vdd, times, codes):
    """Changes seen at the pins that move exactly one step as scheduled, the wraps included."""
    before = pin_codes(t, pins, vdd, np.asarray(times) - 0.5 * STEP)
    after = pin_codes(t, pins, vdd, np.asarray(times) + 0.5 * STEP)
    expected = np.asarray(codes) % CODES
    steps = (after - before) % CODES
    return int(np.sum((after == expected) & ((steps == 1) | (steps == CODES - 1))))


def settled_delay(reference, rises, start, stop, period):
    """Delay of rising edges against the reference edges between start and stop, as a circular mean."""
    chosen = rises[(rises > start) & (rises < stop)]
    if chosen.size < 2:
        raise ValueError(f"{chosen.size} output edges to set the starting delay")
    before = np.searchsorted(reference, chosen) - 1
    if np.any(before < 0):
        raise ValueError("output edge before the first reference edge")
    angles = 2 * np.pi * (chosen - reference[before]) / period
    return float(np.angle(np.mean(np.exp(1j * angles))) % (2 * np.pi) / (2 * np.pi) * period)


def expected_edges(reference, delay, times, codes, period, start=0):
    """Edge times of a clock that moves one step of period/64 at each change, from delay at code start."""
    steps = np.concatenate(([start], np.asarray(codes))) - start
    index = np.searchsorted(np.asarray(times), reference, side="right")
    return reference + delay + steps[index] * period / CODES


def edge_errors(edges, expected):
    """Missing and extra edges: each expected edge owns the span halfway to its neighbours."""
    expected = np.asarray(expected, dtype=float)
    if expected.size < 2 or np.any(np.diff(expected) <= 0):
        raise ValueError("expected edges must be at least two and increasing")
    bounds = np.concatenate(([1.5 * expected[0] - 0.5 * expected[1]], (expected[1:] + expected[:-1]) / 2,
                             [1.5 * expected[-1] - 0.5 * expected[-2]]))
    counts = np.histogram(np.asarray(edges, dtype=float), bins=bounds)[0]
    return int(np.sum(counts == 0)), int(np.sum(np.maximum(counts - 1, 0)))


def narrowest_pulse(t, v, vdd, start, stop):
    """Narrowest high or low pulse between mid-supply crossings within start to stop."""
    edges = crossings(t, v, vdd / 2)
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < 3:
        raise ValueError(f"{edges.size} crossings between start and stop")
    return float(np.min(np.diff(edges)))


def edges_met(register_edges, bits):
    """Whether a register edge falls within EDGE_WINDOW of the span of one change's bit crossings."""
    first = min(time for _, _, time in bits) - EDGE_WINDOW
    last = max(time for _, _, time in bits) + EDGE_WINDOW
    return bool(np.any((register_edges >= first) & (register_edges <= last)))


def figures(wave, vdd, half, period=PERIOD):
    """Figures of one half: the changes up from code 0, or down from 64."""
    t = wave["time"]
    times, codes, start_code = change_times(), code_changes(half), START_CODE[half]
    if t[-1] < times[-1] + AFTER:
        raise ValueError(f"waveform ends at {t[-1]:.4e} s, before the last change has settled")
    reference = crossings(t, wave["v(ck_i)"], vdd / 2, 1)
    start, stop = times[0] - 2 * period, t[-1] - period
    result = {"missing_edges": 0, "extra_edges": 0}
    for name in ("v(ck)", "v(ckb)"):
        rises = crossings(t, wave[name], vdd / 2, 1)
        delay = settled_delay(reference, rises, times[0] - 3 * period, times[0], period)
        expected = expected_edges(reference, delay, times, codes, period, start_code)
        expected = expected[(expected > start) & (expected < stop)]
        missing, extra = edge_errors(rises, expected)
        result["missing_edges"] += missing
        result["extra_edges"] += extra
    result["narrowest_pulse_ps"] = min(narrowest_pulse(t, wave[name], vdd, start, stop)
                                       for name in ("v(ck)", "v(ckb)")) * 1e12
    pins = [wave[f"v(code{bit})"] for bit in range(6)]
    result["code_changes"] = applied_changes(t, pins, vdd, times, codes)
    register = crossings(t, wave["v(xpi.clk)"], vdd / 2, 1)
    met = {"up": 0, "down": 0}
    old = start_code
    for index, new in enumerate(codes):
        if edges_met(register, bit_times(index, old, new)):
            met["up" if new > old else "down"] += 1
        old = new
    result["edge_met_up"] = met["up"]
    result["edge_met_down"] = met["down"]
    return result


def combined(up, down):
    """Figures of the whole sweep from those of its two halves."""
    return {
        "missing_edges": up["missing_edges"] + down["missing_edges"],
        "extra_edges": up["extra_edges"] + down["extra_edges"],
        "narrowest_pulse_ps": min(up["narrowest_pulse_ps"], down["narrowest_pulse_ps"]),
        "code_changes": up["code_changes"] + down["code_changes"],
        "edge_met_up": up["edge_met_up"] + down["edge_met_up"],
        "edge_met_down": up["edge_met_down"] + down["edge_met_down"],
    }


def measure_half(corner, workdir, half):
    workdir = Path(workdir).resolve() / half
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    loads = workdir / "loads.spice"
    loads.write_text("* data interpolator loads\n" + pi.LOADS["data"])
    sources = workdir / "code_sources.spice"
    sources.write_text(code_sources(vdd, half))
    start = workdir / "start_open.spice"
    start.write_text(pi.start_state("xpi", 0, vdd, gate_open=True))
    timing = {"tstop": f"{STOP:.6g}"}
    with cores.hold():
        spice.run_bench(DECK, CELLS, corner, workdir, includes=[pi.CLOCKS, loads, sources, start], params=timing)
        names = ["v(ck_i)", "v(ck)", "v(ckb)", "v(xpi.clk)"] + [f"v(code{bit})" for bit in range(6)]
        return figures(load_wrdata(workdir / "pi_code_skew.txt", names), vdd, half)


def measure(corner, workdir):
    with cores.lent(), concurrent.futures.ThreadPoolExecutor(max_workers=len(HALVES)) as pool:
        halves = {half: pool.submit(measure_half, corner, workdir, half) for half in HALVES}
        return combined(halves["up"].result(), halves["down"].result())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir")
    args = parser.parse_args()
    started, load = time.time(), cores.Load()
    corner = spice.corner_from_env(args.corner)
    workdir = os.environ.get("SIGNOFF_DIR") or args.workdir or ROOT / "build" / "run" / f"pi_code_skew_{corner['name']}"
    for name, value in measure(corner, workdir).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_seconds = {lane.cpu_seconds():.1f}")
    print(f"wall_seconds = {time.time() - started:.1f}")
    for name, value in load.figures().items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
