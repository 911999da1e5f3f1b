import numpy as np
import pytest

from benches.blocks import tx

VDD = 1.8
PS = 1e-12
CURRENT = 17e-3
REVERSAL = 60 * PS
ZERO_AFTER_LAUNCH = 320 * PS
PULSE_SIGMA = 40 * PS


def gauss(t, centre, sigma=PULSE_SIGMA):
    return np.exp(-0.5 * ((t - centre) / sigma) ** 2)


def bridge_bench_waves(amplitudes=None, notch=None, flip=None):
    """Bridge current, clocks and received pulses for the bridge pattern.

    Each reversal crosses zero ZERO_AFTER_LAUNCH after its launch. The received pulse is centred
    on that crossing with the polarity opposite to the direction of the transition; notch gives
    one transition two lobes, flip gives one transition the wrong polarity.
    """
    bits = tx.bits_of("tx_hbridge")
    t = np.arange(0, tx.FIRST_BIT + (bits.size + 3) * tx.UI, 1 * PS)
    ck = VDD / 2 * (1 + np.sin(np.pi * (t - tx.FIRST_BIT + 20 * PS) / tx.UI))
    index, directions = tx.transitions(bits)
    launch = tx.FIRST_BIT - 20 * PS + index * tx.UI
    zero = launch + ZERO_AFTER_LAUNCH
    if amplitudes is None:
        amplitudes = np.full(index.size, 0.3)

    xs, ys = [t[0]], [CURRENT if bits[0] else -CURRENT]
    received = np.zeros_like(t)
    for k, (centre, direction) in enumerate(zip(zero, directions)):
        xs += [centre - REVERSAL / 2, centre + REVERSAL / 2]
        ys += [-direction * CURRENT, direction * CURRENT]
        sign = -direction * (-1 if k == flip else 1)
        if k == notch:
            lobes = gauss(t, centre - 45 * PS, 30 * PS) + gauss(t, centre + 45 * PS, 30 * PS)
            received += sign * amplitudes[k] * lobes / lobes.max()
        else:
            received += sign * amplitudes[k] * gauss(t, centre)
    waves = {"time": t, "v(ck)": ck, "v(ckb)": VDD - ck, "i(vsense)": np.interp(t, xs + [t[-1]], ys + [ys[-1]])}
    waves["v(rx_a)"] = 0.9 + received / 2
    waves["v(rx_b)"] = 0.9 - received / 2
    return waves, zero, directions


# peak counting

def test_one_lobe_is_one_peak():
    t = np.arange(0, 1e-9, 1 * PS)
    assert tx.count_peaks(0.4 * gauss(t, 0.5e-9), 0.4) == 1


def test_notch_makes_two_peaks():
    t = np.arange(0, 1e-9, 1 * PS)
    v = gauss(t, 0.45e-9, 30 * PS) + 0.9 * gauss(t, 0.55e-9, 30 * PS)
    assert tx.count_peaks(v, v.max()) == 2


def test_shallow_dip_is_no_peak():
    t = np.arange(0, 1e-9, 1 * PS)
    v = gauss(t, 0.5e-9) + 0.3 * gauss(t, 0.4e-9, 20 * PS)
    between = v[(t > 0.4e-9) & (t < 0.5e-9)]
    assert 0 < between[:20].max() - between.min() < 0.1 * v.max()
    assert tx.count_peaks(v, v.max()) == 1


def test_small_ripple_is_no_peak():
    t = np.arange(0, 1e-9, 1 * PS)
    v = gauss(t, 0.5e-9) + 0.03 * np.sin(2 * np.pi * t / 50e-12)
    assert tx.count_peaks(v, v.max()) == 1


def test_low_lobe_is_no_peak():
    t = np.arange(0, 1e-9, 1 * PS)
    v = gauss(t, 0.3e-9) + 0.4 * gauss(t, 0.7e-9)
    assert tx.count_peaks(v, v.max()) == 1
    assert tx.count_peaks(np.zeros_like(t), 1.0) == 0


