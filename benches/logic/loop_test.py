import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from benches.logic.harness import WORD_PERIOD_PS, record
from model.loop import Loop

WORDS = 3000
SEED = 7


def signed(value, bits):
    return value - (1 << bits) if value & (1 << (bits - 1)) else value


def gray(code):
    return code ^ (code >> 1)


def registers(dut):
    """The loop's registers as the model names them."""
    return (dut.phase.value.to_unsigned(), signed(dut.integrator.value.to_unsigned(), 17),
            dut.edge_position.value.to_unsigned(), signed(dut.carry.value.to_unsigned(), 4),
            signed(dut.proportional_low.value.to_unsigned(), 6), signed(dut.vote_held.value.to_unsigned(), 2),
            int(dut.at_ceiling.value), int(dut.at_floor.value), dut.data_gray.value.to_unsigned(),
            dut.edge_gray.value.to_unsigned())


def expected(model):
    return (model.phase, model.integrator, model.edge_position, model.carry, model.proportional_low,
            model.vote_held, int(model.at_ceiling), int(model.at_floor), gray(model.data_code),
            gray(model.edge_code))


def present(dut, early, late, word_load, run=1, restart=0):
    """Votes as the vote register holds them: early less late of each half word."""
    low = max(-8, min(8, early - late))
    dut.vote_low.value = low & 0x1F
    dut.vote_high.value = (early - late - low) & 0x1F
    dut.word_load.value = word_load
    dut.run.value = run
    dut.restart.value = restart


async def reset(dut, kp, ki, offset, initial_code):
    dut.rst.value = 1
    present(dut, 0, 0, 0, run=0)
    dut.kp.value = kp
    dut.ki.value = ki
    dut.initial_code.value = initial_code
    dut.edge_start.value = (initial_code + 16 + offset) & 0x3F
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst.value = 0


async def latency(dut):
    """ck_word cycles from votes presented on a word_load cycle to the first cycle whose code has moved."""
    await reset(dut, 255, 0, 0, 0)
    present(dut, 0, 0, 1)
    await FallingEdge(dut.clk)
    present(dut, 0, 0, 0)
    await FallingEdge(dut.clk)
    start = dut.phase.value.to_unsigned()
    present(dut, 12, 3, 1)
    for cycles in range(1, 6):
        await FallingEdge(dut.clk)
        present(dut, 0, 0, cycles % 2 == 0)
        if dut.phase.value.to_unsigned() != start:
            return cycles
    return None


@cocotb.test()
async def loop_against_model(dut):
    """rtl/loop and model/loop.py on one seeded vote stream, every register compared every ck_word cycle."""
    Clock(dut.clk, WORD_PERIOD_PS, unit="ps").start()
    generator = random.Random(SEED)
    problems = []
    compared = 0

    for kp, ki, offset, initial_code in ((128, 64, 0, 0), (255, 255, -7, 50), (37, 3, 12, 9)):
        await reset(dut, kp, ki, offset, initial_code)
        model = Loop(kp=kp, ki=ki, offset=offset, initial_code=initial_code)
        model.reset()
        bias = 0.5
        for word in range(WORDS):
            if word % 200 == 0:
                bias = generator.choice([0.0, 0.2, 0.5, 0.8, 1.0])
            count = generator.randint(0, 16)
            early = sum(generator.random() < bias for _ in range(count))
            late = count - early
            run = generator.random() > 0.05
            restart = generator.random() < 0.01

            # the word_load cycle, then the cycle between words, in which every register must hold
            for word_load in (1, 0):
                compared += 1
                if registers(dut) != expected(model) and len(problems) < 5:
                    problems.append(f"kp {kp} ki {ki} word {word} word_load {1 - word_load}: "
                                    f"rtl {registers(dut)}, model {expected(model)}")
                if word_load:
                    present(dut, early, late, 1, run, restart)
                    model.update(early, late, run=run, restart=restart)
                else:
                    present(dut, late, early, 0, not run, not restart)
                await FallingEdge(dut.clk)

    measured = await latency(dut)
    if measured != 1:
        problems.append(f"latency {measured} cycles from the vote register to the code, the model has 1")
    detail = "; ".join(problems) or f"{compared} cycles equal, latency {measured} cycle"
    record({"case": "loop_against_model", "passed": not problems, "detail": detail,
            "loop_latency_cycles": measured or -1})
    assert not problems, detail
