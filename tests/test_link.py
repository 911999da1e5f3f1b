import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import link
from thocs import measure

UI_PS = link.UI * 1e12
CASES = Path(__file__).parent / "cases"


def triangle(sign, peak_mv=200.0, width_ps=200.0):
    """A received pulse rising linearly from the current's zero crossing to its peak and back."""
    time_ps = link.PULSE_BEFORE * -1e12 + link.GRID * 1e12 * np.arange(2000)
    shape = np.interp(time_ps, [0.0, width_ps / 2, width_ps], [0.0, peak_mv, 0.0], left=0.0, right=0.0)
    return [float(sign * value) for value in shape]


def simple_params(**changes):
    """Delays chosen so that every comparator transition lands at a time worked out by hand.

    A near-zero pole leaves the pins unfiltered, so a 200 mV triangle of 200 ps crosses 50 mV 25 ps
    after the current's zero crossing. Rising data then reaches the sampler 30 + 200 + 25 + 100 =
    355 ps after each multiple of UI from TX_START, and falling data 30 + 220 + 25 + 100 = 375 ps.
    """
    values = dict(
        corner="test",
        tx_delay_rise_ps=200.0,
        tx_delay_fall_ps=220.0,
        tx_clock_node_ps=30.0,
        pulse_step_ps=link.GRID * 1e12,
        pulse_start_ps=-link.PULSE_BEFORE * 1e12,
        pulse_rise_mv=triangle(+1),
        pulse_fall_mv=triangle(-1),
        threshold_pos_mv=50.0,
        threshold_neg_mv=-50.0,
        comparator_tau_rise_ps=1e-3,
        comparator_tau_fall_ps=1e-3,
        comparator_lag_rise_ps=100.0,
        comparator_lag_fall_ps=100.0,
        comparator_fit_ps=0.0,
        comparator_table_error_ps=0.0,
        pi_clock_node_ps=30.0,
        pi_data_ps=[100.0 + 15.625 * code for code in range(64)],
        pi_edge_ps=[100.0 + 15.625 * code for code in range(64)],
        pi_data_b_ps=[600.0 + 15.625 * code for code in range(64)],
        pi_edge_b_ps=[600.0 + 15.625 * code for code in range(64)],
        sampler_instant_rise_ps=5.0,
        sampler_instant_fall_ps=-3.0,
        sampler_window_ps=0.0,
        tx_quick_rise_ps=0.0,
        tx_quick_fall_ps=0.0,
        comparator_recovery_rise_ps=0.0,
        comparator_recovery_fall_ps=0.0,
        comparator_settle_ps=UI_PS,
        sources={"all": "delays worked out by hand"},
    )
    values.update(changes)
    return link.Params(**values)


@pytest.fixture(scope="module")
def params():
    return simple_params()


@pytest.fixture(scope="module")
def lane_bits():
    return measure.prbs7(192)[:184]


# the lane comparison

def test_transitions_land_where_worked_out(params, lane_bits):
    result = link.lane_margin(params, lane_bits, 0, 16)
    times = result["transition_times"] * 1e12
    bits = result["transition_bits"]
    expected = 1000.0 + bits * UI_PS + np.where(result["transition_directions"] > 0, 355.0, 375.0)
    assert np.max(np.abs(times - expected)) < 0.3


@pytest.mark.parametrize("code, margin_ui", [(0, 220.0 / UI_PS), (16, 2.0 / UI_PS), (8, 95.0 / UI_PS)])
def test_margin_at_known_codes(params, lane_bits, code, margin_ui):
    # code 16 puts the clock at 380 ps: falling data decides at 377 ps, 2 ps after its transition
    result = link.lane_margin(params, lane_bits, code, (code + 16) % 64, window=(12e-9, 90e-9))
    assert result["margin_ui"] == pytest.approx(margin_ui, abs=0.3 / UI_PS)


def test_swapped_instants_change_the_margin(lane_bits):
    swapped = simple_params(sampler_instant_rise_ps=-3.0, sampler_instant_fall_ps=5.0)
    result = link.lane_margin(swapped, lane_bits, 16, 32, window=(12e-9, 90e-9))
    assert result["margin_ui"] == pytest.approx(10.0 / UI_PS, abs=0.3 / UI_PS)


def test_swapped_tx_delays_change_the_margin(lane_bits):
    swapped = simple_params(tx_delay_rise_ps=220.0, tx_delay_fall_ps=200.0)
    result = link.lane_margin(swapped, lane_bits, 16, 32, window=(12e-9, 90e-9))
    assert result["margin_ui"] == pytest.approx(10.0 / UI_PS, abs=0.3 / UI_PS)


