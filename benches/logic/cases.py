import json
import logging
import os
import traceback
from pathlib import Path

import cocotb

from benches.logic import harness
from benches.logic.harness import (CONTROL, ERRORS, GAINS, IDLE_BIT, INITIAL, OFFSET, RESET_BIT, SLICES, TRAIN_BIT,
                                   WORDS, Harness, links_for, load_params, record)
from model import loop
from model.link import Link

SKEWS_PS = [0, 65, 130, 190, 250, 310, 375, 440]
TRACK_LIMIT_CYCLES = 2 * 4096
TRACKING_WORDS = 256
WAKE_WORDS = 64
IDLE_CYCLES = 100
DRIFT_UI = 0.25
DRIFT_TOLERANCE_CODES = 3


async def run_case(dut, name, body):
    """Runs one case and records it; an exception is a failed case with its reason."""
    source = None
    try:
        params, source = load_params()
        passed, detail, figures = await body(dut, params)
    except Exception as error:
        passed, detail, figures = False, f"{type(error).__name__}: {error}", {}
        logging.getLogger("cocotb.logic").error(traceback.format_exc())
    record({"case": name, "passed": bool(passed), "detail": detail, "params": source, **figures})
    assert passed, detail


def mismatches(bench):
    return {state.index: state.mismatches[0] for state in bench.slices if state.mismatches}


async def train_all(bench, indices=None):
    """Runs until every listed slice reads TRACK, bounded by the training limit."""
    indices = range(SLICES) if indices is None else indices
    return await bench.until(lambda: all(bench.slices[i].states and bench.slices[i].states[-1] == loop.TRACK
                                         for i in indices), TRACK_LIMIT_CYCLES)


def tracking_errors(bench, state):
    """Word errors from the first word in TRACK to now, and the words compared."""
    first = harness.first_cycle_in(state.states, loop.TRACK)
    if first is None:
        return None, 0
    return state.word_errors(first)


# training and tracking on eight slices

def write_training_trace(bench):
    """States and codes of every slice at each ck_word cycle, beside the case results, for the datasheet plot."""
    path = Path(os.environ["LOGIC_RESULTS"]).with_name("training_trace.json")
    slices = [{"index": state.index, "states": state.states, "data_codes": [data for data, _ in state.codes],
               "edge_codes": [edge for _, edge in state.codes]} for state in bench.slices]
    path.write_text(json.dumps({"word_period_ns": harness.WORD_PERIOD_PS / 1000,
                                "state_names": loop.STATE_NAMES, "slices": slices}))


async def train_track(dut, params):
    links = links_for(params, ["prbs7"] * SLICES, range(1, SLICES + 1), SKEWS_PS)
    bench = Harness(dut, links)
    await bench.start()
    trained = await train_all(bench)
    await bench.run_cycles(2 * TRACKING_WORDS)
    await bench.settle_registers()

    problems = []
    training_words = []
    for state in bench.slices:
        status = await bench.status(state.index)
        words = await bench.read_slice(state.index, WORDS)
        errors = await bench.read_slice(state.index, ERRORS)
        word_errors, compared = tracking_errors(bench, state)
        training_words.append(words)
        if status != (loop.TRACK, loop.CAUSE_NONE):
            problems.append(f"slice {state.index} status {status}")
        if errors or word_errors or compared < TRACKING_WORDS:
            problems.append(f"slice {state.index}: checker {errors}, words {word_errors} wrong of {compared}")
        if words > 4096:
            problems.append(f"slice {state.index} trained in {words} words")
    if mismatches(bench):
        problems.append(f"model twin differs (cycle, rtl, model): {mismatches(bench)}")
    await bench.stop()
    write_training_trace(bench)
    figures = {"training_words_max": max(training_words)}
    return trained and not problems, "; ".join(problems) or f"training words {training_words}", figures


@cocotb.test()
async def training_and_tracking(dut):
    await run_case(dut, "training_and_tracking", train_track)


# tracking a frequency offset with sinusoidal jitter

