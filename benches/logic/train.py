#!/usr/bin/env python3
"""RTL training of one slice on the link model; the lane runs its transistors at the codes found here."""
import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import cocotb  # noqa: E402
from cocotb.clock import Clock  # noqa: E402
from cocotb.triggers import FallingEdge  # noqa: E402

from benches.logic.harness import TrainingError, binary, circular_mean  # noqa: E402
from model import loop  # noqa: E402

WORD_PERIOD_PS = 4000
TRAIN_RJ_PS = 3.0
TRACK_CYCLES = 64
LIMIT_CYCLES = 2 * 4096


@cocotb.test()
async def train_one_slice(dut):
    from model.link import Link, Params

    params = Params.load(os.environ["TRAIN_PARAMS"])
    # the reference jitter of the tracking row stays on, because a noiseless model can hold the loop
    # on its unstable point, with the data clock on the transitions, until CHECK times out
    link = Link(params, seed=int(os.environ["TRAIN_SEED"]), rj_ps=TRAIN_RJ_PS)
    dut.rst_in.value = 1
    dut.train.value = 0
    dut.kp.value = loop.DEFAULTS["kp"]
    dut.ki.value = loop.DEFAULTS["ki"]
    dut.offset.value = loop.DEFAULTS["offset"] & 0x3F
    dut.initial_code.value = loop.DEFAULTS["initial_code"]
    dut.data.value = 0
    dut.edges.value = 0
    dut.snapshot_request.value = 0
    Clock(dut.ck_word, WORD_PERIOD_PS, unit="ps").start()
    for _ in range(3):
        await FallingEdge(dut.ck_word)
    dut.rst_in.value = 0

    tracked = []
    for _ in range(LIMIT_CYCLES):
        await FallingEdge(dut.ck_word)
        data_code = binary(int(dut.data_code.value))
        edge_code = binary(int(dut.edge_code.value))
        state = int(dut.state.value)
        if state == loop.TRACK:
            tracked.append((data_code, edge_code))
            if len(tracked) > TRACK_CYCLES:
                break
        elif state == loop.FAIL:
            break
        data, edge = link.cycle(data_code, edge_code)
        dut.data.value = sum(bit << position for position, bit in enumerate(data))
        dut.edges.value = sum(bit << position for position, bit in enumerate(edge))

    words = int(dut.words.value)
    result = {"state": loop.STATE_NAMES[state], "cause": loop.CAUSE_NAMES[int(dut.cause.value)],
              "training_words": words}
    if len(tracked) > TRACK_CYCLES:
        data_code = circular_mean([data for data, _ in tracked[-TRACK_CYCLES:]])
        result["data_code"] = data_code
        result["edge_code"] = (data_code + loop.EDGE_SPACING + loop.DEFAULTS["offset"]) % loop.CODES
    Path(os.environ["TRAIN_RESULT"]).write_text(json.dumps(result))


def train(params_path, workdir, seed=1):
    """Trains one slice in Icarus on the model with these parameters and returns its codes."""
    from cocotb_tools.runner import get_runner
    from model.link import Params

    Params.load(params_path)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    target = workdir / "train_result.json"
    target.unlink(missing_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    runner = get_runner("icarus")
    build = workdir / "sim_thocs_slice"
    runner.build(sources=sources, hdl_toplevel="thocs_slice", build_dir=build, always=True,
                 timescale=("1ps", "1ps"), log_file=workdir / "train_build.log")
    environment = {"TRAIN_PARAMS": str(Path(params_path).resolve()), "TRAIN_SEED": str(int(seed)),
                   "TRAIN_RESULT": str(target), "PYTHONPATH": str(ROOT)}
    runner.test(test_module="benches.logic.train", hdl_toplevel="thocs_slice", build_dir=build,
                test_dir=workdir, seed=1, extra_env=environment, results_xml=str(workdir / "train.xml"),
                log_file=workdir / "train.log")
    if not target.exists():
        raise TrainingError(f"training left no result, see {workdir / 'train.log'}")
    result = json.loads(target.read_text())
    if result["state"] != "TRACK" or "data_code" not in result:
        raise TrainingError(f"training ended in {result['state']} ({result['cause']}) after "
                            f"{result['training_words']} words")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameters, the params.json of a benches/lane.py run folder")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "run" / "logic_train"))
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        result = train(arguments.params, arguments.workdir, arguments.seed)
    except (TrainingError, OSError, KeyError, ValueError) as error:
        print(f"training failed: {error}", file=sys.stderr)
        return 2
    for name in ("data_code", "edge_code", "training_words"):
        print(f"{name} = {result[name]}")
    print(f"state = {result['state']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
