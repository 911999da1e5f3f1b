#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from thocs import cores  # noqa: E402

RTL = ROOT / "rtl"
SOURCES = sorted(RTL.glob("*.sv"))
# each entry is one Icarus run: a top level, a cocotb module and the cases that it runs (None: all of them);
# the longest first, since they run side by side. The cases module's cases run one a simulator, each from its
# own reset, so that no case waits behind another.
SIMULATIONS = [
    ("thocs_logic", "benches.logic.cases", "register_access"),
    ("thocs_logic", "benches.logic.cases", "ramp_tracking"),
    ("thocs_logic", "benches.logic.cases", "training_and_tracking"),
    ("thocs_logic", "benches.logic.cases", "idle_and_wake"),
    ("thocs_logic", "benches.logic.cases", "counter_capture"),
    ("thocs_logic", "benches.logic.cases", "reset_during_idle"),
    ("thocs_logic", "benches.logic.cases", "untrainable_channels"),
    ("thocs_logic", "benches.logic.reset_test", None),
    ("loop", "benches.logic.loop_test", None),
]
REQUIRED = ["reset_outputs_known", "training_and_tracking", "ramp_tracking", "untrainable_channels", "dead_channel",
            "stuck_at_zero", "stuck_at_one", "inverted_data", "loss_of_signal", "idle_and_wake", "reset_during_idle",
            "register_access", "counter_capture", "loop_against_model"]
LATCH = re.compile(r"^\s*(\d+)\s+\S*(?:dlatch|DLATCH)\S*\s*$", re.MULTILINE)
CELLS = re.compile(r"^\s*(\d+)\s+cells\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def workdir():
    target = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "logic")
    target.mkdir(parents=True, exist_ok=True)
    return target


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(entry.ru_utime + entry.ru_stime for entry in usage)


def fit_model(directory):
    """Runs the block benches that the link model is fitted on at tt in this run's folder and fits the model
    there; returns the parameter file that every case reads."""
    from benches import lane
    from thocs import spice

    corner = spice.corner_from_env("tt")
    if corner["name"] != "tt":
        raise BenchError(f"the logic is judged on the model fitted at tt, not at {corner['name']}")
    model = directory / "model"
    shutil.rmtree(model, ignore_errors=True)
    lane.fitted_model(corner, model)
    return model / "params.json"


def require(tool):
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} is not installed")


def inferred_latches(directory):
    """Latch cells that yosys infers in thocs_logic; the count is read from its stat report."""
    require("yosys")
    report = directory / "synth_stat.txt"
    report.unlink(missing_ok=True)
    files = " ".join(str(path) for path in SOURCES)
    script = f"read_slang {files} --top thocs_logic; synth -top thocs_logic; tee -o {report} stat"
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    (directory / "yosys.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not report.exists():
        raise BenchError(f"yosys failed, see {directory / 'yosys.log'}")
    text = report.read_text()
    if not CELLS.search(text):
        raise BenchError("yosys stat report has no cell count")
    return sum(int(count) for count in LATCH.findall(text))


def simulate(directory, results, params):
    """Builds each top level once in Icarus, then runs the cocotb modules on the model parameters in params, each
    once it holds a core token. Every case appends its own line to results."""
    require("iverilog")
    require("vvp")
    from concurrent.futures import ThreadPoolExecutor
    from cocotb_tools.runner import get_runner

    environment = {"LOGIC_RESULTS": str(results), "LOGIC_PARAMS": str(params), "PYTHONPATH": str(ROOT)}
    for toplevel in dict.fromkeys(toplevel for toplevel, _, _ in SIMULATIONS):
        get_runner("icarus").build(sources=SOURCES, hdl_toplevel=toplevel, build_dir=directory / f"sim_{toplevel}",
                                   always=True, timescale=("1ps", "1ps"), log_file=directory / f"build_{toplevel}.log")

    def run(entry):
        toplevel, module, case = entry
        name = case or module.rsplit(".", 1)[1]
        with cores.hold():
            get_runner("icarus").test(test_module=module, hdl_toplevel=toplevel, build_dir=directory / f"sim_{toplevel}",
                                      test_dir=directory, testcase=case, hdl_toplevel_lang="verilog", seed=1,
                                      extra_env=environment, results_xml=str(directory / f"{name}.xml"),
                                      log_file=directory / f"{name}.log")

    with cores.lent(), ThreadPoolExecutor(len(SIMULATIONS)) as pool:
        for finished in [pool.submit(run, entry) for entry in SIMULATIONS]:
            finished.result()


def parse(results):
    if not results.exists():
        raise BenchError("no case results were written")
    cases = {}
    for line in results.read_text().splitlines():
        try:
            entry = json.loads(line)
        except json.JSONDecodeError as error:
            raise BenchError(f"garbled case result {line!r}") from error
        if not isinstance(entry, dict) or "case" not in entry or "passed" not in entry:
            raise BenchError(f"case result without name or outcome: {line!r}")
        cases[entry["case"]] = entry
    return cases


def summarise(cases):
    """The figures of the bench; a required case that left no result counts as failed."""
    figures = {}
    failed = [name for name in REQUIRED if not cases.get(name, {}).get("passed", False)]
    failed += [name for name, entry in cases.items() if name not in REQUIRED and not entry["passed"]]
    figures["failed_cases"] = len(failed)
    figures["cases_run"] = sum(1 for name in cases)
    dead = cases.get("dead_channel", {})
    figures["dead_channel_failed_by_timeout"] = int(dead.get("dead_channel_failed_by_timeout", 0))
    reset = cases.get("reset_outputs_known", {})
    if "reset_unknown_outputs" not in reset:
        raise BenchError("the reset test left no count of unknown outputs")
    figures["reset_unknown_outputs"] = int(reset["reset_unknown_outputs"])
    return figures, failed


def ran_on(cases, params):
    """Checks that every case that read parameters read the file fitted in this run."""
    fitted = str(Path(params).resolve())
    others = sorted({entry["params"] for entry in cases.values() if entry.get("params")} - {fitted})
    if others:
        raise BenchError(f"cases ran on {', '.join(others)}, not on {fitted}")
    if not any(entry.get("params") == fitted for entry in cases.values()):
        raise BenchError(f"no case recorded that it ran on {fitted}")
    return fitted


def main():
    started_wall, load = time.time(), cores.Load()
    directory = workdir()
    results = directory / "cases.jsonl"
    results.unlink(missing_ok=True)
    try:
        with cores.hold():
            params = fit_model(directory)
            fit_cpu = cpu_seconds()
            latches = inferred_latches(directory)
            simulate(directory, results, params)
            cases = parse(results)
            fitted = ran_on(cases, params)
            figures, failed = summarise(cases)
    except (BenchError, OSError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 2

    print(f"model parameters: {fitted}")
    for name in REQUIRED + [name for name in cases if name not in REQUIRED]:
        entry = cases.get(name, {"passed": False, "detail": "no result"})
        print(f"case {name}: {'pass' if entry['passed'] else 'FAIL'} ({entry['detail']})")
    if failed:
        print("failed: " + ", ".join(failed))
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"inferred_latches = {latches}")
    print(f"fit_cpu_seconds = {fit_cpu:.1f}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    print(f"wall_seconds = {time.time() - started_wall:.1f}")
    for name, value in load.figures().items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
