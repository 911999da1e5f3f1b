import argparse
import math
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize, special

from thocs import spice

ROOT = Path(__file__).resolve().parent.parent
MU0 = 4e-7 * math.pi
UM = 1e-6

# met5 sheet resistance in ohm/sq at 30 C, kit parameters_res_{nom,high,low} (res_generic_m5)
SHEET_RESISTANCE = {"nom": 0.0275, "high": 0.032, "low": 0.022}
TC1, TC2, TREF = 3.5e-3, -7.5e-7, 30.0

# met5 over field, kit interconnect parameters typical/slow/fast (mcm5f_*_w_4_000_s_*, cm5fsw, mcm5m4_ca)
# area in aF/um2, coupling and fringe in aF/um for each spacing in um
SPACING_ROWS = (1.6, 2.0, 2.4, 2.8, 3.2, 4.8, 10.0, 12.0)
MET5_CAP = {
    "nom": {"area": 6.48, "isolated_fringe": 78.5, "underpass": 68.4,
            "coupling": (80.4, 67.2, 58.3, 51.8, 46.7, 33.6, 16.6, 13.4),
            "fringe": (5.02, 6.20, 7.35, 8.48, 9.57, 13.6, 23.1, 25.6)},
    "high": {"area": 7.76, "isolated_fringe": 94.3, "underpass": 115.0,
             "coupling": (95.5, 78.2, 67.1, 58.9, 52.7, 37.3, 17.8, 14.3),
             "fringe": (5.59, 7.01, 8.39, 9.73, 11.0, 15.8, 26.8, 29.5)},
    "low": {"area": 5.56, "isolated_fringe": 69.3, "underpass": 48.7,
            "coupling": (72.4, 61.9, 54.6, 49.1, 44.7, 33.0, 17.0, 13.9),
            "fringe": (4.60, 5.62, 6.61, 7.59, 8.53, 12.0, 20.6, 22.9)},
}

MET5_MIN_WIDTH_UM = 1.6
MET5_MIN_SPACING_UM = 1.6
STACK_GAP_UM = 30.0
MISALIGNMENT_UM = 10.0
BANK_PITCH_UM = 250.0

# skin effect is judged at the centre of the pulse spectrum
R_REFERENCE_HZ = 3e9
TARGET_Q = 0.7

# bridge drain junctions on each transmit coil end, an estimate
BRIDGE_LOAD = 80e-15


@dataclass(frozen=True)
class Geometry:
    outer_um: float = 120.0
    turns: int = 6
    width_um: float = 5.0
    spacing_um: float = 2.0
    thickness_um: float = 1.26

    def __post_init__(self):
        values = (self.outer_um, self.width_um, self.spacing_um, self.thickness_um)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError(f"coil geometry has a non-numeric or infinite dimension: {self}")
        if not isinstance(self.turns, int) or self.turns < 1:
            raise ValueError(f"turns must be a whole number of at least 1, not {self.turns!r}")
        if self.outer_um <= 0 or self.thickness_um <= 0:
            raise ValueError(f"outer diameter and thickness must be positive: {self}")
        if self.width_um < MET5_MIN_WIDTH_UM:
            raise ValueError(f"width {self.width_um} um is under the met5 width rule ({MET5_MIN_WIDTH_UM} um)")
        if self.spacing_um < MET5_MIN_SPACING_UM:
            raise ValueError(f"spacing {self.spacing_um} um is under the met5 spacing rule ({MET5_MIN_SPACING_UM} um)")
        if self.inner_um < 2 * self.pitch_um:
            raise ValueError(f"{self.turns} turns of {self.width_um} um at {self.spacing_um} um do not fit "
                             f"in {self.outer_um} um (inner diameter {self.inner_um:.1f} um)")

    @property
    def pitch_um(self):
        return self.width_um + self.spacing_um

    @property
    def inner_um(self):
        return self.outer_um - 2 * self.turns * self.width_um - 2 * (self.turns - 1) * self.spacing_um

    @property
    def average_um(self):
        return (self.outer_um + self.inner_um) / 2

    @property
    def fill(self):
        return (self.outer_um - self.inner_um) / (self.outer_um + self.inner_um)

    def corners_um(self):
        """Centreline corners of the square spiral, from the outer end inwards."""
        half = self.outer_um / 2 - self.width_um / 2
        points = [(-half, -half)]
        for turn in range(self.turns):
            size = half - turn * self.pitch_um
            next_size = size - self.pitch_um
            points += [(-size, size), (size, size), (size, -size), (-next_size, -size)]
        return np.array(points)

    def turn_lengths_um(self):
        corners = self.corners_um()
        steps = np.linalg.norm(np.diff(corners, axis=0), axis=1)
        return steps.reshape(self.turns, 4).sum(axis=1)

    def length_um(self):
        return float(self.turn_lengths_um().sum())


