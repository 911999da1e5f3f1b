import resource
from pathlib import Path

import numpy as np

from thocs import spice
from thocs.measure import crossings, load_wrdata, logic_levels

BENCHES = Path(__file__).resolve().parent.parent
CLOCKS = BENCHES / "quadrature_clocks.spice"
CELLS = ["dff", "pi", "sampler"]
CODES = 64
PERIOD = 1e-9
# the sweep holds each code for HOLD periods of ck and begins WARM codes ahead of code 0. Three periods read
# every ck and ckb edge within 2.0 ps of four at tt and ss, at three quarters of the cost
HOLD = 3
WARM = 3
PIN_EDGE = 100e-12

# code pin schedule, from the sweep at tt: the register's clock (clk in the cell, 164 ps ahead of ck) has its
# edge n near REGISTER_EDGE + (n - 1) PERIOD + step PERIOD / CODES, step being the code step that it runs at
REGISTER_EDGE = 887e-12
# The register edge came about 225 ps later at ss and 190 ps earlier at ff than this, so the pins change 20 ps past
# the middle of the register period. A change within PIN_GUARD of a register edge fails the sweep.
PIN_OFFSET = PERIOD / 2 + 20e-12
PIN_GUARD = 100e-12

# idle episodes: set at each eighth of the clock period, cleared at each eighth in another order
IDLE_FIRST = 18e-9
IDLE_SPACING = 14e-9
IDLE_HOLD = 4
IDLE_LONG = 3
IDLE_LONG_HOLD = 12
IDLE_EDGE = 100e-12

# the demux's clock-phase inverters and the 70 fF they drive, on the data interpolator only
DEMUX_PINS = """\
xdmxpp dmx_clk ckb vdd_samp vdd_samp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xdmxpn dmx_clk ckb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2
xdmxnp dmx_clkb ck vdd_samp vdd_samp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xdmxnn dmx_clkb ck 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2
cdmx_clk dmx_clk 0 70f
cdmx_clkb dmx_clkb 0 70f
"""
LOADS = {"data": DEMUX_PINS, "edge": ""}


def gray(code):
    """The interpolator's pin code for a code: one pin moves at each step, the wrap included."""
    return code ^ (code >> 1)


def start_levels(code, vdd, gate_open=True):
    """Levels of an interpolator's latches in a running slice holding this code, by node name inside it.

    clk is low, both ranks of the code register hold the code, the idle synchroniser and counter are at 0 and
    the gate is open or shut. The coupling caps of the cml to cmos stage start empty, both plates at half the
    supply: held on c2_p alone, a_p followed it to 0 through its feedback resistor, and the first two cycles
    were lost while it charged.
    """
    if not 0 <= code < 64:
        raise ValueError(f"code {code} is outside 0 to 63")
    quadrant = (code >> 4) & 1
    held = {"c2_p": 0.0, "c3_n": 0.0, "se_p": vdd / 2, "se_n": vdd / 2, "a_p": vdd / 2, "a_n": vdd / 2}
    for bit in range(6):
        held[f"xfq{bit}.m"] = held[f"q{bit}"] = vdd * ((gray(code) >> bit) & 1)
    for bit in range(4):
        # the second rank holds the step bits reversed in odd quadrants
        level = vdd * (((code >> bit) & 1) ^ quadrant)
        held[f"xfs{bit}.m"] = held[f"s{bit}"] = level
    for bit in (4, 5):
        held[f"xfc{bit}.m"] = held[f"c{bit}"] = vdd * ((code >> bit) & 1)
    for name in ("xfi0.m", "i0", "xfi1.m", "idq", "xfc0.m", "c0", "xfc1.m", "c1", "xfc2.m", "c2"):
        held[name] = 0.0
    held["xfg.m"] = held["g"] = vdd if gate_open else 0.0
    return held


def start_state(instance, code, vdd, gate_open=True):
    """Start-up state of one interpolator, as .ic lines that hold start_levels while the operating point is found.

    instance is the interpolator's full path in the deck (xpi, xrx.xpid). As mere nodesets the latches fell to
    their metastable midpoint at ff (clk and clkb both at 0.79 V), and held latches that disagree with the code
    let the ff operating point fail as well.
    """
    node = f"v({instance}.{{}})"
    states = [f"{node.format(name)}={value:g}" for name, value in start_levels(code, vdd, gate_open).items()]
    lines = [(".ic " if index == 0 else "+ ") + " ".join(states[index:index + 6]) for index in range(0, len(states), 6)]
    return "\n".join(lines) + "\n"


