from pathlib import Path

import numpy as np
import pytest

from benches import aggressor, front_end, lane
from waves import pwl

CASES = Path(__file__).parent / "cases"
PS = 1e-12
UI = lane.UI
VDD = 1.71
STEP = 25e-6
PINS = np.arange(-1600, 1601) * STEP
EDGE = 0.1e-3
SETTLE = aggressor.SETTLE
COUNT = aggressor.bits_simulated(SETTLE)
T_STOP = lane.TX_START + COUNT * UI + aggressor.RUN_TAIL
EDGE_PHASE = 250 * PS
JITTER = 20 * PS


def switching(pins, trip):
    """out of a comparator that trips at trip, with a straight edge EDGE wide centred on it."""
    return VDD * np.clip((np.asarray(pins) - trip) / EDGE + 0.5, 0, 1)


def write_sweep(path, pins, out, centre=0.9):
    times = np.linspace(1e-6, 41e-6, len(pins))
    rows = [" time           v(in_a)        v(in_b)        v(out)        "]
    rows += [f"{moment: .7e}  {centre + pin / 2: .7e}  {centre - pin / 2: .7e}  {value: .7e} "
             for moment, pin, value in zip(times, pins, out)]
    Path(path).write_text("\n".join(rows) + "\n")
    return path


def loop(tmp_path, rising_trip=5.01e-3, falling_trip=-2.99e-3):
    rising = write_sweep(tmp_path / "rising.txt", PINS, switching(PINS, rising_trip))
    falling = write_sweep(tmp_path / "falling.txt", PINS[::-1], switching(PINS[::-1], falling_trip))
    return rising, falling


# trip points

def test_known_loop(tmp_path):
    rising, falling = loop(tmp_path)
    up = front_end.trip_point(*front_end.read_sweep(rising), VDD, 1)
    down = front_end.trip_point(*front_end.read_sweep(falling), VDD, -1)
    result = front_end.trip_figures(up, down)
    assert result["trip_rising_mv"] == pytest.approx(5.01, abs=1e-4)
    assert result["trip_falling_mv"] == pytest.approx(-2.99, abs=1e-4)
    assert result["hysteresis_mv"] == pytest.approx(4.0, abs=1e-4)
    assert result["offset_mv"] == pytest.approx(1.01, abs=1e-4)
    assert result["static_margin_mv"] == pytest.approx(2.99, abs=1e-4)


def test_trips_in_the_other_order_give_a_negative_hysteresis():
    result = front_end.trip_figures(-2.99e-3, 5.01e-3)
    assert result["hysteresis_mv"] == pytest.approx(-4.0)
    assert result["offset_mv"] == pytest.approx(1.01)
    assert result["static_margin_mv"] == pytest.approx(-5.01)


@pytest.mark.parametrize("rising, falling, margin", [
    (5.01e-3, -2.99e-3, 2.99), (2.99e-3, -5.01e-3, 2.99),
    (-1.0e-3, -7.0e-3, -1.0), (7.0e-3, 1.0e-3, -1.0),
])
def test_static_margin_is_the_nearer_trip_point(rising, falling, margin):
    assert front_end.trip_figures(rising, falling)["static_margin_mv"] == pytest.approx(margin)


@pytest.mark.parametrize("name, direction", [("rising", -1), ("falling", 1)])
def test_sweep_read_in_the_wrong_order(tmp_path, name, direction):
    paths = dict(zip(("rising", "falling"), loop(tmp_path)))
    with pytest.raises(front_end.TripError, match="does not move"):
        front_end.trip_point(*front_end.read_sweep(paths[name]), VDD, direction)


def test_kick_at_the_flip():
    # the latch's gates pull the pins back 0.02 mV for a few points where out switches
    pins = PINS.copy()
    flip = np.searchsorted(pins, 5.01e-3)
    pins[flip:flip + 3] -= 0.02e-3
    trip = front_end.trip_point(pins, switching(PINS, 5.01e-3), VDD, 1)
    assert trip == pytest.approx(5.01e-3, abs=0.03e-3)