def test_late_complement_moves_only_odd_edges(lane_bits):
    # ck_db 20 ps late: at code 0 it decides rising data at 155 ps, 200 ps from its transition at 355
    late = simple_params(pi_data_b_ps=[620.0 + 15.625 * code for code in range(64)])
    result = link.lane_margin(late, lane_bits, 0, 16, window=(12e-9, 90e-9))
    assert result["margin_ui"] == pytest.approx(200.0 / UI_PS, abs=0.3 / UI_PS)
    gaps = np.diff(result["clock_edges"]) * 1e12
    assert set(np.round(gaps, 6)) == {520.0, 480.0}


def test_margin_without_instants(params, lane_bits):
    result = link.lane_margin(params, lane_bits, 16, 32, window=(12e-9, 90e-9))
    assert result["margin_clock_ui"] == pytest.approx(5.0 / UI_PS, abs=0.3 / UI_PS)


def test_a_small_pulse_is_missed(lane_bits):
    weak = simple_params(pulse_rise_mv=triangle(+1, 40.0), pulse_fall_mv=triangle(-1, 40.0))
    with pytest.raises(ValueError, match="transitions"):
        link.lane_margin(weak, lane_bits, 0, 16)


def test_lane_margin_rejects_bad_input(params):
    with pytest.raises(ValueError):
        link.lane_margin(params, [0, 1, 2, 1], 0, 16)
    with pytest.raises(ValueError):
        link.lane_margin(params, [0, 1, 0, 1], 64, 16)
    with pytest.raises(ValueError):
        link.lane_margin(params, [1, 1, 1, 1], 0, 16)


# comparator fit

def test_comparator_fit_recovers_a_known_pole():
    tau, lag, threshold = 80e-12, 40e-12, 30.0
    rows = []
    for overdrive in (100, 200, 300):
        delay = (link.pole_crossing(tau, overdrive * 1e-3, threshold * 1e-3) + lag) * 1e12
        rows.append({"overdrive_mv": overdrive, "peak_rise_mv": overdrive, "delay_rise_ps": delay,
                     "peak_fall_mv": overdrive, "delay_fall_ps": delay + 10})
    fitted = link.fit_comparator(rows, threshold, -threshold)
    assert fitted["comparator_tau_rise_ps"] == pytest.approx(80.0, rel=0.02)
    assert fitted["comparator_lag_rise_ps"] == pytest.approx(40.0, abs=0.5)
    assert fitted["comparator_lag_fall_ps"] == pytest.approx(50.0, abs=0.5)
    assert fitted["comparator_fit_ps"] < 0.2


def calibration_waves(count=40):
    """Pins of PRBS7 through triangle pulses of alternating heights, so that the pole shows in the timing."""
    bits = measure.prbs7(count)
    index, directions, zeros = link.zero_crossings(simple_params(), bits, 1e-9)
    heights = np.where(np.arange(index.size) % 3 == 0, 1.0, 0.6)
    time_axis = np.arange(0.0, zeros[-1] + 2e-9, 1e-12)
    pins = np.zeros(time_axis.size)
    for zero, direction, height in zip(zeros, directions, heights):
        pins += height * np.interp(time_axis - zero, np.arange(0.0, 200e-12, 1e-12) - 0.0,
                                   direction * 0.2 * (1 - np.abs(np.arange(0.0, 200e-12, 1e-12) - 100e-12) / 100e-12),
                                   left=0.0, right=0.0)
    return time_axis, pins, int(bits[0])


def test_comparator_fit_on_waves_recovers_the_lag():
    time_axis, pins, initial = calibration_waves()
    truth = simple_params(comparator_tau_rise_ps=40.0, comparator_tau_fall_ps=25.0, comparator_lag_rise_ps=90.0,
                          comparator_lag_fall_ps=130.0)
    edges, out_directions = link.comparator_output(time_axis, pins, truth, initial)
    fitted = link.fit_comparator_waves(time_axis, pins, edges, out_directions, 50.0, -50.0, initial)
    assert fitted["comparator_tau_rise_ps"] == pytest.approx(40.0, rel=0.1)
    assert fitted["comparator_tau_fall_ps"] == pytest.approx(25.0, rel=0.1)
    assert fitted["comparator_lag_rise_ps"] == pytest.approx(90.0, abs=1.0)
    assert fitted["comparator_lag_fall_ps"] == pytest.approx(130.0, abs=1.0)
    assert abs(fitted["comparator_recovery_rise_ps"]) < 1.0
    assert abs(fitted["comparator_recovery_fall_ps"]) < 1.0
    assert fitted["comparator_fit_ps"] < 1.0