# inductance formulas of Mohan et al., square spirals, d in um, L in nH

def monomial_nh(geometry):
    beta, a1, a2, a3, a4, a5 = 1.62e-3, -1.21, -0.147, 2.40, 1.78, -0.030
    return (beta * geometry.outer_um ** a1 * geometry.width_um ** a2 * geometry.average_um ** a3
            * geometry.turns ** a4 * geometry.spacing_um ** a5)


def wheeler_nh(geometry):
    k1, k2 = 2.34, 2.75
    return k1 * MU0 * geometry.turns ** 2 * geometry.average_um * UM / (1 + k2 * geometry.fill) * 1e9


# filaments and the Neumann integral

@dataclass
class Winding:
    start: np.ndarray
    end: np.ndarray
    width: float
    thickness: float
    half: np.ndarray = field(default=None)


def winding(geometry, origin_um=(0.0, 0.0, 0.0), split=False):
    """Straight segments of one spiral placed at origin_um; split cuts it at half its length."""
    corners = geometry.corners_um()
    if split:
        steps = np.linalg.norm(np.diff(corners, axis=0), axis=1)
        cumulative = np.concatenate(([0.0], np.cumsum(steps)))
        middle = cumulative[-1] / 2
        index = int(np.searchsorted(cumulative, middle))
        if not math.isclose(cumulative[index], middle):
            fraction = (middle - cumulative[index - 1]) / steps[index - 1]
            point = corners[index - 1] + fraction * (corners[index] - corners[index - 1])
            corners = np.insert(corners, index, point, axis=0)
            cumulative = np.insert(cumulative, index, middle)
        half = np.where(cumulative[1:] <= middle + 1e-9, 0, 1)
    else:
        half = np.zeros(len(corners) - 1, dtype=int)
    points = np.column_stack([corners, np.zeros(len(corners))]) + np.asarray(origin_um)
    points *= UM
    return Winding(points[:-1], points[1:], geometry.width_um * UM, geometry.thickness_um * UM, half)


def _parallel_mutual(a_start, a_end, b_start, b_end, floor):
    """Exact mutual inductance of parallel straight filaments (pairs along the last axis broadcast)."""
    axis = a_end - a_start
    length = np.linalg.norm(axis, axis=-1)
    unit = axis / length[..., None]
    along_b0 = np.einsum("...i,...i->...", b_start - a_start, unit)
    along_b1 = np.einsum("...i,...i->...", b_end - a_start, unit)
    offset = (b_start - a_start) - along_b0[..., None] * unit
    distance = np.maximum(np.linalg.norm(offset, axis=-1), floor)
    sign = np.sign(along_b1 - along_b0)
    low, high = np.minimum(along_b0, along_b1), np.maximum(along_b0, along_b1)

    def primitive(z):
        return z * np.arcsinh(z / distance) - np.sqrt(z * z + distance * distance)

    total = primitive(length - low) - primitive(-low) - primitive(length - high) + primitive(-high)
    return MU0 / (4 * math.pi) * sign * total


def _general_mutual(a_start, a_end, b_start, b_end, points=24):
    """Mutual inductance of skewed straight filaments: Gauss-Legendre along a, closed form along b."""
    nodes, weights = np.polynomial.legendre.leggauss(points)
    a_axis = a_end - a_start
    a_length = np.linalg.norm(a_axis, axis=-1)
    b_axis = b_end - b_start
    b_length = np.linalg.norm(b_axis, axis=-1)
    b_unit = b_axis / b_length[..., None]
    cosine = np.einsum("...i,...i->...", a_axis, b_unit) / a_length
    total = np.zeros(np.broadcast(a_length, b_length).shape)
    for node, weight in zip(nodes, weights):
        point = a_start + (node + 1) / 2 * a_axis
        relative = point - b_start
        along = np.einsum("...i,...i->...", relative, b_unit)
        across = np.sqrt(np.maximum(np.einsum("...i,...i->...", relative, relative) - along * along, 1e-30))
        inner = np.arcsinh((b_length - along) / across) + np.arcsinh(along / across)
        total = total + weight / 2 * inner
    return MU0 / (4 * math.pi) * cosine * a_length * total


def filament_mutual(a_start, a_end, b_start, b_end, floor=1e-12):
    """Mutual inductance matrix (H) between two sets of straight filaments, shape (len(a), len(b))."""
    a_start, a_end = a_start[:, None, :], a_end[:, None, :]
    b_start, b_end = b_start[None, :, :], b_end[None, :, :]
    a_unit = (a_end - a_start) / np.linalg.norm(a_end - a_start, axis=-1, keepdims=True)
    b_unit = (b_end - b_start) / np.linalg.norm(b_end - b_start, axis=-1, keepdims=True)
    cosine = np.einsum("...i,...i->...", a_unit, b_unit)
    shape = cosine.shape
    result = np.zeros(shape)
    parallel = np.abs(cosine) > 1 - 1e-9
    skewed = (~parallel) & (np.abs(cosine) > 1e-12)

    def full(array):
        return np.broadcast_to(array, shape + (3,))

    if parallel.any():
        result[parallel] = _parallel_mutual(full(a_start)[parallel], full(a_end)[parallel],
                                            full(b_start)[parallel], full(b_end)[parallel], floor)
    if skewed.any():
        result[skewed] = _general_mutual(full(a_start)[skewed], full(a_end)[skewed],
                                         full(b_start)[skewed], full(b_end)[skewed])
    return result


