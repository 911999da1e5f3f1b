import re
from pathlib import Path

import numpy as np
import pytest

from benches.blocks import pi
from waves import pwl

VDD = 1.8
PS = 1e-12
PERIOD = pi.PERIOD
BENCHES = Path(pi.__file__).resolve().parent.parent


# edges

def clock(t, rises, rise_width, fall_width):
    """A 50% clock whose rising and falling ramps are each a full-swing line of the given width."""
    widths = np.broadcast_to(rise_width, np.shape(rises))
    xs, ys = [t[0]], [0.0]
    for edge, width in zip(rises, widths):
        xs += [edge - width / 2, edge + width / 2]
        ys += [0.0, VDD]
        fall = edge + PERIOD / 2
        xs += [fall - fall_width / 2, fall + fall_width / 2]
        ys += [VDD, 0.0]
    return np.interp(t, xs, ys)


@pytest.mark.parametrize("rise, fall", [(60 * PS, 40 * PS), (40 * PS, 60 * PS)])
def test_edges_each_direction(rise, fall):
    t = np.arange(0, 10e-9, 1 * PS)
    v = clock(t, np.arange(0.3e-9, 9e-9, PERIOD), rise, fall)
    found_rise, found_fall = pi.slowest_edges(t, v, VDD, 1e-9)
    assert found_rise == pytest.approx(0.6 * rise, abs=0.1 * PS)
    assert found_fall == pytest.approx(0.6 * fall, abs=0.1 * PS)


@pytest.mark.parametrize("slow", [1, -1])
def test_edges_take_the_slowest(slow):
    t = np.arange(0, 10e-9, 1 * PS)
    rises = np.arange(0.3e-9, 9e-9, PERIOD)
    widths = np.full(rises.size, 50 * PS)
    widths[slow] = 90 * PS
    rise, _ = pi.slowest_edges(t, clock(t, rises, widths, 50 * PS), VDD, 1e-9)
    assert rise == pytest.approx(0.6 * 90 * PS, abs=0.1 * PS)


def test_edges_ignore_the_start():
    t = np.arange(0, 10e-9, 1 * PS)
    rises = np.arange(0.3e-9, 9e-9, PERIOD)
    widths = np.full(rises.size, 50 * PS)
    widths[0] = 200 * PS
    rise, _ = pi.slowest_edges(t, clock(t, rises, widths, 50 * PS), VDD, 1e-9)
    assert rise == pytest.approx(30 * PS, abs=0.1 * PS)


def test_edges_missing_or_short_swing():
    t = np.arange(0, 10e-9, 1 * PS)
    with pytest.raises(ValueError, match="edges after start"):
        pi.slowest_edges(t, np.zeros_like(t), VDD, 1e-9)
    half = 0.6 * clock(t, np.arange(0.3e-9, 9e-9, PERIOD), 50 * PS, 50 * PS)
    with pytest.raises(ValueError, match="20 to 80"):
        pi.slowest_edges(t, half, VDD, 1e-9)


# idle schedule and source

def test_schedule_meets_every_eighth():
    episodes = pi.idle_schedule()
    assert len(episodes) == 8
    eighths = lambda times: sorted(int(round((time % PERIOD) / PERIOD * 8)) % 8 for time in times)
    assert eighths([set_time for set_time, _ in episodes]) == list(range(8))
    assert eighths([clear_time for _, clear_time in episodes]) == list(range(8))
    for (set_time, clear_time), (next_set, _) in zip(episodes, episodes[1:]):
        assert clear_time > set_time + 3 * PERIOD
        assert next_set > clear_time + 8 * PERIOD
    holds = [clear_time - set_time for set_time, clear_time in episodes]
    assert max(holds) > 10 * PERIOD


