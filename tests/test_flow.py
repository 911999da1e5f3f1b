import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
REPORTS = {"slow": CASES / "flow_timing_slow.rpt", "fast": CASES / "flow_timing_fast.rpt"}
SYNTHESIS = CASES / "flow_synth_stat.txt"


# slack and derate at each corner

def test_slow_corner_known_answer():
    setup, hold, derate = figures.timing(REPORTS["slow"], "slow")
    assert setup == pytest.approx(0.1234)
    assert hold == pytest.approx(0.0871)
    assert derate == pytest.approx(5.0, abs=0.01)


def test_fast_corner_keeps_a_negative_hold_slack():
    setup, hold, derate = figures.timing(REPORTS["fast"], "fast")
    assert setup == pytest.approx(1.502)
    assert hold == pytest.approx(-0.02)
    assert derate == pytest.approx(3.0, abs=0.01)


def test_derate_takes_the_smaller_side_in_both_orders():
    def parts(late, early):
        path = "\n {:.4f}   {:.4f} ^ x/D (cell)\n          {:.4f}   data arrival time\n"
        return {"derated max path": path.format(late, late, late), "plain max path": path.format(1, 1, 1),
                "derated min path": path.format(early, early, early), "plain min path": path.format(1, 1, 1)}

    assert figures.derate(parts(1.02, 0.95), "case") == pytest.approx(2.0)
    assert figures.derate(parts(1.05, 0.98), "case") == pytest.approx(2.0)


def test_arrival_that_disagrees_with_its_slack_summary_is_refused():
    text = "          3.9094   data arrival time\n         -3.9049   data arrival time\n"
    with pytest.raises(figures.FigureError):
        figures.arrival(text, "case")
    assert figures.arrival(text.replace("3.9049", "3.9094"), "case") == pytest.approx(3.9094)


def test_report_for_the_other_corner_is_refused():
    with pytest.raises(figures.FigureError):
        figures.timing(REPORTS["slow"], "fast")