def test_output_lag_after_a_recent_flip():
    # with 500 ps settling, 1 ns leaves e^-2 of the swing unsettled, and the next 0.5 ns leaves e^-1 of the rest
    flips = np.array([0.0, 1e-9, 1.5e-9])
    lag = link.output_lag(flips, np.array([1, -1, 1]), 300e-12, 250e-12, 40e-12, 20e-12, 500e-12)
    unsettled = (1 - math.exp(-2.0)) * math.exp(-1.0)
    expected = np.array([300.0, 250.0 - 20.0 * math.exp(-2.0), 300.0 - 40.0 * unsettled])
    assert lag * 1e12 == pytest.approx(expected, abs=0.01)


def test_comparator_fit_on_waves_recovers_the_recovery():
    time_axis, pins, initial = calibration_waves(80)
    truth = simple_params(comparator_tau_rise_ps=40.0, comparator_tau_fall_ps=25.0, comparator_lag_rise_ps=300.0,
                          comparator_lag_fall_ps=260.0, comparator_recovery_rise_ps=60.0,
                          comparator_recovery_fall_ps=30.0, comparator_settle_ps=600.0)
    edges, out_directions = link.comparator_output(time_axis, pins, truth, initial)
    fitted = link.fit_comparator_waves(time_axis, pins, edges, out_directions, 50.0, -50.0, initial)
    assert fitted["comparator_recovery_rise_ps"] == pytest.approx(60.0, rel=0.1)
    assert fitted["comparator_recovery_fall_ps"] == pytest.approx(30.0, rel=0.1)
    assert fitted["comparator_settle_ps"] == pytest.approx(600.0, rel=0.1)
    assert fitted["comparator_lag_rise_ps"] == pytest.approx(300.0, abs=2.0)
    assert fitted["comparator_lag_fall_ps"] == pytest.approx(260.0, abs=2.0)
    assert fitted["comparator_fit_ps"] < 1.0


def test_comparator_fit_on_waves_rejects_edges_of_the_wrong_sense():
    time_axis, pins, initial = calibration_waves()
    edges, out_directions = link.comparator_output(time_axis, pins, simple_params(), initial)
    with pytest.raises(link.ParameterError):
        link.fit_comparator_waves(time_axis, pins, edges, -out_directions, 50.0, -50.0, initial)


def test_comparator_fit_on_waves_needs_edges():
    time_axis = np.arange(0.0, 5e-9, 1e-12)
    with pytest.raises(link.ParameterError):
        link.fit_comparator_waves(time_axis, np.zeros(time_axis.size), [1e-9, 2e-9], [1, -1], 50.0, -50.0, 0)


def test_tx_delays_by_run_length():
    delays = np.array([390.0, 380.0, 377.0, 392.0, 390.0, 379.0]) * 1e-12
    fitted = link.fit_tx_delays([1, -1, 1, -1, 1, -1], [6, 1, 1, 2, 3, 1], delays)
    assert fitted["tx_delay_rise_ps"] == pytest.approx(390.0)
    assert fitted["tx_quick_rise_ps"] == pytest.approx(13.0)
    assert fitted["tx_delay_fall_ps"] == pytest.approx(392.0)
    assert fitted["tx_quick_fall_ps"] == pytest.approx(12.5)


def test_tx_delays_need_both_run_lengths():
    with pytest.raises(link.ParameterError):
        link.fit_tx_delays([1, -1, 1, -1], [2, 3, 2, 4], np.full(4, 390e-12))
    with pytest.raises(link.ParameterError):
        link.fit_tx_delays([1, -1, 1], [1, 2, 2, 1], np.full(4, 390e-12))


def test_zero_crossing_after_one_bit_comes_sooner():
    # the line holds the first bit before the run starts, so the transition at bit 1 follows a long run
    quick = simple_params(tx_quick_rise_ps=10.0, tx_quick_fall_ps=4.0)
    index, directions, zeros = link.zero_crossings(quick, [1, 0, 0, 1, 0, 0], 0.0)
    assert list(index) == [1, 3, 4]
    assert (zeros - index * link.UI) * 1e12 == pytest.approx([220.0, 200.0, 216.0])