def test_source_follows_schedule():
    episodes = [(10e-9, 14.5e-9), (24e-9, 28.25e-9)]
    text = pi.idle_source(episodes, VDD)
    body = re.search(r"pwl\(([^)]*)\)", text).group(1).split()
    times, levels = np.array(body[0::2], dtype=float), np.array(body[1::2], dtype=float)
    assert np.all(np.diff(times) > 0)
    assert np.interp(12e-9, times, levels) == pytest.approx(VDD)
    assert np.interp(20e-9, times, levels) == pytest.approx(0.0)
    assert np.interp(10e-9, times, levels) == pytest.approx(VDD / 2)
    assert np.interp(28.25e-9, times, levels) == pytest.approx(VDD / 2)
    assert "ridle sidle idle 1k" in text


def test_decks_match_the_module():
    sweep = (BENCHES / "pi.sp").read_text()
    params = dict(re.findall(r"(\w+)=([\d.]+)n", re.search(r"^\.param settle=.*$", sweep, re.M).group(0)))
    assert float(params["settle"]) * 1e-9 == pytest.approx(pi.SETTLE)
    assert float(params["step"]) * 1e-9 == pytest.approx(pi.STEP)
    stop = float(re.search(r"^tran \S+ ([\d.]+)n", sweep, re.M).group(1)) * 1e-9
    assert stop >= pi.SETTLE + (pi.CODES + 1) * pi.STEP
    idle = (BENCHES / "pi_idle.sp").read_text()
    stop = float(re.search(r"^tran \S+ ([\d.]+)n", idle, re.M).group(1)) * 1e-9
    assert stop >= pi.idle_schedule()[-1][1] + 10 * PERIOD
    assert "vidle" not in idle
    assert pi.CELLS[0] == "dff"


def test_sweep_drives_a_gray_count():
    sweep = (BENCHES / "pi.sp").read_text()
    step = pi.STEP
    for code in range(pi.CODES + 1):
        time = pi.SETTLE + (code + 0.5) * step
        pins = 0
        for bit in range(6):
            timing = r"{settle\+(\d+)\*step} 100p 100p {(\d+)\*step-100p} {(\d+)\*step}"
            delay, width, period = re.search(rf"^vcode{bit} s{bit} 0 pulse\(0 {{vdd}} {timing}\)", sweep, re.M).groups()
            phase = (time - pi.SETTLE - int(delay) * step) % (int(period) * step)
            if time > pi.SETTLE + int(delay) * step and phase < int(width) * step:
                pins |= 1 << bit
        assert pins == pi.gray(code % pi.CODES)


# idle figures

def idle_waves(missed, shift=0.0, runt=False, end=None):
    """ck that misses the given cycles after each set, ckb its complement, and the schedule."""
    episodes = pi.idle_schedule()
    end = end or episodes[-1][1] + 12 * PERIOD
    t = np.arange(0, end, 2 * PS)
    count = int((end - 1.3e-9) / PERIOD)
    rises = 0.3e-9 + PERIOD * np.arange(count)
    keep = np.ones(count, dtype=bool)
    for (set_time, _), cycles in zip(episodes, missed):
        first = int(np.ceil((set_time + 2 * PERIOD - 0.3e-9) / PERIOD))
        keep[first:first + cycles] = False
    rises = rises[keep]
    if shift:
        rises[rises > episodes[0][0] + 4 * PERIOD] += shift
    duties = np.full(rises.size, 0.5)
    if runt:
        duties[10] = 0.1
    times, levels = [], []
    for rise, duty in zip(rises, duties):
        times += [rise, rise + duty * PERIOD]
        levels += [VDD, 0.0]
    ck = pwl(t, 0.0, times, levels, 20 * PS)
    return t, ck, VDD - ck, episodes


EIGHTS = [8, 8, 8, 16, 8, 8, 8, 8]


def test_idle_whole_words():
    t, ck, ckb, episodes = idle_waves(EIGHTS)
    figures = pi.idle_figures(t, ck, ckb, VDD, PERIOD, episodes)
    assert figures == {"pi_idle_runts": 0, "pi_idle_ok": 1, "pi_idle_missed_mod8": 0.0,
                       "pi_idle_missed_min": 8.0, "pi_idle_missed_max": 16.0}


