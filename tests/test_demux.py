import re
from pathlib import Path

import numpy as np
import pytest

from benches.blocks import rxdigital, tx
from thocs import measure

CELLS = Path(__file__).resolve().parent.parent / "cells"
PS = 1e-12
FS = 1e-15


def pwl_points(line):
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    values = np.array([float(value) for value in body])
    return values[0::2], values[1::2]


def subcircuits(names):
    """Each subcircuit of the named cell files with the subcircuits its instances call."""
    defined, called = {}, {}
    for name in names:
        current = None
        for line in (CELLS / f"{name}.spice").read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                defined[current] = words[2:]
                called[current] = set()
            elif words[0].lower().startswith("x") and current:
                model = [word for word in words if "=" not in word][-1]
                if not model.startswith("sky130_fd_pr__"):
                    called[current].add(model)
    return defined, called


# stimulus

def test_pwl_source_edges_centred_between_bits_and_inverted():
    line = rxdigital._pwl_source("srcd", "srcd", [0, 1, 1, 0, 1], 1e-9, 400 * PS, 60 * PS, 1.8)
    assert line.startswith("vsrcd srcd 0 pwl(")
    times, levels = pwl_points(line)
    assert times == pytest.approx([0, 1170 * PS, 1230 * PS, 1970 * PS, 2030 * PS, 2370 * PS, 2430 * PS], abs=1e-18)
    assert levels == pytest.approx([1.8, 1.8, 0, 0, 1.8, 1.8, 0])


def test_pwl_source_complement_and_whole_femtoseconds():
    bits = measure.prbs7(40, seed=0x15)
    ui = rxdigital.period_on_grid(1.2) * FS / 2
    true_times, true_levels = pwl_points(rxdigital._pwl_source("a", "a", bits, 1e-9 + ui / 2, ui, 60 * PS, 1.8))
    false_times, false_levels = pwl_points(rxdigital._pwl_source("b", "b", 1 - bits, 1e-9 + ui / 2, ui, 60 * PS, 1.8))
    assert np.array_equal(true_times, false_times)
    assert true_levels + false_levels == pytest.approx(np.full(true_levels.size, 1.8))
    body = re.search(r"pwl\((.*)\)", rxdigital._pwl_source("a", "a", bits, 1e-9, ui, 60 * PS, 1.8)).group(1).split()
    assert all(re.fullmatch(r"\d+e-15", word) for word in body[0::2])

    # an edge stream transition lands on a data clock edge to the femtosecond
    clock_edges = np.round((1e-9 - 30 * PS + ui * np.arange(80)) / FS)
    assert np.all(np.isin(np.round(true_times[1::2] / FS), clock_edges))


def test_period_on_grid():
    assert rxdigital.period_on_grid(1.2) == 833332
    assert rxdigital.period_on_grid(1.0) == 1000000
    assert rxdigital.period_on_grid(2.0) == 500000
    assert rxdigital.period_on_grid(1.2) % 4 == 0
    with pytest.raises(ValueError):
        rxdigital.period_on_grid(0)


# coverage of the word register

def coverage_words(count=8):
    data = measure.prbs7(8 * count, seed=0x7F).reshape(count, 8)
    edge = measure.prbs7(8 * count, seed=0x15).reshape(count, 8)
    return data, edge


def test_coverage_passes_on_prbs_words():
    data, edge = coverage_words()
    rxdigital.check_coverage(data, edge, 8 * 8)


@pytest.mark.parametrize("stuck", ["data", "edge"])
def test_coverage_finds_a_stuck_position_in_either_stream(stuck):
    data, edge = coverage_words()
    words = data if stuck == "data" else edge
    words[:, 5] = 1
    with pytest.raises(ValueError, match=rf"{stuck} bits \[5\]"):
        rxdigital.check_coverage(data, edge, 8 * 8)


def test_coverage_counts_only_wholly_compared_words():
    data, edge = coverage_words()
    data[2:, 3] = 0
    data[1, 3] = 1
    rxdigital.check_coverage(data, edge, 8 * 8)
    with pytest.raises(ValueError, match=r"data bits \[3\]"):
        rxdigital.check_coverage(data, edge, 6 * 8 + 3)


def test_coverage_needs_words():
    data, edge = coverage_words()
    with pytest.raises(ValueError, match="whole words"):
        rxdigital.check_coverage(data, edge, 15)
    with pytest.raises(IndexError):
        rxdigital.check_coverage(data[:, :6], edge, 8 * 8)


# cells

def test_dff_ports_and_parents():
    defined, called = subcircuits(["dff", "demux", "tx_mux2"])
    assert defined["dff"][:6] == ["d", "clk", "clkb", "q", "vdd", "vss"]
    assert "dff" in called["demux"] and "dff" in called["tx_mux2"]
    for parent in ("demux", "tx_mux2"):
        text = (CELLS / f"{parent}.spice").read_text()
        instances = [line.split() for line in text.splitlines() if re.match(r"^x\S+ .* dff\b", line)]
        assert instances
        for words in instances:
            nodes = [word for word in words[1:] if "=" not in word]
            assert len(nodes) == 7 and nodes[-1] == "dff" and nodes[4:6] == ["vdd", "vss"]


def test_dff_devices_carry_junctions():
    for line in (CELLS / "dff.spice").read_text().splitlines():
        if line.startswith("x"):
            for key in ("w=", "l=", "ad=", "as=", "pd=", "ps="):
                assert key in line, line


@pytest.mark.parametrize("cells", [rxdigital.DEMUX_CELLS, tx.CELLS])
def test_bench_cell_lists_define_every_subcircuit(cells):
    assert cells[0] == "dff"
    defined, called = subcircuits(cells)
    for parent, children in called.items():
        assert children <= set(defined), f"{parent} calls {children - set(defined)}"