def test_latch_ignores_drive_in_its_own_direction():
    time_axis = np.arange(0.0, 3e-9, 1e-12)
    # a long positive push on a high output stores nothing, so the small negative pulse still flips it
    pins = np.where(time_axis < 1e-9, 0.5, 0.0) - np.where((time_axis > 1.5e-9) & (time_axis < 1.7e-9), 0.06, 0.0)
    times, directions = link.latch_crossings(time_axis, pins, 20e-12, 20e-12, 0.05, -0.05, 1)
    assert list(directions) == [-1]
    assert times[0] == pytest.approx(1.5e-9 + 20e-12 * math.log(6.0), abs=2e-12)


def test_comparator_fit_rejects_pulses_under_threshold():
    rows = [{"overdrive_mv": 100, "peak_rise_mv": 20, "delay_rise_ps": 100, "peak_fall_mv": 100,
             "delay_fall_ps": 100}] * 2
    with pytest.raises(link.ParameterError):
        link.fit_comparator(rows, 30.0, -30.0)


# the bit-by-bit link

def centre_code(params):
    return link.eye_centre_code(params)


def run(link_, code, cycles):
    errors = 0
    for _ in range(cycles):
        data, _ = link_.cycle(code, (code + 16) % 64)
        errors += link_.errors(data)
    return errors


def test_centred_link_is_clean_and_offset_link_is_not(params):
    code = centre_code(params)
    # eye centre lies at 355 + 10 + 250 ps, the clock decides 1 ps after its edge on average, and
    # codes 32 apart put ck_d and ck_db on the same instants
    assert code % 32 == pytest.approx((365.0 + 250.0 - 130.0 - 1.0) % UI_PS / 15.625, abs=0.6)
    assert run(link.Link(params), code, 50) == 0
    assert run(link.Link(params), (code + 16) % 64, 50) > 20


def test_words_match_the_bits_sent(params):
    link_ = link.Link(params)
    code = centre_code(params)
    for _ in range(20):
        data, _ = link_.cycle(code, (code + 16) % 64)
        start = link_.received_index
        assert data == list(link_.sent[start:start + 8])


def test_edge_samples_split_transitions(params):
    link_ = link.Link(params)
    code = centre_code(params)
    transitions = split = 0
    for _ in range(40):
        data, edge = link_.cycle(code, (code + 16) % 64)
        for index in range(7):
            if data[index] != data[index + 1]:
                transitions += 1
                split += edge[index] in (data[index], data[index + 1])
    assert transitions > 100 and split == transitions


def test_ppm_ramp_moves_the_phase(params):
    ppm = 200.0
    link_ = link.Link(params, ppm=ppm)
    code = centre_code(params)
    link_.cycle(code, (code + 16) % 64)
    first = link_.phase_errors.copy()
    for _ in range(100):
        link_.cycle(code, (code + 16) % 64)
    # the transmitter runs fast, so after 800 bits its eye lies 0.16 UI ahead of the fixed clock
    moved = np.mean(link_.phase_errors - first) * 1e12 / UI_PS
    assert moved == pytest.approx(800 * ppm * 1e-6 / (1 + ppm * 1e-6), abs=0.002)


def test_idle_drift_moves_the_phase(params):
    link_ = link.Link(params)
    code = centre_code(params)
    link_.cycle(code, (code + 16) % 64)
    first = link_.phase_errors.copy()
    assert link_.idle(7, 0.25) == 8
    link_.cycle(code, (code + 16) % 64)
    assert np.mean(link_.phase_errors - first) * 1e12 / UI_PS == pytest.approx(-0.25, abs=0.002)


def test_complement_delays_odd_samples():
    late = link.Link(simple_params(pi_data_b_ps=[610.0 + 15.625 * code for code in range(64)]))
    late.cycle(5, 21)
    data, _ = late.clock_edges()
    assert np.round(np.diff(data) * 1e12, 6).tolist() == [510.0, 490.0] * 3 + [510.0]


def test_code_wrap_keeps_the_clock_continuous(params):
    link_ = link.Link(params)
    link_.cycle(63, 15)
    before = link_.clock_edges()[0][0]
    link_.cycle(0, 16)
    after = link_.clock_edges()[0][0]
    assert (after - before) * 1e12 == pytest.approx(8 * UI_PS + 15.625 - 64 * 15.625 + 1000.0, abs=1e-6)