RAMP_PPM = [200, -200, 100, -100, 200, -200, 100, -100]
RAMP_WORDS = 1024
JITTERED = [False] * 4 + [True] * 4
SJ_UIPP = 0.3
SJ_MHZ = 2.0
RJ_PS = 3.0
INTEGRATOR_PER_PPM = 1e-6 * loop.WORD_BITS * 32 * 2 ** loop.PHASE_FRACTION

# the integrator settles with a time constant of about 512 words (kp << 8 over ki), so by
# the end of the run it holds about three quarters of the ramp; sinusoidal jitter swings it by
# several hundred, so it is judged only on the slices without
INTEGRATOR_SHARE = (0.55, 1.35)


async def ramp_track(dut, params):
    links = [Link(params, seed=41 + index, skew_ps=SKEWS_PS[index], ppm=ppm, sj_uipp=SJ_UIPP if jittered else 0.0,
                  sj_mhz=SJ_MHZ, rj_ps=RJ_PS) for index, (ppm, jittered) in enumerate(zip(RAMP_PPM, JITTERED))]
    bench = Harness(dut, links)
    await bench.start()
    trained = await train_all(bench)
    await bench.run_cycles(2 * RAMP_WORDS)
    await bench.settle_registers()

    problems = []
    integrators = []
    for state, ppm in zip(bench.slices, RAMP_PPM):
        word_errors, compared = tracking_errors(bench, state)
        value = await bench.read_integrator(state.index)
        integrators.append(value)
        ramp = -ppm * INTEGRATOR_PER_PPM
        if not JITTERED[state.index] and not INTEGRATOR_SHARE[0] <= value / ramp <= INTEGRATOR_SHARE[1]:
            problems.append(f"slice {state.index} integrator {value} at {ppm} ppm, ramp {ramp:.0f}")
        if word_errors or compared < RAMP_WORDS:
            problems.append(f"slice {state.index}: {word_errors} wrong of {compared} words at {ppm} ppm")
        if state.states[-1] != loop.TRACK:
            problems.append(f"slice {state.index} left TRACK at {ppm} ppm")
    if mismatches(bench):
        problems.append(f"model twin differs: {mismatches(bench)}")
    await bench.stop()
    shares = [round(value / (-ppm * INTEGRATOR_PER_PPM), 2) for value, ppm in zip(integrators, RAMP_PPM)]
    return trained and not problems, "; ".join(problems) or f"integrator over ramp {shares}", {}


@cocotb.test()
async def ramp_tracking(dut):
    await run_case(dut, "ramp_tracking", ramp_track)


# channels that can't be trained

def dead_seeds(params, count=2, limit=64):
    """Seeds whose dead comparator rests low and high, in that order."""
    found = {}
    for seed in range(1, limit):
        level = Link(params, seed=seed, pattern="dead").dead_level
        found.setdefault(level, seed)
        if len(found) == 2:
            return [found[0], found[1]][:count]
    raise RuntimeError("no seed rests the dead comparator at both levels")


FAULTY = ["dead", "dead", "zeros", "ones", "inverted", "inverted", "prbs7", "prbs7"]
EXPECTED = {
    "dead": (loop.CAUSE_NO_VOTES, "dead_channel"),
    "zeros": (loop.CAUSE_NO_VOTES, "stuck_at_zero"),
    "ones": (loop.CAUSE_NO_VOTES, "stuck_at_one"),
    "inverted": (loop.CAUSE_ERRORS, "inverted_data"),
}
LOST_SLICE = 7
# A quiet word reaches the sequencer three words after it is paired (word register, marks, counts), and the
# signal can stop in the middle of a word or leave one transition at the boundary with the last good word.
LOS_PIPELINE_CYCLES = 10
fault_outcome = {}


