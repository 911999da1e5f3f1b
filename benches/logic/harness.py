"""Closes each slice of rtl/thocs_logic around its own link model, with the pi's idle gate."""

import json
import math
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import Logic

from model import loop
from model.link import Link, Params

PARAMS_VARIABLE = "LOGIC_PARAMS"
SLICES = 8
WORD_PERIOD_PS = 4000
STEP_PS = WORD_PERIOD_PS // SLICES
SYSTEM_PERIOD_NS = 8

CONTROL, GAINS, OFFSET, INITIAL, CAPTURE = 0x00, 0x01, 0x02, 0x03, 0x04
SLICE_BASE = 0x10
STATUS, CODES, INTEGRATOR, ERRORS, WORDS, EARLY, LATE, INTEGRATOR_HIGH = range(8)
RESET_BIT, TRAIN_BIT, IDLE_BIT = 1, 2, 4
IDLE_SYNC_CYCLES = 2
CAPTURE_POLLS = 16


class TrainingError(RuntimeError):
    pass


class CaptureError(RuntimeError):
    pass


def circular_mean(codes):
    """Mean of codes on the 64-code circle, so a dither across the wrap from 63 to 0 averages right."""
    if not codes:
        raise TrainingError("no codes to average")
    angle = sum(complex(math.cos(2 * math.pi * code / loop.CODES), math.sin(2 * math.pi * code / loop.CODES))
                for code in codes)
    if abs(angle) < 1e-9 * len(codes):
        raise TrainingError("codes spread evenly round the circle have no mean")
    return round(math.atan2(angle.imag, angle.real) * loop.CODES / (2 * math.pi)) % loop.CODES


def load_params():
    """The model parameters that the logic bench fitted in its own run, from the file named by LOGIC_PARAMS."""
    given = os.environ.get(PARAMS_VARIABLE)
    if not given:
        raise RuntimeError(f"{PARAMS_VARIABLE} is not set; the cases run only on the model fitted in the bench's run")
    return Params.load(given), str(Path(given).resolve())


def record(result):
    """Appends one case result to the file that the runner reads."""
    target = os.environ.get("LOGIC_RESULTS")
    if not target:
        raise RuntimeError("LOGIC_RESULTS is not set")
    with open(target, "a") as handle:
        handle.write(json.dumps(result) + "\n")


def unsigned(handle):
    value = handle.value
    return int(value) if isinstance(value, Logic) else value.to_unsigned()


def binary(gray):
    """The code that a gray-coded interpolator code stands for."""
    code = 0
    while gray:
        code ^= gray
        gray >>= 1
    return code


class SliceState:
    """Bench-side state of one slice: link, model twin, clock gate and word comparison."""

    def __init__(self, index, link, registers):
        self.index = index
        self.link = link
        self.registers = dict(registers)
        self.model = None
        self.mismatches = []
        self.cycles = 0
        self.running = True
        self.idle_seen = 0
        self.wake_seen = 0
        self.missed = 0
        self.drift_ui = 0.0
        self.wakes = []
        self.meant = []
        self.codes = []
        self.transmitted = []
        self.words = []
        self.states = []
        self.data = 0
        self.edges = 0

    def word_errors(self, first_cycle, last_cycle=None):
        """Words received after first_cycle that differ from the bits sent, and the words compared."""
        sent = self.link.sent
        errors = compared = 0
        for cycle, word in self.words:
            if cycle < first_cycle or (last_cycle is not None and cycle > last_cycle):
                continue
            meant = np.concatenate([self.meant[cycle - 2], self.meant[cycle - 1]])
            if meant.max() >= sent.size:
                raise RuntimeError(f"slice {self.index}: sent stream ends before word at cycle {cycle}")
            expected = sent[meant]
            received = [(word >> bit) & 1 for bit in range(16)]
            compared += 1
            errors += received != [int(bit) for bit in expected]
        return errors, compared