def _strands(coil, count):
    """Each segment as count parallel strands across its width, in the plane of the coil."""
    axis = coil.end - coil.start
    unit = axis / np.linalg.norm(axis, axis=1, keepdims=True)
    across = np.cross(np.array([0.0, 0.0, 1.0]), unit)
    offsets = (np.arange(count) + 0.5) / count - 0.5
    shift = offsets[None, :, None] * coil.width * across[:, None, :]
    return (coil.start[:, None, :] + shift).reshape(-1, 3), (coil.end[:, None, :] + shift).reshape(-1, 3)


def segment_mutual(first, second, strands=4):
    """Segment-to-segment mutual inductance (H) of two windings, averaged over strands across the width."""
    a_start, a_end = _strands(first, strands)
    b_start, b_end = _strands(second, strands)
    matrix = filament_mutual(a_start, a_end, b_start, b_end)
    return matrix.reshape(len(first.start), strands, len(second.start), strands).mean(axis=(1, 3))


def bar_inductance(length, width, thickness):
    """Partial self-inductance (H) of a straight bar of rectangular section."""
    size = width + thickness
    return MU0 / (2 * math.pi) * length * (np.log(2 * length / size) + 0.50049 + size / (3 * length))


def partial_inductance(coil, strands=4):
    """Greenhouse partial-inductance matrix of one winding: bar self terms, strand-averaged mutuals."""
    a_start, a_end = _strands(coil, strands)
    # collinear pieces of a cut segment are held apart by the bar's geometric mean distance
    floor = 0.2235 * (coil.width + coil.thickness)
    matrix = filament_mutual(a_start, a_end, a_start, a_end, floor=floor)
    count = len(coil.start)
    matrix = matrix.reshape(count, strands, count, strands).mean(axis=(1, 3))
    lengths = np.linalg.norm(coil.end - coil.start, axis=1)
    np.fill_diagonal(matrix, bar_inductance(lengths, coil.width, coil.thickness))
    return matrix


def loop_inductance(coil, strands=4):
    return float(partial_inductance(coil, strands).sum())


def coupling(first, second, strands=4):
    return float(segment_mutual(first, second, strands).sum())


def maxwell_mutual(radius_a, radius_b, distance):
    """Maxwell's closed form for two coaxial circular filaments (H), lengths in metres."""
    m = 4 * radius_a * radius_b / ((radius_a + radius_b) ** 2 + distance ** 2)
    k = math.sqrt(m)
    return MU0 * math.sqrt(radius_a * radius_b) * ((2 / k - k) * special.ellipk(m) - 2 / k * special.ellipe(m))


def polygon_loop(radius, sides, height=0.0):
    angles = 2 * math.pi * np.arange(sides + 1) / sides
    points = np.column_stack([radius * np.cos(angles), radius * np.sin(angles), np.full(sides + 1, height)])
    return points[:-1], points[1:]


# resistance and capacitance

def sheet_resistance(res="nom", temp=25.0):
    rise = temp - TREF
    return SHEET_RESISTANCE[res] * (1 + TC1 * rise + TC2 * rise * rise)


def skin_factor(geometry, frequency, sheet):
    """AC over DC resistance for current confined within a skin depth of both faces of the strip."""
    if frequency <= 0:
        return 1.0
    thickness = geometry.thickness_um * UM
    resistivity = sheet * thickness
    depth = math.sqrt(resistivity / (math.pi * frequency * MU0))
    effective = 2 * depth * (1 - math.exp(-thickness / (2 * depth)))
    return thickness / effective


def series_resistance(geometry, res="nom", temp=25.0, frequency=R_REFERENCE_HZ):
    sheet = sheet_resistance(res, temp)
    return sheet * geometry.length_um() / geometry.width_um * skin_factor(geometry, frequency, sheet)