@pytest.mark.parametrize("direction", [1, -1])
def test_ramp_that_turns_back_more_than_a_kick(direction):
    # 1 mV back for 40 points, against one step of 0.025 mV forward
    pins = PINS.copy()
    turn = np.searchsorted(pins, -10e-3)
    pins[turn:turn + 40] -= 1e-3
    pins = direction * pins
    with pytest.raises(front_end.TripError, match="steps back 0.975 mV"):
        front_end.trip_point(pins, switching(pins, 1e-3), VDD, direction)


def test_ramp_that_ends_where_it_began():
    pins = np.concatenate([PINS, PINS[::-1]])
    out = np.concatenate([switching(PINS, 5.01e-3), np.full(PINS.size, VDD)])
    with pytest.raises(front_end.TripError, match="does not move up"):
        front_end.trip_point(pins, out, VDD, 1)


def test_out_against_the_input():
    with pytest.raises(front_end.TripError, match="against the input"):
        front_end.trip_point(PINS, VDD - switching(PINS, 1e-3), VDD, 1)


def test_sweep_without_a_crossing(tmp_path):
    path = write_sweep(tmp_path / "rising.txt", PINS, np.zeros(PINS.size))
    with pytest.raises(front_end.TripError, match="never crosses"):
        front_end.trip_point(*front_end.read_sweep(path), VDD, 1)


def test_sweep_through_the_unstable_balance():
    # out rises at the falling trip point, falls back through the balance and rises again at the rising one
    out = switching(PINS, -7.9e-3) - switching(PINS, -1.1e-3) + switching(PINS, 7.9e-3)
    with pytest.raises(front_end.TripError, match="3 times"):
        front_end.trip_point(PINS, out, VDD, 1)


@pytest.mark.parametrize("name", ["front_end_trip_garbled.txt", "front_end_trip_no_out.txt"])
def test_garbled_sweep(name):
    with pytest.raises(front_end.TripError):
        front_end.read_sweep(CASES / name)


def test_sweep_with_nan(tmp_path):
    out = switching(PINS, 1e-3)
    out[40] = np.nan
    with pytest.raises(front_end.TripError, match="NaN"):
        front_end.read_sweep(write_sweep(tmp_path / "rising.txt", PINS, out))


def test_missing_sweep(tmp_path):
    with pytest.raises(FileNotFoundError):
        front_end.read_sweep(tmp_path / "front_end_trip.txt")


def test_hysteresis_ratio():
    assert front_end.hysteresis_ratio(2.0, 8.0) == pytest.approx(0.25)
    assert front_end.hysteresis_ratio(8.0, 2.0) == pytest.approx(4.0)


@pytest.mark.parametrize("typical", [0.0, -7.9, float("nan")])
def test_ratio_needs_a_typical_hysteresis(typical):
    with pytest.raises(front_end.TripError):
        front_end.hysteresis_ratio(2.0, typical)


# errors at every phase

def comparator_out(t, bits, flip=None):
    """Each change of bits crosses at EDGE_PHASE into its UI, alternately JITTER early and late."""
    bits = bits.copy()
    if flip is not None:
        bits[flip] ^= 1
    changes = np.nonzero(np.diff(bits))[0] + 1
    offsets = np.resize(np.array([-JITTER, JITTER]), changes.size)
    times = lane.TX_START + 4 * UI + EDGE_PHASE + changes * UI + offsets
    return pwl(t, VDD * bits[0], times, VDD * bits[changes], 30 * PS)


def prbs_wave(flip=None):
    sent = aggressor.victim_bits(COUNT + 8, SETTLE)
    t = np.arange(0, T_STOP + PS / 2, 2 * PS)
    wave = {"time": t, "v(out)": comparator_out(t, sent, flip)}
    wave["v(rx_a)"] = 0.9 + 0.15 * np.sin(2 * np.pi * t / UI)
    wave["v(rx_b)"] = 1.8 - wave["v(rx_a)"]
    return wave, sent[:COUNT]


