import numpy as np
import pytest

from benches.blocks import fit
from model import link
from thocs import measure

UI = link.UI


# figures and files of the block benches

BLOCK_FIGURES = {"tx_delay_rise_ps": 1.0, "tx_delay_fall_ps": 1.0, "comparator_threshold_pos_mv": 30.0,
                 "comparator_threshold_neg_mv": -30.0, "sampler_instant_rise_ps": 1.0,
                 "sampler_instant_fall_ps": 1.0}


def test_figures_without_decision_window_fail(tmp_path):
    with pytest.raises(link.ParameterError, match="sampler_window_ps"):
        fit.params_from_figures(BLOCK_FIGURES | {"sampler_aperture_ps": 170.0}, tmp_path)


def test_figures_without_bench_files_fail(tmp_path):
    with pytest.raises(link.ParameterError, match="missing"):
        fit.params_from_figures(BLOCK_FIGURES | {"sampler_window_ps": 10.0}, tmp_path)


def test_figures_without_tx_delays_fail(tmp_path):
    with pytest.raises(link.ParameterError, match="tx_delay_rise_ps"):
        fit.params_from_figures({"sampler_window_ps": 10.0}, tmp_path)


def test_pi_table_of_a_written_file(tmp_path):
    path = tmp_path / "pi_delay.txt"
    path.write_text("# code delay_ps\n" + "\n".join(f"{code} {100 + code * 15.5:.2f}" for code in range(64)) + "\n")
    assert fit.pi_delays(path) == pytest.approx(100 + 15.5 * np.arange(64))


def test_garbled_pi_table_fails(tmp_path):
    path = tmp_path / "pi_delay.txt"
    path.write_text("# code delay_ps\n" + "\n".join(f"{code} {code * 15.6}" for code in range(63)) + "\n")
    with pytest.raises(link.ParameterError):
        fit.pi_delays(path)


def test_pi_table_out_of_order_fails(tmp_path):
    path = tmp_path / "pi_delay.txt"
    codes = [1, 0] + list(range(2, 64))
    path.write_text("\n".join(f"{code} {code * 15.6}" for code in codes) + "\n")
    with pytest.raises(link.ParameterError, match="in order"):
        fit.pi_delays(path)


def test_comparator_table_of_a_written_file(tmp_path):
    path = tmp_path / "comparator_delay.txt"
    path.write_text("overdrive_mv peak_rise_mv delay_rise_ps peak_fall_mv delay_fall_ps\n"
                    "100 98 120 97 125\n\n200 196 95 195 99\n")
    rows = fit.read_comparator_table(path)
    assert [row["overdrive_mv"] for row in rows] == [100.0, 200.0]
    assert rows[1]["delay_fall_ps"] == 99.0 and rows[0]["peak_fall_mv"] == 97.0


def test_garbled_comparator_table_fails(tmp_path):
    path = tmp_path / "comparator_delay.txt"
    path.write_text("overdrive_mv peak_rise_mv delay_rise_ps peak_fall_mv delay_fall_ps\n100 98 120 97\n")
    with pytest.raises(link.ParameterError):
        fit.read_comparator_table(path)


@pytest.mark.parametrize("pattern, rise, fall", [
    ("00000010110011100011110000101101000110", 18, 22),
    ("1111000111101", 7, 4),
])
def test_isolated_transitions(pattern, rise, fall):
    assert fit.isolated_transitions(pattern) == {1: rise, -1: fall}


def test_isolated_transitions_need_long_runs():
    with pytest.raises(link.ParameterError):
        fit.isolated_transitions("0101001011")


# waveforms of the block benches

def clock_wave(t, first_rise, period, edge, vdd, delay):
    """A clock of 60 ps edges whose crossings of half supply lie delay after the source's."""
    phase = (t - first_rise - delay) % period
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - period / 2) / edge, 0.0, 1.0)
    return vdd * (rise - fall)


