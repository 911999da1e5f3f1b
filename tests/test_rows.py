import math

import numpy as np
import pytest
from scipy import special

from model import link, rows
from tests.test_link import simple_params

UI_PS = link.UI * 1e12
Q_1E12 = math.sqrt(2) * special.erfcinv(2e-12)


@pytest.fixture(scope="module")
def params():
    return simple_params()


# bathtub

def test_bathtub_of_a_clean_eye():
    count = 1000
    opening = rows.bathtub_opening(np.full(count, -200e-12), np.full(count, 200e-12), 3e-12, 0.0)
    assert opening == pytest.approx(2 * (200 - Q_1E12 * 3) / UI_PS, abs=0.002)


@pytest.mark.parametrize("left, right", [(150.0, 250.0), (250.0, 150.0)])
def test_bathtub_of_an_offset_eye(left, right):
    count = 1000
    opening = rows.bathtub_opening(np.full(count, -left * 1e-12), np.full(count, right * 1e-12), 3e-12, 20e-12)
    assert opening == pytest.approx((400 - 20 - 2 * Q_1E12 * 3) / UI_PS, abs=0.002)


def test_bathtub_takes_the_worst_samples():
    before = np.full(1000, -200e-12)
    after = np.full(1000, 200e-12)
    before[17] = -100e-12
    after[503] = 120e-12
    opening = rows.bathtub_opening(before, after, 3e-12, 0.0)
    # a single sample in 1000 still sits far above 10^-12 where it crosses the eye
    assert opening == pytest.approx((220 - 2 * 3 * math.sqrt(2) * special.erfcinv(2e-9)) / UI_PS, abs=0.002)


def test_bathtub_of_a_closed_eye():
    assert rows.bathtub_opening(np.full(10, -10e-12), np.full(10, 10e-12), 3e-12, 0.0) == 0.0


def test_bathtub_rejects_bad_input():
    with pytest.raises(ValueError):
        rows.bathtub_opening([], [], 3e-12, 0.0)
    with pytest.raises(ValueError):
        rows.bathtub_opening([-1e-10], [1e-10, 2e-10], 3e-12, 0.0)
    with pytest.raises(ValueError):
        rows.bathtub_opening([-np.inf], [np.inf], 3e-12, 0.0)
    with pytest.raises(ValueError):
        rows.bathtub_opening([-1e-10], [1e-10], 0.0, 0.0)


# spacing

def spacing_params(data_error_ps, edge_error_ps):
    data = [100.0 + 15.625 * code for code in range(64)]
    edge = list(data)
    data[3] += data_error_ps
    edge[19] += edge_error_ps
    data[40] += 10.0
    return simple_params(pi_data_ps=data, pi_edge_ps=edge)


@pytest.mark.parametrize("pairs", [[(3, 19), (40, 56)], [(40, 56), (3, 19)]])
def test_spacing_error_takes_the_worst_pair(pairs):
    params = spacing_params(-5.0, 20.0)
    assert rows.spacing_error(params, pairs) == pytest.approx(25.0 / UI_PS)


def test_spacing_error_carries_its_sign_through_abs():
    params = spacing_params(30.0, 0.0)
    assert rows.spacing_error(params, [(3, 19)]) == pytest.approx(30.0 / UI_PS)


def test_spacing_error_wraps_across_the_period():
    params = spacing_params(0.0, 0.0)
    assert rows.spacing_error(params, [(60, 12)]) == pytest.approx(0.0, abs=1e-9)


def test_spacing_error_without_codes_fails(params):
    with pytest.raises(ValueError):
        rows.spacing_error(params, [])


# conditions measured on the edges

def boundaries(ppm=0.0, uipp=0.0, mhz=2.0, count=4000, every=16, first=1008, phase=0.3):
    bits = first + every * np.arange(count)
    launch = 2e-9 + bits * link.UI / (1 + ppm * 1e-6)
    return bits, launch + uipp / 2 * link.UI * np.sin(2 * np.pi * mhz * 1e6 * launch + phase)


@pytest.mark.parametrize("ppm, uipp, mhz", [(200.0, 0.3, 2.0), (-150.0, 0.1, 5.0), (0.0, 0.6, 1.0)])
def test_ramp_and_sinusoid_of_known_edges(ppm, uipp, mhz):
    found = rows.ramp_and_sinusoid(*boundaries(ppm, uipp, mhz))
    assert found["ppm"] == pytest.approx(ppm, abs=1e-4)
    assert found["uipp"] == pytest.approx(uipp, rel=1e-6)
    assert found["hz"] == pytest.approx(mhz * 1e6, rel=1e-6)


def garbled(kind):
    bits, times = boundaries(200.0, 0.3, 2.0)
    if kind == "uneven":
        return np.delete(bits, 100), np.delete(times, 100)
    if kind == "nan":
        times[7] = math.nan
        return bits, times
    if kind == "order":
        times[[10, 11]] = times[[11, 10]]
        return bits, times
    if kind == "lengths":
        return bits, times[:-1]
    if kind == "few":
        return bits[:40], times[:40]
    if kind == "short":
        return boundaries(200.0, 0.3, 0.2, count=200)
    return boundaries(200.0, 0.0, 2.0)


