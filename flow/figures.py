#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER = r"(-?\d+(?:\.\d+)?)"
WORST = {"setup": re.compile(rf"^worst slack max {NUMBER}\s*$", re.MULTILINE),
         "hold": re.compile(rf"^worst slack min {NUMBER}\s*$", re.MULTILINE)}
ARRIVAL = re.compile(rf"^\s*{NUMBER}\s+data arrival time\s*$", re.MULTILINE)
SECTION = re.compile(r"^== (.+?)\s*$", re.MULTILINE)
CORNER = re.compile(r"^corner (\S+)\s*$", re.MULTILINE)
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
TIMES = re.compile(rf"^{NUMBER} {NUMBER} {NUMBER}\s*$")
LOAD = re.compile(rf"^{NUMBER}\s*$")
ROUTED = "[INFO DRT-0198] Complete detail routing."
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.MULTILINE)
MODULE = re.compile(r"^=== (.+?) ===\s*$", re.MULTILINE)
INCLUDING = "Count including submodules."
CELL_TOTAL = re.compile(r"^\s*(\d+)\s+\S+\s+cells\s*$", re.MULTILINE)
CELL_TYPE = re.compile(r"^\s*(\d+)\s+\S+\s+(sky130_fd_sc_hd__\w+)\s*$", re.MULTILINE)
FLOP = re.compile(r"sky130_fd_sc_hd__s?e?df")


class FigureError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    return path.read_text()


def sections(text, source):
    """The report split at its '== name' lines; a name that appears twice is refused."""
    found = {}
    marks = list(SECTION.finditer(text))
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        name = mark.group(1)
        if name in found:
            raise FigureError(f"{source}: section '{name}' appears twice")
        found[name] = text[mark.end():end]
    return found


def one(pattern, text, what):
    matches = pattern.findall(text)
    if len(matches) != 1:
        raise FigureError(f"{what}: expected one value, found {len(matches)}")
    return float(matches[0])


def arrival(text, what):
    """The data arrival of one full path report, which states it once as a sum and once negated in the slack."""
    values = [float(value) for value in ARRIVAL.findall(text)]
    if not values or len(values) > 2 or (len(values) == 2 and values[1] != -values[0]):
        raise FigureError(f"{what}: no single data arrival time")
    return values[0]


def derate(parts, source):
    """Derate in percent, the smaller of the late and early ones, from one path timed with and without it."""
    late = arrival(parts.get("derated max path", ""), f"{source} derated max path")
    late_plain = arrival(parts.get("plain max path", ""), f"{source} plain max path")
    early = arrival(parts.get("derated min path", ""), f"{source} derated min path")
    early_plain = arrival(parts.get("plain min path", ""), f"{source} plain min path")
    if late_plain <= 0 or early_plain <= 0:
        raise FigureError(f"{source}: a register path without a positive arrival cannot show the derate")
    return min(late / late_plain - 1, 1 - early / early_plain) * 100


def timing(path, corner):
    """Worst setup and hold slack (ns) and the derate (%) from one corner's report."""
    text = read(path)
    named = CORNER.findall(text)
    if named != [corner]:
        raise FigureError(f"{path}: report is for corner {named or 'none'}, not {corner}")
    parts = sections(text, path)
    setup = one(WORST["setup"], parts.get("setup", ""), f"{path} setup")
    hold = one(WORST["hold"], parts.get("hold", ""), f"{path} hold")
    return setup, hold, derate(parts, path)


def route_violations(path):
    """Violations in the detailed router's own report, which it writes empty when it leaves none."""
    text = read(path)
    count = len(VIOLATION.findall(text))
    if count == 0 and text.strip():
        raise FigureError(f"{path}: text without any violation entry")
    return count


def antenna_violations(path):
    """Nets over the antenna ratios after the last detailed routing, from the antenna checks in the route log.

    No routing follows the last one, so every check after it must give the same count.
    """
    text = read(path)
    if ROUTED not in text:
        raise FigureError(f"{path}: no completed detailed routing")
    counts = {int(count) for count in ANTENNA_NETS.findall(text.rsplit(ROUTED, 1)[1])}
    if len(counts) != 1:
        raise FigureError(f"{path}: {len(counts)} different antenna counts after the last detailed routing")
    return counts.pop()


def flop_count(path):
    """Flip-flops of the synthesised design, from the synthesis report's cell list of the whole hierarchy.

    The cell types must add up to the report's cell total, so a cut or garbled list is refused.
    """
    text = read(path)
    marks = list(MODULE.finditer(text))
    names = [mark.group(1) for mark in marks]
    if "design hierarchy" in names:
        start = marks[names.index("design hierarchy")].end()
        part = text[start:]
        if INCLUDING not in part:
            raise FigureError(f"{path}: design hierarchy without a count including submodules")
        part = part.rsplit(INCLUDING, 1)[1]
    elif len(marks) == 1:
        part = text[marks[0].end():]
    else:
        raise FigureError(f"{path}: {len(marks)} modules and no design hierarchy")
    totals = CELL_TOTAL.findall(part)
    if len(totals) != 1:
        raise FigureError(f"{path}: expected one cell total, found {len(totals)}")
    types = CELL_TYPE.findall(part)
    if sum(int(count) for count, _ in types) != int(totals[0]):
        raise FigureError(f"{path}: cell types do not add up to the {totals[0]} cells")
    return sum(int(count) for count, name in types if FLOP.match(name))


def times(path):
    """Wall and CPU seconds from bash's time with TIMEFORMAT='%R %U %S'."""
    lines = [line for line in read(path).splitlines() if line.strip()]
    if not lines or not TIMES.match(lines[-1]):
        raise FigureError(f"{path}: no timing line")
    wall, user, system = (float(value) for value in lines[-1].split())
    return user + system, wall


def load(path):
    """Mean and peak of the one-minute load averages read from /proc/loadavg while the build ran, one a line."""
    lines = [line for line in read(path).splitlines() if line.strip()]
    if not lines:
        raise FigureError(f"{path}: no load reading")
    garbled = [line for line in lines if not LOAD.match(line)]
    if garbled:
        raise FigureError(f"{path}: unreadable load line {garbled[0]!r}")
    readings = [float(line) for line in lines]
    return sum(readings) / len(readings), max(readings)


def figures(reports, drc, elapsed, route_log, loads, synthesis):
    values = {}
    derates = []
    for corner in CORNERS:
        setup, hold, applied = timing(reports[corner], corner)
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
        derates.append(applied)
    values["derate_pct"] = round(min(derates), 1)
    values["route_violations"] = route_violations(drc)
    values["antenna_violations"] = antenna_violations(route_log)
    values["flop_count"] = flop_count(synthesis)
    values["cpu_seconds"], values["wall_seconds"] = times(elapsed)
    values["load_average"], values["load_peak"] = load(loads)
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--times", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--load", required=True)
    parser.add_argument("--synthesis", required=True)
    arguments = parser.parse_args()
    try:
        values = figures({"slow": arguments.slow, "fast": arguments.fast}, arguments.drc, arguments.times,
                         arguments.route_log, arguments.load, arguments.synthesis)
    except (FigureError, OSError) as error:
        print(f"flow figures cannot be read: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.1f}" if name.endswith("_seconds") else
              f"{name} = {value:.2f}" if name.startswith("load_") else f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
