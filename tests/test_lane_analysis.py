import numpy as np
import pytest

from benches import lane
from thocs import measure, spice
from waves import pwl

PS = 1e-12
UI = lane.UI
STEP = 5 * PS
T_STOP = lane.TX_START + lane.LANE_BITS * UI + 2e-9
WORD_EDGES = int((T_STOP - 1e-9 - lane.LANE_SETTLE - 0.5e-9) // (8 * UI)) + 1
RECEIVED = 8 * (WORD_EDGES - 1)
TRANSITION = 1.2e-9
PHASE = 37
CURRENTS = {"mux": 1e-3, "drv": 4e-3, "fe": 2e-3, "pi": 3e-3, "dig": 0.5e-3}


@pytest.fixture
def corner(monkeypatch):
    for name in ("SIGNOFF_CORNER", "CORNER", "SIGNOFF_VDD", "SIGNOFF_PROCESS", "SIGNOFF_SEED"):
        monkeypatch.delenv(name, raising=False)
    return spice.corner_from_env("tt")


def gaussian(t, centre, sigma=40 * PS):
    near = np.abs(t - centre) < 10 * sigma
    shape = np.zeros_like(t)
    shape[near] = np.exp(-0.5 * ((t[near] - centre) / sigma) ** 2)
    return shape


def lane_wave(vdd, flip=None, invert=False, jitter=(15 * PS, -25 * PS), peaks=None, rings=None, ripple=0.0):
    """A lane run built from its answers: PRBS7 words, comparator edges, coil pulses and supply currents.

    jitter is a cycle of out edge offsets by transition, or a dict of them by parity of the
    edge's UI. peaks and rings map a transition number to that pulse's peak or ring (V); the
    others are 250 mV and 8 mV.
    """
    bits = measure.prbs7(lane.LANE_BITS + 8)[:lane.LANE_BITS]
    t = np.arange(0, T_STOP + STEP / 2, STEP)
    wave = {"time": t}

    # words read before each ck_word rising edge
    rising = lane.LANE_SETTLE + 0.5e-9 + 8 * UI * np.arange(WORD_EDGES)
    wave["v(ck_word)"] = pwl(t, 0.0, np.ravel(np.column_stack([rising, rising + 4 * UI])),
                             np.tile([vdd, 0.0], rising.size), 50 * PS)
    received = bits[(np.arange(8 * (rising.size - 1)) + PHASE) % 127]
    if invert:
        received = 1 - received
    if flip is not None:
        received[flip] ^= 1
    words = received.reshape(-1, 8)
    for index in range(8):
        wave[f"v(data{index})"] = pwl(t, 0.0, rising[:-1] + 1e-9, vdd * words[:, index], 50 * PS)

    # comparator output and the sampling clocks
    changes = np.nonzero(np.diff(bits))[0] + 1
    if isinstance(jitter, dict):
        offsets = np.where(changes % 2 == 0, jitter[0], jitter[1])
    else:
        offsets = np.resize(np.array(jitter), changes.size)
    wave["v(xrx.out)"] = pwl(t, vdd * bits[0], TRANSITION + changes * UI + offsets, vdd * bits[changes], 30 * PS)
    clocks = TRANSITION + UI / 2 + 2 * UI * np.arange(lane.LANE_BITS // 2)
    high = np.tile([vdd, 0.0], clocks.size)
    wave["v(xrx.ck_d)"] = pwl(t, 0.0, np.ravel(np.column_stack([clocks, clocks + UI])), high, 30 * PS)
    wave["v(xrx.ck_db)"] = pwl(t, 0.0, np.ravel(np.column_stack([clocks + UI, clocks + 2 * UI])), high, 30 * PS)

    # transmit current reversals and the receive pulses they make
    zeros = TRANSITION - 100 * PS + changes * UI
    signs = np.where(bits[changes] == 1, 1, -1)
    wave["@l.xcoil.ltx[i]"] = pwl(t, 10e-3 * (2 * bits[0] - 1), zeros, 10e-3 * signs, 60 * PS)
    differential = np.zeros_like(t)
    for number, (zero, sign) in enumerate(zip(zeros, signs)):
        peak = (peaks or {}).get(number, 0.25)
        ring = (rings or {}).get(number, 8e-3)
        differential += sign * (peak * gaussian(t, zero) - ring * gaussian(t, zero + UI / 2))
    wave["v(rx_a)"] = 0.9 + differential / 2
    wave["v(rx_b)"] = 0.9 - differential / 2

    # supply currents, the ripple averaging to zero over whole nanoseconds
    for name, current in CURRENTS.items():
        wave[f"i(vm_{name})"] = current * (1 + ripple * np.sin(2 * np.pi * t / 1e-9))
    return wave, bits, zeros


def figures(corner, wave, bits):
    return lane.lane_figures(corner, None, (5, 21), TRANSITION, bits, wave)


def in_window(zeros):
    return zeros[(zeros > lane.LANE_SETTLE) & (zeros < T_STOP - 1e-9 - UI)]


def test_corner_supply(corner):
    assert corner["vdd"] == 1.8


def test_received_bits_read_each_word_before_the_next_edge(corner):
    wave, bits, _ = lane_wave(corner["vdd"])
    received, unsettled, stamps = lane.received_bits(wave, corner["vdd"])
    assert not np.any(unsettled)
    assert received.size == RECEIVED >= 127
    assert np.array_equal(received, bits[(np.arange(RECEIVED) + PHASE) % 127])
    assert stamps[0] == pytest.approx(lane.LANE_SETTLE + 0.5e-9 + 8 * UI - 50 * PS, abs=1e-15)


def test_clean_lane(corner):
    wave, bits, zeros = lane_wave(corner["vdd"])
    result = figures(corner, wave, bits)
    assert result["bit_errors"] == 0
    assert result["bits_compared"] == RECEIVED
    assert result["bits_simulated"] == lane.LANE_BITS
    assert (result["data_code"], result["edge_code"]) == (5, 21)
    assert result["pulse_count"] == in_window(zeros).size
    assert result["pulse_peak_mv"] == pytest.approx(250, abs=0.01)
    assert result["ring_peak_mv"] == pytest.approx(8, abs=0.01)
    assert result["eye_width_ui"] == pytest.approx(1 - 40 / 500, abs=1e-9)
    assert result["margin_ui"] == pytest.approx(225 / 500, abs=1e-9)


def test_one_flipped_bit(corner):
    wave, bits, _ = lane_wave(corner["vdd"], flip=77)
    assert figures(corner, wave, bits)["bit_errors"] == 1


def test_inverted_stream(corner):
    wave, bits, _ = lane_wave(corner["vdd"], invert=True)
    assert figures(corner, wave, bits)["bit_errors"] > 40


def test_pulse_peak_is_the_smallest(corner):
    wave, bits, zeros = lane_wave(corner["vdd"])
    inside = np.nonzero((zeros > lane.LANE_SETTLE) & (zeros < T_STOP - 1e-9 - UI))[0]
    wave, bits, _ = lane_wave(corner["vdd"], peaks={inside[3]: 0.21, inside[10]: 0.32})
    assert figures(corner, wave, bits)["pulse_peak_mv"] == pytest.approx(210, abs=0.01)


def test_ring_peak_counts_isolated_pulses_only(corner):
    _, bits, zeros = lane_wave(corner["vdd"])
    inside = np.nonzero((zeros > lane.LANE_SETTLE) & (zeros < T_STOP - 1e-9 - UI))[0]
    gaps = np.diff(np.append(zeros, np.inf))
    isolated = [number for number in inside if gaps[number] > 1.5 * UI]
    crowded = [number for number in inside if gaps[number] < 1.5 * UI]
    rings = {isolated[2]: 15e-3, isolated[5]: 4e-3, crowded[1]: 30e-3}
    wave, bits, _ = lane_wave(corner["vdd"], rings=rings)
    assert figures(corner, wave, bits)["ring_peak_mv"] == pytest.approx(15, abs=0.01)


@pytest.mark.parametrize("jitter, width", [((15 * PS, -25 * PS), 0.92), ((-60 * PS, 40 * PS, 0.0), 0.8),
                                           ((0.0,), 1.0)])
def test_eye_width_from_out_jitter(corner, jitter, width):
    wave, bits, _ = lane_wave(corner["vdd"], jitter=jitter)
    assert figures(corner, wave, bits)["eye_width_ui"] == pytest.approx(width, abs=1e-9)


@pytest.mark.parametrize("jitter, margin", [({0: 15 * PS, 1: -25 * PS}, 225), ({0: -25 * PS, 1: 15 * PS}, 225),
                                            ({0: 10 * PS, 1: 40 * PS}, 210)])
def test_margin_counts_both_sampling_clocks(corner, jitter, margin):
    wave, bits, _ = lane_wave(corner["vdd"], jitter=jitter)
    assert figures(corner, wave, bits)["margin_ui"] == pytest.approx(margin / 500, abs=1e-9)


def test_energy_per_bit(corner):
    wave, bits, _ = lane_wave(corner["vdd"], ripple=0.5)
    result = figures(corner, wave, bits)
    for name, current in CURRENTS.items():
        assert result[f"energy_{name}_pj_per_bit"] == pytest.approx(current * 1.8 * UI * 1e12, rel=1e-6)
    assert result["energy_pj_per_bit"] == pytest.approx(10.5e-3 * 1.8 * UI * 1e12, rel=1e-6)


@pytest.mark.parametrize("name", ["v(data3)", "v(ck_word)", "v(xrx.out)", "v(xrx.ck_db)", "v(rx_b)",
                                  "i(vm_pi)", "@l.xcoil.ltx[i]"])
def test_missing_vector(corner, name):
    wave, bits, _ = lane_wave(corner["vdd"])
    del wave[name]
    with pytest.raises(KeyError):
        figures(corner, wave, bits)


def test_garbled_vector(corner):
    wave, bits, _ = lane_wave(corner["vdd"])
    wave["v(xrx.out)"] = wave["v(xrx.out)"][:-3]
    with pytest.raises(ValueError):
        figures(corner, wave, bits)


def test_unsettled_word(corner):
    wave, bits, _ = lane_wave(corner["vdd"])
    wave["v(data6)"] = np.full(wave["time"].size, corner["vdd"] / 2)
    received, unsettled, stamps = lane.received_bits(wave, corner["vdd"])
    assert np.count_nonzero(unsettled) == stamps.size
    assert np.all(np.nonzero(unsettled)[0] % 8 == 6)
    assert figures(corner, wave, bits)["bit_errors"] == stamps.size


def test_model_comparison(corner):
    wave, bits, _ = lane_wave(corner["vdd"], jitter=(0.0,))
    changes = np.nonzero(np.diff(bits))[0] + 1
    model = {
        "transition_times": TRANSITION + changes * UI + 6 * PS,
        "transition_directions": np.where(bits[changes] == 1, 1, -1),
        "margin_clock_ui": 0.5 * 1.1,
    }
    result = lane.lane_figures(corner, None, (5, 21), TRANSITION, bits, wave, model=model, codes_from_logic=1)
    assert result["margin_ui"] == pytest.approx(0.5, abs=1e-3)
    assert result["margin_error_pct"] == pytest.approx(10, abs=0.3)
    assert result["model_transition_error_ps"] == pytest.approx(6, abs=0.5)
    assert result["codes_from_logic"] == 1


def test_model_comparison_without_model(corner):
    wave, bits, _ = lane_wave(corner["vdd"])
    result = figures(corner, wave, bits)
    assert result["codes_from_logic"] == 0
    assert "margin_error_pct" not in result

