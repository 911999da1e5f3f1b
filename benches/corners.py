#!/usr/bin/env python3
"""The transistor lane, and the comparator bench if asked, at several corners side by side."""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.lane import LEAVES  # noqa: E402
from thocs import spice  # noqa: E402

LANE_ROWS = [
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
COMPARATOR_ROWS = [
    ("missed_pulses", "missed 98 mV pulses", "{:.0f}"),
    ("false_toggles", "toggles on 22 mV pulses", "{:.0f}"),
    ("pulses_sent", "pulses sent of each size", "{:.0f}"),
    ("ignore_mv", "largest pulse ignored (mV)", "{:.1f}"),
    ("catch_mv", "smallest pulse caught (mV)", "{:.1f}"),
    ("pulse_threshold_mv", "pulse threshold (mV)", "{:.1f}"),
    ("pulse_offset_mv", "pulse offset (mV)", "{:.1f}"),
    ("large_delay_ps", "delay, pulse centre to toggle (ps)", "{:.1f}"),
    ("link_missed", "link transitions missed", "{:.0f}"),
    ("link_extra_toggles", "link extra toggles", "{:.0f}"),
    ("rx_supply_ma", "current, rx_bias and comparator (mA)", "{:.2f}"),
    ("cpu_seconds", "CPU seconds", "{:.0f}"),
]
BENCHES = {
    "lane": {"command": ["benches/lane.py", "lane"], "deck": "lane/lane.sp", "rows": LANE_ROWS,
             "needs": [key for key, _, _ in LANE_ROWS]},
    "comparator": {"command": ["benches/comparator.py"], "deck": "comparator_pulses.sp", "rows": COMPARATOR_ROWS,
                   "needs": ["missed_pulses", "false_toggles", "pulses_sent", "search_bracketed", "cpu_seconds"]},
}
COMPARATOR = "rx_comparator"
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.M | re.I)


def extracted_header(line, cell):
    """True for the title that signoff's extraction gives a netlist (* rx_comparator, extracted by Magic)."""
    return re.match(rf"\*\s*{re.escape(cell)},\s*extracted by\s", line, re.I) is not None


def extracted_cell(path):
    """The cell that an extracted netlist defines, refused unless its header calls it extracted."""
    text = Path(path).read_text()
    cells = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    if len(cells) != 1:
        raise ValueError(f"{path} defines {len(cells)} subcircuits, not one")
    if not extracted_header(text.split("\n", 1)[0], cells[0]):
        raise ValueError(f"{path} does not name itself as extracted in its first line")
    return cells[0]


def joined_netlist(extracted, cells, path):
    """One cell netlist of the extracted cells and the other cells' schematics, as signoff would give it."""
    sources = {}
    for netlist in extracted:
        name = extracted_cell(netlist)
        if name not in cells:
            raise ValueError(f"{netlist} defines {name}, which is not among {', '.join(cells)}")
        if name in sources:
            raise ValueError(f"{name} is extracted twice, in {sources[name]} and {netlist}")
        sources[name] = Path(netlist)
    named = ", ".join(f"{name} from {source}" for name, source in sources.items())
    parts = [f"* written by benches/corners.py: {named}, the other cells from cells/\n"]
    for cell in cells:
        source = sources.get(cell, spice.CELLS / f"{cell}.spice")
        parts.append(source.read_text().rstrip("\n") + "\n\n")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("".join(parts))
    return list(sources)


def cell_definitions(deck, cell):
    """Each definition of cell in the deck's includes: (kind, file, the comment line above it).

    kind is 'extracted' when that comment is the header of signoff's extraction, else 'schematic'.
    """
    deck = Path(deck)
    found = []
    for name in INCLUDE.findall(deck.read_text()):
        path = Path(name.strip("\"'"))
        path = path if path.is_absolute() else deck.parent / path
        text = path.read_text()
        for match in re.finditer(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I):
            above = text[:match.start()].rstrip("\n").rsplit("\n", 1)[-1].strip()
            kind = "extracted" if extracted_header(above, cell) else "schematic"
            found.append((kind, path, above if above.startswith("*") else ""))
    return found


