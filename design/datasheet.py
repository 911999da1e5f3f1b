"""Writes doc/datasheet.rst from the tables of a signoff run (make signoff, then make datasheet).

Every value comes from signoff's spec/values.csv and every status from its spec/table.md. This
script judges nothing; it lays the figures out by corner and says where each comes from.
"""
import argparse
import csv
import hashlib
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("lane", "comparator")
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TRANSISTORS = "transistors, comparator and rx_bias extracted, other blocks schematic, coils modelled"
SOURCES = {
    "lane": TRANSISTORS,
    "aggressor": TRANSISTORS,
    "comparator": "transistors, comparator and rx_bias extracted",
    "pulses": "transistors, comparator and rx_bias extracted",
    "pi_code_skew": "transistors, schematic",
    "logic": "RTL in Icarus, on the model",
    "flow": "routed logic, OpenROAD on sky130hd",
}
BLOCK_SOURCES = [("pi_", "transistors, schematic"), ("coil_", "coil model"), ("model_", "model estimate")]
PLOTS = [
    ("coil_impedance.png", "Transfer impedance of the coil pair, aligned and misaligned by 10 um",
     "coil model (python3 -m model.coil --plot)"),
    ("eye_ss.png", "Eye at the comparator output at ss, over the compared bits of the transistor lane",
     "transistor lane of the run named above, comparator extracted (make plots)"),
    ("bathtub_ss.png", "Bathtub of 10^6 bits tracked through the ramp and jitter of the tracking row, "
     "with 3 ps rms reference jitter", "model fitted on the block benches of the run named above at ss "
     "(make plots)"),
    ("training.png", "Training of eight slices from reset, data codes and states",
     "logic bench of the run named above, RTL in Icarus on the model (make plots)"),
    ("rx_comparator_layout.png", "The drawn comparator, 10.40 x 34.86 um", "layout/rx_comparator.py (make plots)"),
    ("rx_bias_layout.png", "The drawn rx_bias, 36.20 x 35.02 um", "layout/rx_bias.py (make plots)"),
    ("logic_routed.png", "The logic after detailed routing on sky130hd", "flow/run.sh (make plots)"),
]


class DatasheetError(RuntimeError):
    pass


def read_table(path):
    """Rows of signoff's spec/table.md as dicts keyed by its columns."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run signoff first")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path} has no table")
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    if header != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: unexpected columns {header}")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1].strip()):
        raise DatasheetError(f"{path}: no rule under the header")
    rows = []
    for line in lines[2:]:
        text = line.strip()
        if not (text.startswith("|") and text.endswith("|")):
            raise DatasheetError(f"{path}: not a table row: {line!r}")
        cells = [cell.strip() for cell in text[1:-1].split("|")]
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}: {len(cells)} cells where {len(TABLE_COLUMNS)} belong: {line!r}")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows


def read_values(path):
    """Figures of signoff's spec/values.csv as {row: {where: value}}."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run signoff first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_COLUMNS:
            raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
        values = {}
        for line, entry in enumerate(reader, start=2):
            if None in entry or any(entry[name] is None for name in VALUE_COLUMNS):
                raise DatasheetError(f"{path}:{line}: ragged line")
            try:
                number = float(entry["value"])
            except ValueError as error:
                raise DatasheetError(f"{path}:{line}: value {entry['value']!r} is not a number") from error
            where = values.setdefault(entry["row"], {})
            if entry["where"] in where:
                raise DatasheetError(f"{path}:{line}: {entry['row']} at {entry['where']} given twice")
            where[entry["where"]] = number
    return values


def read_rows(config_path):
    """Spec rows and corners of a configuration and the files that it includes, in order."""
    config_path = Path(config_path)
    rows, corners = [], []
    # the locked rows first, then the project's own
    for path in (*included(config_path), config_path):
        data = tomllib.loads(path.read_text())
        rows += data.get("spec", [])
        corners += data.get("corner", [])
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{config_path}: a row name is given twice")
    return rows, corners


def included(config_path):
    data = tomllib.loads(Path(config_path).read_text())
    return [ROOT / data["include"]] if "include" in data else []


def source(figure):
    bench, _, name = figure.partition(".")
    if bench == "blocks":
        for prefix, text in BLOCK_SOURCES:
            if name.startswith(prefix):
                return text
    elif bench in SOURCES:
        return SOURCES[bench]
    raise DatasheetError(f"no source is known for the figure {figure}")


def number(value):
    if value is None:
        return ""
    if value != 0 and (abs(value) >= 1e5 or abs(value) < 1e-3):
        return f"{value:.3g}"
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {number(row['max'])}")
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def layout_rows(rows, corners, table, values):
    """One line for each spec row: limit, the figure at each corner (worst sample where sampled), status, source."""
    status = {}
    for entry in table:
        if entry["Row"] in status:
            raise DatasheetError(f"two rows of the table share the words {entry['Row']!r}")
        status[entry["Row"]] = entry
    lines = []
    for row in rows:
        about = row["about"]
        if about not in status:
            raise DatasheetError(f"row {row['name']} is not in signoff's table")
        entry = status[about]
        measured = values.get(row["name"], {})
        cells = []
        for corner in corners:
            if row.get("samples"):
                sampled = [value for where, value in measured.items() if where.startswith(f"{corner} sample ")]
                cells.append(f"{entry['Worst']}, worst of {len(sampled)} samples" if sampled else "")
            else:
                cells.append(number(measured.get(corner)))
        lines.append({"name": row["name"], "about": about, "limit": limit_text(row), "cells": cells,
                      "status": entry["Status"], "source": source(row["figure"]),
                      "stretch": bool(row.get("stretch"))})
    return lines


