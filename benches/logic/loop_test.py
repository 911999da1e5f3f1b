import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from benches.logic.harness import WORD_PERIOD_PS, record
from model.loop import Loop

CYCLES = 3000
SEED = 7


def signed16(value):
    return value - 0x10000 if value & 0x8000 else value


async def reset(dut, kp, ki, offset, initial_code):
    dut.rst.value = 1
    dut.early_marks.value = 0
    dut.late_marks.value = 0
    dut.run.value = 0
    dut.restart.value = 0
    dut.kp.value = kp
    dut.ki.value = ki
    dut.offset.value = offset & 0x3F
    dut.initial_code.value = initial_code
    dut.edge_start.value = (initial_code + 16 + offset) & 0x3F
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst.value = 0


async def latency(dut):
    """Cycles from the cycle whose votes are presented to the first cycle whose code has moved."""
    await reset(dut, 255, 0, 0, 0)
    dut.run.value = 1
    await FallingEdge(dut.clk)
    start = dut.phase.value.to_unsigned()
    dut.early_marks.value = 0b00011111
    for cycles in range(1, 6):
        await FallingEdge(dut.clk)
        dut.early_marks.value = 0
        if dut.phase.value.to_unsigned() != start:
            return cycles
    return None


@cocotb.test()
async def loop_against_model(dut):
    """rtl/loop and model/loop.py on one seeded vote stream, every register compared every cycle."""
    Clock(dut.clk, WORD_PERIOD_PS, unit="ps").start()
    generator = random.Random(SEED)
    problems = []
    compared = 0

    for kp, ki, offset, initial_code in ((128, 16, 0, 0), (255, 255, -7, 50), (37, 3, 12, 9)):
        await reset(dut, kp, ki, offset, initial_code)
        model = Loop(kp=kp, ki=ki, offset=offset, initial_code=initial_code)
        model.reset()
        bias = 0.5
        for cycle in range(CYCLES):
            if cycle % 200 == 0:
                bias = generator.choice([0.2, 0.5, 0.8, 1.0])
            count = generator.randint(0, 8)
            early = sum(generator.random() < bias for _ in range(count))
            late = count - early
            positions = generator.sample(range(8), count)
            early_marks = sum(1 << position for position in positions[:early])
            late_marks = sum(1 << position for position in positions[early:])
            run = generator.random() > 0.05
            restart = generator.random() < 0.01
            rtl = (dut.phase.value.to_unsigned(), signed16(dut.integrator.value.to_unsigned()),
                   dut.data_code.value.to_unsigned(), dut.edge_code.value.to_unsigned())
            expected = (model.phase, model.integrator, model.data_code, model.edge_code)
            compared += 1
            if rtl != expected and len(problems) < 5:
                problems.append(f"kp {kp} ki {ki} cycle {cycle}: rtl {rtl}, model {expected}")
            dut.early_marks.value = early_marks
            dut.late_marks.value = late_marks
            dut.run.value = run
            dut.restart.value = restart
            model.update(early, late, run=run, restart=restart)
            await FallingEdge(dut.clk)

    measured = await latency(dut)
    if measured != 2:
        problems.append(f"latency {measured} cycles, the model has 2")
    detail = "; ".join(problems) or f"{compared} cycles equal, latency {measured} cycles"
    record({"case": "loop_against_model", "passed": not problems, "detail": detail, "loop_latency_cycles": measured or -1})
    assert not problems, detail
