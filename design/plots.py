"""Makes doc/plots/comparator_tt.png from a lane run (make lane CORNER=tt, then make plots)."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from thocs import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12


def comparator_plot(wave_path, out_path, start=20e-9, span=8e-9):
    wave = measure.load_wrdata(wave_path, ["v(rx_a)", "v(rx_b)", "v(xrx.out)", "v(ck_tx)"])
    time = wave["time"]
    differential = wave["v(rx_a)"] - wave["v(rx_b)"]
    output = wave["v(xrx.out)"]
    window = (time >= start) & (time <= start + span)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot((time[window] - start) * 1e9, differential[window] * 1e3, color="tab:blue", linewidth=1)
    top.set_ylabel("in_a - in_b (mV)")
    top.grid(alpha=0.3)
    bottom.plot((time[window] - start) * 1e9, output[window], color="tab:red", linewidth=1)
    bottom.set_ylabel("out (V)")
    bottom.set_xlabel(f"time after {start * 1e9:.0f} ns (ns)")
    bottom.grid(alpha=0.3)
    figure.suptitle("comparator input and output, lane at tt, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(out_path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lane", default=str(ROOT / "build" / "run" / "lane_tt" / "lane" / "lane.txt"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "comparator_tt.png"))
    args = parser.parse_args()
    comparator_plot(Path(args.lane), Path(args.out))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
