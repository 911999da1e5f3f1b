import math

import numpy as np
import pytest

from model import loop
from model.loop import Loop, Prbs7Checker, Prbs7Generator, Slice, Training, votes


def prbs7(count, seed=0x7F):
    generator = Prbs7Generator(seed)
    bits = []
    while len(bits) < count:
        bits += generator.cycle()
    return np.array(bits[:count])


class IdealLink:
    """Phase-only link: bit k occupies [k + tau, k + 1 + tau) UI, sampled at i + code/32 UI."""

    def __init__(self, ramp_ppm=0.0, tau=0.0, bits=None):
        self.bits = prbs7(200000) if bits is None else bits
        self.ramp = ramp_ppm * 1e-6
        self.tau = tau
        self.cycle_index = 0
        self.unwrapped = None

    def cycle(self, data_code, edge_code):
        # codes wrap from 63 to 0 across one period, so the sampling instant is unwrapped
        if self.unwrapped is None:
            self.unwrapped = data_code
        self.unwrapped += (data_code - self.unwrapped + 32) % 64 - 32
        start = 8 * self.cycle_index + 16
        tau = self.tau + self.ramp * start
        data, edge = [], []
        for j in range(8):
            data_time = start + j + self.unwrapped / 32 - tau
            edge_time = data_time + (edge_code - data_code) % 64 / 32
            data.append(int(self.bits[math.floor(data_time)]))
            edge.append(int(self.bits[math.floor(edge_time)]))
        self.cycle_index += 1
        return data, edge


# votes

def test_votes_early_when_edge_shows_old_bit():
    data = [0, 1, 0, 1, 0, 1, 0, 1]
    assert votes(data, data) == (7, 0)


def test_votes_late_when_edge_shows_new_bit():
    data = [0, 1, 0, 1, 0, 1, 0, 1]
    edge = data[1:] + [0]
    assert votes(data, edge) == (0, 7)


def test_votes_skip_runs_and_use_previous_cycle():
    data = [1, 1, 1, 1, 0, 0, 0, 0]
    edge = [1, 1, 1, 0, 0, 0, 0, 0]
    assert votes(data, edge) == (0, 1)
    assert votes(data, edge, previous=(0, 0)) == (1, 1)
    assert votes(data, edge, previous=(0, 1)) == (0, 2)
    assert votes(data, edge, previous=(1, 0)) == (0, 1)


@pytest.mark.parametrize("data, edge", [([0] * 7, [0] * 8), ([0] * 8, [0] * 7 + [2]), (None, [0] * 8)])
def test_votes_reject_garbled_words(data, edge):
    with pytest.raises((ValueError, TypeError)):
        votes(data, edge)


# loop arithmetic

def test_loop_two_cycles_from_votes_to_code():
    model = Loop(initial_code=10)
    assert (model.data_code, model.edge_code) == (10, 26)
    model.update(8, 0)
    assert model.phase == 10 << 16
    model.update(0, 0)
    assert model.phase == (10 << 16) + (128 << 8)
    assert model.integrator == 0


def test_integral_path_trails_the_step():
    model = Loop(initial_code=10)
    model.update(8, 0)
    model.update(0, 0)
    step = (10 << 16) + (128 << 8)
    model.update(0, 0)
    assert model.integrator == 16 and model.phase == step
    model.update(0, 0)
    assert model.phase == step
    model.update(0, 0)
    assert model.phase == step + 16
    model.update(0, 0)
    assert model.phase == step + 32


def test_low_bits_of_kp_reach_the_phase_two_cycles_after_its_high_bits():
    model = Loop(initial_code=10, kp=37, ki=0)
    model.update(8, 0)
    model.update(0, 0)
    assert model.phase == (10 << 16) + (32 << 8)
    model.update(0, 0)
    assert model.phase == (10 << 16) + (32 << 8)
    model.update(0, 0)
    assert model.phase == (10 << 16) + (37 << 8)