def capacitance(geometry, cap="nom"):
    """Plate and fringe capacitance to substrate and the effective inter-winding capacitance (F)."""
    table = MET5_CAP[cap]
    spacing = geometry.spacing_um
    fringe = np.interp(spacing, SPACING_ROWS, table["fringe"])
    side = np.interp(spacing, SPACING_ROWS, table["coupling"])
    length = geometry.length_um()
    free_edges = 4 * (geometry.outer_um + geometry.inner_um)
    facing_edges = 2 * length - free_edges
    substrate = (table["area"] * length * geometry.width_um + fringe * facing_edges
                 + table["isolated_fringe"] * free_edges) * 1e-18

    # neighbouring turns differ by one turn's share of the coil voltage
    turns = geometry.turn_lengths_um()
    share = turns / length
    between_turns = sum(side * turns[index + 1] * share[index] ** 2 for index in range(geometry.turns - 1))

    # the met4 underpass from the inner end crosses every turn
    reach = (np.cumsum(turns) - turns / 2) / length
    underpass = sum(table["underpass"] * geometry.width_um ** 2 * (1 - reach) ** 2)
    return substrate, (between_turns + underpass) * 1e-18


# the link

@dataclass
class Loads:
    # comparator input on each end, 34 ff from an ac run at tt
    gate: float = 34e-15
    damping: float = None
    bypass: float = 2e-12
    bridge: float = 0.0


def link_figures(corner=None, geometry=Geometry(), strands=4):
    """Every lumped element of the coupled coils at a corner, as a dict of SI values."""
    corner = corner or spice.corner_from_env("tt")
    res, cap, temp = corner.get("res", "nom"), corner.get("cap", "nom"), float(corner.get("temp", 25.0))
    tx = winding(geometry)
    rx = {name: winding(geometry, (shift, 0.0, STACK_GAP_UM), split=True)
          for name, shift in (("aligned", 0.0), ("misaligned", MISALIGNMENT_UM))}
    aggressor = winding(geometry, (BANK_PITCH_UM, 0.0, 0.0))

    inductance = monomial_nh(geometry) * 1e-9
    tx_partial = partial_inductance(tx, strands)
    filament = float(tx_partial.sum())
    rx_partial = partial_inductance(rx["aligned"], strands)
    half = rx["aligned"].half
    split_total = float(rx_partial.sum())
    scale = inductance / split_total
    figures = {
        "l": inductance,
        "l_filament": filament,
        "l_wheeler": wheeler_nh(geometry) * 1e-9,
        "l_half_a": float(rx_partial[np.ix_(half == 0, half == 0)].sum()) * scale,
        "l_half_b": float(rx_partial[np.ix_(half == 1, half == 1)].sum()) * scale,
        "m_halves": float(rx_partial[np.ix_(half == 0, half == 1)].sum()) * scale,
        "m_tx_aggressor": coupling(tx, aggressor, strands),
    }
    for name, coil in rx.items():
        to_tx = segment_mutual(tx, coil, strands)
        to_aggressor = segment_mutual(aggressor, coil, strands)
        figures[f"m_{name}"] = float(to_tx.sum())
        figures[f"k_{name}"] = figures[f"m_{name}"] / inductance
        for index, label in enumerate(("a", "b")):
            figures[f"m_{name}_half_{label}"] = float(to_tx[:, coil.half == index].sum())
            figures[f"m_aggressor_{name}_half_{label}"] = float(to_aggressor[:, coil.half == index].sum())
        figures[f"m_aggressor_{name}"] = float(to_aggressor.sum())

    figures["r_dc"] = series_resistance(geometry, res, temp, 0.0)
    figures["r"] = series_resistance(geometry, res, temp)
    figures["r_2ghz"] = series_resistance(geometry, res, temp, 2e9)
    figures["r_6ghz"] = series_resistance(geometry, res, temp, 6e9)
    figures["c_substrate"], figures["c_winding"] = capacitance(geometry, cap)
    lengths = np.linalg.norm(rx["aligned"].end - rx["aligned"].start, axis=1)
    figures["half_a_share"] = float(lengths[half == 0].sum() / lengths.sum())
    return figures