def code_changes(hold=HOLD, warm=WARM, stop=None):
    """Time and code of each change of the sweep's code pins, in a gray count of one code every hold periods.

    Count j (from 1) moves to code j - warm PIN_OFFSET after the nominal time of the register's edge hold * j,
    which still runs at the phase of count j - 1. The count starts warm codes ahead of code 0 and runs until
    stop (the end of the sweep).
    """
    if hold < 1:
        raise ValueError(f"hold {hold} is under one period")
    if not 0 < warm < CODES:
        raise ValueError(f"warm {warm} is outside 1 to {CODES - 1}")
    stop = sweep_stop(hold, warm) if stop is None else stop
    changes = []
    for count in range(1, int(stop / PERIOD) + 1):
        edge = REGISTER_EDGE + (hold * count - 1) * PERIOD + (count - 1 - warm) * PERIOD / CODES
        time = edge + PIN_OFFSET
        if time + PIN_EDGE / 2 >= stop:
            break
        changes.append((time, (count - warm) % CODES))
    return changes


def code_source(vdd, hold=HOLD, warm=WARM, stop=None):
    """PWL source and 1 kohm for each code pin: the gray code of each change, in ramps of PIN_EDGE."""
    changes = code_changes(hold, warm, stop)
    levels = {bit: vdd * ((gray(CODES - warm) >> bit) & 1) for bit in range(6)}
    points = {bit: [(0.0, levels[bit])] for bit in range(6)}
    for time, code in changes:
        for bit in range(6):
            level = vdd * ((gray(code) >> bit) & 1)
            if level != levels[bit]:
                points[bit] += [(time - PIN_EDGE / 2, levels[bit]), (time + PIN_EDGE / 2, level)]
                levels[bit] = level
    lines = []
    for bit in range(6):
        pairs = [f"{time * 1e9:.6f}n {level:g}" for time, level in points[bit]]
        lines.append(f"vcode{bit} scode{bit} 0 pwl(")
        lines += ["+ " + " ".join(pairs[first:first + 8]) for first in range(0, len(pairs), 8)]
        lines.append("+ )")
        lines.append(f"rcode{bit} scode{bit} code{bit} 1k")
    return "\n".join(lines) + "\n"


def reading_edge(step, hold=HOLD, warm=WARM):
    """Number of the counting edge (from 1) that reads code step, step 64 being code 0 after the wrap.

    The pins move to a code between edges m = hold * (warm + step) and m + 1, the register takes it on edge
    m + 1 and the weights follow on the one after. At ss they move 410 ps after a mixer crossing, and the output
    follows slowly: edge m + 3 has barely moved, m + 4 is about four fifths of the way, and m + 5 and the ckb
    edge half a period after it are settled. The next code cannot reach edge m + hold + 2 or the ckb edge
    before it.
    """
    return hold * (warm + step) + hold + 2


def sweep_stop(hold=HOLD, warm=WARM):
    """Simulated time that holds the reading edge of the last step with a period to spare."""
    return PERIOD * (reading_edge(CODES, hold, warm) + 2)


def _period(t, v, vdd):
    rising = crossings(t, v, vdd / 2, 1)
    if rising.size < 4:
        raise ValueError("ck_i has too few rising edges")
    return float(np.mean(np.diff(rising))), rising


def counting_edges(t, wave, vdd):
    """Rising and falling edges of ck or ckb, and the edges that the sweep counts.

    The sweep counts the rising edges of ck from the start. ck starts low and ckb high, and the falling edges
    of ckb are taken as ck's rising ones.
    """
    rising = crossings(t, wave, vdd / 2, 1)
    falling = crossings(t, wave, vdd / 2, -1)
    return rising, falling, falling if wave[0] > vdd / 2 else rising


def code_phases(t, ck_i, wave, vdd, hold=HOLD, warm=WARM, steps=CODES + 1):
    """Phase against ck_i (0 to one period) and duty cycle of ck or ckb at each code step of the sweep.

    Each step is read on the last rising edge up to its reading edge, which for ckb is the one half a period
    earlier. The duty cycle is taken from the low time just before that edge, whose falling edge is settled too.
    """
    period, reference = _period(t, ck_i, vdd)
    rising, falling, counting = counting_edges(t, wave, vdd)
    phases, duties = [], []
    for step in range(steps):
        number = reading_edge(step, hold, warm)
        if counting.size < number:
            raise ValueError(f"step {step}: {counting.size} counting edges, the reading edge is number {number}")
        end, before = counting[number - 1], counting[number - 2]
        read = rising[(rising > before) & (rising <= end)]
        if read.size != 1:
            raise ValueError(f"step {step}: {read.size} rising edges in the counting period before the reading edge")
        low = falling[(falling < read[0]) & (falling >= before)]
        if low.size != 1:
            raise ValueError(f"step {step}: {low.size} falling edges in the counting period before the reading edge")
        phases.append((read[0] - reference[reference <= read[0]][-1]) % period)
        duties.append(1.0 - (read[0] - low[0]) / period)
    return period, np.array(phases), np.array(duties)


