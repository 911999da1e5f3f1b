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

HALF_CODE = 1 << (loop.PHASE_FRACTION - 1)


def test_votes_over_a_word_and_its_boundary():
    data = [0, 1] * 8
    assert votes(data, data) == (15, 0)
    assert votes(data, data, previous=(1, 1)) == (16, 0)
    assert votes(data, data[1:] + [0], previous=(1, 0)) == (0, 16)


def test_early_votes_raise_the_code_by_half_a_code_at_once():
    model = Loop(initial_code=10, ki=0)
    assert (model.data_code, model.edge_code) == (10, 26)
    model.update(8, 0)
    assert model.phase == (10 << 16) + HALF_CODE
    model.update(0, 3)
    assert model.phase == 10 << 16
    model.update(0, 3)
    assert model.phase == (10 << 16) - HALF_CODE and model.data_code == 9
    assert model.edge_code == 25


def test_integral_path_trails_the_step_by_a_word():
    model = Loop(initial_code=10)
    model.update(8, 0)
    step = (10 << 16) + HALF_CODE
    assert model.vote_held == 1 and model.integrator == 0
    model.update(0, 0)
    assert model.integrator == loop.DEFAULTS["ki"] == 64 and model.phase == step
    model.update(0, 0)
    assert model.phase == step + 64
    model.update(0, 0)
    assert model.phase == step + 128


def test_low_bits_of_kp_reach_the_phase_a_word_after_its_high_bits():
    model = Loop(initial_code=10, kp=37, ki=0)
    model.update(8, 0)
    assert model.phase == (10 << 16) + (32 << 8)
    model.update(0, 0)
    assert model.phase == (10 << 16) + (37 << 8)
    model.update(0, 0)
    assert model.phase == (10 << 16) + (37 << 8)


def test_fraction_carry_enters_the_narrow_phase_a_word_later():
    model = Loop(initial_code=10, kp=0, ki=0)
    model.integrator = 8000
    model.update(0, 0)
    assert model.phase == (10 << 16) + 8000 and model.carry == 0
    model.update(0, 0)
    assert model.carry == 1 and model.phase == (10 << 16) + 16000 - (1 << 13)
    model.update(0, 0)
    assert model.phase == (10 << 16) + 24000 - (1 << 13)


def test_integral_path_neither_loses_nor_repeats_a_carry():
    model = Loop(initial_code=10, kp=0, ki=255)
    model.update(8, 0)
    added = 0
    for index in range(2000):
        run = not 700 <= index < 750
        added += model.integrator if run else 0
        model.update(index % 3 == 0, index % 3 == 1, run=run)
    assert model.phase + (model.carry << 13) == (10 << 16) + added
    assert model.data_code == (10 + (added >> 16)) % 64


def test_edge_code_has_its_own_accumulator_with_the_same_step():
    model = Loop(initial_code=62, offset=-3, ki=0)
    assert model.edge_code == 11
    for _ in range(5):
        model.update(0, 4)
    assert model.data_code == 59 and model.edge_code == 8
    for _ in range(9):
        model.update(4, 0)
    assert model.data_code == 0 and model.edge_code == 13


def test_loop_tie_holds_and_run_low_freezes():
    model = Loop(initial_code=5)
    model.update(4, 4)
    model.update(8, 0, run=False)
    model.update(0, 0)
    assert model.phase == 5 << 16 and model.integrator == 0


def test_loop_restart_loads_initial_code_and_edge_start():
    model = Loop(initial_code=40, offset=5)
    model.reset()
    assert (model.data_code, model.edge_code) == (0, 16)
    model.update(0, 0, restart=True)
    assert (model.data_code, model.edge_code) == (40, 61)


def test_integrator_clamps_at_1000_ppm_both_ways():
    model = Loop(ki=255)
    peak = 0
    for _ in range(200):
        model.update(5, 1)
        peak = max(peak, model.integrator)
    assert model.integrator == peak == loop.INTEGRATOR_LIMIT == 33554
    for _ in range(400):
        model.update(1, 5)
    assert model.integrator == -loop.INTEGRATOR_LIMIT
    words_per_second = 2e9 / loop.WORD_BITS
    codes_per_second = loop.INTEGRATOR_LIMIT / 2 ** loop.PHASE_FRACTION * words_per_second
    assert codes_per_second / 32 / 2e9 * 1e6 == pytest.approx(1000, rel=1e-4)


def test_clamp_flags_follow_small_steps_to_the_limit():
    model = Loop(ki=7, kp=0)
    model.integrator = loop.INTEGRATOR_LIMIT - 20
    values = []
    for _ in range(6):
        model.update(1, 0)
        values.append(model.integrator)
    assert values[1:] == [loop.INTEGRATOR_LIMIT - 13, loop.INTEGRATOR_LIMIT - 6, loop.INTEGRATOR_LIMIT,
                          loop.INTEGRATOR_LIMIT, loop.INTEGRATOR_LIMIT]


