import re
from pathlib import Path

import numpy as np
import pytest

from benches import pi_code_skew as skew
from waves import pwl

VDD = 1.8
PS = 1e-12
PERIOD = skew.PERIOD
LSB = PERIOD / skew.CODES


# schedule and sources

def test_pins_carry_gray_codes():
    assert [skew.pin_code(code) for code in (0, 1, 2, 3, 31, 32, 63)] == [0, 1, 3, 2, 16, 48, 32]
    for code in range(skew.CODES):
        moved = skew.pin_code(code) ^ skew.pin_code((code + 1) % skew.CODES)
        assert bin(moved).count("1") == 1


def test_changes_go_up_and_down_through_both_wraps():
    up, down = skew.code_changes("up"), skew.code_changes("down")
    assert len(up) == len(down) == skew.CODES
    assert up[-1] == skew.CODES and down[0] == skew.CODES - 1 and down[-1] == 0
    assert np.all(np.diff([skew.START_CODE["up"]] + up) == 1)
    assert np.all(np.diff([skew.START_CODE["down"]] + down) == -1)
    times = skew.change_times()
    assert np.all(np.diff(times) == pytest.approx(skew.STEP + skew.SLIP))
    with pytest.raises(ValueError):
        skew.code_changes("sideways")


def test_halves_meet_the_clocks_as_one_run_would():
    # the down half would have started 64 changes later in one run, a whole number of periods
    assert (skew.CODES * (skew.STEP + skew.SLIP) / PERIOD) == pytest.approx(round(skew.CODES * (skew.STEP + skew.SLIP) / PERIOD))


def test_arrival_walks_across_the_period_both_ways():
    times = skew.change_times()
    for half in skew.HALVES:
        # arrival against an edge that follows the code by one step of period/64
        offsets = (times - np.array(skew.code_changes(half)) * LSB) % PERIOD
        turns = np.sum(np.abs(np.diff(offsets)) > PERIOD / 2)
        assert turns >= 3
        bins = np.histogram(offsets, bins=8, range=(0, PERIOD))[0]
        assert bins.min() >= 4
        assert len(set(np.round(offsets / LSB).astype(int) % skew.CODES)) == skew.CODES


def test_pins_hold_each_code_for_a_register_period():
    # the register's period is one code longer on the way up
    held = skew.STEP + skew.SLIP - max(skew.SKEW_UP) - skew.CODE_EDGE
    assert held > PERIOD + LSB + 100 * PS


def source_levels(text, time):
    levels = 0
    for bit in range(6):
        body = re.search(rf"^vcode{bit} .*?pwl\((.*?)\+ \)", text, re.M | re.S).group(1)
        values = np.array(re.sub(r"^\+", " ", body, flags=re.M).split(), dtype=float)
        level = np.interp(time, values[0::2], values[1::2])
        assert level < 0.05 * VDD or level > 0.95 * VDD
        levels |= int(level > VDD / 2) << bit
    return levels


@pytest.mark.parametrize("half", skew.HALVES)
def test_sources_carry_each_code_after_its_change(half):
    text = skew.code_sources(VDD, half)
    times, codes = skew.change_times(), skew.code_changes(half)
    for time, code in zip(times, codes):
        assert source_levels(text, time + skew.STEP / 2) == skew.pin_code(code % skew.CODES)
    assert source_levels(text, times[0] - skew.STEP / 2) == 0
    assert "rcode5 scode5 code5 1k" in text


def test_skew_order_reverses_on_the_way_down():
    # code 1 to 2 moves two pins whichever code the pins carry, going up; 2 to 1 going down
    up = skew.bit_times(1, 1, 2)
    down = skew.bit_times(skew.CODES - 2, 2, 1)
    assert [skew_time for _, skew_time, _ in up] == [skew.SKEW_UP[bit] for bit, _, _ in up]
    assert [skew_time for _, skew_time, _ in down] == [skew.SKEW_DOWN[bit] for bit, _, _ in down]
    assert skew.SKEW_UP[0] < skew.SKEW_UP[5] and skew.SKEW_DOWN[0] > skew.SKEW_DOWN[5]
    assert max(skew.SKEW_UP) == pytest.approx(200 * PS)


def test_deck_runs_past_the_last_change():
    deck = (Path(skew.__file__).parent / "pi_code_skew.sp").read_text()
    assert re.search(r"^\.csparam tstop=\{tstop\}$", deck, re.M)
    assert re.search(r"^tran \S+ \$&tstop 0 20p$", deck, re.M)
    assert skew.STOP >= skew.change_times()[-1] + skew.AFTER + PERIOD
    assert skew.AFTER >= 5 * PERIOD
    assert "v(xpi.clk)" in deck and "vcode0" not in deck


# synthetic run

