"""Makes the datasheet's plots from a signoff run of signoff/lane.toml (make signoff, then make plots).

The eye comes from the transistor lane at ss, the bathtub from the model fitted at ss, and the
training trace from the logic bench.
"""
import argparse
import json
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import lane  # noqa: E402
from thocs import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
TX_START = 1.0e-9
CYCLES_SHOWN = 900
STATE_COLOURS = {"SETTLE": "0.85", "ACQUIRE": "tab:orange", "CHECK": "tab:olive", "TRACK": "tab:green",
                 "FAIL": "tab:red"}


def eye_traces(time, value, origin, start, stop, span=2 * UI):
    """Slices of one waveform, each span long, starting one UI apart from origin, inside start to stop."""
    if time.size < 2 or stop <= start:
        raise ValueError("no waveform inside the eye window")
    first = origin + np.ceil((start - origin) / UI) * UI
    starts = np.arange(first, stop - span, UI)
    if starts.size == 0:
        raise ValueError("the eye window is shorter than one trace")
    axis = np.linspace(0.0, span, 201)
    return axis, np.array([np.interp(begin + axis, time, value) for begin in starts])


def corner_vdd(name):
    limits = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return float(corner["vdd"])
    raise ValueError(f"no corner {name} in signoff/lane.limits.toml")


def eye_plot(wave_path, out_path, label, vdd):
    wave = measure.load_wrdata(wave_path, ["v(xrx.out)"])
    time, output = wave["time"], wave["v(xrx.out)"]
    edges, _ = measure.digital_edges(time, output, vdd)
    edges = edges[(edges > lane.LANE_SETTLE) & (edges < time[-1] - 1e-9)]
    width = measure.eye_width(edges, UI, TX_START)

    centre = measure.eye_centre(edges, UI, TX_START)
    axis, traces = eye_traces(time, output, centre - UI, lane.LANE_SETTLE, time[-1] - 1e-9)

    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for trace in traces:
        axes.plot(axis / UI - 1.0, trace, color="tab:blue", linewidth=0.6, alpha=0.35)
    axes.set_xlabel("time from the eye centre (UI)")
    axes.set_ylabel("out (V)")
    axes.set_xlim(-1.0, 1.0)
    axes.grid(alpha=0.3)
    axes.set_title(f"comparator output, {label}\neye width {width:.2f} UI", fontsize=9)
    figure.tight_layout()
    figure.savefig(out_path, dpi=90)
    plt.close(figure)
    return width


def bathtub_plot(params_path, out_path, label, bits=None):
    from model import rows
    from model.link import Params

    distances = {}
    result = rows.tracking(Params.load(params_path), seed=1, bits=bits, distances=distances)
    if "model_margin_1e12_ui" not in result:
        raise ValueError(f"the model did not train on {params_path}")
    offsets, ratio = rows.bathtub(distances["before"], distances["after"], distances["sigma"],
                                  distances["window"])
    title = (f"bathtub, {label}\n{result['model_track_bits']:.0f} bits tracked, "
             f"{result['model_margin_1e12_ui']:.2f} UI at 1e-12")
    draw_bathtub(offsets, ratio, rows.TARGET_BER, title, out_path)
    return result["model_margin_1e12_ui"]


def draw_bathtub(offsets, ratio, target, title, out_path):
    floor = 1e-18
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    axes.semilogy(offsets / UI, np.maximum(ratio, floor), color="tab:blue")
    axes.axhline(target, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_ylim(floor, 1.0)
    axes.set_xlim(-0.6, 0.6)
    axes.set_xlabel("offset of the sampling point (UI)")
    axes.set_ylabel("bit error ratio")
    axes.grid(alpha=0.3, which="both")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out_path, dpi=90)
    plt.close(figure)


def training_plot(trace_path, out_path, label):
    trace = json.loads(Path(trace_path).read_text())
    names = {int(key): value for key, value in trace["state_names"].items()}
    slices = trace["slices"]
    if not slices or any(len(entry["states"]) != len(entry["data_codes"]) for entry in slices):
        raise ValueError(f"{trace_path} holds no complete slice trace")

    figure, (codes, states) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1.2]})
    for entry in slices:
        # codes wrap from 63 to 0, so points and not lines
        codes.plot(entry["data_codes"], linestyle="none", marker=".", markersize=1.5,
                   label=f"slice {entry['index']}")
    codes.set_ylabel("data code")
    codes.set_ylim(-1, 64)
    codes.grid(alpha=0.3)
    codes.legend(fontsize=6, ncol=8, loc="upper center", bbox_to_anchor=(0.5, 1.18), markerscale=4)
    codes.set_xlim(0, min(len(slices[0]["states"]), CYCLES_SHOWN))
    for row, entry in enumerate(slices):
        for cycle, state in enumerate(entry["states"]):
            states.broken_barh([(cycle, 1)], (row, 0.8), color=STATE_COLOURS[names[state]])
    states.set_yticks([row + 0.4 for row in range(len(slices))], [str(entry["index"]) for entry in slices],
                      fontsize=6)
    states.set_ylabel("slice")
    states.set_xlabel("ck_word cycle (4 ns)")
    handles = [plt.Rectangle((0, 0), 1, 1, color=colour) for colour in STATE_COLOURS.values()]
    states.legend(handles, list(STATE_COLOURS), fontsize=6, ncol=5, loc="upper center",
                  bbox_to_anchor=(0.5, -0.75))
    figure.suptitle(f"training of eight slices, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out_path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=str(ROOT / "build" / "signoff" / "lane" / "spec"),
                        help="the spec folder of a signoff run of signoff/lane.toml")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    arguments = parser.parse_args()
    spec, out = Path(arguments.spec), Path(arguments.out)

    width = eye_plot(spec / "lane" / "ss" / "lane" / "lane.txt", out / "eye_ss.png",
                     "ss, transistor lane, comparator and rx_bias extracted", corner_vdd("ss"))
    print(f"wrote {out / 'eye_ss.png'} (eye width {width:.3f} UI)")
    opening = bathtub_plot(spec / "blocks" / "ss" / "params.json", out / "bathtub_ss.png",
                           "model fitted at ss, 3 ps rms reference jitter")
    print(f"wrote {out / 'bathtub_ss.png'} ({opening:.3f} UI at 1e-12)")
    training_plot(spec / "logic" / "tt" / "training_trace.json", out / "training.png",
                  "RTL in Icarus on the model")
    print(f"wrote {out / 'training.png'}")


if __name__ == "__main__":
    main()