@pytest.mark.parametrize("kwargs", [{"kp": 256}, {"ki": -1}, {"offset": 32}, {"initial_code": 64}])
def test_loop_rejects_out_of_range_registers(kwargs):
    with pytest.raises(ValueError):
        Loop(**kwargs)


def tracking_slice():
    model = Slice()
    model.training.state = loop.TRACK
    return model


def test_a_word_moves_the_code_for_the_word_three_words_later():
    model = tracking_slice()
    quiet = [0] * 8
    toggling = [0, 1] * 4
    sampled_with = []
    for word in range(8):
        for _ in range(2):
            sampled_with.append((word, model.loop.phase))
            model.step(toggling if word == 2 else quiet, toggling if word == 2 else quiet)
    moved = [word for word, phase in sampled_with if phase != 0]
    assert moved[0] == 2 + 3


def test_slice_updates_only_on_word_load_edges():
    model = tracking_slice()
    toggling = [0, 1] * 4
    phases = []
    for _ in range(40):
        model.step(toggling, toggling)
        phases.append(model.loop.phase)
    assert len(set(phases)) > 5
    assert all(phases[index] == phases[index + 1] for index in range(1, 39, 2))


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

def drive(training, words, early=0, late=0, word=(0, 8)):
    for _ in range(words):
        training.word(early, late, *word)


def test_settle_lasts_64_words():
    training = Training()
    drive(training, loop.SETTLE_WORDS - 1)
    assert training.state == loop.SETTLE
    drive(training, 1)
    assert training.state == loop.ACQUIRE and training.words == 64


def test_dead_channel_fails_at_acquire_timeout():
    training = Training()
    drive(training, loop.SETTLE_WORDS + loop.ACQUIRE_WORDS - 1, word=(0, 0))
    assert training.state == loop.ACQUIRE
    drive(training, 1, word=(0, 0))
    assert training.state == loop.FAIL and training.cause == loop.CAUSE_NO_VOTES
    drive(training, 100, word=(0, 0))
    assert training.words == loop.SETTLE_WORDS + loop.ACQUIRE_WORDS == 1088


def test_one_sided_votes_fail_with_their_own_cause():
    training = Training()
    drive(training, loop.SETTLE_WORDS + loop.ACQUIRE_WORDS, late=2)
    assert (training.state, training.cause) == (loop.FAIL, loop.CAUSE_ONE_SIDED)


def test_window_is_judged_on_its_last_word_then_loss_of_signal():
    training = Training()
    drive(training, loop.SETTLE_WORDS)
    training.word(1, 0, 0, 0)
    training.word(0, 1, 0, 0)
    assert training.state == loop.CHECK
    drive(training, loop.CHECK_WINDOW - 1, word=(0, 4))
    assert training.state == loop.CHECK
    drive(training, 1, word=(0, 4))
    assert training.state == loop.TRACK
    drive(training, loop.LOS_WORDS - 1, word=(0, 0))
    assert training.state == loop.TRACK
    drive(training, 1, word=(0, 0))
    assert (training.state, training.cause) == (loop.FAIL, loop.CAUSE_LOSS_OF_SIGNAL)


def test_window_needs_a_quarter_of_its_bits_toggling():
    training = Training()
    drive(training, loop.SETTLE_WORDS)
    training.word(3, 3, 0, 0)
    drive(training, loop.CHECK_WINDOW - 1, word=(0, 4))
    drive(training, 1, word=(0, 3))
    assert training.state == loop.CHECK
    drive(training, loop.CHECK_WINDOW, word=(0, 4))
    assert training.state == loop.TRACK


@pytest.mark.parametrize("word, cause", [((1, 8), loop.CAUSE_ERRORS), ((0, 3), loop.CAUSE_FEW_TRANSITIONS)])
def test_check_times_out_after_16_windows_with_cause(word, cause):
    training = Training()
    drive(training, loop.SETTLE_WORDS)
    training.word(3, 3, 0, 0)
    start = training.words
    drive(training, loop.CHECK_WORDS - 1, word=word)
    assert training.state == loop.CHECK
    drive(training, 1, word=word)
    assert (training.state, training.cause) == (loop.FAIL, cause)
    assert training.words - start == loop.CHECK_WORDS


def test_start_restarts_from_fail():
    training = Training()
    drive(training, loop.SETTLE_WORDS + loop.ACQUIRE_WORDS + 2)
    assert training.state == loop.FAIL
    training.word(0, 0, 0, 0, start=True)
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


@pytest.mark.parametrize("ramp_ppm", [200.0, -200.0])
def test_slice_absorbs_200_ppm_ramp_in_its_integrator(ramp_ppm):
    link = IdealLink(ramp_ppm=ramp_ppm, tau=0.1)
    model = Slice()
    tail = []
    for index in range(12000):
        model.step(*link.cycle(model.data_code, model.edge_code))
        if index >= 8000:
            tail.append(model.loop.integrator)
    assert model.state == loop.TRACK
    expected = ramp_ppm * 1e-6 * loop.WORD_BITS * 32 * 2 ** loop.PHASE_FRACTION
    assert np.mean(tail) == pytest.approx(expected, rel=0.25)