def pins_for(t, half):
    pins, old = {bit: ([], []) for bit in range(6)}, skew.START_CODE[half]
    for index, new in enumerate(skew.code_changes(half)):
        level = skew.pin_code(new % skew.CODES)
        for bit, _, middle in skew.bit_times(index, old, new):
            pins[bit][0].append(middle)
            pins[bit][1].append(VDD * ((level >> bit) & 1))
        old = new
    return [pwl(t, 0.0, *pins[bit], skew.CODE_EDGE) for bit in range(6)]


def clock_wave(t, rises, high=PERIOD / 2, edge=30 * PS):
    rises = np.asarray(rises)
    times = np.ravel(np.column_stack([rises, rises + high]))
    return pwl(t, 0.0, times, np.tile([VDD, 0.0], rises.size), edge)


def run_wave(half="up", delay=0.4e-9, sign=1, drop=(), extra=(), squeeze=None):
    """Output edges that follow each change two periods later, with pulses dropped, added or narrowed.

    An extra pulse of 150 ps starts 600 ps after the rise of the pulse that it names, 100 ps into the low half.
    """
    t = np.arange(0, skew.STOP, 5 * PS)
    reference = np.arange(0.03e-9, skew.STOP - PERIOD, PERIOD)
    times, codes = skew.change_times(), np.concatenate(([skew.START_CODE[half]], skew.code_changes(half)))
    index = np.searchsorted(times + 2 * PERIOD, reference, side="right")
    rises = reference + delay + sign * codes[index] * LSB
    high = np.full(rises.size, PERIOD / 2)
    if squeeze is not None:
        high[squeeze[0]] = squeeze[1]
    keep = np.ones(rises.size, dtype=bool)
    keep[list(drop)] = False
    rises = np.concatenate([rises[keep], rises[list(extra)] + 600 * PS])
    high = np.concatenate([high[keep], np.full(len(extra), 150 * PS)])
    order = np.argsort(rises)
    rises, high = rises[order], high[order]
    times_ck = np.ravel(np.column_stack([rises, rises + high]))
    ck = pwl(t, 0.0, times_ck, np.tile([VDD, 0.0], rises.size), 30 * PS)
    wave = {"time": t, "v(ck_i)": clock_wave(t, reference), "v(ck)": ck, "v(ckb)": VDD - ck,
            "v(xpi.clk)": clock_wave(t, rises - 100 * PS)}
    for bit, pin in enumerate(pins_for(t, half)):
        wave[f"v(code{bit})"] = pin
    return wave


@pytest.mark.parametrize("half", skew.HALVES)
def test_clean_run(half):
    result = skew.figures(run_wave(half), VDD, half)
    assert result["missing_edges"] == 0 and result["extra_edges"] == 0
    # a later edge widens the low pulse on the way up, an earlier one narrows it on the way down
    narrowest = 500 if half == "up" else 500 - LSB / PS
    assert result["narrowest_pulse_ps"] == pytest.approx(narrowest, abs=0.5)
    assert result["code_changes"] == 64
    assert result["edge_met_" + half] >= 3
    assert result["edge_met_" + ("down" if half == "up" else "up")] == 0


@pytest.mark.parametrize("half", skew.HALVES)
@pytest.mark.parametrize("delay", [0.02e-9, 0.5e-9, 0.985e-9])
def test_clean_run_at_any_starting_delay(half, delay):
    result = skew.figures(run_wave(half, delay=delay), VDD, half)
    assert (result["missing_edges"], result["extra_edges"]) == (0, 0)


def test_halves_combine():
    up = {"missing_edges": 2, "extra_edges": 0, "narrowest_pulse_ps": 480.0, "code_changes": 64,
          "edge_met_up": 3, "edge_met_down": 0}
    down = {"missing_edges": 0, "extra_edges": 3, "narrowest_pulse_ps": 120.0, "code_changes": 63,
            "edge_met_up": 0, "edge_met_down": 5}
    whole = {"missing_edges": 2, "extra_edges": 3, "narrowest_pulse_ps": 120.0, "code_changes": 127,
             "edge_met_up": 3, "edge_met_down": 5}
    assert skew.combined(up, down) == whole
    assert skew.combined(down, up) == whole
    with pytest.raises(KeyError):
        skew.combined(up, {key: value for key, value in down.items() if key != "extra_edges"})


def test_a_lost_pulse_is_missing_on_both_outputs():
    # ck loses a rise, and ckb, its complement, the rise at the lost fall
    result = skew.figures(run_wave("down", drop=(100,)), VDD, "down")
    assert (result["missing_edges"], result["extra_edges"]) == (2, 0)
    assert result["narrowest_pulse_ps"] == pytest.approx(500 - LSB / PS, abs=0.5)


def test_a_false_pulse_is_extra_and_narrow():
    result = skew.figures(run_wave(extra=(90,)), VDD, "up")
    assert (result["missing_edges"], result["extra_edges"]) == (0, 2)
    assert result["narrowest_pulse_ps"] == pytest.approx(100, abs=0.5)