async def faulty_channels(dut, params):
    seeds = dead_seeds(params) + [3, 4, 5, 6, 7, 8]
    links = links_for(params, FAULTY, seeds, SKEWS_PS)
    bench = Harness(dut, links)
    await bench.start()
    faulty = [index for index, pattern in enumerate(FAULTY) if pattern != "prbs7"]
    limit = 2 * (loop.SETTLE_WORDS + loop.ACQUIRE_WORDS + loop.CHECK_WORDS + 64)

    # the last good slice loses its signal once tracking
    lost = bench.slices[LOST_SLICE]
    if await train_all(bench, [LOST_SLICE]):
        lost.link = Link(params, seed=LOST_SLICE + 1, pattern="dead")
        lost_at = lost.cycles
    else:
        lost_at = None
    await bench.until(lambda: all(bench.slices[i].states and bench.slices[i].states[-1] == loop.FAIL
                                  for i in faulty + [LOST_SLICE]), limit)
    await bench.settle_registers()

    outcomes = {}
    state, cause = await bench.status(LOST_SLICE)
    failed_at = harness.first_cycle_in(lost.states, loop.FAIL)
    quiet = None if lost_at is None or failed_at is None else failed_at - lost_at
    ok = (state, cause) == (loop.FAIL, loop.CAUSE_LOSS_OF_SIGNAL) and quiet is not None and (
        2 * loop.LOS_WORDS <= quiet <= 2 * loop.LOS_WORDS + LOS_PIPELINE_CYCLES)
    detail = (f"slice {LOST_SLICE} dead while tracking: {loop.STATE_NAMES.get(state)}, cause "
              f"{loop.CAUSE_NAMES.get(cause)}, {quiet} cycles after the signal stopped")
    outcomes["loss_of_signal"] = [(ok, detail)]
    for index, pattern in enumerate(FAULTY):
        if index == LOST_SLICE:
            continue
        state, cause = await bench.status(index)
        words = await bench.read_slice(index, WORDS)
        if pattern == "prbs7":
            ok = state == loop.TRACK
            detail = f"slice {index} prbs7 beside the faults: {loop.STATE_NAMES.get(state)}"
            outcomes.setdefault("neighbours", []).append((ok, detail))
            continue
        cause_wanted, case = EXPECTED[pattern]
        if pattern == "inverted":
            timed_out = loop.SETTLE_WORDS + loop.CHECK_WORDS <= words <= (loop.SETTLE_WORDS + loop.ACQUIRE_WORDS
                                                                           + loop.CHECK_WORDS)
        else:
            timed_out = words == loop.SETTLE_WORDS + loop.ACQUIRE_WORDS
        ok = state == loop.FAIL and cause == cause_wanted and timed_out
        detail = (f"slice {index} {pattern}: {loop.STATE_NAMES.get(state)}, cause "
                  f"{loop.CAUSE_NAMES.get(cause)}, {words} words")
        outcomes.setdefault(case, []).append((ok, detail))
    twin = mismatches(bench)
    await bench.stop()
    if twin:
        outcomes.setdefault("neighbours", []).append((False, f"model twin differs: {twin}"))
    fault_outcome.update(outcomes)
    passed = all(ok for results in outcomes.values() for ok, _ in results)
    return passed, "; ".join(detail for results in outcomes.values() for _, detail in results), {}


@cocotb.test()
async def untrainable_channels(dut):
    """Dead, stuck and inverted channels beside a good one and one that dies while tracking."""
    try:
        await run_case(dut, "untrainable_channels", faulty_channels)
    finally:
        for case in ("dead_channel", "stuck_at_zero", "stuck_at_one", "inverted_data", "loss_of_signal"):
            results = fault_outcome.get(case, [(False, "case did not run")])
            record({"case": case, "passed": all(ok for ok, _ in results),
                    "detail": "; ".join(detail for _, detail in results),
                    **({"dead_channel_failed_by_timeout": int(all(ok for ok, _ in results))}
                       if case == "dead_channel" else {})})


# idle with ck_word stopped, then wake

async def enter_idle(bench, control=IDLE_BIT):
    await bench.write(CONTROL, control)
    stopped = await bench.until(lambda: not any(state.running for state in bench.slices), 64, poll_cycles=4)
    if not stopped:
        raise RuntimeError("ck_word did not stop after idle")


async def leave_idle(bench):
    await bench.write(CONTROL, 0)
    woke = await bench.until(lambda: all(state.running for state in bench.slices), 64, poll_cycles=4)
    if not woke:
        raise RuntimeError("ck_word did not restart after idle")