def input_check(report_path):
    """Whether the cells, layout and patches that signoff hashed for the run are those in this tree."""
    report = json.loads(Path(report_path).read_text())
    changed = [name for name, digest in report.get("inputs", {}).items()
               if not (ROOT / name).exists() or hashlib.sha256((ROOT / name).read_bytes()).hexdigest() != digest]
    return report["verdict"], changed


def rst_table(header, body, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [header] + body:
        out.append(f"   * - {line[0]}")
        out.extend(f"     - {cell}".rstrip() for cell in line[1:])
    return out


def corner_text(corner):
    extra = f", resistors and capacitors {corner['res']}" if "res" in corner else ""
    return [corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']}", extra.lstrip(", ") or
            "nominal"]


def ports(path):
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+(\S+)((?:[^\n]*\n\+)*[^\n]*)", text, re.M)
    if not match:
        raise DatasheetError(f"{path} has no subcircuit")
    return match.group(1), match.group(2).replace("\n+", " ").split()


def pending_rows(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def write(run, build, out_path):
    lane_rows, corners = read_rows(ROOT / "signoff" / "lane.toml")
    comparator_rows, _ = read_rows(ROOT / "signoff" / "comparator.toml")
    corner_names = [corner["name"] for corner in corners]
    lines = {}
    verdicts = {}
    for name, rows in (("lane", lane_rows), ("comparator", comparator_rows)):
        spec = Path(build) / name / "spec"
        lines[name] = layout_rows(rows, corner_names, read_table(spec / "table.md"), read_values(spec / "values.csv"))
        verdicts[name] = input_check(Path(build) / name / "report.json")

    text = ["thocs datasheet", "===============", "",
            f"This file is generated by ``design/datasheet.py`` (``make datasheet``) from the tables of {run}, "
            "and is not edited by hand.", ""]
    text += ["thocs is one data bit of a 2 Gb/s inductive-coupling link in SKY130 between a stacked SRAM die and "
             "the logic die beneath it. An H-bridge drives NRZ current into a 120 um coil, the receive coil 30 um "
             "above sees a pulse at each transition, and a replica-biased hysteresis comparator restores NRZ. Two "
             "phase interpolators place the half-rate data and edge samplers, a 1:8 demux hands 250 MHz words to "
             "the logic, and a bang-bang loop in the logic trains and tracks the interpolator codes.", ""]

    text += ["Verdicts", "--------", ""]
    for name, (verdict, changed) in verdicts.items():
        match = ("its cell netlists, layout and fault patches are those of this tree" if not changed else
                 "these inputs of the run differ from this tree: " + ", ".join(changed))
        text.append(f"``signoff run signoff/{name}.toml`` ended SIGNOFF {verdict}; {match}.")
        text.append("")

    text += ["Operating conditions", "--------------------", ""]
    text += rst_table(["corner", "devices", "supply (V)", "temperature (°C)", "resistors and capacitors"],
                      [corner_text(corner) for corner in corners])
    text.append("")

    text += ["Ports", "-----", ""]
    for level in ("tx_slice", "rx_slice"):
        name, names = ports(ROOT / "levels" / f"{level}.spice")
        text.append(f"``{name}``: {', '.join(f'``{port}``' for port in names)}.")
        text.append("")

    for title, name, stretch in (("Rows of the specification and the project", "lane", False),
                                 ("Stretch rows", "lane", True), ("Drawn comparator", "comparator", False)):
        chosen = [line for line in lines[name] if line["stretch"] == stretch]
        if not chosen:
            continue
        text += [title, "-" * len(title), ""]
        body = [[f"``{line['name']}``: {line['about']}", line["limit"], *line["cells"], line["status"], line["source"]]
                for line in chosen]
        text += rst_table(["row", "limit", *corner_names, "signoff", "from"], body, [34, 10, 8, 8, 8, 14, 18])
        text.append("")
    text += ["A row with samples shows its worst sample, at the typical corner. A row judged at one corner shows "
             "that corner alone. signoff's status words say the schematic for every row of a configuration of "
             "kind models. The column 'from' gives the netlists that were simulated.", ""]

    text += ["Plots", "-----", ""]
    for file_name, caption, made_by in PLOTS:
        if not (ROOT / "doc" / "plots" / file_name).exists():
            raise DatasheetError(f"doc/plots/{file_name} is missing: run make plots")
        text += [f".. figure:: plots/{file_name}", "", f"   {caption}. From the {made_by}.", ""]

    text += ["Open items", "----------", "",
             "Every row that is not met, and every part not built, stands in ``signoff/pending``:", ""]
    text += rst_table(["item", "reason"], [[f"``{key}``", reason] for key, reason in
                                           pending_rows(ROOT / "signoff" / "pending")], [25, 75])
    text.append("")
    Path(out_path).write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="words naming the signoff run, for the datasheet's first line")
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"), help="signoff's report folder")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.rst"))
    arguments = parser.parse_args()
    try:
        write(arguments.run, arguments.build, arguments.out)
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