def elements(figures, alignment="misaligned"):
    """Lumped elements of one coil_link subcircuit: (kind, name, node, node, value)."""
    inductance, resistance = figures["l"], figures["r"]
    substrate, winding_cap = figures["c_substrate"], figures["c_winding"]
    share_a = figures["half_a_share"]
    parts = []
    for coil, (end_a, end_b) in (("tx", ("tx_a", "tx_b")), ("agg", ("agg_a", "agg_b"))):
        parts += [
            ("L", f"l{coil}", end_a, f"{coil}_m", inductance),
            ("R", f"r{coil}", f"{coil}_m", end_b, resistance),
            ("C", f"c{coil}_a", end_a, "vss", substrate / 2),
            ("C", f"c{coil}_b", end_b, "vss", substrate / 2),
            ("C", f"c{coil}_w", end_a, end_b, winding_cap),
        ]
    parts += [
        ("L", "lrx_a", "rx_a", "rx_ma", figures["l_half_a"]),
        ("R", "rrx_a", "rx_ma", "rx_ct", resistance * share_a),
        ("L", "lrx_b", "rx_ct", "rx_mb", figures["l_half_b"]),
        ("R", "rrx_b", "rx_mb", "rx_b", resistance * (1 - share_a)),
        ("C", "crx_a", "rx_a", "vss", substrate * share_a / 2),
        ("C", "crx_ct", "rx_ct", "vss", substrate / 2),
        ("C", "crx_b", "rx_b", "vss", substrate * (1 - share_a) / 2),
        ("C", "crx_w", "rx_a", "rx_b", winding_cap),
    ]
    half_a, half_b = figures["l_half_a"], figures["l_half_b"]
    couplings = [
        ("krx", "lrx_a", "lrx_b", figures["m_halves"] / math.sqrt(half_a * half_b)),
        ("ktx_a", "ltx", "lrx_a", figures[f"m_{alignment}_half_a"] / math.sqrt(inductance * half_a)),
        ("ktx_b", "ltx", "lrx_b", figures[f"m_{alignment}_half_b"] / math.sqrt(inductance * half_b)),
        ("kagg_a", "lagg", "lrx_a", figures[f"m_aggressor_{alignment}_half_a"] / math.sqrt(inductance * half_a)),
        ("kagg_b", "lagg", "lrx_b", figures[f"m_aggressor_{alignment}_half_b"] / math.sqrt(inductance * half_b)),
        ("kagg_tx", "lagg", "ltx", figures["m_tx_aggressor"] / inductance),
    ]
    parts += [("K", name, first, second, value) for name, first, second, value in couplings]
    return parts


def subcircuit_text(figures, alignment):
    lines = [f".subckt coil_link_{alignment} tx_a tx_b rx_a rx_ct rx_b agg_a agg_b vss"]
    for kind, name, first, second, value in elements(figures, alignment):
        lines.append(f"{name} {first} {second} {value:.6g}")
    lines.append(".ends")
    return "\n".join(lines)


def write_netlist(path, corner=None, figures=None):
    """Write the aligned and misaligned coil_link subcircuits for a corner; returns the figures used."""
    corner = corner or spice.corner_from_env("tt")
    figures = figures or link_figures(corner)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = [f"* coupled coils, corner {corner['name']}, from model/coil.py",
            "* transmit tx_a-tx_b, receive rx_a-rx_ct-rx_b, aggressor agg_a-agg_b (short it when unused)"]
    text += [subcircuit_text(figures, alignment) for alignment in ("aligned", "misaligned")]
    path.write_text("\n".join(text) + "\n")
    return figures


# the lumped model solved by nodal analysis

def _solve(parts, frequency, source, probes):
    """Node voltages at each probe for a 1 A current driven from source[1] into source[0]."""
    nodes = sorted({node for kind, _, first, second, _ in parts if kind != "K"
                    for node in (first, second)} - {"vss"})
    index = {node: position for position, node in enumerate(nodes)}
    inductors = [part for part in parts if part[0] == "L"]
    branch = {part[1]: len(nodes) + position for position, part in enumerate(inductors)}
    size = len(nodes) + len(inductors)
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    matrix = np.zeros((len(omega), size, size), dtype=complex)
    excitation = np.zeros((len(omega), size), dtype=complex)

    def stamp(first, second, admittance):
        for node, sign in ((first, 1), (second, -1)):
            if node == "vss":
                continue
            matrix[:, index[node], index[node]] += admittance
            other = second if sign == 1 else first
            if other != "vss":
                matrix[:, index[node], index[other]] -= admittance

    values = {part[1]: part[4] for part in inductors}
    for kind, name, first, second, value in parts:
        if kind == "R":
            stamp(first, second, np.full(len(omega), 1 / value, dtype=complex))
        elif kind == "C":
            stamp(first, second, 1j * omega * value)
        elif kind == "L":
            row = branch[name]
            for node, sign in ((first, 1), (second, -1)):
                if node != "vss":
                    matrix[:, index[node], row] += sign
                    matrix[:, row, index[node]] += sign
            matrix[:, row, row] -= 1j * omega * value
        elif kind == "K":
            mutual = value * math.sqrt(values[first] * values[second])
            matrix[:, branch[first], branch[second]] -= 1j * omega * mutual
            matrix[:, branch[second], branch[first]] -= 1j * omega * mutual
    into, out_of = source
    if into != "vss":
        excitation[:, index[into]] += 1
    if out_of != "vss":
        excitation[:, index[out_of]] -= 1
    solution = np.linalg.solve(matrix, excitation[..., None])[..., 0]
    return [solution[:, index[node]] if node != "vss" else np.zeros(len(omega)) for node in probes]


