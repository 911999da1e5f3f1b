#!/usr/bin/env python3
"""Both interpolators of rx_slice from a supply ramped up from 0: does every output clock run at its input's rate?"""
import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import lane  # noqa: E402
from thocs import cores, measure, spice  # noqa: E402

ROOT = spice.ROOT
DECK = ROOT / "benches" / "clock_start.sp"
DATA = "clock_start.txt"
CELLS = ["dff", "pi", "sampler"]
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__conb_1")
OUTPUTS = ("ck_d", "ck_db", "ck_e", "ck_eb")
GATES = ("xpid.g", "xpie.g")
RAMP = 2e-9
# the tail bias settles about 12 ns into the ramp at ss, 1.71 V and -40 C, and a gate that powers up shut opens
# within 8 cycles of a running clock after the two-flop idle synchroniser
WINDOW = (25e-9, 35e-9)
TSTOP = WINDOW[1]
# a running output's every period is within this fraction of the input clock's
PERIOD_TOLERANCE = 0.1


def kit_cells(library=None):
    """The kit's standard-cell subcircuits that the deck places, copied from the kit's netlist."""
    library = Path(library) if library else (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                                             / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
                                             / "sky130_fd_sc_hd.spice")
    if not library.is_file():
        raise FileNotFoundError(f"kit cell netlist {library} not found")
    text = library.read_text(errors="replace")
    found = []
    for name in KIT_CELLS:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise spice.SimulationError(f"{library} has no subcircuit {name}")
        found.append(match.group(0))
    return "\n\n".join(found) + "\n"


def output_clock(t, wave, vdd, window, period):
    """Rising edges in the window, their mean period, and whether every period is the input's within tolerance.

    A clock that stops, misses a pulse, adds one or runs at another rate is not running.
    """
    t, wave = np.asarray(t, dtype=float), np.asarray(wave, dtype=float)
    if not period > 0:
        raise ValueError(f"input period {period!r} is not positive")
    if t.size < 2 or t[0] > window[0] or t[-1] < window[1]:
        raise ValueError(f"waveform from {t[0]:.4e} to {t[-1]:.4e} s does not span the window")
    rising = measure.crossings(t, wave, vdd / 2, 1)
    rising = rising[(rising >= window[0]) & (rising <= window[1])]
    gaps = np.diff(rising)
    expected = int((window[1] - window[0]) / period) - 1
    running = bool(rising.size >= expected and gaps.size
                   and np.all(np.abs(gaps - period) <= PERIOD_TOLERANCE * period))
    mean = float(gaps.mean()) if gaps.size else float("nan")
    return rising.size, mean, running


def clock_figures(wave, vdd, window=WINDOW):
    """Each output's edges and mean period, how many outputs run, and how many clock gates stand open at the end."""
    t = wave["time"]
    inputs = measure.crossings(t, wave["v(ck_i)"], vdd / 2, 1)
    inputs = inputs[(inputs >= window[0]) & (inputs <= window[1])]
    if inputs.size < 3:
        raise ValueError(f"ck_i has {inputs.size} rising edges in the window")
    period = float(np.mean(np.diff(inputs)))
    figures, running = {"input_period_ps": period * 1e12}, 0
    for name in OUTPUTS:
        edges, mean, ok = output_clock(t, wave[f"v({name})"], vdd, window, period)
        figures[f"{name}_edges"] = edges
        if np.isfinite(mean):
            figures[f"{name}_period_ps"] = mean * 1e12
        running += ok
    figures["clocks_running"] = running
    figures["gates_open"] = sum(int(wave[f"v({gate})"][-1] > vdd / 2) for gate in GATES)
    return figures


def run(corner, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    kit = workdir / "kit_cells.spice"
    kit.write_text(kit_cells())
    transient = workdir / "transient.spice"
    transient.write_text(f".tran 10p {TSTOP:.4e} 0 20p\n")
    printed = spice.run_bench(DECK, CELLS, corner, workdir, includes=[kit, transient], params={"ramp": f"{RAMP:g}"})
    if printed.get("clock_start_done") != 1:
        raise spice.SimulationError("the clock start deck did not finish")
    vectors = ["v(ck_i)"] + [f"v({name})" for name in OUTPUTS + GATES]
    wave = measure.load_wrdata(workdir / DATA, vectors)
    return clock_figures(wave, corner["vdd"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_cold")
    args = parser.parse_args()
    started, load = time.time(), cores.Load()
    corner = spice.corner_from_env(args.corner)
    label = corner["name"] + (f"_seed{corner['seed']}" if corner.get("seed") else "")
    workdir = lane.workdir_for("clock_start", dict(corner, name=label))
    try:
        with cores.hold():
            figures = run(corner, workdir)
    except (spice.SimulationError, ValueError, OSError) as error:
        raise SystemExit(f"clock start at {label}: {error}") from error
    lane.print_figures(figures, started, load)


if __name__ == "__main__":
    main()
