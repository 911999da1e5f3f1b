import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.blocks import pi
from thocs.measure import crossings, load_wrdata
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
    assert re.search(r"^\.csparam tstop=\{tstop\}$", sweep, re.M)
    assert re.search(r"^tran \S+ \$&tstop ", sweep, re.M)
    assert "vcode" not in sweep and "pulse" not in sweep.split("* idle held low")[1]
    saved = re.search(r"^wrdata pi_sweep.txt (.*)$", sweep, re.M).group(1).split()
    assert saved[:3] == ["v(ck_i)", "v(ck)", "v(ckb)"] and all(f"v(code{bit})" in saved for bit in range(6))
    assert "v(xpi.clk)" in saved
    idle = (BENCHES / "pi_idle.sp").read_text()
    stop = float(re.search(r"^tran \S+ ([\d.]+)n", idle, re.M).group(1)) * 1e-9
    assert stop >= pi.idle_schedule()[-1][1] + 10 * PERIOD
    assert "vidle" not in idle
    assert pi.CELLS[0] == "dff"


def test_reading_edges():
    assert pi.reading_edge(0, hold=2, warm=3) == 10
    assert pi.reading_edge(64, hold=2, warm=3) == 138
    assert pi.reading_edge(1, hold=4, warm=3) - pi.reading_edge(0, hold=4, warm=3) == 4
    assert pi.sweep_stop(hold=2, warm=3) == pytest.approx(140e-9)
    assert pi.sweep_stop(hold=3, warm=3) == pytest.approx(208e-9)
    assert pi.sweep_stop() == pytest.approx(208e-9)


@pytest.mark.parametrize("hold, warm", [(0, 3), (-1, 3), (2, 0), (2, 64)])
def test_source_rejects_a_bad_schedule(hold, warm):
    with pytest.raises(ValueError):
        pi.code_source(VDD, hold, warm)


def test_changes_known_answer():
    changes = pi.code_changes(hold=4, warm=3)
    times = np.array([time for time, _ in changes])
    assert [code for _, code in changes[:5]] == [62, 63, 0, 1, 2]
    assert [code for _, code in changes[-3:]] == [63, 0, 1]
    assert len(changes) == 68
    # count 3 (code 0) comes after edge 12, which runs at code 63, one lsb ahead of code 0
    assert times[2] - pi.REGISTER_EDGE - pi.PIN_OFFSET == pytest.approx(11e-9 - 15.625 * PS, abs=0.01 * PS)
    assert np.diff(times) == pytest.approx(4 * PERIOD + PERIOD / 64, abs=0.01 * PS)
    assert times[-1] < pi.sweep_stop(hold=4, warm=3)
    default = np.array([time for time, _ in pi.code_changes()])
    assert np.diff(default) == pytest.approx(pi.HOLD * PERIOD + PERIOD / 64, abs=0.01 * PS)
    assert default[-1] < pi.sweep_stop()
    short = pi.code_changes(hold=2, warm=3, stop=20e-9)
    assert len(short) == 9 and short[1][1] == 63
    assert short[1][0] - short[0][0] == pytest.approx(2 * PERIOD + PERIOD / 64, abs=0.01 * PS)


def test_changes_sit_near_half_a_period_from_the_register_edges():
    numbers = np.arange(1, 300)
    for count, (time, _) in enumerate(pi.code_changes(), start=1):
        edges = pi.REGISTER_EDGE + (numbers - 1) * PERIOD + (count - 1 - pi.WARM) * PERIOD / pi.CODES
        before, after = time - edges[edges < time][-1], edges[edges > time][0] - time
        assert before == pytest.approx(PERIOD / 2 + 20 * PS, abs=0.01 * PS)
        assert after == pytest.approx(PERIOD / 2 - 20 * PS, abs=0.01 * PS)
        assert np.searchsorted(edges, time) == pi.HOLD * count


def _source_points(text):
    points = {}
    for name, body in re.findall(r"^vcode(\d) \S+ 0 pwl\(((?:\n\+[^\n]*)*)", text, re.M):
        values = np.array(body.replace("+", " ").replace(")", " ").replace("n", "e-9").split(), dtype=float)
        points[int(name)] = (values[0::2], values[1::2])
    return points


def test_source_moves_one_pin_a_change():
    text = pi.code_source(VDD)
    assert all(f"rcode{bit} scode{bit} code{bit} 1k" in text for bit in range(6))
    points = _source_points(text)
    assert sorted(points) == list(range(6))
    changes = pi.code_changes()
    times = np.array([time for time, _ in changes])
    for time, code in [(0.0, pi.CODES - pi.WARM)] + changes:
        after = time + pi.PIN_EDGE / 2 + 1 * PS
        level = sum(int(np.interp(after, *points[bit]) > VDD / 2) << bit for bit in range(6))
        assert level == pi.gray(code)
    for bit in range(6):
        xs, ys = points[bit]
        assert np.all(np.diff(xs) > 0)
        ramps = np.nonzero(np.diff(ys))[0]
        assert np.diff(xs)[ramps] == pytest.approx(pi.PIN_EDGE, abs=0.01 * PS)
        middles = (xs[ramps] + xs[ramps + 1]) / 2
        assert np.min(np.abs(middles[:, None] - times[None, :]), axis=1) == pytest.approx(0, abs=0.01 * PS)
    moved = sum(np.count_nonzero(np.diff(points[bit][1])) for bit in range(6))
    assert moved == len(changes)


