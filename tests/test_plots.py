import json

import numpy as np
import pytest

from design import plots
from tests import waves


def test_eye_traces_start_one_ui_apart_from_the_origin():
    time = np.linspace(0, 10e-9, 10001)
    axis, traces = plots.eye_traces(time, time, origin=0.2e-9, start=2e-9, stop=5e-9)
    starts = traces[:, 0]
    assert starts[0] == pytest.approx(2.2e-9, abs=2e-12)
    assert np.allclose(np.diff(starts), plots.UI, atol=2e-12)
    assert axis[-1] == pytest.approx(2 * plots.UI)
    assert starts[-1] + axis[-1] <= 5e-9 + 1e-12


def test_eye_traces_of_an_empty_window_fail():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        plots.eye_traces(time, time, 0.0, 5e-9, 5e-9)


def test_a_training_trace_with_unequal_lists_fails(tmp_path):
    path = tmp_path / "trace.json"
    path.write_text(json.dumps({"state_names": {"0": "SETTLE"}, "word_period_ns": 4,
                                "slices": [{"index": 0, "states": [0, 0], "data_codes": [1], "edge_codes": [2]}]}))
    with pytest.raises(ValueError):
        plots.training_plot(path, tmp_path / "out.png", "test")


def test_the_corner_supply_comes_from_the_limits():
    assert plots.corner_vdd("ss") == pytest.approx(1.71)
    with pytest.raises(ValueError):
        plots.corner_vdd("nokit")


def texts_outside(figure):
    """Titles, axis labels and legend entries of the figure that reach past its edges."""
    figure.canvas.draw()
    renderer = figure.canvas.get_renderer()
    texts = list(figure.texts)
    for axes in figure.axes:
        texts += [axes.title, axes._left_title, axes._right_title, axes.xaxis.label, axes.yaxis.label]
        legend = axes.get_legend()
        if legend is not None:
            texts += legend.get_texts()
    box = figure.bbox
    outside = []
    for text in texts:
        if not text.get_visible() or not text.get_text().strip():
            continue
        extent = text.get_window_extent(renderer)
        if extent.x0 < box.x0 - 1 or extent.x1 > box.x1 + 1 or extent.y0 < box.y0 - 1 or extent.y1 > box.y1 + 1:
            outside.append(text.get_text())
    return outside


@pytest.fixture
def drawn(monkeypatch):
    figures = []
    monkeypatch.setattr(plots.plt, "close", figures.append)
    return figures


def test_a_title_past_the_edge_is_found():
    figure, axes = plots.plt.subplots(figsize=(2, 2))
    axes.set_title("a title far too long for a figure two inches wide", fontsize=9)
    assert texts_outside(figure) == ["a title far too long for a figure two inches wide"]
    plots.plt.close(figure)


def test_the_eye_plot_shows_its_whole_title(tmp_path, drawn):
    bits = np.resize([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1], 120)
    time = np.arange(0, plots.lane.LANE_SETTLE + 40e-9, 5e-12)
    edges = plots.TX_START + plots.UI * np.flatnonzero(np.diff(bits)) + plots.UI
    levels = bits[1:][np.diff(bits) != 0] * 1.71
    out = waves.pwl(time, bits[0] * 1.71, edges, levels, 60e-12)
    path = tmp_path / "lane.txt"
    path.write_text("time v(xrx.out)\n" + "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, out)) + "\n")
    plots.eye_plot(path, tmp_path / "eye.png", "ss, transistor lane, comparator and rx_bias extracted", 1.71)
    assert (tmp_path / "eye.png").is_file()
    assert texts_outside(drawn[-1]) == []


def test_the_bathtub_plot_shows_its_whole_title(tmp_path, drawn):
    offsets = np.linspace(-0.6, 0.6, 121) * plots.UI
    ratio = 10.0 ** (-18 * (1 - (offsets / (0.6 * plots.UI)) ** 2))
    title = "bathtub, model fitted at ss, 3 ps rms reference jitter\n1000000 bits tracked, 0.50 UI at 1e-12"
    plots.draw_bathtub(offsets, ratio, 1e-12, title, tmp_path / "bathtub.png")
    assert texts_outside(drawn[-1]) == []


def test_the_training_plot_shows_its_whole_title_and_legends(tmp_path, drawn):
    names = {str(index): name for index, name in enumerate(plots.STATE_COLOURS)}
    slices = [{"index": index, "states": [0] * 30 + [1] * 10 + [2] * 40 + [3] * 70,
               "data_codes": [0] * 30 + [40 + index] * 120, "edge_codes": [0] * 150} for index in range(8)]
    path = tmp_path / "trace.json"
    path.write_text(json.dumps({"state_names": names, "word_period_ns": 4, "slices": slices}))
    plots.training_plot(path, tmp_path / "training.png", "RTL in Icarus on the model")
    assert texts_outside(drawn[-1]) == []
