import re
import subprocess
import sys

import numpy as np
import pytest

from benches import lane
from benches.blocks import pi
from thocs import measure, spice

EXTRACTED = """* {cell}, extracted by Magic
.subckt {cell} a b vdd vss
X0 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""
SCHEMATIC = """.subckt {cell} a b vdd vss
xm a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends {cell}
"""


def deck(folder, *netlists):
    includes = []
    for number, text in enumerate(netlists):
        path = folder / f"cells{number}.spice"
        path.write_text(text)
        includes.append(path)
    header = folder / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    path = folder / "lane" / "lane.sp"
    path.parent.mkdir()
    path.write_text(f"thocs lane\n.include {header}\n" + "".join(f".include {name}\n" for name in includes)
                    + ".end\n")
    return path, includes


# netlists that the lane ran

def test_extracted_and_schematic_cells_are_told_apart(tmp_path):
    path, includes = deck(tmp_path, SCHEMATIC.format(cell="dff") + EXTRACTED.format(cell="rx_comparator"),
                          SCHEMATIC.format(cell="rx_bias"))
    sources = lane.netlist_sources(path)
    assert sources["rx_comparator"] == ("extracted", includes[0], "* rx_comparator, extracted by Magic")
    assert sources["rx_bias"] == ("schematic", includes[1], "")


def test_a_header_naming_another_cell_is_no_extraction(tmp_path):
    path, _ = deck(tmp_path, EXTRACTED.format(cell="rx_bias").replace("* rx_bias", "* rx_comparator", 1)
                   + SCHEMATIC.format(cell="rx_comparator"))
    assert lane.netlist_sources(path)["rx_bias"][0] == "schematic"


@pytest.mark.parametrize("netlists", [(EXTRACTED.format(cell="rx_comparator"),),
                                      (EXTRACTED.format(cell="rx_comparator") + SCHEMATIC.format(cell="rx_bias"),
                                       SCHEMATIC.format(cell="rx_comparator"))])
def test_a_cell_missing_or_defined_twice_fails(tmp_path, netlists):
    path, _ = deck(tmp_path, *netlists)
    with pytest.raises(spice.SimulationError):
        lane.netlist_sources(path)


def test_printed_netlists(tmp_path, capsys):
    deck(tmp_path, EXTRACTED.format(cell="rx_comparator") + "\n" + SCHEMATIC.format(cell="rx_bias"))
    given = {"rx_comparator": tmp_path / "rx_comparator.spice"}
    assert lane.print_netlists(tmp_path, given) == {"rx_comparator_extracted": 1, "rx_bias_extracted": 0}
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == (f"rx_comparator netlist: extracted, {tmp_path / 'cells0.spice'}, joined from "
                        f"{tmp_path / 'rx_comparator.spice'} (rx_comparator, extracted by Magic)")
    assert lines[1] == f"rx_bias netlist: schematic, {tmp_path / 'cells0.spice'}"


def test_a_given_extraction_that_did_not_run_fails(tmp_path):
    deck(tmp_path, EXTRACTED.format(cell="rx_comparator") + SCHEMATIC.format(cell="rx_bias"))
    with pytest.raises(SystemExit, match="rx_bias"):
        lane.print_netlists(tmp_path, {"rx_bias": tmp_path / "rx_bias.spice"})


def test_extracted_cells_are_joined_for_every_run(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    source = tmp_path / "rx_comparator.spice"
    source.write_text(EXTRACTED.format(cell="rx_comparator").replace("a b vdd vss", "in_a in_b out outb vdd vss"))
    assert lane.extracted_netlist([source], tmp_path) == {"rx_comparator": source}
    joined = tmp_path / "cells_extracted.spice"
    assert spice.netlist_path(lane.LEAVES, tmp_path / "other") == joined
    text = joined.read_text()
    assert text.count(".subckt rx_comparator ") == 1 and "* rx_comparator, extracted by Magic" in text
    assert text.count(".subckt rx_bias ") == 1


def test_extracted_cells_are_refused_under_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(SystemExit):
        lane.extracted_netlist([tmp_path / "rx_comparator.spice"], tmp_path)


# CPU of each lane

def test_cpu_seconds_count_a_child_once_it_has_ended():
    started = lane.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(30_000_000))"], check=True)
    assert lane.cpu_seconds() - started > 0.2


def test_shifted_lanes_cpu_is_the_sum_of_both(monkeypatch):
    spent = {"early": 41.5, "late": 12.25}

    def run(corner, workdir, params, codes, name):
        return {f"edge_order_{name}_shift_net_votes": 3, f"edge_order_{name}_shift_cpu_seconds": spent[name]}

    monkeypatch.setattr(lane, "edge_order_lane", run)
    result = lane.shifted_lanes(None, None, None, (5, 21))
    assert result["shifted_lanes_cpu_seconds"] == pytest.approx(53.75)
    assert result["edge_order_early_shift_cpu_seconds"] == 41.5


def fake_main_lane(corner, workdir, params, codes, training):
    return {"bit_errors": 0}


def fake_shifted_lanes(corner, workdir, params, codes):
    return {"shifted_lanes_cpu_seconds": 1}


@pytest.mark.parametrize("name, shifted", [("tt", True), ("ss", False), ("ff", False)])
def test_edge_order_lanes_run_at_tt_alone(monkeypatch, tmp_path, name, shifted):
    import threading

    from thocs import cores

    monkeypatch.setattr(cores, "FOLDER", tmp_path / "cores")
    monkeypatch.setattr(cores, "_state", threading.local())
    monkeypatch.setattr(lane, "fitted_params", lambda corner, workdir, fitted: "params")
    monkeypatch.setattr(lane, "trained_codes", lambda workdir: (11, 27, {"training_words": 203}))
    monkeypatch.setattr(lane, "main_lane", fake_main_lane)
    monkeypatch.setattr(lane, "shifted_lanes", fake_shifted_lanes)
    result = lane.run_lane({"name": name}, tmp_path, {})
    assert result["bit_errors"] == 0
    assert ("shifted_lanes_cpu_seconds" in result) == shifted


# receive clocks

@pytest.fixture
def tt_stimulus(tmp_path, monkeypatch):
    """A short lane stimulus at tt, written as the lane bench writes it."""
    for name in ("SIGNOFF_CORNER", "CORNER", "SIGNOFF_VDD", "SIGNOFF_PROCESS", "SIGNOFF_SEED"):
        monkeypatch.delenv(name, raising=False)
    stimulus = tmp_path / "stimulus.spice"
    lane.write_stimulus(stimulus, spice.corner_from_env("tt"), [0, 1] * 8, 5, 21, 3e-9)
    return stimulus


def test_receive_clocks_start_at_half_supply_and_keep_their_phases(tmp_path, tt_stimulus):
    stimulus = tt_stimulus
    clocks = [line for line in stimulus.read_text().splitlines()
              if line.split(" ", 1)[0] in ("vcki", "vckib", "vckq", "vckqb", "vcki_start", "vckib_start",
                                           "vckq_start", "vckqb_start", "rcki", "rckib", "rckq", "rckqb")]
    assert len(clocks) == 12
    nodes = ["ck_i", "ck_ib", "ck_q", "ck_qb"]
    deck = ["receive clocks"] + clocks + [f"c{node} {node} 0 1f" for node in nodes] + [
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op", "print " + " ".join(f"v({node})" for node in nodes),
        "tran 1p 3n", "wrdata clocks.txt " + " ".join(f"v({node})" for node in nodes), ".endc", ".end"]
    (tmp_path / "clocks.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "clocks.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    for node in nodes:
        assert float(run.stdout.split(f"v({node}) = ")[1].split()[0]) == pytest.approx(0.9, abs=1e-3)

    wave = measure.load_wrdata(tmp_path / "clocks.txt", [f"v({node})" for node in nodes])
    half = lane.CLOCK_EDGE / 2
    for node, phase in zip(nodes, (0.0, 0.5, 0.25, 0.75)):
        rises = measure.crossings(wave["time"], wave[f"v({node})"], 0.9, +1)
        expected = lane.RX_START + (phase - 1 + np.arange(3)) * lane.PERIOD + half
        assert rises[rises > 0.1e-9] == pytest.approx(expected[expected > 0.1e-9], abs=2e-12)


def test_transmit_clocks_are_complementary_from_the_operating_point(tmp_path, tt_stimulus):
    stimulus = tt_stimulus
    text = stimulus.read_text()
    assert lane.OPERATING_POINT in text
    clocks = [line for line in text.splitlines() if line.split(" ", 1)[0] in ("vcktx", "vcktxb", "rcktx", "rcktxb")]
    assert len(clocks) == 4
    nodes = ["ck_tx", "ck_txb"]
    deck = ["transmit clocks"] + clocks + [f"c{node} {node} 0 1f" for node in nodes] + [
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
        "print " + " ".join(f"v({node})" for node in nodes),
        "tran 1p 4n", "wrdata clocks.txt " + " ".join(f"v({node})" for node in nodes), ".endc", ".end"]
    (tmp_path / "clocks.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "clocks.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    levels = [float(run.stdout.split(f"v({node}) = ")[1].split()[0]) for node in nodes]
    assert levels == [pytest.approx(0.0, abs=1e-3), pytest.approx(1.8, abs=1e-3)]

    # from the first edge on, the complement rises half a period after the clock, as before
    wave = measure.load_wrdata(tmp_path / "clocks.txt", [f"v({node})" for node in nodes])
    half = lane.CLOCK_EDGE / 2
    for node, phase in zip(nodes, (0.0, 0.5)):
        rises = measure.crossings(wave["time"], wave[f"v({node})"], 0.9, +1)
        expected = lane.TX_START + (phase + np.arange(3)) * lane.PERIOD + half
        assert rises == pytest.approx(expected, abs=2e-12)
    falls = measure.crossings(wave["time"], wave["v(ck_txb)"], 0.9, -1)
    assert falls[0] == pytest.approx(lane.TX_START + half, abs=2e-12)


# interpolator start state

HOLD_LINE = re.compile(r"^b(\S+) (\S+) 0 i=(\S+)\*\(v\(\2\)-(\S+)\)\*\(time > 0 \? 0 : 1\)$")


def test_interpolator_latches_are_held_by_sources_at_their_start_levels(tt_stimulus):
    lines = tt_stimulus.read_text().splitlines()
    assert not [line for line in lines if line.startswith((".ic", ".nodeset"))]
    held = {}
    for line in lines:
        if line.startswith("b"):
            match = HOLD_LINE.match(line)
            assert match, line
            name, node, siemens, level = match.groups()
            assert float(siemens) == lane.HOLD_SIEMENS
            held[node] = float(level)
    names = [line.split()[0] for line in lines if line.startswith("b")]
    assert len(names) == len(set(names))
    expected = {}
    for instance, code in (("xrx.xpid", 5), ("xrx.xpie", 21)):
        expected.update({f"{instance}.{name}": level for name, level in pi.start_levels(code, 1.8).items()})
    assert held == pytest.approx(expected)


def test_hold_source_lets_go_after_the_operating_point(tmp_path):
    deck = ["hold", "vs a 0 1.8", "rs a n 10k", "cn n 0 10f", lane.hold_source("hold_n", "n", 0.3).strip(),
            ".control", "set num_threads=1", "op", "let held = v(n)", "print held", "tran 10p 1n",
            "let released = v(n)[length(v(n)) - 1]", "print released", ".endc", ".end"]
    (tmp_path / "hold.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "hold.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    levels = dict(re.findall(r"^(held|released) = (\S+)", run.stdout, re.M))
    assert float(levels["held"]) == pytest.approx(0.3, abs=1e-6)
    # ten time constants after the release, the node has reached the supply
    assert float(levels["released"]) == pytest.approx(1.8, abs=1e-3)