@pytest.mark.parametrize("missed, residue", [
    ([8, 8, 9, 16, 8, 8, 8, 8], 1),
    ([8, 8, 8, 16, 8, 8, 8, 7], 7),
    ([8, 9, 8, 16, 8, 3, 8, 8], 3),
    ([8, 3, 8, 16, 8, 9, 8, 8], 3),
])
def test_idle_miss_shows_largest_residue(missed, residue):
    t, ck, ckb, episodes = idle_waves(missed)
    figures = pi.idle_figures(t, ck, ckb, VDD, PERIOD, episodes)
    assert figures["pi_idle_missed_mod8"] == residue
    assert figures["pi_idle_ok"] == 1


def test_idle_not_stopped():
    t, ck, ckb, episodes = idle_waves([0] * 8)
    figures = pi.idle_figures(t, ck, ckb, VDD, PERIOD, episodes)
    assert figures["pi_idle_ok"] == 0
    assert figures["pi_idle_missed_max"] == 0


def test_idle_resumes_off_phase():
    t, ck, ckb, episodes = idle_waves(EIGHTS, shift=0.3 * PERIOD)
    assert pi.idle_figures(t, ck, ckb, VDD, PERIOD, episodes)["pi_idle_ok"] == 0


def test_idle_parked_mid_rail():
    t, ck, ckb, episodes = idle_waves(EIGHTS)
    quiet = (t > episodes[2][0] + 5 * PERIOD) & (t < episodes[2][0] + 8 * PERIOD)
    ck[quiet] = 0.4 * VDD
    assert pi.idle_figures(t, ck, ckb, VDD, PERIOD, episodes)["pi_idle_ok"] == 0


def test_idle_runt_counts():
    t, ck, ckb, episodes = idle_waves(EIGHTS, runt=True)
    assert pi.idle_figures(t, ck, ckb, VDD, PERIOD, episodes)["pi_idle_runts"] == 2


def test_idle_never_resumes():
    episodes = pi.idle_schedule()
    t, ck, ckb, _ = idle_waves(EIGHTS)
    stuck = t > episodes[-1][0] + 3 * PERIOD
    ck[stuck], ckb[stuck] = 0.0, VDD
    figures = pi.idle_figures(t, ck, ckb, VDD, PERIOD, episodes)
    assert figures["pi_idle_ok"] == 0
    assert np.isnan(figures["pi_idle_missed_mod8"])


def test_idle_bad_input():
    t, ck, ckb, episodes = idle_waves(EIGHTS)
    with pytest.raises(ValueError):
        pi.idle_figures(t, ck[:-1], ckb, VDD, PERIOD, episodes)
    with pytest.raises(ValueError, match="ends before"):
        short = t < episodes[-1][1]
        pi.idle_figures(t[short], ck[short], ckb[short], VDD, PERIOD, episodes)
    with pytest.raises(ValueError, match="never rises"):
        pi.idle_figures(t, np.zeros_like(t), ckb, VDD, PERIOD, episodes)


# missing edges in the sweep

def sweep_clock(dropped):
    t = np.arange(0, 20e-9, 2 * PS)
    rises = [rise for index, rise in enumerate(0.3e-9 + PERIOD * np.arange(19)) if index not in dropped]
    times, levels = [], []
    for rise in rises:
        times += [rise, rise + PERIOD / 2]
        levels += [VDD, 0.0]
    return t, pwl(t, 0.0, times, levels, 20 * PS)


@pytest.mark.parametrize("dropped, expected", [((), 0), ((7,), 1), ((7, 8), 2), ((4, 12), 2), ((1, 17), 0)])
def test_missing_edges(dropped, expected):
    t, ck = sweep_clock(dropped)
    assert pi.missing_edges(t, ck, VDD, 2e-9, 17e-9, PERIOD) == expected