def test_missing_and_garbled_timing_reports_fail(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.timing(tmp_path / "absent.rpt", "slow")
    with pytest.raises(figures.FigureError):
        figures.timing(CASES / "flow_timing_garbled.rpt", "slow")
    cut = tmp_path / "cut.rpt"
    cut.write_text(REPORTS["slow"].read_text().split("== derated min path")[0])
    with pytest.raises(figures.FigureError):
        figures.timing(cut, "slow")


# detailed routing report

def test_route_violations_counted():
    assert figures.route_violations(CASES / "flow_route_drc_clean.rpt") == 0
    assert figures.route_violations(CASES / "flow_route_drc_two.rpt") == 2


def test_missing_and_garbled_route_reports_fail(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.route_violations(tmp_path / "5_route_drc.rpt")
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text("segmentation fault\n")
    with pytest.raises(figures.FigureError):
        figures.route_violations(garbled)


# antennas after the last detailed routing

def test_antenna_count_after_the_last_routing():
    assert figures.antenna_violations(CASES / "flow_route.log") == 9


def test_antenna_count_before_any_check_or_routing_fails(tmp_path):
    text = (CASES / "flow_route.log").read_text()
    unchecked = tmp_path / "unchecked.log"
    unchecked.write_text(text.rsplit("[INFO ANT-0002]", 2)[0])
    unrouted = tmp_path / "unrouted.log"
    unrouted.write_text(text.replace("[INFO DRT-0198] Complete detail routing.", "routing stopped"))
    for path in (unchecked, unrouted, tmp_path / "absent.log"):
        with pytest.raises(figures.FigureError):
            figures.antenna_violations(path)


def test_antenna_counts_that_disagree_after_the_last_routing_fail(tmp_path):
    text = (CASES / "flow_route.log").read_text()
    disagreeing = tmp_path / "disagreeing.log"
    before, after = text.rsplit("Found 9 net", 1)
    disagreeing.write_text(before + "Found 0 net" + after)
    with pytest.raises(figures.FigureError):
        figures.antenna_violations(disagreeing)


# flip-flops of the synthesised design

def test_flop_count_over_the_whole_hierarchy():
    assert figures.flop_count(SYNTHESIS) == 13


def test_flop_count_of_a_report_without_submodules(tmp_path):
    flat = tmp_path / "synth_stat.txt"
    flat.write_text(SYNTHESIS.read_text().split("=== top ===")[0])
    assert figures.flop_count(flat) == 5


def test_missing_and_garbled_synthesis_reports_fail(tmp_path):
    text = SYNTHESIS.read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text.replace("       10  250.240   sky130_fd_sc_hd__dfrtp_1\n", ""))
    no_hierarchy = tmp_path / "no_hierarchy.txt"
    no_hierarchy.write_text(text.split("=== design hierarchy ===")[0])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("ERROR: ABC failed\n")
    for path in (tmp_path / "absent.txt", cut, no_hierarchy, garbled):
        with pytest.raises(figures.FigureError):
            figures.flop_count(path)


# whole run

def test_figures_from_both_corners():
    values = figures.figures(REPORTS, CASES / "flow_route_drc_clean.rpt", CASES / "flow_times.txt",
                             CASES / "flow_route.log", CASES / "flow_load.txt", SYNTHESIS)
    assert values["setup_slack_slow_ns"] == pytest.approx(0.1234)
    assert values["hold_slack_fast_ns"] == pytest.approx(-0.02)
    assert values["derate_pct"] == pytest.approx(3.0)
    assert values["route_violations"] == 0
    assert values["antenna_violations"] == 9
    assert values["flop_count"] == 13
    assert values["cpu_seconds"] == pytest.approx(1763.63)
    assert values["wall_seconds"] == pytest.approx(1840.27)
    assert values["load_average"] == pytest.approx(5.0)
    assert values["load_peak"] == pytest.approx(7.5)


def test_load_mean_and_peak_in_both_orders(tmp_path):
    for text, peak in (("9.0\n1.0\n2.0\n", 9.0), ("1.0\n2.0\n9.0\n", 9.0)):
        path = tmp_path / "load.txt"
        path.write_text(text)
        assert figures.load(path) == (pytest.approx(4.0), peak)


def test_missing_empty_and_garbled_load_fail(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.load(tmp_path / "absent.txt")
    for text in ("", "3.1 2.0 1.0\n", "4.0\nload\n"):
        path = tmp_path / "load.txt"
        path.write_text(text)
        with pytest.raises(figures.FigureError):
            figures.load(path)


def test_command_fails_without_printing_a_figure(tmp_path):
    command = [sys.executable, str(Path(figures.__file__)), "--slow", str(REPORTS["slow"]),
               "--fast", str(tmp_path / "absent.rpt"), "--drc", str(CASES / "flow_route_drc_clean.rpt"),
               "--times", str(CASES / "flow_times.txt"), "--route-log", str(CASES / "flow_route.log"),
               "--load", str(CASES / "flow_load.txt"), "--synthesis", str(SYNTHESIS)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


# the bench script

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "flow" / "run.sh"


def fake_flow(folder, recipe, placing="true"):
    """A stand-in for OpenROAD-flow-scripts whose Makefile runs placing for its cts target and the given recipe
    for its default one, in the build folder."""
    folder.mkdir()
    (folder / "Makefile").write_text(f".DEFAULT_GOAL := all\ncts:\n\t{placing}\nall:\n\t{recipe}\n")
    return folder


def run_bench(tmp_path, flow_home, *options):
    build = tmp_path / "run"
    environment = {**os.environ, "FLOW_HOME": str(flow_home), "SIGNOFF_DIR": str(build),
                   "THOCS_CORES_DIR": str(tmp_path / "cores"), "THOCS_CORES": "8", "PYTHONPATH": str(ROOT)}
    result = subprocess.run(["bash", str(RUN), *options], capture_output=True, text=True, env=environment)
    return result, build


def test_bench_takes_no_options(tmp_path):
    result, _ = run_bench(tmp_path, fake_flow(tmp_path / "orfs", "true"), "--background")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_bench_builds_in_its_own_folder_and_clears_an_earlier_run(tmp_path):
    build = tmp_path / "run"
    (build / "reports").mkdir(parents=True)
    (build / "timing_slow.rpt").write_text((CASES / "flow_timing_slow.rpt").read_text())
    (build / "times.txt").write_text((CASES / "flow_times.txt").read_text())
    result, build = run_bench(tmp_path, fake_flow(tmp_path / "orfs", "touch $(WORK_HOME)/built; false"))
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert (build / "built").exists()
    assert not (build / "timing_slow.rpt").exists()
    assert not (build / "reports").exists()


def test_bench_without_reports_prints_no_figure(tmp_path):
    result, build = run_bench(tmp_path, fake_flow(tmp_path / "orfs", "touch $(WORK_HOME)/built"))
    assert (build / "built").exists()
    assert result.returncode != 0
    assert " = " not in result.stdout



FREE = f"{sys.executable} -c 'from thocs import cores; print(cores.free())' > $(WORK_HOME)/free"


def test_bench_holds_a_token_for_each_thread_while_it_routes(tmp_path):
    threads = int(re.search(r"^export NUM_CORES = (\d+)$", (ROOT / "flow" / "config.mk").read_text(), re.M)[1])
    result, build = run_bench(tmp_path, fake_flow(tmp_path / "orfs", f"{FREE}; false"))
    assert result.returncode != 0
    assert threads > 2
    assert int((build / "free").read_text()) == 8 - threads


def test_bench_holds_two_tokens_while_it_places(tmp_path):
    result, build = run_bench(tmp_path, fake_flow(tmp_path / "orfs", "touch $(WORK_HOME)/routed", f"{FREE}; false"))
    assert result.returncode != 0
    assert int((build / "free").read_text()) == 6
    assert not (build / "routed").exists()
