import numpy as np
import pytest

from benches import clock_start
from thocs import spice

VDD = 1.71
PERIOD = 1e-9
WINDOW = clock_start.WINDOW
TIME = np.arange(0, WINDOW[1] + 0.2e-9, 5e-12)


def square(period=PERIOD, delay=0.0, start=0.0, stop=None, skip=()):
    """A clock of this period from start (and until stop), high in the first half of each period, pulses in
    skip left out."""
    phase = (TIME - delay) % period
    wave = np.where(phase < period / 2, VDD, 0.0)
    number = np.floor((TIME - delay) / period)
    wave[TIME < start] = 0.0
    if stop is not None:
        wave[TIME > stop] = 0.0
    for pulse in skip:
        wave[number == pulse] = 0.0
    return wave


def waves(**outputs):
    wave = {"time": TIME, "v(ck_i)": square(),
            "v(xpid.g)": np.full(TIME.size, VDD), "v(xpie.g)": np.full(TIME.size, VDD)}
    for name in clock_start.OUTPUTS:
        wave[f"v({name})"] = outputs.get(name, square(delay=0.3e-9))
    return wave


def test_running_clock_at_the_input_rate():
    edges, mean, running = clock_start.output_clock(TIME, square(delay=0.2e-9), VDD, WINDOW, PERIOD)
    assert running
    assert edges == 10
    assert mean == pytest.approx(PERIOD, rel=1e-3)


def test_half_rate_clock_is_not_running():
    edges, mean, running = clock_start.output_clock(TIME, square(period=2 * PERIOD), VDD, WINDOW, PERIOD)
    assert not running
    assert mean == pytest.approx(2 * PERIOD, rel=1e-3)


def test_double_rate_clock_is_not_running():
    _, _, running = clock_start.output_clock(TIME, square(period=PERIOD / 2), VDD, WINDOW, PERIOD)
    assert not running


def test_stopped_clock_has_no_edges():
    edges, mean, running = clock_start.output_clock(TIME, square(stop=10e-9), VDD, WINDOW, PERIOD)
    assert (edges, running) == (0, False)
    assert np.isnan(mean)


def test_missing_pulse_is_not_running():
    _, _, running = clock_start.output_clock(TIME, square(skip=(30,)), VDD, WINDOW, PERIOD)
    assert not running


def test_late_start_inside_the_window_is_not_running():
    _, _, running = clock_start.output_clock(TIME, square(start=33e-9), VDD, WINDOW, PERIOD)
    assert not running


def test_waveform_short_of_the_window_fails():
    short = TIME < 30e-9
    with pytest.raises(ValueError, match="does not span"):
        clock_start.output_clock(TIME[short], square()[short], VDD, WINDOW, PERIOD)


def test_figures_count_each_stopped_output():
    for dead in ("ck_d", "ck_eb"):
        figures = clock_start.clock_figures(waves(**{dead: np.zeros(TIME.size)}), VDD)
        assert figures["clocks_running"] == 3
        assert figures[f"{dead}_edges"] == 0
        assert f"{dead}_period_ps" not in figures
    figures = clock_start.clock_figures(waves(), VDD)
    assert figures["clocks_running"] == 4
    assert figures["ck_db_period_ps"] == pytest.approx(1000, rel=1e-3)
    assert figures["input_period_ps"] == pytest.approx(1000, rel=1e-3)


def test_figures_count_shut_gates_in_either_interpolator():
    for shut in ("v(xpid.g)", "v(xpie.g)"):
        wave = waves()
        wave[shut] = np.zeros(TIME.size)
        assert clock_start.clock_figures(wave, VDD)["gates_open"] == 1


def test_figures_need_a_running_input():
    wave = waves()
    wave["v(ck_i)"] = np.zeros(TIME.size)
    with pytest.raises(ValueError, match="ck_i"):
        clock_start.clock_figures(wave, VDD)


def test_kit_cells_are_copied_whole(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X\nX0 a\n.ends\n\n"
                       ".subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO\nXR0 b\n.ends\n")
    text = clock_start.kit_cells(library)
    assert text.count(".subckt") == 2 and text.count(".ends") == 2
    assert "X0 a" in text and "XR0 b" in text


def test_kit_cells_missing_or_incomplete_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        clock_start.kit_cells(tmp_path / "absent.spice")
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X\nX0 a\n.ends\n")
    with pytest.raises(spice.SimulationError, match="conb_1"):
        clock_start.kit_cells(library)