def test_missing_edges_dead_clock():
    t = np.arange(0, 20e-9, 2 * PS)
    with pytest.raises(ValueError, match="rising edges"):
        pi.missing_edges(t, np.zeros_like(t), VDD, 2e-9, 17e-9, PERIOD)


def test_code_phases_survive_a_lost_pulse():
    from benches.blocks import pi as pi_bench
    from waves import pwl

    vdd, period, step, settle = 1.8, 1e-9, 4e-9, 2e-9
    t = np.arange(0, settle + 2 * step + 2e-9, 2e-12)
    reference = np.arange(0.3e-9, t[-1] - period, period)
    ck_i = pwl(t, 0.0, np.ravel(np.column_stack([reference, reference + period / 2])),
               np.tile([vdd, 0.0], reference.size), 20e-12)
    # step 0 at 0.85 period, step 1 at 0.9 period with its second pulse lost, two edges left
    rises = list(settle + 0.3e-9 + 0.85e-9 + period * np.arange(4))
    rises += [settle + step + 0.3e-9 + 0.9e-9 + period * index for index in (0, 2)]
    times = np.ravel(np.column_stack([rises, np.array(rises) + period / 2]))
    ck = pwl(t, 0.0, times, np.tile([vdd, 0.0], len(rises)), 20e-12)
    _, phases, _ = pi_bench.code_phases(t, ck_i, ck, vdd, settle=settle, step=step, steps=2)
    assert phases == pytest.approx([0.85e-9, 0.9e-9], abs=1e-13)
    assert pi_bench.missing_edges(t, ck, vdd, settle, settle + 2 * step, period) == 1


def _held(text, instance):
    """Node values that the .ic lines of start_state hold, by node name inside the interpolator."""
    held = {}
    for line in text.splitlines():
        if line.startswith((".ic", "+")):
            for item in line.split()[1:]:
                name, value = item.split("=")
                assert name.startswith(f"v({instance}.") and name.endswith(")")
                held[name[len(instance) + 3:-1]] = float(value)
    return held


@pytest.mark.parametrize("code, pins, steps, quadrant", [(5, [1, 1, 1, 0, 0, 0], [1, 0, 1, 0], [0, 0]),
                                                         (55, [0, 0, 1, 1, 0, 1], [0, 0, 0, 1], [1, 1]),
                                                         (40, [0, 0, 1, 1, 1, 1], [0, 0, 0, 1], [0, 1])])
def test_start_state_holds_the_code_in_the_register(code, pins, steps, quadrant):
    held = _held(pi.start_state("xrx.xpid", code, 1.8), "xrx.xpid")
    assert [held[f"q{bit}"] for bit in range(6)] == [1.8 * level for level in pins]
    assert [held[f"xfq{bit}.m"] for bit in range(6)] == [1.8 * level for level in pins]
    assert [held[f"s{bit}"] for bit in range(4)] == [1.8 * level for level in steps]
    assert [held[f"xfs{bit}.m"] for bit in range(4)] == [1.8 * level for level in steps]
    assert [held["c4"], held["c5"]] == [1.8 * level for level in quadrant]
    assert held["g"] == held["xfg.m"] == 1.8 and held["c2_p"] == 0


def test_start_state_names_its_instance_and_keeps_bias_as_nodeset():
    text = pi.start_state("xrx.xpie", 0, 1.71)
    assert text.splitlines()[0].startswith(".nodeset v(xrx.xpie.sb_p)=0.85")
    assert all("xrx.xpie." in item for line in text.splitlines() for item in line.split()[1:])


@pytest.mark.parametrize("code", [-1, 64])
def test_start_state_rejects_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        pi.start_state("xpi", code, 1.8)


def test_start_state_with_the_gate_shut():
    held = _held(pi.start_state("xpi", 0, 1.71, gate_open=False), "xpi")
    assert held["g"] == held["xfg.m"] == 0 and held["s0"] == 0 and held["c2_p"] == 0
