import numpy as np
import pytest

from benches import aggressor, lane
from thocs import measure
from waves import pwl

PS = 1e-12
UI = lane.UI
VDD = 1.8
STEP = 5 * PS
SETTLE = aggressor.SETTLE
COUNT = aggressor.bits_simulated(SETTLE)
T_STOP = lane.TX_START + COUNT * UI + aggressor.RUN_TAIL
TRANSITION = 1.2e-9
CROSSTALK = 3e-3


def gaussian(t, centre, sigma=40 * PS):
    return np.exp(-0.5 * ((t - centre) / sigma) ** 2)


def comparator_out(t, bits, jitter, flip=None):
    bits = bits.copy()
    if flip is not None:
        bits[flip] ^= 1
    changes = np.nonzero(np.diff(bits))[0] + 1
    offsets = np.resize(np.array(jitter), changes.size)
    return pwl(t, VDD * bits[0], TRANSITION + changes * UI + offsets, VDD * bits[changes], 30 * PS)


def pair_wave(quiet_jitter=(5 * PS, -5 * PS), driven_jitter=(15 * PS, -15 * PS), flip=None, current=True):
    """Both victims and the driven aggressor, built from their answers."""
    # the victims' sources carry 8 bits beyond the run, as in the bench
    sent = aggressor.victim_bits(COUNT + 8, SETTLE)
    bits = sent[:COUNT]
    other = aggressor.aggressor_bits(COUNT, SETTLE)
    t = np.arange(0, T_STOP + STEP / 2, STEP)
    wave = {"time": t}

    # comparator outputs
    wave["v(xquiet.out)"] = comparator_out(t, sent, quiet_jitter)
    wave["v(xdriven.out)"] = comparator_out(t, sent, driven_jitter, flip)

    # aggressor current reversals, and the pulse each couples into the driven victim
    changes = np.nonzero(np.diff(other))[0] + 1
    zeros = TRANSITION - 150 * PS + changes * UI
    signs = np.where(other[changes] == 1, 1, -1)
    amplitude = 17e-3 if current else 0.0
    wave["@l.xdriven.xcoil.lagg[i]"] = pwl(t, amplitude * (2 * other[0] - 1), zeros, amplitude * signs, 60 * PS)
    coupled = sum(sign * CROSSTALK * gaussian(t, zero) for zero, sign in zip(zeros, signs))
    wave["v(xquiet.rx_a)"] = np.full(t.size, 0.9)
    wave["v(xquiet.rx_b)"] = np.full(t.size, 0.9)
    wave["v(xdriven.rx_a)"] = 0.9 + coupled / 2
    wave["v(xdriven.rx_b)"] = 0.9 - coupled / 2
    wave["v(agg_a_driven)"] = np.full(t.size, 1.2)
    wave["v(agg_b_driven)"] = np.full(t.size, 0.4)
    return wave, bits, zeros


def test_eye_loss_sign():
    assert aggressor.eye_loss(0.94, 0.90) == pytest.approx(0.04)
    assert aggressor.eye_loss(0.90, 0.94) == pytest.approx(-0.04)


@pytest.mark.parametrize("quiet, driven", [(float("nan"), 0.9), (0.9, None), (0.9, float("inf"))])
def test_eye_loss_needs_both_widths(quiet, driven):
    with pytest.raises(ValueError):
        aggressor.eye_loss(quiet, driven)


@pytest.mark.parametrize("phases, centre", [((0.18, 0.2, 0.22), 0.7), ((0.9, 0.95, 0.1), 0.5),
                                            ((0.45, 0.5, 0.58), 0.015)])
def test_eye_centre(phases, centre):
    origin = 3e-9
    times = origin + UI * (np.array(phases) + np.arange(len(phases)) * 7)
    assert measure.eye_centre(times, UI, origin) == pytest.approx(origin + centre * UI, abs=1e-15)


def test_eye_centre_without_transitions():
    with pytest.raises(ValueError):
        measure.eye_centre([], UI, 0.0)


def test_aggressor_sends_another_phase_of_prbs7():
    victim = aggressor.victim_bits(COUNT, SETTLE)
    other = aggressor.aggressor_bits(COUNT, SETTLE)
    assert np.array_equal(other[:60], victim[64:124])
    assert abs(np.mean(np.where(victim == other, 1, -1))) < 0.1