@pytest.mark.parametrize("pattern, level", [("zeros", 0), ("ones", 1)])
def test_stuck_patterns(params, pattern, level):
    link_ = link.Link(params, pattern=pattern)
    data, edge = link_.cycle(10, 26)
    assert data == [level] * 8 and edge == [level] * 8


def test_inverted_pattern(params):
    code = centre_code(params)
    plain = link.Link(params)
    inverted = link.Link(params, pattern="inverted")
    for _ in range(5):
        data, _ = plain.cycle(code, (code + 16) % 64)
        flipped, _ = inverted.cycle(code, (code + 16) % 64)
        assert flipped == [1 - bit for bit in data]


def test_dead_link_rests_at_a_seeded_level(params):
    levels = set()
    for seed in range(1, 9):
        data, edge = link.Link(params, seed=seed, pattern="dead").cycle(5, 21)
        assert len(set(data + edge)) == 1
        levels.add(data[0])
    assert levels == {0, 1}


def test_unknown_pattern_and_bad_code(params):
    with pytest.raises(ValueError):
        link.Link(params, pattern="prbs9")
    with pytest.raises(ValueError):
        link.Link(params).cycle(64, 16)


def test_decision_window_makes_errors(params):
    code = centre_code(params)
    narrow = link.Link(simple_params(sampler_window_ps=0.0))
    wide = link.Link(simple_params(sampler_window_ps=2 * UI_PS))
    assert run(narrow, code, 30) == 0
    assert run(wide, code, 30) > 10


# edge record

def test_record_keeps_every_sixteenth_boundary(params):
    link_ = link.Link(params, seed=7, ppm=100.0, sj_uipp=0.2, sj_mhz=3.0, rj_ps=2.0)
    code = centre_code(params)
    run(link_, code, 5)
    record = link_.start_record(16)
    run(link_, code, 200)
    bits, times = record.edges()
    assert bits[0] % 16 == 0 and np.all(np.diff(bits) == 16)
    assert bits[0] >= 40 and bits[-1] > 1500
    assert np.array_equal(times, link_.boundary(bits.astype(int)))
    assert record.jitter.count == 200 * 16
    assert record.jitter.rms() == pytest.approx(2e-12, rel=0.05)
    assert record.resumed == []


def test_record_marks_the_idle_and_skips_its_bits(params):
    link_ = link.Link(params, seed=7)
    code = centre_code(params)
    record = link_.start_record(16)
    run(link_, code, 20)
    before = record.edges()[0][-1]
    link_.idle(100, 0.25)
    run(link_, code, 20)
    bits, times = record.edges()
    assert len(record.resumed) == 1
    resume = record.resumed[0]
    assert resume - before > 700 and resume in bits
    after = bits >= resume
    assert np.array_equal(times[after], link_.boundary(bits[after].astype(int)))
    assert np.all(times[after] - (link_.tx_origin + bits[after] * link.UI) == pytest.approx(0.25 * link.UI))


def test_running_moments_of_known_values():
    values = np.random.default_rng(5).normal(4e-12, 3e-12, 100000)
    moments = link.RunningMoments(scale=1e-12)
    for block in np.split(values, 100):
        moments.add(block)
    assert moments.count == values.size
    assert moments.rms() == pytest.approx(3e-12, rel=0.01)
    doubled = link.RunningMoments(scale=1e-12)
    doubled.add(2 * values)
    assert doubled.rms() == pytest.approx(6e-12, rel=0.01)


def test_running_moments_reject_few_and_garbled_values():
    moments = link.RunningMoments()
    moments.add(np.ones(50))
    with pytest.raises(ValueError):
        moments.rms()
    with pytest.raises(ValueError):
        moments.add([1.0, math.nan])


# parameter files

def test_parameters_survive_a_file(tmp_path, params):
    path = tmp_path / "params.json"
    params.save(path, generated_by="a command")
    assert json.loads(path.read_text())["generated_by"] == "a command"
    assert link.Params.load(path) == params


def test_missing_file_fails(tmp_path):
    with pytest.raises(link.ParameterError):
        link.Params.load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path, params):
    path = tmp_path / "params.json"
    params.save(path)
    path.write_text(path.read_text()[:-200])
    with pytest.raises(link.ParameterError):
        link.Params.load(path)