def test_narrowest_pulse_known_width():
    result = skew.figures(run_wave(squeeze=(90, 180 * PS)), VDD, "up")
    assert result["narrowest_pulse_ps"] == pytest.approx(180, abs=0.5)
    result = skew.figures(run_wave("down", squeeze=(90, 800 * PS)), VDD, "down")
    assert result["narrowest_pulse_ps"] == pytest.approx(200, abs=0.5)


@pytest.mark.parametrize("half", skew.HALVES)
def test_phase_moving_the_wrong_way_is_caught(half):
    result = skew.figures(run_wave(half, sign=-1), VDD, half)
    assert result["missing_edges"] + result["extra_edges"] > 0


def test_a_run_read_as_the_other_half_is_caught():
    result = skew.figures(run_wave("up"), VDD, "down")
    assert result["missing_edges"] + result["extra_edges"] > 0 or result["code_changes"] < 64


# measures alone

@pytest.mark.parametrize("edges, expected", [([0.1, 1.1, 2.2, 3.1], (0, 0)), ([0.1, 2.2, 3.1], (1, 0)),
                                             ([0.1, 1.1, 1.3, 2.2, 3.1], (0, 1)), ([1.1, 1.3, 3.1], (2, 1))])
def test_edge_errors(edges, expected):
    assert skew.edge_errors(np.array(edges) * 1e-9, np.array([0.1, 1.1, 2.15, 3.1]) * 1e-9) == expected


def test_edge_errors_need_increasing_expectation():
    with pytest.raises(ValueError):
        skew.edge_errors([1e-9], [2e-9, 1e-9])
    with pytest.raises(ValueError):
        skew.edge_errors([1e-9], [1e-9])


@pytest.mark.parametrize("delay", [0.37e-9, 0.995e-9, 0.004e-9])
def test_settled_delay(delay):
    reference = np.arange(10) * PERIOD
    jitter = np.array([-2, 2] * 5)[:10] * PS
    rises = (reference + delay + jitter)[:-1]
    found = skew.settled_delay(reference, rises, 1e-9, 9e-9, PERIOD)
    assert (found - delay + PERIOD / 2) % PERIOD - PERIOD / 2 == pytest.approx(0, abs=1 * PS)


def test_settled_delay_needs_edges():
    with pytest.raises(ValueError, match="output edges"):
        skew.settled_delay(np.arange(10) * PERIOD, np.array([5.3e-9]), 1e-9, 9e-9, PERIOD)


def test_expected_edges_step_after_each_change():
    reference = np.arange(6) * PERIOD
    expected = skew.expected_edges(reference, 0.2e-9, [1.5e-9, 3.5e-9], [1, 2], PERIOD)
    assert expected - reference == pytest.approx(0.2e-9 + np.array([0, 0, 1, 1, 2, 2]) * LSB)
    expected = skew.expected_edges(reference, 0.2e-9, [1.5e-9, 3.5e-9], [63, 62], PERIOD, start=64)
    assert expected - reference == pytest.approx(0.2e-9 - np.array([0, 0, 1, 1, 2, 2]) * LSB)


def test_edge_met_window():
    bits = [(0, 0.0, 10e-9), (3, 120 * PS, 10.12e-9)]
    assert skew.edges_met(np.array([10.06e-9]), bits)
    assert skew.edges_met(np.array([10.16e-9]), bits)
    assert not skew.edges_met(np.array([10.18e-9, 9.9e-9]), bits)


def test_unsettled_pin_fails():
    t = np.arange(0, 10e-9, 5 * PS)
    pins = [np.zeros_like(t) for _ in range(6)]
    pins[2] = np.full_like(t, VDD / 2)
    with pytest.raises(ValueError, match="code2"):
        skew.pin_codes(t, pins, VDD, [5e-9])


def test_stuck_pin_loses_changes():
    wave = run_wave("down")
    wave["v(code0)"] = np.zeros_like(wave["time"])
    assert skew.figures(wave, VDD, "down")["code_changes"] < 64


def test_missing_or_short_input_fails(tmp_path):
    wave = run_wave()
    short = {name: values[wave["time"] < skew.change_times()[-1] + skew.AFTER / 2] for name, values in wave.items()}
    with pytest.raises(ValueError, match="before the last change"):
        skew.figures(short, VDD, "up")
    dead = dict(wave, **{"v(ck)": np.zeros_like(wave["time"])})
    with pytest.raises(ValueError):
        skew.figures(dead, VDD, "up")
    with pytest.raises(ValueError):
        skew.figures(wave, VDD, "across")
    del wave["v(xpi.clk)"]
    with pytest.raises(KeyError):
        skew.figures(wave, VDD, "up")
    garbled = tmp_path / "pi_code_skew.txt"
    garbled.write_text("time v(ck_i) v(ck)\n0 0 0\n1e-9 0.9\n")
    with pytest.raises(ValueError):
        skew.load_wrdata(garbled, ["v(ck_i)", "v(ck)"])
    with pytest.raises(FileNotFoundError):
        skew.load_wrdata(tmp_path / "absent.txt", ["v(ck)"])