def bench_parts(figures, alignment, loads, drive="terminal"):
    """The coil_link elements with the receive loads and the aggressor shorted, as the lane uses them.

    drive "winding" leaves out the transmit coil's own capacitors, so that the driven current is the
    winding current itself rather than the current into its terminals.
    """
    if drive not in ("terminal", "winding"):
        raise ValueError(f"drive must be terminal or winding, not {drive!r}")
    rename = {"agg_b": "agg_a"}
    skipped = set()
    if drive == "winding":
        # with no capacitor left on it the transmit coil has no other path to vss
        rename["tx_b"] = "vss"
        skipped = {"ctx_a", "ctx_b", "ctx_w"}
    parts = [(kind, name, rename.get(first, first), rename.get(second, second), value)
             for kind, name, first, second, value in elements(figures, alignment) if name not in skipped]
    damping = loads.damping if loads.damping is not None else damping_resistance(figures, loads)
    parts += [
        ("C", "cgate_a", "rx_a", "vss", loads.gate),
        ("C", "cgate_b", "rx_b", "vss", loads.gate),
        ("R", "rdamp_a", "rx_a", "rx_ct", damping),
        ("R", "rdamp_b", "rx_b", "rx_ct", damping),
        ("C", "cbypass", "rx_ct", "vss", loads.bypass),
    ]
    if loads.bridge:
        parts += [("C", "cbridge_a", "tx_a", "vss", loads.bridge), ("C", "cbridge_b", "tx_b", "vss", loads.bridge)]
    return parts


def transfer_impedance(frequency, figures, alignment="misaligned", loads=Loads(), drive="terminal"):
    """V(rx_a - rx_b) / I(tx) of the loaded link in ohm, complex, current driven into tx_a out of tx_b."""
    parts = bench_parts(figures, alignment, loads, drive)
    source = ("tx_a", "vss" if drive == "winding" else "tx_b")
    rx_a, rx_b = _solve(parts, frequency, source, ("rx_a", "rx_b"))
    return rx_a - rx_b


def port_impedance(frequency, figures, port, alignment="misaligned", loads=Loads()):
    parts = bench_parts(figures, alignment, loads)
    first, second = _solve(parts, frequency, port, port)
    return first - second


def differential_capacitance(figures, loads):
    end = figures["c_substrate"] / 4
    return (end + loads.gate) / 2 + figures["c_winding"]


def loaded_q(figures, loads, damping):
    """Q of the receive coil's differential mode: series L and R, shunt C and both damping resistors."""
    inductance, resistance = figures["l"], figures["r"]
    shunt = 2 * damping
    cap = differential_capacitance(figures, loads)
    a2, a1, a0 = inductance * cap * shunt, inductance + resistance * cap * shunt, shunt + resistance
    return math.sqrt(a2 * a0) / a1


def damping_resistance(figures, loads=Loads(), target=TARGET_Q):
    """Damping resistor from each receive coil end to the centre tap for the target loaded Q."""
    return optimize.brentq(lambda damping: loaded_q(figures, loads, damping) - target, 1.0, 1e6)


def resonance(frequency, impedance):
    """Frequency of the impedance peak, refined by a parabola on a log-frequency grid."""
    magnitude = np.abs(impedance)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(magnitude) - 1:
        raise ValueError("impedance peak lies at the edge of the sweep")
    x = np.log(frequency[peak - 1:peak + 2])
    y = magnitude[peak - 1:peak + 2]
    curve = np.polyfit(x, y, 2)
    return float(math.exp(-curve[1] / (2 * curve[0])))


SWEEP = np.logspace(np.log10(0.5e9), np.log10(60e9), 801)


def srf_formula(figures, loads=Loads(), alignment="misaligned"):
    """Self-resonance (Hz) of the transmit coil with the bridge and of the receive coil as used."""
    damping = damping_resistance(figures, loads)
    used = Loads(loads.gate, damping, loads.bypass, loads.bridge or BRIDGE_LOAD)
    return {
        "tx": resonance(SWEEP, port_impedance(SWEEP, figures, ("tx_a", "tx_b"), alignment, used)),
        "rx": resonance(SWEEP, port_impedance(SWEEP, figures, ("rx_a", "rx_b"), alignment, used)),
        "rx_undamped": resonance(SWEEP, port_impedance(
            SWEEP, figures, ("rx_a", "rx_b"), alignment, Loads(loads.gate, 1e9, loads.bypass, used.bridge))),
    }


def bench_deck(netlist, alignment, loads, body, control):
    return "\n".join([
        f"coil link {alignment}",
        f".include {netlist}",
        f"xlink tx_a tx_b rx_a rx_ct rx_b agg agg 0 coil_link_{alignment}",
        "* operating point for the floating windings, 1 meg against a port impedance near 100 ohm",
        "rdc_agg agg 0 1meg",
        "rdc_tx tx_a 0 1meg",
        "rdc_rx rx_ct 0 1meg",
        f"cgate_a rx_a 0 {loads.gate:.6g}",
        f"cgate_b rx_b 0 {loads.gate:.6g}",
        f"rdamp_a rx_a rx_ct {loads.damping:.6g}",
        f"rdamp_b rx_b rx_ct {loads.damping:.6g}",
        f"cbypass rx_ct 0 {loads.bypass:.6g}",
        *( [f"cbridge_a tx_a 0 {loads.bridge:.6g}", f"cbridge_b tx_b 0 {loads.bridge:.6g}"] if loads.bridge else []),
        body,
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
    ]) + "\n"