@pytest.mark.parametrize("change", [
    {"tx_delay_rise_ps": None},
    {"tx_delay_rise_ps": "fast"},
    {"pi_data_ps": [1.0] * 63},
    {"threshold_pos_mv": -60.0},
    {"sampler_window_ps": -1.0},
    {"comparator_settle_ps": 0.0},
    {"comparator_recovery_rise_ps": None},
])
def test_bad_values_fail(tmp_path, params, change):
    content = dataclasses.asdict(params)
    content.update(change)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(content))
    with pytest.raises(link.ParameterError):
        link.Params.load(path)


@pytest.mark.parametrize("name", ["pi_edge_ps", "tx_quick_rise_ps", "comparator_recovery_fall_ps",
                                  "comparator_settle_ps", "sources"])
def test_missing_field_fails(tmp_path, params, name):
    content = dataclasses.asdict(params)
    del content[name]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(content))
    with pytest.raises(link.ParameterError, match=f"missing \\['{name}'\\], unknown \\[\\]"):
        link.Params.load(path)


def test_unknown_field_fails(tmp_path, params):
    content = dataclasses.asdict(params)
    content["pi_extra_ps"] = 1.0
    path = tmp_path / "params.json"
    path.write_text(json.dumps(content))
    with pytest.raises(link.ParameterError, match=r"missing \[\], unknown \['pi_extra_ps'\]"):
        link.Params.load(path)


def test_file_of_the_earlier_fit_fails(tmp_path, params):
    content = dataclasses.asdict(params)
    for name in ("tx_quick_rise_ps", "tx_quick_fall_ps", "comparator_recovery_rise_ps",
                 "comparator_recovery_fall_ps", "comparator_settle_ps"):
        del content[name]
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"generated_by": "an earlier fit", **content}))
    with pytest.raises(link.ParameterError, match="comparator_settle_ps"):
        link.Params.load(path)


def test_parameters_without_a_field_cannot_be_made(params):
    content = dataclasses.asdict(params)
    del content["comparator_settle_ps"]
    with pytest.raises(TypeError):
        link.Params(**content)


def test_sources_must_name_where_figures_came_from():
    with pytest.raises(link.ParameterError):
        simple_params(sources=["bridge"])


def test_non_finite_value_fails(params):
    with pytest.raises(link.ParameterError):
        simple_params(tx_delay_fall_ps=math.nan)


# the drawn comparator at ss

def load_calibration_case(path):
    header = {}
    with open(path) as source:
        for line in source:
            words = line.split()
            if words[:1] == ["#"] and len(words) > 2 and words[1] in ("initial", "edges_s", "directions"):
                header[words[1]] = words[2:]
    coarse = np.loadtxt(path, comments="#")
    return (coarse[:, 0], coarse[:, 1], np.array(header["edges_s"], dtype=float),
            np.array(header["directions"], dtype=int), int(header["initial"][0]))


def test_comparator_fit_on_the_drawn_comparator_at_ss_keeps_the_pole_within_a_ui():
    # on this run the pole was once fitted at 1.9 ns, and the model then lost two pulses of a longer pattern
    coarse_time, coarse_pins, edges, directions, initial = load_calibration_case(CASES / "comparator_calibration_ss.txt")
    time_axis = np.arange(coarse_time[0], coarse_time[-1], 1e-12)
    pins = np.interp(time_axis, coarse_time, coarse_pins)
    fitted = link.fit_comparator_waves(time_axis, pins, edges, directions, 15.04, -14.85, initial)
    assert fitted["comparator_tau_rise_ps"] <= link.UI * 1e12 + 1e-6
    assert fitted["comparator_tau_fall_ps"] <= link.UI * 1e12 + 1e-6
    assert 250 < fitted["comparator_lag_rise_ps"] < 350


def test_drawn_comparator_at_ss_flips_sooner_after_a_short_run():
    # with one lag for each direction, edges after a short run came up to 13 ps early on this run
    coarse_time, coarse_pins, edges, directions, initial = load_calibration_case(CASES / "comparator_calibration_ss.txt")
    time_axis = np.arange(coarse_time[0], coarse_time[-1], 1e-12)
    pins = np.interp(time_axis, coarse_time, coarse_pins)
    fitted = link.fit_comparator_waves(time_axis, pins, edges, directions, 15.04, -14.85, initial)
    assert fitted["comparator_fit_ps"] < 4.0
    assert 40.0 < fitted["comparator_recovery_rise_ps"] < 90.0
    assert 20.0 < fitted["comparator_recovery_fall_ps"] < 60.0
    assert 400.0 < fitted["comparator_settle_ps"] < 900.0