def pin_conflicts(t, pins, wave, vdd, hold=HOLD, warm=WARM, steps=CODES + 1, guard=PIN_GUARD):
    """Counting edges up to the last reading edge at which a pin is between levels, a pin crosses mid-supply
    within guard, or the pins hold another code than the schedule's.

    wave is the register's clock. The pins follow time, not the clock, so an interpolator whose phase does not
    follow its code, or that loses a pulse, meets its pin changes at its register edges and is counted here.
    Raises only when the clock has too few edges to read.
    """
    _, _, counting = counting_edges(t, wave, vdd)
    last = reading_edge(steps - 1, hold, warm)
    if counting.size < last:
        raise ValueError(f"{counting.size} counting edges, {last} needed")
    edges = counting[:last]
    found = np.zeros(last, dtype=int)
    wrong = np.zeros(last, dtype=bool)
    for bit in range(6):
        levels, unsettled = logic_levels(t, pins[bit], vdd, edges)
        wrong |= unsettled
        found |= levels << bit
        changes = crossings(t, pins[bit], vdd / 2)
        if changes.size:
            wrong |= np.min(np.abs(changes[:, None] - edges[None, :]), axis=0) < guard
    expected = np.array([gray((CODES - warm + number // hold) % CODES) for number in range(last)])
    wrong |= found != expected
    return int(np.count_nonzero(wrong))


def code_figures(period, phases):
    """Delay table and linearity figures from the phase at each code, the code 0 after the wrap last."""
    if phases.size != CODES + 1:
        raise ValueError(f"{phases.size} phases, expected {CODES + 1}")
    steps = np.diff(phases)
    steps = (steps + period / 2) % period - period / 2
    steps[steps == -period / 2] = period / 2
    reversals = int(np.sum((steps <= 0) | (steps > period / 2)))
    turns = int(round(float(np.sum(steps)) / period))
    delays = phases[0] + np.concatenate(([0.0], np.cumsum(steps[:-1])))
    lsb = period / CODES
    error = delays - lsb * np.arange(CODES)
    error -= error.mean()
    degrees = 360.0 / period
    return delays, {
        "pi_codes_per_period": (CODES - reversals) / turns if turns > 0 else 0.0,
        "pi_reversals": reversals,
        "pi_inl_deg": float(np.max(np.abs(error)) * degrees),
        "pi_dnl_deg": float(np.max(np.abs(steps - lsb)) * degrees),
        "pi_step_min_ps": float(steps.min() * 1e12),
        "pi_step_max_ps": float(steps.max() * 1e12),
    }


def worst_duty_pct(duties):
    """The duty cycle furthest from half, in percent."""
    return float(duties[np.argmax(np.abs(duties - 0.5))] * 100)


def missing_edges(t, v, vdd, start, stop, period):
    """Rising edges of v missing between start and stop, counted from gaps longer than 1.5 periods."""
    rising = crossings(t, v, vdd / 2, 1)
    rising = rising[(rising > start) & (rising < stop)]
    if rising.size < 2:
        raise ValueError(f"{rising.size} rising edges between start and stop")
    gaps = np.diff(rising)
    return int(np.sum(np.round(gaps[gaps > 1.5 * period] / period) - 1))


def slowest_edges(t, v, vdd, start):
    """Slowest 20 to 80% rise and fall of v over the edges after start, in seconds."""
    result = []
    for direction in (1, -1):
        low = crossings(t, v, 0.2 * vdd, direction)
        high = crossings(t, v, 0.8 * vdd, direction)
        first, last = (low, high) if direction > 0 else (high, low)
        middle = crossings(t, v, vdd / 2, direction)
        middle = middle[middle > start]
        if middle.size < 2:
            raise ValueError(f"{middle.size} {'rising' if direction > 0 else 'falling'} edges after start")
        widths = []
        for time in middle:
            begin, end = first[first < time], last[last > time]
            if begin.size == 0 or end.size == 0:
                raise ValueError(f"edge at {time:.4e} s does not span 20 to 80%")
            widths.append(end[0] - begin[-1])
        result.append(max(widths))
    return tuple(result)


def idle_schedule(period=PERIOD):
    """Set and clear times of the idle episodes.

    Episode k sets idle k/8 of a period after a clock edge and clears it (5k + 3) mod 8 eighths after one,
    so both meet every eighth of the period once. One episode holds idle past the first count of 8.
    """
    episodes, start = [], IDLE_FIRST
    for k in range(8):
        hold = IDLE_LONG_HOLD if k == IDLE_LONG else IDLE_HOLD
        set_time = start + k / 8 * period
        clear_time = start + (hold + ((5 * k + 3) % 8) / 8) * period
        episodes.append((set_time, clear_time))
        start += IDLE_SPACING + (hold - IDLE_HOLD) * period
    return episodes


def idle_source(episodes, vdd):
    """The idle pin's source and its 1 kohm, edges of IDLE_EDGE centred on each set and clear."""
    points = ["0 0"]
    for set_time, clear_time in episodes:
        for time, before, after in ((set_time, 0.0, vdd), (clear_time, vdd, 0.0)):
            points.append(f"{time - IDLE_EDGE / 2:.5e} {before:g}")
            points.append(f"{time + IDLE_EDGE / 2:.5e} {after:g}")
    return f"vidle sidle 0 pwl({' '.join(points)})\nridle sidle idle 1k\n"


def idle_figures(t, ck, ckb, vdd, period, episodes, start=6e-9):
    """Runts on both outputs, clean stops and restarts, and the output cycles each episode missed.

    The missed count is taken between the last ck edge before the set and the last one before the next
    set, so it holds only if ck comes back on its old phase, which is checked. An episode whose count
    can't be taken leaves pi_idle_ok at 0 and the residue undefined (nan).
    """
    runts = 0
    for wave in (ck, ckb):
        edges = crossings(t, wave, vdd / 2)
        edges = edges[edges > start]
        runts += int(np.sum(np.diff(edges) < 0.4 * period))
    rising = crossings(t, ck, vdd / 2, 1)
    if rising.size == 0:
        raise ValueError("ck never rises")
    ends = [set_time for set_time, _ in episodes[1:]] + [t[-1]]
    ok, missed = True, []
    for (set_time, clear_time), end in zip(episodes, ends):
        if end <= clear_time:
            raise ValueError(f"waveform ends before the episode cleared at {clear_time:.4e} s is over")
        before = rising[(rising > set_time - 3 * period) & (rising <= set_time)]
        after = rising[(rising > clear_time) & (rising <= end)]
        if before.size < 2 or after.size < 3:
            ok = False
            missed.append(np.nan)
            continue
        inside = rising[(rising >= before[-1]) & (rising <= after[-1])]
        gaps = np.diff(inside)
        widest = int(np.argmax(gaps))
        quiet = (t > inside[widest] + period) & (t < inside[widest + 1] - period / 4)
        cycles = (after[-1] - before[-1]) / period
        regular = np.all(np.abs(np.diff(before) - period) < 0.1 * period) and np.all(
            np.abs(np.diff(after[-3:]) - period) < 0.1 * period)
        stopped = (gaps[widest] > 2.5 * period and quiet.any()
                   and ck[quiet].max() < 0.1 * vdd and ckb[quiet].min() > 0.9 * vdd)
        in_phase = abs(cycles - round(cycles)) < 0.1
        ok = ok and bool(regular and stopped and in_phase)
        missed.append(round(cycles) + 1 - inside.size)
    missed = np.array(missed, dtype=float)
    counted = missed[np.isfinite(missed)]
    return {
        "pi_idle_runts": runts,
        "pi_idle_ok": int(ok),
        "pi_idle_missed_mod8": float(np.max(missed % 8)) if counted.size == missed.size else float("nan"),
        "pi_idle_missed_min": float(counted.min()) if counted.size else float("nan"),
        "pi_idle_missed_max": float(counted.max()) if counted.size else float("nan"),
    }


def _child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _loads(workdir, load):
    if load not in LOADS:
        raise ValueError(f"load is data or edge, not {load!r}")
    loads = workdir / "loads.spice"
    loads.write_text(f"* {load} interpolator loads\n" + LOADS[load])
    return loads


def measure(corner, workdir, load="data"):
    """The code sweep: delay table, linearity, duty cycle, edges and supply of one interpolator and its loads."""
    workdir = Path(workdir).resolve()
    vdd = corner["vdd"]
    workdir.mkdir(parents=True, exist_ok=True)
    loads = _loads(workdir, load)
    source = workdir / "code_source.spice"
    source.write_text(code_source(vdd))
    # the sweep starts on its first code with the gate open, as in a running slice (a gate that starts shut opens
    # only when its counter wraps)
    start_open = workdir / "start_open.spice"
    start_open.write_text(start_state("xpi", CODES - WARM, vdd, gate_open=True))

    begin = _child_cpu_seconds()
    spice.run_bench(BENCHES / "pi.sp", CELLS, corner, workdir / "sweep", includes=[CLOCKS, loads, source, start_open],
                    params={"tstop": f"{sweep_stop():.6g}"})
    sweep_cpu = _child_cpu_seconds() - begin
    pins = [f"v(code{bit})" for bit in range(6)]
    wave = load_wrdata(workdir / "sweep" / "pi_sweep.txt",
                       ["v(ck_i)", "v(ck)", "v(ckb)", "i(vpi)", "v(xpi.clk)"] + pins)
    t = wave["time"]
    conflicts = pin_conflicts(t, [wave[pin] for pin in pins], wave["v(xpi.clk)"], vdd)
    period, phases, duties = code_phases(t, wave["v(ck_i)"], wave["v(ck)"], vdd)
    delays, figures = code_figures(period, phases)
    _, _, counting = counting_edges(t, wave["v(ck)"], vdd)
    start, stop = counting[HOLD * WARM - 1], counting[reading_edge(CODES) - 1]
    window = (t >= start) & (t <= stop)
    figures["pi_supply_ma"] = float(-np.trapezoid(wave["i(vpi)"][window], t[window])
                                    / (t[window][-1] - t[window][0]) * 1e3)
    figures["pi_duty_pct"] = worst_duty_pct(duties)
    figures["pi_missing_edges"] = missing_edges(t, wave["v(ck)"], vdd, start, stop, period)
    figures["pi_pin_conflicts"] = conflicts
    edges = [slowest_edges(t, wave[name], vdd, start) for name in ("v(ck)", "v(ckb)")]
    figures["pi_rise_ps"] = max(rise for rise, _ in edges) * 1e12
    figures["pi_fall_ps"] = max(fall for _, fall in edges) * 1e12
    figures["pi_sweep_cpu_s"] = sweep_cpu
    table = ["# code delay_ps"] + [f"{code} {delay * 1e12:.2f}" for code, delay in enumerate(delays)]
    (workdir / "pi_delay.txt").write_text("\n".join(table) + "\n")
    return figures


def measure_idle(corner, workdir, load="data"):
    """The idle episodes: runts, stops and restarts, and the output cycles missed, from code 0 with the gate shut.

    The benches run it on the data interpolator only: the edge one is the same cell, so its idle run would
    repeat the data one at twice the cost.
    """
    workdir = Path(workdir).resolve()
    vdd = corner["vdd"]
    workdir.mkdir(parents=True, exist_ok=True)
    loads = _loads(workdir, load)
    episodes = idle_schedule()
    idle = workdir / "idle_source.spice"
    idle.write_text(idle_source(episodes, vdd))
    start_shut = workdir / "start_shut.spice"
    start_shut.write_text(start_state("xpi", 0, vdd, gate_open=False))
    begin = _child_cpu_seconds()
    spice.run_bench(BENCHES / "pi_idle.sp", CELLS, corner, workdir / "idle", includes=[CLOCKS, loads, idle, start_shut])
    idle_cpu = _child_cpu_seconds() - begin
    wave = load_wrdata(workdir / "idle" / "pi_idle.txt", ["v(ck_i)", "v(ck)", "v(ckb)"])
    period, _ = _period(wave["time"], wave["v(ck_i)"], vdd)
    figures = idle_figures(wave["time"], wave["v(ck)"], wave["v(ckb)"], vdd, period, episodes)
    figures["pi_idle_cpu_s"] = idle_cpu
    return figures


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("workdir")
    parser.add_argument("--load", default="data", choices=sorted(LOADS))
    args = parser.parse_args()
    corner = spice.corner_from_env(args.corner)
    figures = measure(corner, args.workdir, args.load)
    if args.load == "data":
        figures.update(measure_idle(corner, args.workdir, args.load))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