class Harness:
    def __init__(self, dut, links):
        self.dut = dut
        self.registers = dict(loop.DEFAULTS)
        self.slices = [SliceState(index, link, self.registers) for index, link in enumerate(links)]
        self.step = 0
        self.clock_bits = 0
        self.internal = [dut.slices[index].bit_slice for index in range(SLICES)]

    # clocks and bus

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.ck_word.value = 0
        dut.data.value = 0
        dut.edges.value = 0
        self.system_clock = Clock(dut.clk, SYSTEM_PERIOD_NS, unit="ns")
        self.system_clock.start()
        await Timer(1, unit="ns")
        self.driver = cocotb.start_soon(self._drive())
        for _ in range(4):
            await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1

    async def stop(self):
        self.driver.cancel()
        self.system_clock.stop()
        await Timer(10, unit="ns")

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.addr.value = address
        dut.wdata.value = value & 0xFFFF
        dut.we.value = 1
        await FallingEdge(dut.clk)
        dut.we.value = 0

        # the model twins take new settings at their next reset
        if address == GAINS:
            self.registers.update(kp=value & 0xFF, ki=(value >> 8) & 0xFF)
        elif address == OFFSET:
            self.registers["offset"] = ((value & 0x3F) ^ 0x20) - 0x20
        elif address == INITIAL:
            self.registers["initial_code"] = value & 0x3F
        for state in self.slices:
            state.registers = dict(self.registers)

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.addr.value = address
        await FallingEdge(dut.clk)
        return unsigned(dut.rdata)

    async def capture(self, slices):
        """Writes the capture bits of the slices in a mask and waits for their done bits."""
        await self.write(CAPTURE, slices)
        await self.captured(slices)

    async def captured(self, slices):
        """Polls the done bits of the slices in a mask until all are set, bounded by count."""
        for _ in range(CAPTURE_POLLS):
            if await self.read(CAPTURE) & slices == slices:
                return
        raise CaptureError(f"captures {slices:#04x} not answered in {CAPTURE_POLLS} polls")

    async def read_slice(self, index, field):
        """A slice field; a counter field is captured first, so it reads the counters of now."""
        if field != STATUS:
            await self.capture(1 << index)
        return await self.read_held(index, field)

    async def read_held(self, index, field):
        """A slice field as the last capture left it."""
        return await self.read(SLICE_BASE + 8 * index + field)

    async def read_integrator(self, index):
        """The 17-bit integrator from its low field and its sign-extended high field, both of one capture."""
        low = await self.read_slice(index, INTEGRATOR)
        high = await self.read_held(index, INTEGRATOR_HIGH)
        value = (high << 16) | low
        return value - (1 << 32) if value & (1 << 31) else value

    async def status(self, index):
        value = await self.read_slice(index, STATUS)
        return value & 0x7, (value >> 4) & 0x7

    async def settle_registers(self):
        """Waits long enough for a status change to reach the registers."""
        await Timer(20 * SYSTEM_PERIOD_NS, unit="ns")

    # ck_word of every slice, one rising and one falling edge each step

    async def _drive(self):
        dut = self.dut
        while True:
            rising = self.step % SLICES
            falling = (self.step - SLICES // 2) % SLICES
            idle = unsigned(dut.idle)
            if self.step >= SLICES // 2:
                state = self.slices[falling]
                if state.running:
                    self.clock_bits &= ~(1 << falling)
                    self._cycle(state)
            state = self.slices[rising]
            if self._gate(state, idle):
                self.clock_bits |= 1 << rising
            dut.ck_word.value = self.clock_bits
            dut.data.value = sum(slice_state.data << (8 * slice_state.index) for slice_state in self.slices)
            dut.edges.value = sum(slice_state.edges << (8 * slice_state.index) for slice_state in self.slices)
            self.step += 1
            await Timer(STEP_PS, unit="ps")

    def _gate(self, state, idle):
        """The pi's clock gate: two synchroniser cycles, then whole 16-bit words missed."""
        if state.running:
            state.idle_seen = state.idle_seen + 1 if idle else 0
            if state.idle_seen > IDLE_SYNC_CYCLES:
                state.running = False
                state.missed = 1
                state.wake_seen = 0
                return False
            return True
        state.wake_seen = 0 if idle else state.wake_seen + 1
        if state.wake_seen > IDLE_SYNC_CYCLES and state.missed % 2 == 0:
            missed = state.link.idle(state.missed, state.drift_ui)
            if missed != state.missed:
                raise RuntimeError(f"link rounded {state.missed} idle cycles to {missed}")
            state.wakes.append((state.cycles, state.missed))
            state.running = True
            state.idle_seen = 0
            return True
        state.missed += 1
        return False

    def _cycle(self, state):
        """Falling edge of one slice: codes out, one link cycle, the demux word in."""
        dut = self.dut
        index = state.index
        internal = self.internal[index]
        data_code = binary((unsigned(dut.data_code) >> (6 * index)) & 0x3F)
        edge_code = binary((unsigned(dut.edge_code) >> (6 * index)) & 0x3F)
        in_reset = unsigned(internal.rst)
        start = unsigned(internal.start)
        rtl_state = unsigned(internal.state)
        cycle = state.cycles

        if state.model is None or in_reset:
            state.model = loop.Slice(**state.registers)
        model = state.model
        expected = (model.data_code, model.edge_code, model.state)
        if (data_code, edge_code, rtl_state) != expected and len(state.mismatches) < 5:
            state.mismatches.append((cycle, (data_code, edge_code, rtl_state), expected))

        if (unsigned(dut.word_valid) >> index) & 1 and not in_reset:
            state.words.append((cycle, (unsigned(dut.word) >> (16 * index)) & 0xFFFF))
        state.states.append(rtl_state)
        state.codes.append((data_code, edge_code))
        state.transmitted.append((unsigned(dut.tx_data) >> (8 * index)) & 0xFF)

        data, edge = state.link.cycle(data_code, edge_code)
        state.meant.append(np.array(state.link.meant, dtype=int))
        state.data = sum(bit << position for position, bit in enumerate(data))
        state.edges = sum(bit << position for position, bit in enumerate(edge))
        if not in_reset:
            state.model.step(data, edge, start=bool(start))
        state.cycles += 1

    # waiting, bounded by count

    async def run_cycles(self, cycles):
        await Timer(cycles * WORD_PERIOD_PS, unit="ps")

    async def until(self, condition, limit_cycles, poll_cycles=32):
        """Runs until condition() holds for the bench state, at most limit_cycles ck_word cycles."""
        for _ in range(max(1, limit_cycles // poll_cycles)):
            if condition():
                return True
            await self.run_cycles(poll_cycles)
        return condition()


def links_for(params, patterns, seeds, skews_ps, **options):
    return [Link(params, seed=seed, skew_ps=skew, pattern=pattern, **options)
            for pattern, seed, skew in zip(patterns, seeds, skews_ps)]


def first_cycle_in(states, wanted):
    positions = np.flatnonzero(np.asarray(states) == wanted)
    return int(positions[0]) if positions.size else None
