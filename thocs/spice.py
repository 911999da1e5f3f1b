import os
import re
import subprocess
import tomllib
from pathlib import Path

from thocs import cores

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LIMITS = ROOT / "signoff" / "lane.limits.toml"
CELLS = ROOT / "cells"
# outside signoff, ngspice reads the start-up settings that signoff gives its runs
SPICEINIT = ROOT / "benches" / "ngspice"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def rescap(value):
    """Resistor or capacitor corner: high, low, or nominal for anything else (signoff says typ)."""
    return {"high": "high", "low": "low"}.get(value, "nom")


# crossings of the specification's ranges, run outside signoff
CROSSED = {
    "tt_cold": {"process": "tt", "vdd": 1.71, "temp": -40, "res": "nom", "cap": "nom"},
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "tt_hot_low": {"process": "tt", "vdd": 1.71, "temp": 125, "res": "nom", "cap": "nom"},
    "ff_hot_low": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "ff_hot": {"process": "ff", "vdd": 1.89, "temp": 125, "res": "low", "cap": "low"},
    "tt_cold_high": {"process": "tt", "vdd": 1.89, "temp": -40, "res": "nom", "cap": "nom"},
    "ss_cold_high": {"process": "ss", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
    "ff_cold_low": {"process": "ff", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "ff_rc_high": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
    "tt_hot_high": {"process": "tt", "vdd": 1.89, "temp": 125, "res": "nom", "cap": "nom"},
    "ss_hot_high": {"process": "ss", "vdd": 1.89, "temp": 125, "res": "low", "cap": "low"},
    "ss_rc_low": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "sf": {"process": "sf", "vdd": 1.8, "temp": 25, "res": "nom", "cap": "nom"},
    "fs": {"process": "fs", "vdd": 1.8, "temp": 25, "res": "nom", "cap": "nom"},
}


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    known = {name: {"name": name, **values} for name, values in CROSSED.items()}
    known.update({corner["name"]: corner for corner in table["corner"]})
    return known


def corner_from_env(default="tt"):
    """The corner that signoff set, or the named one for standalone runs."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or default
    known = corners()
    if name in known:
        corner = dict(known[name])
    elif os.environ.get("SIGNOFF_PROCESS"):
        corner = {"name": name, "process": os.environ["SIGNOFF_PROCESS"]}
    else:
        raise SimulationError(f"unknown corner {name!r}")
    for key, cast in (("vdd", float), ("temp", float), ("process", str), ("res", str), ("cap", str)):
        value = os.environ.get(f"SIGNOFF_{key.upper()}")
        if value:
            corner[key] = cast(value)
    for key in ("res", "cap"):
        corner[key] = rescap(corner.get(key))
    seed = os.environ.get("SIGNOFF_SEED")
    corner["seed"] = int(seed) if seed else None
    return corner


def header_text(corner):
    """Model set-up for a standalone run, the same files that signoff's header loads."""
    process = corner["process"]
    res = rescap(corner.get("res"))
    cap = rescap(corner.get("cap"))
    kit_corner = {"nom": "typical"}.get(res, res) + "__cap_" + {"nom": "typical"}.get(cap, cap)
    seed = corner.get("seed")
    lines = [
        f"* {corner['name']}",
        f".param MC_MM_SWITCH={1 if seed else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{res}.spice",
        f".include {KIT}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{part}.spice")
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/res_{kit_corner}.spice",
        f".include {KIT}/rescap/res_{kit_corner}__lin.spice",
        f".option seed={seed or 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def header_path(corner, workdir):
    """signoff's header when it runs us, else one written into workdir."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given)
    path = Path(workdir) / "header.spice"
    path.write_text(header_text(corner))
    return path


def netlist_path(cells, workdir):
    """signoff's cell netlist when it runs us, else the cells/ sources joined."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        text = Path(given).read_text()
        missing = [cell for cell in cells if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I)]
        if missing:
            raise SimulationError(f"cell netlist lacks {', '.join(missing)}")
        return Path(given)
    path = Path(workdir) / "cells.spice"
    path.write_text("".join((CELLS / f"{cell}.spice").read_text() + "\n" for cell in cells))
    return path


def run(deck, workdir, name="deck"):
    """Run one ngspice deck in batch mode and return the figures it printed as name = value."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    log = workdir / f"{name}.log"
    # no time limit here: signoff's minutes for each bench guard against a hang
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(SPICEINIT))
    with cores.hold():
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True, env=env)
    log.write_text(result.stdout + result.stderr)
    return parse_log(result.stdout + result.stderr, name, result.returncode)


def parse_log(text, name="deck", returncode=0):
    fatal = [line for line in text.splitlines()
             if re.search(r"(^|\s)(error|fatal)\b|could not find|no such|singular matrix|timestep too small"
                          r"|failed!|failed to", line, re.I)
             and "warning" not in line.lower()]
    # an operating point that only a transient start reached is no operating point
    fatal += [line for line in text.splitlines() if re.search(r"transient op started|source stepping failed", line, re.I)]
    if returncode != 0 or fatal:
        detail = "; ".join(fatal[:3]) or f"exit code {returncode}"
        raise SimulationError(f"{name}: {detail}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def compose(deck_path, header, netlist, includes=(), params=None):
    """A block deck from benches/ with the models, cells and extra includes put under its title line."""
    lines = Path(deck_path).read_text().splitlines()
    title, body = lines[0], lines[1:]
    head = [title, f".include {header}", f".include {netlist}"]
    head += [f".include {path}" for path in includes]
    head += [f".param {key}={value}" for key, value in (params or {}).items()]
    return "\n".join(head + body) + "\n"


def run_bench(deck_path, cells, corner, workdir, includes=(), params=None, name=None):
    """Compose and run one block deck at a corner, in its own folder."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = header_path(corner, workdir)
    netlist = netlist_path(cells, workdir)
    text = compose(deck_path, header, netlist, includes, params)
    return run(text, workdir, name or Path(deck_path).stem)
