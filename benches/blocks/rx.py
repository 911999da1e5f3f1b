from pathlib import Path

import numpy as np

from thocs import measure as waves
from thocs import spice

ROOT = Path(__file__).resolve().parent.parent.parent
DECK = ROOT / "benches" / "rx_comparator.sp"
CELLS = ["rx_bias", "rx_comparator"]

RAMP_UP = (4e-9, 24e-9)
RAMP_DOWN = (24e-9, 64e-9)
PULSE_STARTS = {100: (88e-9, 90e-9), 200: (92e-9, 94e-9), 300: (96e-9, 98e-9)}
PULSE_WINDOW = 2e-9


def _value_at(t, v, when):
    return float(np.interp(when, t, v))


def _single_edge(t, out, vdd, start, stop, direction):
    times, directions = waves.digital_edges(t, out, vdd)
    inside = (times >= start) & (times < stop)
    if np.count_nonzero(inside) != 1 or directions[inside][0] != direction:
        raise spice.SimulationError(
            f"expected one {'rising' if direction > 0 else 'falling'} output edge in {start * 1e9:.1f} to "
            f"{stop * 1e9:.1f} ns, found {np.count_nonzero(inside)}")
    return float(times[inside][0])


def analyse(workdir, vdd):
    data = waves.load_wrdata(Path(workdir) / "rx_comparator.dat", ["v(in_a)", "v(in_b)", "v(out)", "v(outb)"])
    return analyse_waves(data["time"], data["v(in_a)"] - data["v(in_b)"], data["v(out)"], vdd)


def analyse_waves(t, pins, out, vdd):
    # slow ramp thresholds
    rise = _single_edge(t, out, vdd, *RAMP_UP, +1)
    fall = _single_edge(t, out, vdd, *RAMP_DOWN, -1)
    figures = {
        "comparator_threshold_pos_mv": _value_at(t, pins, rise) * 1e3,
        "comparator_threshold_neg_mv": _value_at(t, pins, fall) * 1e3,
    }

    # delay against overdrive, from the input's half height to out at half swing
    table = []
    for overdrive, starts in PULSE_STARTS.items():
        row = {"overdrive_mv": overdrive}
        for start, sign, label in ((starts[0], +1, "rise"), (starts[1], -1, "fall")):
            window = (t >= start) & (t < start + PULSE_WINDOW)
            peak = float(np.max(sign * pins[window]))
            half = waves.crossings(t[window], sign * pins[window], peak / 2, +1)
            if half.size == 0:
                raise spice.SimulationError(f"no input pulse at {start * 1e9:.1f} ns")
            edge = _single_edge(t, out, vdd, start, start + PULSE_WINDOW, sign)
            row[f"peak_{label}_mv"] = peak * 1e3
            row[f"delay_{label}_ps"] = (edge - half[0]) * 1e12
        table.append(row)
    worst = {row["overdrive_mv"]: max(row["delay_rise_ps"], row["delay_fall_ps"]) for row in table}
    figures["comparator_delay_ps"] = worst[200]
    figures["comparator_delay_100mv_ps"] = worst[100]
    figures["comparator_delay_300mv_ps"] = worst[300]
    return figures, table


def write_table(path, table):
    columns = ["overdrive_mv", "peak_rise_mv", "delay_rise_ps", "peak_fall_mv", "delay_fall_ps"]
    lines = [" ".join(columns)]
    lines += [" ".join(f"{row[column]:.4g}" for column in columns) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def measure_block(corner, workdir):
    workdir = Path(workdir)
    printed = spice.run_bench(DECK, CELLS, corner, workdir)
    for name in ("trip_v", "trip_skew_v", "ct_v", "supply_a"):
        if name not in printed:
            raise spice.SimulationError(f"rx_comparator bench printed no {name}")
    # with mismatch the tied copy latches and has no balance point, so ct error is a matched-device figure
    matched = not corner.get("seed")
    if matched and abs(printed["trip_skew_v"]) > 1e-3:
        raise spice.SimulationError(f"trip point copy left its balance ({printed['trip_skew_v'] * 1e3:.2f} mV)")
    try:
        figures, table = analyse(workdir, corner["vdd"])
    except ValueError as error:
        raise spice.SimulationError(f"rx_comparator waveform: {error}") from error
    write_table(workdir / "comparator_delay.txt", table)
    if matched:
        figures["ct_error_mv"] = (printed["ct_v"] - printed["trip_v"]) * 1e3
    figures["ct_mv"] = printed["ct_v"] * 1e3
    figures["rx_supply_ma"] = -printed["supply_a"] * 1e3
    return figures


def measure(corner, workdir):
    """Threshold, delay, centre-tap error and supply of rx_bias plus rx_comparator at a corner."""
    return measure_block(corner, workdir)


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="rx_comparator block bench")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--workdir", default=None)
    arguments = parser.parse_args()
    corner = spice.corner_from_env(arguments.corner or "tt")
    workdir = Path(arguments.workdir or ROOT / "build" / "blocks" / corner["name"] / "rx")
    for name, value in measure(corner, workdir).items():
        print(f"{name} = {value:.6g}")
    print((workdir / "comparator_delay.txt").read_text(), end="")