def register_clock(t, hold=pi.HOLD, warm=pi.WARM, shift=0.0):
    """Register clock with its rising edges where code_changes expects them, each count moving it two edges on."""
    numbers = np.arange(1, int(t[-1] / PERIOD) + 1)
    steps = np.maximum((numbers - 3) // hold, 0) - warm
    rises = pi.REGISTER_EDGE + shift + (numbers - 1) * PERIOD + steps * PERIOD / pi.CODES
    rises = rises[rises + PERIOD < t[-1]]
    return pwl(t, 0.0, np.ravel(np.column_stack([rises, rises + PERIOD / 2])), np.tile([VDD, 0.0], rises.size),
               40 * PS)


def _source_run(tmp_path, hold, warm, stop):
    deck = ["code source", pi.code_source(VDD, hold, warm, stop)]
    deck += [f"cpin{bit} code{bit} 0 2f" for bit in range(6)]
    deck += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop * 1e9:g}n 0 20p",
             "wrdata pins.txt " + " ".join(f"v(code{bit})" for bit in range(6)), ".endc", ".end"]
    (tmp_path / "source.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "source.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    wave = load_wrdata(tmp_path / "pins.txt", [f"v(code{bit})" for bit in range(6)])
    return wave["time"], [wave[f"v(code{bit})"] for bit in range(6)]


@pytest.mark.parametrize("hold", [2, 4])
def test_source_drives_a_gray_count(tmp_path, hold):
    t, pins = _source_run(tmp_path, hold, 3, pi.sweep_stop(hold, 3))
    ck = register_clock(t, hold, 3)
    assert pi.pin_conflicts(t, pins, ck, VDD, hold=hold, warm=3) == 0
    # one pin moves at a time, through its 100 ps ramp behind 1 kohm and 2 ff
    changes = np.sort(np.concatenate([crossings(t, pin, VDD / 2) for pin in pins]))
    assert changes.size == len(pi.code_changes(hold, 3))
    assert np.diff(changes) == pytest.approx(hold * PERIOD + PERIOD / pi.CODES, abs=1 * PS)
    rise = crossings(t, pins[0], 0.8 * VDD, 1)[0] - crossings(t, pins[0], 0.2 * VDD, 1)[0]
    assert rise == pytest.approx(0.6 * pi.PIN_EDGE, abs=3 * PS)
    # a schedule one code off misreads every edge but those of the codes that the two share
    assert pi.pin_conflicts(t, pins, ck, VDD, hold=hold, warm=2) > 0
    assert pi.pin_conflicts(t, pins[::-1], ck, VDD, hold=hold, warm=3) > 0


def test_pins_near_an_edge_are_counted(tmp_path):
    t, pins = _source_run(tmp_path, 4, 3, 40e-9)
    clean = pi.pin_conflicts(t, pins, register_clock(t), VDD, hold=4, warm=3, steps=5)
    assert clean == 0
    # ck late by all but half a guard, so that each of the 8 changes up to the last reading edge (edge 34)
    # comes half a guard after an edge
    late = pi.PIN_OFFSET - 0.5 * pi.PIN_GUARD
    assert pi.reading_edge(4, 4, 3) == 34
    assert pi.pin_conflicts(t, pins, register_clock(t, shift=late), VDD, hold=4, warm=3, steps=5) == 8
    with pytest.raises(ValueError, match="counting edges"):
        pi.pin_conflicts(t, pins, register_clock(t), VDD, hold=4, warm=3, steps=8)
    # pins at half their swing: every edge but the four of code 0, whose pins are all low
    halfway = [0.5 * pin for pin in pins]
    assert pi.pin_conflicts(t, halfway, register_clock(t), VDD, hold=4, warm=3, steps=5) == 34 - 4


# code phases

def sweep_waves(phases, hold=pi.HOLD, warm=pi.WARM, high=0.5, lost=None, early=0.0):
    """ck_i, and ck whose hold edges up to each step's reading edge lie at that step's phase after ck_i.

    The edges other than the reading edges lie early by the given time.
    """
    # unwrapped, as the interpolator turns: a step that wraps lengthens one period instead of losing an edge
    steps = (np.diff(phases) + PERIOD / 2) % PERIOD - PERIOD / 2
    phases = phases[0] + np.concatenate(([0.0], np.cumsum(steps)))
    edges = []
    for step, phase in enumerate(phases):
        last = pi.reading_edge(step, hold, warm)
        first = last - hold + 1 if step else 1
        edges += [(number, phase - early * (number != last)) for number in range(first, last + 1)]
    edges += [(edges[-1][0] + extra, edges[-1][1]) for extra in (1, 2)]
    t = np.arange(0, (edges[-1][0] + 4) * PERIOD, 2 * PS)
    reference = np.arange(0, t[-1], PERIOD)
    ck_i = pwl(t, 0.0, np.ravel(np.column_stack([reference, reference + PERIOD / 2])),
               np.tile([VDD, 0.0], reference.size), 20 * PS)
    rises = np.array([number * PERIOD + phase for number, phase in edges])
    widths = np.full(rises.size, high * PERIOD)
    if lost is not None:
        rises, widths = np.delete(rises, lost), np.delete(widths, lost)
    times = np.ravel(np.column_stack([rises, rises + widths]))
    ck = pwl(t, 0.0, times, np.tile([VDD, 0.0], rises.size), 20 * PS)
    return t, ck_i, ck


def test_code_phases_known_answer():
    phases = 0.2e-9 + np.arange(pi.CODES + 1) * PERIOD / pi.CODES
    phases[7] += 6 * PS
    phases = phases % PERIOD
    t, ck_i, ck = sweep_waves(phases, high=0.47)
    period, found, duties = pi.code_phases(t, ck_i, ck, VDD)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert found == pytest.approx(phases, abs=0.2 * PS)
    assert duties == pytest.approx(0.47, abs=1e-3)
    # ckb starts high, counts on its falling edges and is read half a period earlier
    _, complement, _ = pi.code_phases(t, ck_i, VDD - ck, VDD)
    assert complement == pytest.approx((phases + 0.47 * PERIOD) % PERIOD, abs=0.2 * PS)


def test_code_phases_take_the_reading_edge_not_a_neighbour():
    phases = (0.5e-9 + np.arange(pi.CODES + 1) * PERIOD / pi.CODES) % PERIOD
    t, ck_i, ck = sweep_waves(phases, hold=4, warm=2, early=30 * PS)
    _, found, _ = pi.code_phases(t, ck_i, ck, VDD, hold=4, warm=2)
    assert found == pytest.approx(phases, abs=0.2 * PS)
    _, shifted, _ = pi.code_phases(t, ck_i, ck, VDD, hold=4, warm=1)
    assert not np.allclose(shifted, phases, atol=1 * PS)


def test_code_phases_garbled():
    phases = np.full(pi.CODES + 1, 0.3e-9)
    t, ck_i, ck = sweep_waves(phases)
    short = t < 100e-9
    with pytest.raises(ValueError, match="counting edges"):
        pi.code_phases(t[short], ck_i[short], ck[short], VDD)
    with pytest.raises(ValueError, match="too few"):
        pi.code_phases(t, np.zeros_like(t), ck, VDD)
    with pytest.raises(ValueError):
        pi.code_phases(t, ck_i, ck[:-1], VDD)


def test_a_lost_pulse_is_counted_as_missing():
    # the counter loses the pulse too, so the readings go on one edge later
    phases = np.full(pi.CODES + 1, 0.3e-9)
    t, ck_i, ck = sweep_waves(phases, lost=40)
    assert pi.missing_edges(t, ck, VDD, 5e-9, 130e-9, PERIOD) == 1
    _, found, _ = pi.code_phases(t, ck_i, ck, VDD)
    assert found == pytest.approx(phases, abs=0.2 * PS)


def test_a_clock_that_stops_fails_the_reading():
    phases = np.full(pi.CODES + 1, 0.3e-9)
    t, ck_i, ck = sweep_waves(phases)
    ck[t > 60e-9] = VDD
    with pytest.raises(ValueError, match="counting edges"):
        pi.code_phases(t, ck_i, ck, VDD)
    with pytest.raises(ValueError, match="counting edges"):
        pi.code_phases(t, ck_i, VDD - ck, VDD)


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



# start-up state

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


def test_start_state_names_its_instance_and_holds_only_latches():
    text = pi.start_state("xrx.xpie", 0, 1.71)
    assert text.startswith(".ic ") and ".nodeset" not in text
    assert all("xrx.xpie." in item for line in text.splitlines() for item in line.split()[1:])


@pytest.mark.parametrize("code", [-1, 64])
def test_start_state_rejects_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        pi.start_state("xpi", code, 1.8)


def test_start_state_with_the_gate_shut():
    held = _held(pi.start_state("xpi", 0, 1.71, gate_open=False), "xpi")
    assert held["g"] == held["xfg.m"] == 0 and held["s0"] == 0 and held["c2_p"] == 0
