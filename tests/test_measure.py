from pathlib import Path

import numpy as np
import pytest

from thocs import measure

CASES = Path(__file__).parent / "cases"
UI = 500e-12
VDD = 1.8
NAMES = ["v(in)", "v(out)", "i(vsup)"]


def seconds(value, rel=1e-9):
    return pytest.approx(value, rel=rel, abs=0)


# wrdata files

def test_load_good_file():
    data = measure.load_wrdata(CASES / "measure_good.txt", NAMES)
    assert set(data) == {"time", *NAMES}
    assert data["time"].size == 14
    assert data["time"][0] == seconds(1.0e-9)
    assert data["v(in)"][-1] == pytest.approx(1.8)
    assert np.all(data["i(vsup)"] == pytest.approx(-10e-3))
    assert measure.crossings(data["time"], data["v(in)"], 0.9) == seconds([1.05e-9])


def test_load_other_spellings():
    data = measure.load_wrdata(CASES / "measure_good.txt", ["V(IN)", "out", "vsup#branch"])
    assert data["V(IN)"][-1] == pytest.approx(1.8)
    assert data["vsup#branch"][0] == pytest.approx(-10e-3)


def test_load_missing_name():
    with pytest.raises(ValueError, match="v\\(missing\\)"):
        measure.load_wrdata(CASES / "measure_good.txt", ["v(missing)"])


def test_load_missing_file():
    with pytest.raises(FileNotFoundError, match="measure_absent.txt"):
        measure.load_wrdata(CASES / "measure_absent.txt", NAMES)


@pytest.mark.parametrize(
    "case, message",
    [
        ("empty", "empty"),
        ("header_only", "no data"),
        ("nan", "NaN"),
        ("garbled", "not numeric"),
        ("ragged", "columns"),
        ("truncated", "columns"),
        ("time_order", "goes back"),
        ("no_header", "wr_vecnames"),
        ("multiscale", "wr_singlescale"),
    ],
)
def test_load_bad_file(case, message):
    with pytest.raises(ValueError, match=message):
        measure.load_wrdata(CASES / f"measure_{case}.txt", ["v(in)"])


# crossings and edges

def test_crossings_directions():
    t = np.linspace(0, 4e-9, 4001)
    v = np.sin(2 * np.pi * t / 2e-9)
    assert measure.crossings(t, v, 0.5, +1) == pytest.approx(np.array([1, 13]) / 6 * 1e-9, abs=1e-14)
    assert measure.crossings(t, v, 0.5, -1) == pytest.approx(np.array([5, 17]) / 6 * 1e-9, abs=1e-14)
    assert measure.crossings(t, v, 0.5).size == 4


def test_digital_edges_noisy_edge_counts_once():
    t = np.arange(12) * 1e-10
    v = np.array([0, 0.8, 1.0, 0.85, 0.95, 1.6, 1.8, 1.1, 1.8, 0.4, 0.1, 0.0])
    times, directions = measure.digital_edges(t, v, VDD)
    assert list(directions) == [1, -1]
    assert times == seconds([3.5e-10, (8 + 0.9 / 1.4) * 1e-10])
    assert measure.toggles(t, v, VDD) == 2
    assert measure.toggles(t, v, VDD, t_start=5e-10) == 1
    assert measure.toggles(t, v, VDD, t_stop=5e-10) == 1


def test_sample_bits():
    t = np.arange(0, 4001) * 1e-12
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    v = VDD * np.repeat(bits, 500)
    v = np.append(v, v[-1])
    centres = (np.arange(8) + 0.5) * UI
    assert list(measure.sample_bits(t, v, VDD, centres)) == list(bits)
    with pytest.raises(ValueError, match="not settled"):
        measure.sample_bits(t, v, VDD, [0.5 * UI, 1.0 * UI - 0.5e-12])
    with pytest.raises(ValueError, match="outside"):
        measure.sample_bits(t, v, VDD, [5e-9])


# bits

def test_prbs7():
    bits = measure.prbs7(300)
    assert "".join(map(str, bits[:16])) == "0000001000001100"
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.count_nonzero(bits[:127]) == 64
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    windows = {tuple(bits[n:n + 7]) for n in range(127)}
    assert len(windows) == 127
    with pytest.raises(ValueError):
        measure.prbs7(10, seed=0)


def test_align_identical_and_flipped():
    sent = measure.prbs7(127)
    assert measure.align_bits(sent, sent, 8) == (0, 0, 127)
    received = sent.copy()
    received[40] ^= 1
    assert measure.align_bits(sent, received, 8) == (0, 1, 127)


def test_align_finds_latency():
    sent = measure.prbs7(127)
    received = np.concatenate([[1, 1, 0], sent])
    assert measure.align_bits(sent, received, 8) == (3, 0, 127)


