import json

import numpy as np
import pytest

from design import plots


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