@pytest.mark.parametrize("kind", ["uneven", "nan", "order", "lengths", "few", "short", "flat"])
def test_ramp_and_sinusoid_rejects_garbled_edges(kind):
    with pytest.raises(ValueError):
        rows.ramp_and_sinusoid(*garbled(kind))


def idle_boundaries(drift_ui, ppm=0.0, before=200, after=300, gap=8000):
    bits = np.concatenate([16 * np.arange(before), 16 * before + gap + 16 * np.arange(after)])
    resume = 16 * before + gap
    times = 1e-9 + bits * link.UI / (1 + ppm * 1e-6) + np.where(bits >= resume, drift_ui * link.UI, 0.0)
    return bits, times, resume


@pytest.mark.parametrize("drift_ui, ppm", [(0.25, 0.0), (-0.25, 0.0), (0.6, 200.0), (-0.1, -300.0)])
def test_idle_drift_of_known_edges(drift_ui, ppm):
    assert rows.idle_drift_ui(*idle_boundaries(drift_ui, ppm)) == pytest.approx(drift_ui, abs=1e-6)


def test_idle_drift_rejects_one_sided_and_garbled_edges():
    bits, times, resume = idle_boundaries(0.25)
    with pytest.raises(ValueError):
        rows.idle_drift_ui(bits, times, bits[-1] + 16)
    with pytest.raises(ValueError):
        rows.idle_drift_ui(*idle_boundaries(0.25, after=10))
    with pytest.raises(ValueError):
        rows.idle_drift_ui(bits[:20], times[:20], resume)
    times[5] = math.inf
    with pytest.raises(ValueError):
        rows.idle_drift_ui(bits, times, resume)


# training, tracking and wake on the loop twin

def test_short_tracking_run(params):
    figures = rows.tracking(params, seed=3, bits=20000)
    assert figures["model_track_bit_errors"] == 0
    assert figures["model_track_bits"] == 20000
    assert 64 < figures["model_training_words"] < 4096
    assert figures["model_track_worst_phase_error_ui"] < 0.25
    assert 0.3 < figures["model_margin_1e12_ui"] < 1.0


def test_wake_without_drift_is_clean(params):
    result = rows.wake(params, seed=2, drift_ui=0.0, words=64)
    assert result["first_clean_word"] == 0
    assert result["drift_ui"] == pytest.approx(0.0, abs=1e-6)


def test_wake_half_a_ui_off_needs_the_loop(params):
    # sampling on the transitions at first, the loop needs 16 codes, which is 32 cycles at half a code
    result = rows.wake(params, seed=2, drift_ui=0.5, words=256)
    assert 0 < result["first_clean_word"] < 64


@pytest.mark.parametrize("drift_ui", [0.25, -0.1])
def test_wake_measures_the_drift_it_was_given(params, drift_ui):
    result = rows.wake(params, seed=2, drift_ui=drift_ui, words=64)
    assert result["drift_ui"] == pytest.approx(drift_ui, abs=1e-6)
    assert result["rj_ps"] == pytest.approx(rows.TRACK_RJ_PS, rel=0.05)


def test_dead_link_fails_training(params):
    from model import loop

    dead = link.Link(params, seed=4, pattern="dead")
    slice_ = loop.Slice()
    assert rows.train(dead, slice_) is None
    assert slice_.state == loop.FAIL


@pytest.fixture
def short_runs(monkeypatch):
    monkeypatch.setattr(rows, "TRACK_BITS", 8000)
    monkeypatch.setattr(rows, "WAKE_WORDS", 32)
    monkeypatch.setattr(rows, "WAKE_SETTLE_CYCLES", 64)


def test_figures_of_a_short_run(params, short_runs):
    figures = rows.figures(params, seed=5)
    assert figures["model_track_bits"] == 8000
    assert figures["model_track_ppm"] == pytest.approx(rows.TRACK_PPM, abs=1e-3)
    assert figures["model_track_sj_uipp"] == pytest.approx(rows.TRACK_SJ_UIPP, rel=1e-6)
    assert figures["model_track_sj_mhz"] == pytest.approx(rows.TRACK_SJ_MHZ, rel=1e-6)
    # 16,000 clock edges measure the rms to about 0.6%
    assert figures["model_track_rj_ps"] == pytest.approx(rows.TRACK_RJ_PS, rel=0.03)
    assert figures["model_margin_rj_ps"] == figures["model_track_rj_ps"]
    assert figures["model_wake_drift_ui"] == pytest.approx(rows.WAKE_DRIFT_UI, abs=1e-6)
    assert figures["model_wake_first_clean_word"] == 0
    assert figures["model_cpu_seconds"] > 0
    assert all(math.isfinite(value) for value in figures.values())


