#!/usr/bin/env python3
"""The transistor lane at tt, ss and ff on the codes that the logic trained, side by side."""
import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from thocs import spice  # noqa: E402

ROWS = [
    ("bit_errors", "bit errors", "{:.0f}"),
    ("bits_compared", "bits compared", "{:.0f}"),
    ("codes_from_logic", "codes from the logic", "{:.0f}"),
    ("data_code", "data code", "{:.0f}"),
    ("edge_code", "edge code", "{:.0f}"),
    ("training_words", "training words", "{:.0f}"),
    ("pulse_peak_mv", "pulse peak (mV)", "{:.0f}"),
    ("ring_peak_mv", "ring (mV)", "{:.1f}"),
    ("eye_width_ui", "eye width (UI)", "{:.3f}"),
    ("margin_ui", "sampling margin (UI)", "{:.3f}"),
    ("model_margin_ui", "model margin (UI)", "{:.3f}"),
    ("margin_error_pct", "model against lane (%)", "{:.1f}"),
    ("model_transition_error_ps", "transition times, largest difference (ps)", "{:.1f}"),
    ("energy_pj_per_bit", "energy (pJ/b)", "{:.2f}"),
    ("cpu_seconds", "CPU seconds", "{:.0f}"),
]


def run(corner):
    folder = ROOT / "build" / "run" / f"corners_{corner}"
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), THOCS_WORKERS="2")
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        environment.pop(name, None)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "lane", "--corner", corner],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    (Path(folder) / "lane_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return corner, None, result.stderr.strip().splitlines()[-1:] or ["no message"]
    return corner, spice.parse_log(result.stdout), None


def table(results, corners):
    lines = ["| figure | " + " | ".join(corners) + " |", "| --- |" + " --- |" * len(corners)]
    for key, label, form in ROWS:
        cells = []
        for corner in corners:
            figures = results.get(corner)
            cells.append("failed" if figures is None else form.format(figures[key]) if key in figures else "none")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    arguments = parser.parse_args()
    results, failures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(arguments.corners)) as pool:
        for corner, figures, failure in pool.map(run, arguments.corners):
            results[corner] = figures
            if failure:
                failures[corner] = failure[0]
    text = table(results, arguments.corners)
    for corner, message in failures.items():
        text += f"\n\n{corner}: the lane failed: {message}"
    print(text)
    (ROOT / "build" / "corners.md").write_text(text + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
