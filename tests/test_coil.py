import math
from pathlib import Path

import numpy as np
import pytest

from model import coil
from thocs import spice

UM = 1e-6


@pytest.fixture(scope="module")
def corner():
    typical = dict(spice.corners()["tt"])
    typical.setdefault("res", "nom")
    typical.setdefault("cap", "nom")
    typical["seed"] = None
    return typical


@pytest.fixture(scope="module")
def figures(corner):
    return coil.link_figures(corner)


@pytest.fixture(scope="module")
def damped(figures):
    return coil.Loads(damping=coil.damping_resistance(figures))


def run_deck(netlist, alignment, loads, body, control, workdir, name):
    deck = coil.bench_deck(netlist, alignment, loads, body, control)
    spice.run(deck, workdir, name)


# filament mutual inductance

@pytest.mark.parametrize("radius_a, radius_b, distance", [(60, 60, 30), (40, 60, 30), (60, 25, 10)])
def test_polygon_loops_match_maxwell(radius_a, radius_b, distance):
    first = coil.polygon_loop(radius_a * UM, 360)
    second = coil.polygon_loop(radius_b * UM, 360, distance * UM)
    mutual = coil.filament_mutual(*first, *second).sum()
    exact = coil.maxwell_mutual(radius_a * UM, radius_b * UM, distance * UM)
    assert mutual == pytest.approx(exact, rel=0.01)


def test_maxwell_reference_values():
    # two loops far apart approach the dipole limit mu0 pi a^2 b^2 / (2 d^3)
    radius, distance = 10 * UM, 2000 * UM
    dipole = coil.MU0 * math.pi * radius ** 4 / (2 * distance ** 3)
    assert coil.maxwell_mutual(radius, radius, distance) == pytest.approx(dipole, rel=1e-3)


def test_square_loop_self_inductance():
    side, width, thickness = 100.0, 5.0, 1.26
    corners = np.array([(0, 0), (side, 0), (side, side), (0, side), (0, 0)], dtype=float)
    points = np.column_stack([corners, np.zeros(5)]) * UM
    loop = coil.Winding(points[:-1], points[1:], width * UM, thickness * UM)
    size = (width + thickness) / side
    grover = 2 * coil.MU0 * side * UM / math.pi * (math.log(1 / size) + 0.2235 * size + 0.726)
    assert coil.loop_inductance(loop, strands=1) == pytest.approx(grover, rel=0.02)


def test_square_loop_mutual_closed_form_and_quadrature():
    side = 100 * UM
    corners = np.array([(0, 0), (side, 0), (side, side), (0, side), (0, 0)], dtype=float)
    lower = np.column_stack([corners, np.zeros(5)])
    upper = lower + np.array([0, 0, 30 * UM])
    exact = coil.filament_mutual(lower[:-1], lower[1:], upper[:-1], upper[1:]).sum()
    pairs = [(i, j) for i in range(4) for j in range(4) if i % 2 == j % 2]
    quadrature = sum(coil._general_mutual(lower[i], lower[i + 1], upper[j], upper[j + 1], points=64)
                     for i, j in pairs)
    assert exact > 0
    assert float(quadrature) == pytest.approx(exact, rel=0.002)

    # a larger gap couples less
    further = lower + np.array([0, 0, 60 * UM])
    assert coil.filament_mutual(lower[:-1], lower[1:], further[:-1], further[1:]).sum() < exact / 1.5


# the spiral and the link

def test_spiral_inductance_agrees_with_monomial(figures):
    assert figures["l"] == pytest.approx(3.42e-9, rel=0.02)
    assert figures["l_filament"] == pytest.approx(figures["l"], rel=0.03)
    assert figures["l_wheeler"] == pytest.approx(figures["l"], rel=0.08)
    total = figures["l_half_a"] + figures["l_half_b"] + 2 * figures["m_halves"]
    assert total == pytest.approx(figures["l"], rel=1e-9)


def test_coupling_below_one_and_lower_misaligned(figures):
    assert 0 < figures["k_misaligned"] < figures["k_aligned"] < 1
    halves = figures["m_misaligned_half_a"] + figures["m_misaligned_half_b"]
    assert halves == pytest.approx(figures["m_misaligned"], rel=1e-9)
    assert abs(figures["m_aggressor_misaligned"]) < 0.05 * figures["m_misaligned"]