def in_flight(model):
    """What the integral pipeline holds for the phase but has not added to it, in units of 2^-16 code."""
    return (model.contribution + (model.nibble_carry << 4) + (model.fraction_carry << 8)
            + ((model.carry + model.step_tie) << 13))


def test_integral_pipeline_neither_loses_nor_repeats_a_carry():
    model = Loop(initial_code=10, kp=0, ki=255)
    model.update(8, 0)
    model.update(0, 0)
    model.update(0, 0)
    assert model.integrator == 255
    captured = 0
    for cycle in range(2000):
        captured += model.pending[2]
        model.update(0, 0, run=not 700 <= cycle < 750)
    assert model.phase + in_flight(model) == (10 << 16) + 255 * captured
    assert model.data_code == 10 + (255 * captured - in_flight(model)) // (1 << 16)
    assert model.data_code == 17


def test_loop_late_votes_lower_the_code_and_wrap():
    model = Loop(initial_code=0, kp=255)
    for _ in range(3):
        model.update(1, 3)
    assert model.data_code == 62
    assert model.integrator == -16


def test_loop_tie_holds_and_run_low_freezes():
    model = Loop(initial_code=5)
    model.update(4, 4)
    model.update(8, 0, run=False)
    model.update(0, 0)
    assert model.phase == 5 << 16 and model.integrator == 0


def test_loop_restart_loads_initial_code():
    model = Loop(initial_code=40)
    model.reset()
    assert model.data_code == 0
    model.update(0, 0, restart=True)
    model.update(0, 0)
    assert model.data_code == 40


def test_integrator_clamps_at_1000_ppm_both_ways():
    model = Loop(ki=255)
    for _ in range(200):
        model.update(5, 1)
    assert model.integrator == loop.INTEGRATOR_LIMIT
    for _ in range(400):
        model.update(1, 5)
    assert model.integrator == -loop.INTEGRATOR_LIMIT
    assert loop.INTEGRATOR_LIMIT / 2 ** 16 / 256 * 1e6 == pytest.approx(1000, rel=1e-4)


def test_edge_code_carries_offset():
    assert Loop(initial_code=60, offset=-3).edge_code == 9
    assert Loop(initial_code=2, offset=5).edge_code == 23


@pytest.mark.parametrize("kwargs", [{"kp": 256}, {"ki": -1}, {"offset": 32}, {"initial_code": 64}])
def test_loop_rejects_out_of_range_registers(kwargs):
    with pytest.raises(ValueError):
        Loop(**kwargs)


@pytest.mark.parametrize("ramp_ppm", [200.0, -200.0])
def test_loop_absorbs_200_ppm_ramp(ramp_ppm):
    link = IdealLink(ramp_ppm=ramp_ppm, tau=0.1)
    model = Loop(initial_code=0)
    detector = loop.PhaseDetector()
    tail = []
    for index in range(20000):
        data, edge = link.cycle(model.data_code, model.edge_code)
        model.update(*detector.cycle(data, edge))
        if index >= 16000:
            tail.append(model.integrator)
    expected = ramp_ppm * 1e-6 * 8 * 32 * 2 ** 16
    assert np.mean(tail) == pytest.approx(expected, rel=0.25)


# PRBS7

def test_checker_passes_generator_and_counts_half_transitions():
    checker = Prbs7Checker()
    bits = prbs7(127 * 4)
    checker.check(bits[:16])
    errors, transitions = checker.check(bits[16:16 + 127 * 3])
    assert errors == 0
    assert transitions == pytest.approx(64 * 3, abs=2)


def test_checker_multiplies_a_single_error_by_three():
    bits = prbs7(64)
    bits[40] ^= 1
    checker = Prbs7Checker()
    checker.check(bits[:16])
    assert checker.check(bits[16:])[0] == 3


def test_checker_inverted_stream_fails_every_bit_and_zeros_pass():
    bits = prbs7(48)
    checker = Prbs7Checker()
    checker.check(1 - bits[:16])
    assert checker.check(1 - bits[16:])[0] == 32
    zeros = Prbs7Checker()
    assert zeros.check([0] * 32) == (0, 0)