def port_codes(dut, index):
    data_code = harness.binary(harness.unsigned(dut.data_code) >> (6 * index) & 0x3F)
    return data_code, harness.binary(harness.unsigned(dut.edge_code) >> (6 * index) & 0x3F)


async def idle_wake(dut, params):
    links = links_for(params, ["prbs7"] * SLICES, range(11, 11 + SLICES), SKEWS_PS)
    bench = Harness(dut, links)
    for state in bench.slices:
        state.drift_ui = DRIFT_UI if state.index % 2 == 0 else -DRIFT_UI
    await bench.start()
    if not await train_all(bench):
        raise RuntimeError("slices did not reach TRACK before idle")
    await bench.run_cycles(2 * 64)
    await enter_idle(bench)
    stopped = [state.codes[-1] for state in bench.slices]
    await bench.run_cycles(IDLE_CYCLES)
    held = [port_codes(dut, index) for index in range(SLICES)]
    await leave_idle(bench)
    await bench.run_cycles(2 * (WAKE_WORDS + TRACKING_WORDS))
    await bench.settle_registers()

    problems = []
    early_errors = []
    shifts = []
    if held != stopped:
        problems.append(f"codes moved during idle: {stopped} before, {held} at the end")
    for state in bench.slices:
        if len(state.wakes) != 1:
            problems.append(f"slice {state.index} woke {len(state.wakes)} times")
            continue
        wake = state.wakes[0][0]
        if any(value != loop.TRACK for value in state.states[wake:]):
            problems.append(f"slice {state.index} left TRACK after wake")
        errors, compared = state.word_errors(wake + 2 * WAKE_WORDS)
        if errors or compared < TRACKING_WORDS:
            problems.append(f"slice {state.index}: {errors} wrong of {compared} words from word {WAKE_WORDS}")
        early_errors.append(state.word_errors(wake, wake + 2 * WAKE_WORDS - 1)[0])
        before = harness.circular_mean([data for data, _ in state.codes[wake - 64:wake]])
        after = harness.circular_mean([data for data, _ in state.codes[wake + 2 * WAKE_WORDS:][:64]])
        moved = (after - before + 32) % 64 - 32
        expected = round(state.drift_ui * 32)
        shifts.append(moved)
        if abs(moved - expected) > DRIFT_TOLERANCE_CODES:
            problems.append(f"slice {state.index} moved {moved} codes after {state.drift_ui} UI of drift")
    if mismatches(bench):
        problems.append(f"model twin differs: {mismatches(bench)}")
    await bench.stop()
    missed = [state.wakes[0][1] for state in bench.slices if state.wakes]
    detail = "; ".join(problems) or (f"missed cycles {missed}, codes moved {shifts}, "
                                     f"wrong words before word 64 {early_errors}")
    return not problems, detail, {}


@cocotb.test()
async def idle_and_wake(dut):
    await run_case(dut, "idle_and_wake", idle_wake)


async def reset_idle(dut, params):
    links = links_for(params, ["prbs7"] * SLICES, range(21, 21 + SLICES), SKEWS_PS)
    bench = Harness(dut, links)
    await bench.start()
    if not await train_all(bench):
        raise RuntimeError("slices did not reach TRACK before idle")
    await enter_idle(bench)
    await bench.write(CONTROL, IDLE_BIT | RESET_BIT)
    await bench.settle_registers()

    problems = []
    for index in range(SLICES):
        if await bench.status(index) != (loop.SETTLE, loop.CAUSE_NONE):
            problems.append(f"slice {index} not in SETTLE while reset in idle")
    if harness.unsigned(dut.data_code) != 0:
        problems.append("data codes not cleared by reset in idle")
    await bench.write(CONTROL, IDLE_BIT)
    await bench.run_cycles(8)
    if any(harness.unsigned(bench.internal[index].rst) != 1 for index in range(SLICES)):
        problems.append("a slice left reset without ck_word")
    await leave_idle(bench)
    trained = await train_all(bench)
    await bench.run_cycles(2 * TRACKING_WORDS)
    await bench.settle_registers()
    for state in bench.slices:
        wake = state.wakes[0][0] if state.wakes else 0
        first = harness.first_cycle_in(state.states[wake:], loop.TRACK)
        if first is None:
            problems.append(f"slice {state.index} did not train again")
            continue
        errors, compared = state.word_errors(wake + first)
        checker = await bench.read_slice(state.index, ERRORS)
        if errors or checker or compared < TRACKING_WORDS:
            problems.append(f"slice {state.index}: {errors} wrong of {compared} words, checker {checker}")
    if mismatches(bench):
        problems.append(f"model twin differs: {mismatches(bench)}")
    await bench.stop()
    return trained and not problems, "; ".join(problems) or "retrained after reset in idle", {}