def write_columns(path, t, columns):
    names = " ".join(columns)
    rows = np.column_stack([t] + list(columns.values()))
    path.write_text(f"time {names}\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


@pytest.mark.parametrize("delay", [1.5e-12, 4e-12])
def test_tx_clock_node(tmp_path, delay):
    t = np.arange(0.0, 6e-9, 1e-12)
    ck = clock_wave(t, fit.TX_CLOCK_START, 1e-9, 60e-12, 1.8, delay)
    ckb = 1.8 - ck
    write_columns(tmp_path / "waves.txt", t, {"v(ck)": ck, "v(ckb)": ckb})
    assert fit.tx_clock_node(tmp_path / "waves.txt", 1.8) == pytest.approx(30e-12 + delay, abs=0.2e-12)


def test_pi_clock_node_and_a_moved_source(tmp_path):
    t = np.arange(0.0, 6e-9, 1e-12)
    write_columns(tmp_path / "sweep.txt", t, {"v(ck_i)": clock_wave(t, 0.0, 1e-9, 60e-12, 1.8, 2e-12)})
    assert fit.pi_clock_node(tmp_path / "sweep.txt", 1.8) == pytest.approx(32e-12, abs=0.2e-12)
    write_columns(tmp_path / "moved.txt", t, {"v(ck_i)": clock_wave(t, 0.0, 1e-9, 60e-12, 1.8, 100e-12)})
    with pytest.raises(link.ParameterError):
        fit.pi_clock_node(tmp_path / "moved.txt", 1.8)


def test_reversal_shape_is_centred_on_its_zero_crossing():
    t = np.arange(0.0, 8e-9, 1e-12)
    zero = 3.2e-9
    current = 15e-3 * np.tanh((t - zero) / 30e-12)
    time_axis, shape = fit.reversal_shape(t, current, 3.3e-9, +1)
    assert np.interp(0.0, time_axis, shape) == pytest.approx(0.0, abs=1e-6)
    assert shape[0] == pytest.approx(-15e-3) and shape[-1] == pytest.approx(15e-3)
    with pytest.raises(link.ParameterError):
        fit.reversal_shape(t, current, 3.3e-9, -1)
    with pytest.raises(link.ParameterError):
        fit.reversal_shape(t, current, 5e-9, +1)


def test_pi_complement_of_a_synthetic_sweep(tmp_path):
    from benches.blocks import pi

    from tests.waves import pwl

    step = 2e-12
    last = pi.reading_edge(pi.CODES) + 2
    stop = (last + 1) * 1e-9
    t = np.arange(0.0, stop, step)
    rises, falls = [], []
    for number in range(1, last + 1):
        # the code whose reading edge is the first at or after this edge
        code = int(np.clip(np.ceil((number - pi.reading_edge(0)) / pi.HOLD), 0, pi.CODES)) % pi.CODES
        rise = number * 1e-9 + 100e-12 + 15.625e-12 * code
        rises.append(rise)
        falls.append(rise + 510e-12)
    edges = sorted([(time, 1.8) for time in rises] + [(time, 0.0) for time in falls])
    ck = pwl(t, 0.0, [time for time, _ in edges], [level for _, level in edges], 60e-12)
    ck_i = clock_wave(t, 0.0, 1e-9, 60e-12, 1.8, 0.0)
    write_columns(tmp_path / "pi_sweep.txt", t, {"v(ck_i)": ck_i, "v(ck)": ck, "v(ckb)": 1.8 - ck})
    offset = fit.pi_complement(tmp_path / "pi_sweep.txt", 1.8)
    assert offset.shape == (64,)
    assert np.max(np.abs(offset - 510e-12)) < 0.5e-12


# comparator calibration

def reversal_shapes():
    axis = np.arange(-1e-9, 1e-9, 1e-12)
    rise = 15e-3 * np.tanh(axis / 30e-12)
    return {+1: (axis, rise), -1: (axis, -rise)}


def test_calibration_current_places_each_reversal():
    grid, current = fit.calibration_current(reversal_shapes(), [0, 1, 1, 0, 0, 0], 1e-9)
    assert grid[-1] == pytest.approx(1e-9 + 8 * UI, abs=1.5e-12)
    assert list(measure.crossings(grid, current, 0.0)) == pytest.approx([1.5e-9, 2.5e-9], abs=0.1e-12)
    assert np.interp([0.5e-9, 2e-9, 4e-9], grid, current) == pytest.approx([-15e-3, 15e-3, -15e-3], abs=1e-6)


def test_calibration_run_of_a_written_file(tmp_path):
    from tests.waves import pwl

    t = np.arange(0.0, 6e-9, 2e-12)
    write_columns(tmp_path / "comparator_link.dat", t, {
        "v(in_a)": 0.9 + 0.02 * np.sin(2 * np.pi * t / 1e-9),
        "v(in_b)": np.full(t.size, 0.9),
        "v(out)": pwl(t, 1.8, [2e-9, 4e-9], [0.0, 1.8], 20e-12),
    })
    time_axis, pins, edges, directions, initial = fit.read_calibration(tmp_path / "comparator_link.dat", 1.8)
    assert np.diff(time_axis) == pytest.approx(np.full(time_axis.size - 1, fit.CALIBRATION_GRID))
    assert np.interp(1.25e-9, time_axis, pins) == pytest.approx(0.02, abs=1e-5)
    assert edges == pytest.approx([2e-9, 4e-9], abs=1e-12)
    assert list(directions) == [-1, 1] and initial == 1


def test_calibration_run_without_output_fails(tmp_path):
    t = np.arange(0.0, 1e-9, 2e-12)
    write_columns(tmp_path / "comparator_link.dat", t, {"v(in_a)": np.zeros(t.size), "v(in_b)": np.zeros(t.size)})
    with pytest.raises(ValueError, match="v\\(out\\)"):
        fit.read_calibration(tmp_path / "comparator_link.dat", 1.8)
    with pytest.raises(FileNotFoundError):
        fit.read_calibration(tmp_path / "absent.dat", 1.8)
