import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from benches.logic.harness import SLICES, SYSTEM_PERIOD_NS, WORD_PERIOD_PS, record

OUTPUTS = ["rdata", "idle", "data_code", "edge_code", "tx_data", "word", "edge_word", "word_valid"]
ADDRESSES = list(range(0x05)) + list(range(0x10, 0x10 + 8 * SLICES))


def unknown_bits(value):
    return sum(1 for bit in str(value) if bit not in "01")


async def word_clocks(dut, cycles):
    for _ in range(cycles):
        dut.ck_word.value = 0xFF
        await Timer(WORD_PERIOD_PS // 2, unit="ps")
        dut.ck_word.value = 0
        await Timer(WORD_PERIOD_PS // 2, unit="ps")


@cocotb.test()
async def outputs_known_after_reset(dut):
    """Every output bit and every register is 0 or 1 once reset has been applied and released."""
    dut.rst_n.value = 0
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.ck_word.value = 0
    dut.data.value = 0
    dut.edges.value = 0
    clock = Clock(dut.clk, SYSTEM_PERIOD_NS, unit="ns")
    clock.start()
    words = cocotb.start_soon(word_clocks(dut, 400))
    for _ in range(5):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(20):
        await RisingEdge(dut.clk)
    await Timer(1, unit="ns")

    unknown = {name: unknown_bits(getattr(dut, name).value) for name in OUTPUTS}
    for address in ADDRESSES:
        await FallingEdge(dut.clk)
        dut.addr.value = address
        await FallingEdge(dut.clk)
        count = unknown_bits(dut.rdata.value)
        if count:
            unknown[f"rdata at {address:#04x}"] = count
    words.cancel()
    clock.stop()

    total = sum(unknown.values())
    detail = ", ".join(f"{name} {count}" for name, count in unknown.items() if count) or "all outputs known"
    record({"case": "reset_outputs_known", "passed": total == 0, "detail": detail,
            "reset_unknown_outputs": total})
    assert total == 0, detail