def test_run_length_holds_the_compared_window():
    assert aggressor.bits_simulated(8e-9) == 140
    assert aggressor.bits_simulated(16e-9) == 156
    for settle in (8e-9, 16e-9):
        stop = lane.TX_START + aggressor.bits_simulated(settle) * UI + aggressor.RUN_TAIL
        assert stop - aggressor.WINDOW_END - settle == pytest.approx(128 * UI)


def test_longer_settling_compares_the_same_bits():
    short = aggressor.victim_bits(aggressor.bits_simulated(8e-9) + 8, 8e-9)
    long = aggressor.victim_bits(aggressor.bits_simulated(16e-9) + 8, 16e-9)
    assert np.array_equal(short[14:14 + 127], measure.prbs7(127))
    assert np.array_equal(long[30:30 + 127], measure.prbs7(127))
    assert np.array_equal(aggressor.aggressor_bits(160, 8e-9)[14:100], aggressor.aggressor_bits(180, 16e-9)[30:116])


def test_known_figures():
    wave, bits, zeros = pair_wave()
    result = aggressor.figures(wave, VDD, bits)
    assert result["eye_width_quiet_ui"] == pytest.approx(1 - 10 / 500, abs=1e-9)
    assert result["eye_width_aggressor_ui"] == pytest.approx(1 - 30 / 500, abs=1e-9)
    assert result["eye_loss_ui"] == pytest.approx(20 / 500, abs=1e-9)
    assert result["bit_errors_quiet"] == result["bit_errors_aggressor"] == 0
    assert result["bits_compared"] == 128
    assert result["crosstalk_peak_mv"] == pytest.approx(3, abs=0.05)
    assert result["aggressor_current_ma"] == pytest.approx(17, abs=1e-6)
    window = aggressor.compared_window(wave["time"], SETTLE)
    assert result["aggressor_reversals"] == np.count_nonzero((zeros > window[0]) & (zeros < window[1]))
    assert result["aggressor_coil_peak_v"] == pytest.approx(0.8)


def test_wider_eye_beside_the_aggressor_gives_negative_loss():
    wave, bits, _ = pair_wave(quiet_jitter=(15 * PS, -15 * PS), driven_jitter=(5 * PS, -5 * PS))
    assert aggressor.figures(wave, VDD, bits)["eye_loss_ui"] == pytest.approx(-20 / 500, abs=1e-9)


def test_one_flipped_bit_beside_the_aggressor():
    wave, bits, _ = pair_wave(flip=90)
    result = aggressor.figures(wave, VDD, bits)
    assert (result["bit_errors_quiet"], result["bit_errors_aggressor"]) == (0, 1)


def test_level_between_thresholds_is_an_error():
    wave, bits, _ = pair_wave()
    t = wave["time"]
    sample = TRANSITION + 100 * UI + UI / 2
    wave["v(xdriven.out)"] = np.where(np.abs(t - sample) < 50 * PS, VDD / 2, wave["v(xdriven.out)"])
    result = aggressor.figures(wave, VDD, bits)
    assert (result["bit_errors_quiet"], result["bit_errors_aggressor"]) == (0, 1)


def test_dead_output_fails():
    wave, bits, _ = pair_wave()
    wave["v(xdriven.out)"] = np.full(wave["time"].size, 0.0)
    with pytest.raises(ValueError):
        aggressor.figures(wave, VDD, bits)


def test_aggressor_that_never_reverses():
    wave, bits, _ = pair_wave(current=False)
    with pytest.raises(ValueError):
        aggressor.figures(wave, VDD, bits)


@pytest.mark.parametrize("name", ["v(xquiet.out)", "v(xdriven.out)", "v(xdriven.rx_b)", "@l.xdriven.xcoil.lagg[i]",
                                  "v(agg_a_driven)"])
def test_missing_vector(name):
    wave, bits, _ = pair_wave()
    del wave[name]
    with pytest.raises(KeyError):
        aggressor.figures(wave, VDD, bits)


def test_garbled_vector():
    wave, bits, _ = pair_wave()
    wave["v(xdriven.out)"] = wave["v(xdriven.out)"][:-3]
    with pytest.raises(ValueError):
        aggressor.figures(wave, VDD, bits)


def test_missing_wrdata(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.load_wrdata(tmp_path / "aggressor.txt", ["v(xquiet.out)"])