def test_align_longer_received_wraps():
    sent = measure.prbs7(127)
    received = np.concatenate([[0, 1, 1, 1, 0], np.resize(sent, 300)])
    assert measure.align_bits(sent, received, 8) == (5, 0, 300)


def test_align_shorter_received():
    sent = measure.prbs7(127)
    received = np.concatenate([[1, 0], sent[:50]])
    received[20] ^= 1
    assert measure.align_bits(sent, received, 4) == (2, 1, 50)


def test_align_inverted_counts_errors():
    sent = measure.prbs7(127)
    shift, errors, compared = measure.align_bits(sent, 1 - sent, 8)
    assert errors >= 50
    assert compared == 127 - shift
    assert measure.align_bits(sent, 1 - sent, 0) == (0, 127, 127)


@pytest.mark.parametrize(
    "sent, received, max_shift",
    [([], [0, 1], 0), ([0, 1], [], 0), ([0, 1, 2], [0, 1], 0), ([0, 1], [0.5, 1], 0), ([0, 1], [0, 1], 2)],
)
def test_align_bad_input(sent, received, max_shift):
    with pytest.raises(ValueError):
        measure.align_bits(sent, received, max_shift)


# pulses

SIGMA = 30e-12
FWHM = 2 * np.sqrt(2 * np.log(2)) * SIGMA


def gaussian(t, centre, amplitude):
    return amplitude * np.exp(-0.5 * ((t - centre) / SIGMA) ** 2)


def pulse_train():
    t = np.arange(0, 4e-9, 0.25e-12)
    v = gaussian(t, 1e-9, 0.2) + gaussian(t, 1.2e-9, -0.05) + gaussian(t, 1.45e-9, -0.08)
    v += gaussian(t, 2.5e-9, -0.15) + gaussian(t, 2.7e-9, 0.06) + gaussian(t, 2.95e-9, 0.03)
    return t, v


def test_pulse_figures_both_polarities():
    t, v = pulse_train()
    first, second = measure.pulse_figures(t, v, [1e-9, 2.5e-9], UI)
    assert first["peak"] == pytest.approx(0.2, rel=1e-3)
    assert second["peak"] == pytest.approx(-0.15, rel=1e-3)
    assert first["fwhm"] == seconds(FWHM, rel=1e-3)
    assert second["fwhm"] == seconds(FWHM, rel=1e-3)
    assert first["ring"] == pytest.approx(0.08, rel=1e-3)
    assert second["ring"] == pytest.approx(0.06, rel=1e-3)
    assert first["time"] == seconds(1e-9)
    assert second["time"] == seconds(2.5e-9)


def test_pulse_figures_swapped_polarity():
    t, v = pulse_train()
    figures = measure.pulse_figures(t, v, [1e-9, 2.5e-9], UI)
    swapped = measure.pulse_figures(t, -v, [1e-9, 2.5e-9], UI)
    for plain, inverted in zip(figures, swapped):
        assert inverted["peak"] == pytest.approx(-plain["peak"])
        assert inverted["fwhm"] == seconds(plain["fwhm"])
        assert inverted["ring"] == pytest.approx(plain["ring"])


def test_pulse_peak_picks_larger_lobe_either_order():
    t = np.arange(0, 2e-9, 0.25e-12)
    early = gaussian(t, 0.9e-9, -0.1) + gaussian(t, 1.1e-9, 0.2)
    late = gaussian(t, 0.9e-9, 0.2) + gaussian(t, 1.1e-9, -0.1)
    assert measure.pulse_figures(t, early, [1e-9], UI)[0]["peak"] == pytest.approx(0.2, rel=1e-3)
    assert measure.pulse_figures(t, late, [1e-9], UI)[0]["peak"] == pytest.approx(0.2, rel=1e-3)
    assert measure.pulse_figures(t, late, [1e-9], UI)[0]["ring"] == pytest.approx(0.1, rel=1e-3)
    assert measure.pulse_figures(t, early, [1e-9], UI)[0]["ring"] == 0


def test_pulse_too_wide_fails():
    t = np.arange(0, 4e-9, 1e-12)
    v = 0.2 * np.exp(-0.5 * ((t - 2e-9) / UI) ** 2)
    with pytest.raises(ValueError, match="half height"):
        measure.pulse_figures(t, v, [2e-9], UI)


def test_pulse_window_outside_fails():
    t, v = pulse_train()
    with pytest.raises(ValueError, match="outside"):
        measure.pulse_figures(t, v, [0.1e-9], UI)


# eye and margin

def test_eye_width_known_jitter():
    offsets = np.array([-0.05, 0.0, 0.03, 0.1, -0.02, 0.07])
    times = 3e-9 + (np.arange(6) * 7 + offsets) * UI
    assert measure.eye_width(times, UI, 3e-9) == pytest.approx(0.85)
    assert measure.eye_width(times, UI, 3e-9 + 0.3 * UI) == pytest.approx(0.85)