@cocotb.test()
async def reset_during_idle(dut):
    await run_case(dut, "reset_during_idle", reset_idle)


# register writes and reads

async def registers(dut, params):
    links = links_for(params, ["prbs7"] * SLICES, range(31, 31 + SLICES), SKEWS_PS)
    bench = Harness(dut, links)
    await bench.start()
    problems = []

    defaults = {CONTROL: 0, GAINS: (loop.DEFAULTS["ki"] << 8) | loop.DEFAULTS["kp"], OFFSET: 0, INITIAL: 0}
    for address, value in defaults.items():
        if (read := await bench.read(address)) != value:
            problems.append(f"reset value at {address:#04x} is {read:#06x}, not {value:#06x}")

    await bench.write(CONTROL, RESET_BIT)
    await bench.write(GAINS, (24 << 8) | 96)
    await bench.write(OFFSET, -3)
    await bench.write(INITIAL, 12)
    await bench.write(harness.SLICE_BASE + harness.CODES, 0xFFFF)
    for address, value in {GAINS: (24 << 8) | 96, OFFSET: 0x3D, INITIAL: 12, CONTROL: RESET_BIT}.items():
        if (read := await bench.read(address)) != value:
            problems.append(f"read {read:#06x} at {address:#04x} after writing {value:#06x}")
    if (read := await bench.read(0xFF)) != 0:
        problems.append(f"unmapped address reads {read:#06x}")
    await bench.write(CONTROL, 0)
    await bench.run_cycles(16)
    await bench.settle_registers()

    # every slice captured at once, within SETTLE
    await bench.capture((1 << SLICES) - 1)
    codes = [await bench.read_held(index, harness.CODES) for index in range(SLICES)]
    if any(code != (25 << 8) | 12 for code in codes):
        problems.append(f"codes in SETTLE read {[hex(code) for code in codes]}, not data 12 and edge 25")

    # the transmitter's PRBS7 passes the checker
    checker = loop.Prbs7Checker()
    transmitted = bench.slices[0].transmitted[-12:]
    bits = [(byte >> bit) & 1 for byte in transmitted for bit in range(8)]
    checker.check(bits[:16])
    errors, transitions = checker.check(bits[16:])
    if errors or not 30 <= transitions <= 50:
        problems.append(f"transmit PRBS7: {errors} errors, {transitions} transitions in 80 bits")

    # train start from the register
    if not await train_all(bench):
        problems.append("slices did not reach TRACK with the written gains")
    await bench.write(CONTROL, TRAIN_BIT)
    await bench.settle_registers()
    restarted = [await bench.status(index) for index in range(SLICES)]
    if any(state != loop.SETTLE for state, _ in restarted):
        problems.append(f"train start left states {restarted}")
    await bench.write(CONTROL, 0)
    if not await train_all(bench):
        problems.append("slices did not train again after train start")
    integrators = [await bench.read_integrator(index) for index in range(SLICES)]
    if any(abs(value) > loop.INTEGRATOR_LIMIT for value in integrators):
        problems.append(f"integrators {integrators} beyond 1000 ppm")
    early = [await bench.read_slice(index, harness.EARLY) for index in range(SLICES)]
    late = [await bench.read_slice(index, harness.LATE) for index in range(SLICES)]
    if not all(early) or not all(late):
        problems.append(f"vote counts early {early} late {late}")
    if mismatches(bench):
        problems.append(f"model twin differs: {mismatches(bench)}")
    for address, value in defaults.items():
        await bench.write(address, value)
    await bench.stop()
    return not problems, "; ".join(problems) or "registers, codes, transmit PRBS7 and train start", {}