def _read_ac(path):
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def srf_spice(netlist, figures, workdir, loads=Loads(), alignment="misaligned"):
    """Self-resonances (Hz) from ngspice ac runs of the written netlist, the impedance peak of each port."""
    damping = damping_resistance(figures, loads)
    used = Loads(loads.gate, damping, loads.bypass, loads.bridge or BRIDGE_LOAD)
    result = {}
    for name, (plus, minus) in (("tx", ("tx_a", "tx_b")), ("rx", ("rx_a", "rx_b"))):
        points = len(SWEEP) - 1
        control = "\n".join([
            f"ac dec {int(round(points / np.log10(SWEEP[-1] / SWEEP[0])))} {SWEEP[0]:.6g} {SWEEP[-1]:.6g}",
            "set wr_singlescale",
            f"wrdata {name}_port.txt v({plus},{minus})",
        ])
        deck = bench_deck(netlist, alignment, used, f"iport {minus} {plus} dc 0 ac 1", control)
        spice.run(deck, workdir, f"srf_{name}")
        frequency, impedance = _read_ac(Path(workdir) / f"{name}_port.txt")
        result[name] = resonance(frequency, impedance)
    return result


def srf_ghz(corner=None, workdir=None):
    """Lower self-resonance of the loaded transmit and receive coils (GHz), from ngspice, checked by formula."""
    corner = corner or spice.corner_from_env("tt")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(workdir or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / f"coils_{corner['name']}.spice"
        figures = write_netlist(netlist, corner)
        simulated = srf_spice(netlist, figures, folder)
    computed = srf_formula(figures)
    for name in ("tx", "rx"):
        if abs(simulated[name] / computed[name] - 1) > 0.05:
            raise spice.SimulationError(
                f"{name} self-resonance {simulated[name] / 1e9:.2f} GHz in ngspice, "
                f"{computed[name] / 1e9:.2f} GHz by formula")
    return min(simulated["tx"], simulated["rx"]) / 1e9


# pulses

def reversal(time, amplitude, rise_20_80, start):
    """Bridge current reversing from -amplitude to +amplitude with a Gaussian-shaped derivative."""
    sigma = rise_20_80 / (2 * special.ndtri(0.8))
    return amplitude * special.erf((np.asarray(time) - start) / (sigma * math.sqrt(2)))


def pulse(time, current, figures, alignment="misaligned", loads=Loads(), drive="terminal"):
    """Receive voltage V(rx_a - rx_b) for a transmit current sampled on a uniform time grid.

    The current must start and end settled. With drive "terminal" it is the current into tx_a, as a
    bench measures it at the bridge; with "winding" it is the current in the winding itself.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 8:
        raise ValueError("time and current must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("time or current holds NaN or infinity")
    step = time[1] - time[0]
    if step <= 0 or not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise ValueError("time must be uniform and increasing")
    slope = np.gradient(current, step)
    length = 1 << int(math.ceil(math.log2(4 * len(time))))
    frequency = np.fft.rfftfreq(length, step)
    frequency[0] = 1e3
    response = transfer_impedance(frequency, figures, alignment, loads, drive) / (2j * math.pi * frequency)
    voltage = np.fft.irfft(np.fft.rfft(slope, length) * response, length)[:len(time)]
    return voltage


def pulse_report(figures, amplitude, rise_20_80, alignment, loads=Loads(), window=500e-12, drive="winding"):
    """Peak, largest opposite excursion within the window and main-lobe area of one reversal's pulse."""
    step = 0.5e-12
    time = np.arange(0, 4e-9, step)
    start = 1e-9
    voltage = pulse(time, reversal(time, amplitude, rise_20_80, start), figures, alignment, loads, drive)
    peak_index = int(np.argmax(np.abs(voltage)))
    peak = voltage[peak_index]
    after = (time > time[peak_index]) & (time <= time[peak_index] + window)
    opposite = float(np.max(-np.sign(peak) * voltage[after]))
    main = np.sign(peak) * voltage > 0
    edges = np.flatnonzero(np.diff(main.astype(int)))
    lobe_start = edges[edges < peak_index].max() + 1 if np.any(edges < peak_index) else 0
    lobe_end = edges[edges >= peak_index].min() + 1 if np.any(edges >= peak_index) else len(time)
    area = float(np.sum(np.abs(voltage[lobe_start:lobe_end])) * step)
    return {"peak": float(abs(peak)), "opposite": max(opposite, 0.0), "area": area,
            "peak_time": float(time[peak_index] - start)}


def plot_impedance(path=ROOT / "doc" / "plots" / "coil_impedance.png", corner=None):
    """Makes doc/plots/coil_impedance.png: |Z21| of the loaded link, aligned and misaligned, at tt.

    The solid and dashed curves take the winding current. The dotted one drives the terminals from an
    ideal current source, which leaves the transmit coil's own resonance undamped.
    """
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corner = corner or spice.corner_from_env("tt")
    figures = link_figures(corner)
    frequency = np.logspace(8, np.log10(20e9), 400)
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for alignment, drive, style, label in (
            ("aligned", "winding", "-", "aligned"),
            ("misaligned", "winding", "--", "misaligned"),
            ("misaligned", "terminal", ":", "misaligned, ideal source on the terminals")):
        impedance = transfer_impedance(frequency, figures, alignment, drive=drive)
        axes.loglog(frequency / 1e9, np.abs(impedance), style, label=label)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|Z21| (ohm)")
    axes.set_title(f"coil link, damped for Q {TARGET_Q}, {corner['name']}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path


def named_corner(name):
    known = spice.corners()
    if name not in known:
        raise SystemExit(f"unknown corner {name!r}, expected one of {', '.join(known)}")
    corner = dict(known[name])
    corner.setdefault("res", "nom")
    corner.setdefault("cap", "nom")
    return corner


def main():
    parser = argparse.ArgumentParser(description="coupled-coil model: netlist and figures")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--plot", action="store_true", help="also write doc/plots/coil_impedance.png")
    arguments = parser.parse_args()
    corner = named_corner(arguments.corner) if arguments.corner else spice.corner_from_env("tt")
    netlist = ROOT / "build" / "coils" / f"coils_{corner['name']}.spice"
    figures = write_netlist(netlist, corner)
    loads = Loads()
    damping = damping_resistance(figures, loads)
    damped = Loads(loads.gate, damping, loads.bypass)
    with tempfile.TemporaryDirectory() as scratch:
        simulated = srf_spice(netlist, figures, scratch)
    computed = srf_formula(figures)

    printed = {
        "coil_l_nh": figures["l"] * 1e9,
        "coil_l_filament_nh": figures["l_filament"] * 1e9,
        "coil_l_wheeler_nh": figures["l_wheeler"] * 1e9,
        "coil_l_half_a_nh": figures["l_half_a"] * 1e9,
        "coil_l_half_b_nh": figures["l_half_b"] * 1e9,
        "coil_m_halves_nh": figures["m_halves"] * 1e9,
        "coil_m_aligned_nh": figures["m_aligned"] * 1e9,
        "coil_m_misaligned_nh": figures["m_misaligned"] * 1e9,
        "coil_k_aligned": figures["k_aligned"],
        "coil_k_misaligned": figures["k_misaligned"],
        "coil_m_aggressor_aligned_ph": figures["m_aggressor_aligned"] * 1e12,
        "coil_m_aggressor_misaligned_ph": figures["m_aggressor_misaligned"] * 1e12,
        "coil_m_tx_aggressor_ph": figures["m_tx_aggressor"] * 1e12,
        "coil_r_dc_ohm": figures["r_dc"],
        "coil_r_ohm": figures["r"],
        "coil_r_2ghz_ohm": figures["r_2ghz"],
        "coil_r_6ghz_ohm": figures["r_6ghz"],
        "coil_c_substrate_ff": figures["c_substrate"] * 1e15,
        "coil_c_winding_ff": figures["c_winding"] * 1e15,
        "coil_r_damp_ohm": damping,
        "coil_q_loaded": loaded_q(figures, loads, damping),
        "coil_srf_tx_ghz": simulated["tx"] / 1e9,
        "coil_srf_rx_ghz": simulated["rx"] / 1e9,
        "coil_srf_tx_formula_ghz": computed["tx"] / 1e9,
        "coil_srf_rx_formula_ghz": computed["rx"] / 1e9,
        "coil_srf_rx_undamped_ghz": computed["rx_undamped"] / 1e9,
        "coil_srf_ghz": min(simulated["tx"], simulated["rx"]) / 1e9,
    }
    for label, amplitude, rise in (("15ma_50ps", 15e-3, 50e-12), ("12ma_65ps", 12e-3, 65e-12)):
        for alignment in ("aligned", "misaligned"):
            report = pulse_report(figures, amplitude, rise, alignment, damped)
            printed[f"coil_pulse_{label}_{alignment}_mv"] = report["peak"] * 1e3
            printed[f"coil_opposite_{label}_{alignment}_mv"] = report["opposite"] * 1e3
            printed[f"coil_area_{label}_{alignment}_mv_ns"] = report["area"] * 1e12
    print(f"* corner {corner['name']}, netlist {netlist}")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    if arguments.plot:
        print(f"* plot {plot_impedance(corner=corner)}")


if __name__ == "__main__":
    main()