def test_conditions_come_from_the_links_edges(params, short_runs, monkeypatch):
    monkeypatch.setattr(rows, "TRACK_PPM", -150.0)
    monkeypatch.setattr(rows, "TRACK_SJ_UIPP", 0.15)
    monkeypatch.setattr(rows, "TRACK_SJ_MHZ", 4.0)
    monkeypatch.setattr(rows, "TRACK_RJ_PS", 1.5)
    monkeypatch.setattr(rows, "WAKE_DRIFT_UI", 0.1)
    figures = rows.figures(params, seed=5)
    assert figures["model_track_ppm"] == pytest.approx(-150.0, abs=1e-3)
    assert figures["model_track_sj_uipp"] == pytest.approx(0.15, rel=1e-6)
    assert figures["model_track_sj_mhz"] == pytest.approx(4.0, rel=1e-6)
    assert figures["model_track_rj_ps"] == pytest.approx(1.5, rel=0.03)
    assert figures["model_wake_drift_ui"] == pytest.approx(0.1, abs=1e-6)


original_idle = link.Link.idle


def test_a_drift_of_the_wrong_sign_fails_the_row(params, short_runs, monkeypatch):
    monkeypatch.setattr(link.Link, "idle", lambda self, cycles, drift_ui: original_idle(self, cycles, -drift_ui))
    figures = rows.figures(params, seed=5)
    assert figures["model_wake_drift_ui"] == pytest.approx(-rows.WAKE_DRIFT_UI, abs=1e-6)


def test_drift_over_two_idles_is_not_measured(params, monkeypatch, capsys):
    def twice(self, cycles, drift_ui):
        original_idle(self, cycles, drift_ui / 2)
        self.cycle(self.data_code, self.edge_code)
        return original_idle(self, cycles, drift_ui / 2)

    monkeypatch.setattr(link.Link, "idle", twice)
    result = rows.wake(params, seed=2, drift_ui=0.25, words=32)
    assert "drift_ui" not in result
    assert "2 idles, not one" in capsys.readouterr().err


def test_unmeasured_conditions_stay_unprinted(params, short_runs, monkeypatch, capsys):
    monkeypatch.setattr(rows, "TRACK_SJ_UIPP", 0.0)
    monkeypatch.setattr(rows, "TRACK_RJ_PS", 0.0)
    figures = rows.figures(params, seed=5)
    assert not {"model_track_ppm", "model_track_sj_uipp", "model_track_sj_mhz", "model_margin_1e12_ui"} & figures.keys()
    assert figures["model_track_rj_ps"] == figures["model_wake_rj_ps"] == 0.0
    assert "no sinusoid" in capsys.readouterr().err


@pytest.fixture
def dead_channel(monkeypatch):
    """Every link that the rows build carries no signal, so training ends in FAIL for want of votes."""
    monkeypatch.setattr(rows, "Link", lambda params, **options: link.Link(params, pattern="dead", **options))


def backwards_params():
    """An interpolator whose phase falls as its code rises, as with its quadrature polarity inverted."""
    return simple_params(pi_data_ps=[1100.0 - 15.625 * code for code in range(64)],
                         pi_edge_ps=[1100.0 - 15.625 * code for code in range(64)],
                         pi_data_b_ps=[1600.0 - 15.625 * code for code in range(64)],
                         pi_edge_b_ps=[1600.0 - 15.625 * code for code in range(64)])


def test_failed_training_prints_the_bound(params, dead_channel):
    figures = rows.tracking(params, seed=3, bits=8000)
    assert figures["model_training_failed"] == 1
    assert figures["model_training_words"] == rows.TRAINING_NOT_ENDED_WORDS > 4096
    assert figures["model_training_stop_word"] < rows.TRAINING_NOT_ENDED_WORDS
    # no tracking figure is printed for a slice that never tracked
    assert "model_track_bit_errors" not in figures


def test_figures_after_failed_training_print_no_tracking_or_wake_rows(params, dead_channel):
    figures = rows.figures(params, seed=5)
    assert figures["model_training_words"] > 4096
    assert not {"model_track_bits", "model_wake_first_clean_word"} & figures.keys()


def test_backwards_interpolator_makes_errors_while_tracking():
    figures = rows.tracking(backwards_params(), seed=3, bits=40000)
    assert figures["model_track_bit_errors"] > 100


def test_forwards_interpolator_tracks_cleanly(params):
    figures = rows.tracking(params, seed=3, bits=40000)
    assert figures["model_track_bit_errors"] == 0 and figures["model_track_left_track"] == 0


def test_figures_of_a_trained_slice_say_so(params, monkeypatch):
    monkeypatch.setattr(rows, "TRACK_BITS", 8000)
    monkeypatch.setattr(rows, "WAKE_WORDS", 32)
    monkeypatch.setattr(rows, "WAKE_SETTLE_CYCLES", 64)
    assert rows.figures(params, seed=5)["model_training_failed"] == 0


def test_figures_need_params():
    with pytest.raises(TypeError):
        rows.figures({"corner": "tt"})