def test_eye_width_straddles_fold():
    offsets = np.array([0.45, 0.49, -0.48, -0.44, 0.47])
    times = (np.arange(5) * 3 + offsets) * UI
    assert measure.eye_width(times, UI, 0.0) == pytest.approx(0.89)
    assert measure.eye_width(times, UI, 0.5 * UI) == pytest.approx(0.89)


def test_eye_width_empty_fails():
    with pytest.raises(ValueError):
        measure.eye_width([], UI, 0.0)


def test_sampling_margin_either_side():
    transitions = np.array([0.0, 1.0, 2.0, 3.0]) * UI
    later_worse = np.array([0.52, 1.46, 2.5]) * UI
    earlier_worse = np.array([0.46, 1.52, 2.5]) * UI
    assert measure.sampling_margin(later_worse, transitions, UI) == pytest.approx(0.46)
    assert measure.sampling_margin(earlier_worse, transitions, UI) == pytest.approx(0.46)
    assert measure.sampling_margin(later_worse[::-1], transitions[::-1], UI) == pytest.approx(0.46)
    assert measure.sampling_margin([1.1 * UI, 2.5 * UI], transitions, UI) == pytest.approx(0.1)
    assert measure.sampling_margin([2.5 * UI, 0.93 * UI], transitions, UI) == pytest.approx(0.07)


def test_sampling_margin_empty_fails():
    with pytest.raises(ValueError, match="clock"):
        measure.sampling_margin([], [0.0], UI)
    with pytest.raises(ValueError, match="transitions"):
        measure.sampling_margin([0.0], [], UI)


# energy

def test_energy_constant_current():
    t = np.linspace(0, 60e-9, 601)
    drawn = np.full(t.size, 10e-3)
    total, parts = measure.energy_per_bit(t, {"vdd": drawn, "clock": 0.5 * drawn}, VDD, 5e-9, 55e-9, 100)
    assert parts["vdd"] == pytest.approx(9.0)
    assert parts["clock"] == pytest.approx(4.5)
    assert total == pytest.approx(13.5)


def test_energy_ramp_between_samples():
    t = np.linspace(0, 60e-9, 61)
    drawn = 20e-3 * t / 50e-9
    total, _ = measure.energy_per_bit(t, {"vdd": drawn}, VDD, 0.5e-9, 50.5e-9, 100)
    charge = 20e-3 / 50e-9 * ((50.5e-9) ** 2 - (0.5e-9) ** 2) / 2
    assert total == pytest.approx(VDD * charge / 100 * 1e12)


def test_energy_sign_follows_caller():
    t = np.linspace(0, 60e-9, 61)
    branch = np.full(t.size, -10e-3)
    total, _ = measure.energy_per_bit(t, {"vdd": -branch}, VDD, 5e-9, 55e-9, 100)
    assert total == pytest.approx(9.0)


@pytest.mark.parametrize("start, stop, bits", [(-1e-9, 50e-9, 100), (5e-9, 61e-9, 100), (5e-9, 55e-9, 0), (55e-9, 5e-9, 100)])
def test_energy_bad_window_fails(start, stop, bits):
    t = np.linspace(0, 60e-9, 61)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, {"vdd": np.full(t.size, 10e-3)}, VDD, start, stop, bits)


def test_align_periodic_finds_phase_and_counts_every_bit():
    pattern = measure.prbs7(127)
    received = np.resize(np.roll(pattern, -50), 160)
    assert measure.align_periodic(pattern, received) == (50, 0, 160)


def test_align_periodic_counts_one_flipped_bit():
    pattern = measure.prbs7(127)
    received = np.resize(np.roll(pattern, -3), 150)
    received[77] ^= 1
    assert measure.align_periodic(pattern, received) == (3, 1, 150)


def test_align_periodic_does_not_forgive_inversion():
    pattern = measure.prbs7(127)
    received = 1 - np.resize(pattern, 140)
    phase, errors, compared = measure.align_periodic(pattern, received)
    assert compared == 140
    assert errors > 50


def test_align_periodic_rejects_empty_and_garbled():
    pattern = measure.prbs7(127)
    with pytest.raises(ValueError):
        measure.align_periodic(pattern, [])
    with pytest.raises(ValueError):
        measure.align_periodic(pattern, [0, 1, 2])


def test_load_drops_repeated_breakpoint():
    waves = measure.load_wrdata(CASES / "measure_time_repeat.txt", ["v(in)"])
    assert np.all(np.diff(waves["time"]) > 0)
    assert np.count_nonzero(waves["time"] == 1.025e-9) == 1
    assert waves["v(in)"][waves["time"] == 1.025e-9][0] == 0.45