def test_checker_count_saturates_and_clears():
    checker = Prbs7Checker()
    for _ in range(5000):
        checker.count(16, tracking=True)
    assert checker.errors == loop.COUNT_MAX
    checker.count(0, tracking=False)
    assert checker.errors == 0


def test_checker_rejects_garbled_bits():
    with pytest.raises(ValueError):
        Prbs7Checker().check([0, 1, 3])


# training sequencer

def drive(training, cycles, early=0, late=0, word=(0, 8)):
    for index in range(cycles):
        training.cycle(early, late, word if index % 2 else None)


def test_dead_channel_fails_at_acquire_timeout():
    training = Training()
    drive(training, 2 * (loop.SETTLE_WORDS + loop.ACQUIRE_WORDS) - 1, word=(0, 0))
    assert training.state == loop.ACQUIRE
    drive(training, 2, word=(0, 0))
    assert training.state == loop.FAIL and training.cause == loop.CAUSE_NO_VOTES
    assert training.words == loop.SETTLE_WORDS + loop.ACQUIRE_WORDS


def test_one_sided_votes_fail_with_their_own_cause():
    training = Training()
    drive(training, 2 * (loop.SETTLE_WORDS + loop.ACQUIRE_WORDS) + 2, late=2)
    assert (training.state, training.cause) == (loop.FAIL, loop.CAUSE_ONE_SIDED)


def test_clean_window_reaches_track_then_loss_of_signal():
    training = Training()
    drive(training, 2 * loop.SETTLE_WORDS)
    assert training.state == loop.ACQUIRE
    training.cycle(1, 0)
    training.cycle(0, 1)
    assert training.state == loop.CHECK
    drive(training, 2 * loop.CHECK_WINDOW, word=(0, 4))
    assert training.state == loop.CHECK
    training.cycle(0, 0)
    assert training.state == loop.TRACK
    drive(training, 2 * loop.LOS_WORDS - 1, word=(0, 0))
    assert training.state == loop.TRACK
    drive(training, 2, word=(0, 0))
    assert (training.state, training.cause) == (loop.FAIL, loop.CAUSE_LOSS_OF_SIGNAL)


@pytest.mark.parametrize("word, cause", [((1, 8), loop.CAUSE_ERRORS), ((0, 3), loop.CAUSE_FEW_TRANSITIONS)])
def test_check_times_out_with_cause(word, cause):
    training = Training()
    drive(training, 2 * loop.SETTLE_WORDS)
    training.cycle(3, 3)
    start = training.words
    drive(training, 2 * loop.CHECK_WORDS - 2, word=word)
    assert training.state == loop.CHECK
    drive(training, 2, word=word)
    assert training.state == loop.CHECK
    training.cycle(0, 0)
    assert (training.state, training.cause) == (loop.FAIL, cause)
    assert training.words - start == loop.CHECK_WORDS


def test_start_restarts_from_fail():
    training = Training()
    drive(training, 2 * (loop.SETTLE_WORDS + loop.ACQUIRE_WORDS) + 2)
    assert training.state == loop.FAIL
    training.cycle(0, 0, start=True)
    assert (training.state, training.cause, training.words) == (loop.SETTLE, loop.CAUSE_NONE, 0)


# whole slice

@pytest.mark.parametrize("tau", [0.0, 0.37, 0.81])
def test_slice_trains_on_ideal_link_and_centres(tau):
    link = IdealLink(tau=tau, ramp_ppm=100)
    model = Slice(initial_code=20)
    codes = []
    for _ in range(3000):
        model.step(*link.cycle(model.data_code, model.edge_code))
        if model.state == loop.TRACK:
            codes.append(model.data_code)
    assert model.state == loop.TRACK
    assert model.track_words < 400
    assert model.checker.errors == 0
    centre = (tau + 0.5 + 100e-6 * 8 * 3000) * 32 % 64
    mean = np.angle(np.mean(np.exp(2j * np.pi * np.array(codes[-64:]) / 32))) / (2 * np.pi) * 32
    assert abs((mean - centre + 16) % 32 - 16) < 2.5