def test_known_eye():
    # the edges at 230 and 270 ps, each 12 ps between the logic thresholds, spoil the phases from 225 to 275 ps
    wave, bits = prbs_wave()
    result = front_end.prbs_figures(wave, VDD, bits)
    assert result["bit_errors"] == 0
    assert result["error_free_phases_ui"] == pytest.approx(89 * 5 / 500)
    assert result["best_phase_ps"] == pytest.approx(0.0, abs=1e-6)
    assert result["bits_compared"] == 128 + 1
    assert result["input_peak_mv"] == pytest.approx(300, rel=1e-3)


def test_one_wrong_bit_at_every_phase():
    wave, bits = prbs_wave(flip=90)
    result = front_end.prbs_figures(wave, VDD, bits)
    assert result["bit_errors"] == 1
    assert result["error_free_phases_ui"] == 0


def test_swapped_levels():
    wave, bits = prbs_wave()
    wave["v(out)"] = VDD - wave["v(out)"]
    result = front_end.prbs_figures(wave, VDD, bits)
    assert result["bit_errors"] >= 60
    assert result["error_free_phases_ui"] == 0


def test_level_between_thresholds_is_an_error():
    wave, bits = prbs_wave()
    t = wave["time"]
    instant = lane.TX_START + 100 * UI
    wave["v(out)"] = np.where(np.abs(t - instant) < 8 * PS, VDD / 2, wave["v(out)"])
    result = front_end.prbs_figures(wave, VDD, bits)
    # the phases 495, 0 and 5 ps read it, which splits the clean run of 89 into two of 43
    assert result["bit_errors"] == 0
    assert result["error_free_phases_ui"] == pytest.approx(43 * 5 / 500)


@pytest.mark.parametrize("mask, expected", [
    ([1, 1, 0, 1, 1, 1, 0], (3, 3)),
    ([0, 1, 1, 1, 0, 1, 1], (1, 3)),
    ([1, 0, 0, 1, 1], (3, 3)),
    ([1, 1, 1], (0, 3)),
    ([0, 0, 0], (0, 0)),
])
def test_longest_run(mask, expected):
    assert front_end.longest_run(mask) == expected


@pytest.mark.parametrize("errors, best, width", [
    ([4, 2, 3, 2, 2, 5], 15, 0.0),
    ([5, 2, 2, 3, 2, 4], 5, 0.0),
    ([0, 3, 0, 0, 0, 1], 15, 0.03),
    ([0, 0, 1, 0, 3, 0], 0, 0.03),
])
def test_best_phase_in_both_orders(errors, best, width):
    phases = 5 * PS * np.arange(len(errors))
    result = front_end.phase_figures(phases, errors, np.full(len(errors), 128))
    assert result["bit_errors"] == min(errors)
    assert result["best_phase_ps"] == pytest.approx(best)
    assert result["error_free_phases_ui"] == pytest.approx(width)


def test_phase_step_must_divide_the_ui():
    wave, bits = prbs_wave()
    with pytest.raises(ValueError):
        front_end.phase_errors(wave["time"], wave["v(out)"], VDD, bits, (SETTLE, T_STOP - 1e-9), lane.TX_START,
                               step=7 * PS)


def test_short_window_fails():
    wave, bits = prbs_wave()
    with pytest.raises(ValueError, match="bits in the compared window"):
        front_end.prbs_figures(wave, VDD, bits, settle=T_STOP - 60 * UI)


def test_missing_vector():
    wave, bits = prbs_wave()
    del wave["v(out)"]
    with pytest.raises(KeyError):
        front_end.prbs_figures(wave, VDD, bits)


def test_missing_prbs_data(tmp_path):
    with pytest.raises(FileNotFoundError):
        front_end.read_prbs(tmp_path / front_end.PRBS_DATA)