# received pulse

def test_zero_crossings_of_the_bridge_current():
    waves, zero, directions = bridge_bench_waves()
    found, found_directions = tx.zero_crossings(waves)
    assert found == pytest.approx(zero, abs=0.01 * PS)
    assert list(found_directions) == list(directions)


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_peaks_weakest_and_strongest(order):
    _, zero, _ = bridge_bench_waves()
    amplitudes = np.linspace(0.2, 0.45, zero.size)[::order]
    waves, _, _ = bridge_bench_waves(amplitudes)
    figures = tx.pulse_from_waves(waves)
    assert figures["rx_pulse_peak_mv"] == pytest.approx(200.0, rel=1e-3)
    assert figures["rx_pulse_peak_max_mv"] == pytest.approx(450.0, rel=1e-3)
    assert figures["rx_pulse_peaks"] == 1
    assert figures["rx_pulse_notched"] == 0


def test_pulse_reads_the_pins_differentially():
    waves, _, _ = bridge_bench_waves()
    waves["v(rx_b)"] = np.full(waves["time"].size, 0.9)
    assert tx.pulse_from_waves(waves)["rx_pulse_peak_mv"] == pytest.approx(150.0, rel=1e-3)


def test_notched_pulse_is_counted():
    waves, _, _ = bridge_bench_waves(notch=3)
    figures = tx.pulse_from_waves(waves)
    assert figures["rx_pulse_peaks"] == 2
    assert figures["rx_pulse_notched"] == 1


def test_pulse_against_the_data_fails():
    waves, _, _ = bridge_bench_waves(flip=4)
    with pytest.raises(ValueError, match="polarity"):
        tx.pulse_from_waves(waves)


def test_pulse_missing_pin_fails():
    waves, _, _ = bridge_bench_waves()
    del waves["v(rx_b)"]
    with pytest.raises(KeyError):
        tx.pulse_from_waves(waves)


def test_pulse_without_reversal_fails():
    waves, _, _ = bridge_bench_waves()
    waves["i(vsense)"] = np.full(waves["time"].size, CURRENT)
    with pytest.raises(ValueError):
        tx.pulse_from_waves(waves)


# shoot-through

def leg_currents(t, overlap_a, overlap_b):
    """Coil current reversing through zero at 0.5 ns, with a through-current of overlap in each leg there."""
    coil = CURRENT * np.clip((0.5e-9 - t) / 60e-12, -1, 1)
    waves = {"time": t}
    for leg, overlap in (("a", overlap_a), ("b", overlap_b)):
        high, low = tx.BRIDGE_LEGS[leg]
        bump = overlap * gauss(t, 0.5e-9, 10e-12)
        waves[high] = np.maximum(coil, 0) + bump
        waves[low] = np.maximum(-coil, 0) + bump
    return waves


@pytest.mark.parametrize("overlap_a, overlap_b", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_through_current_takes_the_worse_leg(overlap_a, overlap_b):
    t = np.arange(0, 1e-9, 1 * PS)
    figures = tx.through_from_waves(leg_currents(t, overlap_a, overlap_b))
    assert figures["bridge_through_ma"] == pytest.approx(3.0, rel=1e-6)


def test_through_current_is_zero_without_overlap():
    t = np.arange(0, 1e-9, 1 * PS)
    waves = {"time": t}
    for high, low in tx.BRIDGE_LEGS.values():
        waves[high] = np.where(t < 0.5e-9, CURRENT, 0.0)
        waves[low] = np.where(t < 0.5e-9, 0.0, CURRENT)
    assert tx.through_from_waves(waves)["bridge_through_ma"] == 0.0


def test_through_current_missing_device_fails():
    t = np.arange(0, 1e-9, 1 * PS)
    waves = leg_currents(t, 1e-3, 1e-3)
    del waves[tx.BRIDGE_LEGS["b"][1]]
    with pytest.raises(KeyError):
        tx.through_from_waves(waves)