def simulated_netlist(deck, cell):
    """'extracted' or 'schematic', from the comment line just above the cell's one definition in the deck's includes."""
    found = cell_definitions(deck, cell)
    if len(found) != 1:
        raise ValueError(f"{deck} defines {cell} {len(found)} times through its includes")
    return found[0][0]


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def environment(corner, folder, netlist=None):
    # every SIGNOFF_ setting is dropped, since any left over would override the corner or the cells
    settings = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    settings.update(CORNER=corner, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    if netlist:
        settings["SIGNOFF_NETLIST"] = str(netlist)
    return settings


def judge(bench, folder, returncode, stdout, stderr, extracted=()):
    """Figures printed by one bench run, the netlist its deck took for each checked cell, and what went wrong."""
    figures = printed_figures(stdout)
    failures = []
    if returncode != 0:
        lines = [line for line in stderr.splitlines() if line.strip()]
        failures.append(lines[-1].strip() if lines else f"exit code {returncode}")
    missing = [key for key in BENCHES[bench]["needs"] if key not in figures]
    if missing:
        failures.append("no figure " + ", ".join(missing))
    deck = Path(folder) / BENCHES[bench]["deck"]
    for cell in checked_cells(extracted):
        try:
            figures[f"{cell} netlist"] = simulated_netlist(deck, cell)
        except (OSError, ValueError) as error:
            failures.append(f"{cell} netlist not found: {error}")
            continue
        if cell in extracted and figures[f"{cell} netlist"] != "extracted":
            failures.append(f"{cell} was simulated from its schematic, not its extracted netlist")
    return figures, failures


def checked_cells(extracted):
    return [COMPARATOR] + [cell for cell in extracted if cell != COMPARATOR]


def run_bench(bench, corner, folder, netlist=None, extracted=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable] + [str(ROOT / BENCHES[bench]["command"][0])] + BENCHES[bench]["command"][1:]
    command += ["--corner", corner]
    result = subprocess.run(command, cwd=ROOT, env=environment(corner, folder, netlist),
                            capture_output=True, text=True)
    (folder / f"{bench}_bench.log").write_text(result.stdout + result.stderr)
    return judge(bench, folder, result.returncode, result.stdout, result.stderr, extracted)


def run_corner(corner, benches, folder, netlist=None, extracted=()):
    results = {}
    for bench in benches:
        results[bench] = run_bench(bench, corner, Path(folder) / corner / bench, netlist, extracted)
    return corner, results


def table(results, corners, benches, extracted=()):
    lines = ["| figure | " + " | ".join(corners) + " |", "| --- |" + " --- |" * len(corners)]
    for bench in benches:
        for cell in checked_cells(extracted):
            cells = [results[corner][bench][0].get(f"{cell} netlist", "unknown") for corner in corners]
            lines.append(f"| {bench}: {cell} netlist | " + " | ".join(cells) + " |")
        for key, label, form in BENCHES[bench]["rows"]:
            cells = []
            for corner in corners:
                figures, failures = results[corner][bench]
                cells.append(form.format(figures[key]) if key in figures else "failed" if failures else "none")
            lines.append(f"| {bench}: {label} | " + " | ".join(cells) + " |")
    notes = [f"{corner}: the {bench} bench failed: {failure}"
             for corner in corners for bench in benches for failure in results[corner][bench][1]]
    return "\n".join(lines + ([""] + notes if notes else []))


def failed(results):
    return any(failures for outcome in results.values() for _, failures in outcome.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--comparator", action="store_true", help="run the comparator bench before each lane")
    parser.add_argument("--extracted", type=Path, action="append", default=[],
                        help="extracted netlist that stands in for its cell's schematic in every run, repeatable")
    parser.add_argument("--name", default="corners", help="run folder build/run/NAME and table build/NAME.md")
    arguments = parser.parse_args()

    known = spice.corners()
    unknown = [corner for corner in arguments.corners if corner not in known]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    benches = (["comparator"] if arguments.comparator else []) + ["lane"]
    folder = ROOT / "build" / "run" / arguments.name
    netlist, extracted = None, []
    if arguments.extracted:
        netlist = folder / "cells.spice"
        extracted = joined_netlist(arguments.extracted, LEAVES, netlist)

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(arguments.corners)) as pool:
        jobs = [pool.submit(run_corner, corner, benches, folder, netlist, extracted)
                for corner in arguments.corners]
        for job in jobs:
            corner, outcome = job.result()
            results[corner] = outcome

    text = f"generated by benches/corners.py {' '.join(sys.argv[1:])}\n\n"
    if netlist:
        named = ", ".join(f"{cell} from {path}" for cell, path in zip(extracted, arguments.extracted))
        text += f"cell netlist {netlist.relative_to(ROOT)}: {named}, the other cells from cells/\n\n"
    text += table(results, arguments.corners, benches, extracted)
    print(text)
    (ROOT / "build" / f"{arguments.name}.md").write_text(text + "\n")
    return 1 if failed(results) else 0


if __name__ == "__main__":
    sys.exit(main())