@pytest.mark.parametrize("changes", [
    {"turns": 10},
    {"turns": 0},
    {"turns": 5.5},
    {"width_um": -5.0},
    {"width_um": 1.0},
    {"spacing_um": 1.5},
    {"outer_um": float("nan")},
    {"thickness_um": 0.0},
])
def test_garbled_geometry_raises(changes):
    with pytest.raises(ValueError):
        coil.Geometry(**changes)


def test_garbled_waveform_raises(figures):
    time = np.arange(100) * 1e-12
    with pytest.raises(ValueError):
        coil.pulse(time, np.full(100, np.nan), figures)
    with pytest.raises(ValueError):
        coil.pulse(time ** 1.1, np.zeros(100), figures)
    with pytest.raises(ValueError):
        coil.pulse(time, np.zeros(99), figures)


def test_damping_sets_loaded_q(figures, damped):
    assert coil.loaded_q(figures, damped, damped.damping) == pytest.approx(0.7, rel=1e-6)
    assert coil.loaded_q(figures, damped, 4 * damped.damping) > 2


# the written netlist in ngspice

@pytest.mark.parametrize("alignment", ["aligned", "misaligned"])
def test_netlist_transfer_impedance(alignment, corner, figures, damped, tmp_path):
    netlist = tmp_path / "coils.spice"
    coil.write_netlist(netlist, corner, figures)
    control = "\n".join(["ac dec 20 1e8 5e9", "set wr_singlescale", "wrdata z21.txt v(rx_a,rx_b)"])
    run_deck(netlist, alignment, damped, "itx tx_b tx_a dc 0 ac 1", control, tmp_path, "z21")
    frequency, simulated = coil._read_ac(tmp_path / "z21.txt")
    computed = coil.transfer_impedance(frequency, figures, alignment, damped)
    assert frequency[0] == pytest.approx(1e8) and frequency[-1] == pytest.approx(5e9)
    error = np.abs(simulated - computed) / np.abs(computed)
    assert error.max() < 0.05
    assert abs(computed[-1]) > 20 * abs(computed[0])


def test_netlist_pulse_matches_fft(corner, figures, damped, tmp_path):
    netlist = tmp_path / "coils.spice"
    coil.write_netlist(netlist, corner, figures)
    step = 1e-12
    time = np.arange(0, 2.5e-9, step)
    current = coil.reversal(time, 15e-3, 50e-12, 0.8e-9)
    points = " ".join(f"{t:.4g} {i:.6g}" for t, i in zip(time[::2], current[::2]))
    control = "\n".join(["tran 0.5p 2.5n 0 0.5p", "set wr_singlescale", "wrdata rx.txt v(rx_a,rx_b)"])
    run_deck(netlist, "misaligned", damped, f"itx tx_b tx_a pwl({points})", control, tmp_path, "pulse")
    simulated = np.loadtxt(tmp_path / "rx.txt")
    computed = coil.pulse(time, current, figures, "misaligned", damped)
    peak_simulated = simulated[np.argmax(np.abs(simulated[:, 1])), 1]
    peak_computed = computed[np.argmax(np.abs(computed))]
    assert peak_computed > 0.2
    assert peak_simulated == pytest.approx(peak_computed, rel=0.05)
    time_simulated = simulated[np.argmax(np.abs(simulated[:, 1])), 0]
    assert time_simulated == pytest.approx(time[np.argmax(np.abs(computed))], abs=5e-12)


def test_self_resonance_above_limit(corner, tmp_path):
    assert coil.srf_ghz(corner, tmp_path) > 5


def test_low_frequency_transfer_is_mutual_reactance(figures, damped):
    frequency = np.array([1e8])
    divider = 2 * damped.damping / (2 * damped.damping + figures["r"])
    expected = 2j * math.pi * frequency * figures["m_misaligned"] * divider
    computed = coil.transfer_impedance(frequency, figures, "misaligned", damped, drive="winding")
    assert computed[0] == pytest.approx(expected[0], rel=0.02)


@pytest.mark.parametrize("amplitude, rise", [(15e-3, 50e-12), (12e-3, 65e-12)])
def test_pulse_area_is_mutual_times_current_step(figures, damped, amplitude, rise):
    report = coil.pulse_report(figures, amplitude, rise, "misaligned", damped)
    divider = 2 * damped.damping / (2 * damped.damping + figures["r"])
    assert report["area"] == pytest.approx(figures["m_misaligned"] * 2 * amplitude * divider, rel=0.03)
    assert report["opposite"] < 0.05 * report["peak"]
    slower = coil.pulse_report(figures, amplitude, 2 * rise, "misaligned", damped)
    assert slower["peak"] < 0.6 * report["peak"]