@cocotb.test()
async def register_access(dut):
    await run_case(dut, "register_access", registers)



# counters held between captures

HELD_SLICE = 3
NEIGHBOUR_SLICE = 5
HOLD_ROUNDS = 8
HOLD_CYCLES = 64
COUNTER_FIELDS = {"codes": harness.CODES, "integrator": harness.INTEGRATOR, "errors": ERRORS, "words": WORDS,
                  "early": harness.EARLY, "late": harness.LATE}


async def held_counters(bench, index):
    return {name: await bench.read_held(index, field) for name, field in COUNTER_FIELDS.items()}


def live_votes(bench, index):
    internal = bench.internal[index]
    return harness.unsigned(internal.early_total) + harness.unsigned(internal.late_total)


async def captures(dut, params):
    links = links_for(params, ["prbs7"] * SLICES, range(51, 51 + SLICES), SKEWS_PS)
    bench = Harness(dut, links)
    await bench.start()
    every = (1 << SLICES) - 1
    problems = []
    if (done := await bench.read(harness.CAPTURE)) != every:
        problems.append(f"done bits {done:#04x} after reset")
    if not await train_all(bench):
        raise RuntimeError("slices did not reach TRACK before the captures")

    # a capture is pending until the slice has answered
    await bench.write(harness.CAPTURE, 1 << HELD_SLICE)
    if (done := await bench.read(harness.CAPTURE)) != every & ~(1 << HELD_SLICE):
        problems.append(f"done bits {done:#04x} just after the capture of slice {HELD_SLICE}")
    await bench.captured(1 << HELD_SLICE)
    first = await held_counters(bench, HELD_SLICE)

    # the copy holds while the counters run and a neighbour is captured
    votes_before = live_votes(bench, HELD_SLICE)
    changed = []
    for _ in range(HOLD_ROUNDS):
        await bench.run_cycles(HOLD_CYCLES)
        await bench.capture(1 << NEIGHBOUR_SLICE)
        read = await held_counters(bench, HELD_SLICE)
        changed += [f"{name} {first[name]:#06x} to {read[name]:#06x}" for name in read if read[name] != first[name]]
    votes_after = live_votes(bench, HELD_SLICE)
    if changed:
        problems.append(f"slice {HELD_SLICE} copy changed without a capture: {', '.join(changed[:4])}")
    if votes_after <= votes_before:
        problems.append(f"slice {HELD_SLICE} votes did not run during the hold ({votes_before} to {votes_after})")

    # a second capture of every slice takes the counters of now
    await bench.capture(every)
    second = await held_counters(bench, HELD_SLICE)
    if second["early"] + second["late"] <= first["early"] + first["late"]:
        problems.append(f"slice {HELD_SLICE} vote totals did not grow between captures "
                        f"({first['early']}, {first['late']} to {second['early']}, {second['late']})")
    if second["words"] != first["words"]:
        problems.append(f"slice {HELD_SLICE} training words moved in TRACK ({first['words']} to {second['words']})")
    if (done := await bench.read(harness.CAPTURE)) != every:
        problems.append(f"done bits {done:#04x} after the capture of every slice")
    if mismatches(bench):
        problems.append(f"model twin differs: {mismatches(bench)}")
    await bench.stop()
    reads = (HOLD_ROUNDS + 1) * len(COUNTER_FIELDS)
    detail = "; ".join(problems) or (
        f"{reads} reads held over {HOLD_ROUNDS * HOLD_CYCLES} ck_word cycles, vote totals "
        f"{first['early'] + first['late']} then {second['early'] + second['late']}")
    return not problems, detail, {}


@cocotb.test()
async def counter_capture(dut):
    await run_case(dut, "counter_capture", captures)
