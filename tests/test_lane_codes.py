import json
from pathlib import Path

import numpy as np
import pytest

from benches import lane
from thocs import measure, spice

CASES = Path(__file__).parent / "cases"
TRAINED = CASES / "lane_train_result.json"


@pytest.fixture
def corner(monkeypatch):
    for name in ("SIGNOFF_CORNER", "CORNER", "SIGNOFF_VDD", "SIGNOFF_PROCESS", "SIGNOFF_SEED"):
        monkeypatch.delenv(name, raising=False)
    return spice.corner_from_env("tt")


def stimulus(path, corner, data_code, edge_code):
    lane.write_stimulus(path, corner, measure.prbs7(24), data_code, edge_code, 10e-9)
    return path


def result(path, **codes):
    path.write_text(json.dumps({"state": "TRACK", "cause": "none", "training_words": 320, **codes}))
    return path


# code ties read back

def test_ties_of_49_and_1_are_read_from_their_gray_pins():
    # 49 is Gray 101001, 1 is Gray 000001
    text = "\n".join([f"rtie_dcode{bit} dcode{bit} {'vdd_rx' if bit in (0, 3, 5) else '0'} 1k" for bit in range(6)]
                     + [f"rtie_ecode{bit} ecode{bit} {'vdd_rx' if bit == 0 else '0'} 1k" for bit in range(6)]
                     + ["rtie_idle idle 0 1k"])
    assert lane.tied_codes(text) == (49, 1)


@pytest.mark.parametrize("codes", [(0, 16), (49, 1), (63, 31), (32, 48), (21, 37)])
def test_written_ties_read_back(tmp_path, corner, codes):
    path = stimulus(tmp_path / "stimulus.spice", corner, *codes)
    assert lane.tied_codes(path.read_text()) == codes


def test_a_garbled_tie_fails():
    with pytest.raises(lane.CodeError, match="unreadable"):
        lane.tied_codes((CASES / "lane_ties_garbled.spice").read_text())


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("rtie_ecode4 ")],
    lambda lines: lines + ["rtie_dcode2 dcode2 vdd_rx 1k"],
    lambda lines: [line.replace("dcode1 dcode1", "dcode1 dcode2") for line in lines],
    lambda lines: [line.replace("vdd_rx", "vdd_tx") if line.startswith("rtie_ecode") else line for line in lines],
    lambda lines: [line.replace("rtie_dcode5", "rtie_dcode6") for line in lines],
])
def test_a_missing_doubled_or_misplaced_tie_fails(tmp_path, corner, change):
    lines = stimulus(tmp_path / "stimulus.spice", corner, 5, 21).read_text().splitlines()
    with pytest.raises(lane.CodeError):
        lane.tied_codes("\n".join(change(lines)))


# codes that the training run wrote

def test_trained_codes_are_read():
    assert lane.logic_codes(TRAINED) == (49, 1)


@pytest.mark.parametrize("case", ["lane_train_result_truncated.json", "lane_train_result_text_codes.json",
                                  "no_such_result.json"])
def test_a_missing_or_garbled_result_fails(case):
    with pytest.raises(lane.CodeError):
        lane.logic_codes(CASES / case)


@pytest.mark.parametrize("codes", [{"data_code": 49}, {"data_code": 64, "edge_code": 1},
                                   {"data_code": True, "edge_code": 1}, {"data_code": -1, "edge_code": 1}])
def test_a_result_without_two_codes_in_range_fails(tmp_path, codes):
    with pytest.raises(lane.CodeError):
        lane.logic_codes(result(tmp_path / "train_result.json", **codes))


def test_a_result_that_is_no_object_fails(tmp_path):
    path = tmp_path / "train_result.json"
    path.write_text("[49, 1]")
    with pytest.raises(lane.CodeError):
        lane.logic_codes(path)


# the figure

def test_codes_from_logic_when_the_ties_are_the_trained_codes(tmp_path, corner):
    assert lane.codes_agree(stimulus(tmp_path / "stimulus.spice", corner, 49, 1), TRAINED) == 1


@pytest.mark.parametrize("codes", [(48, 1), (49, 2), (1, 49), (50, 2)])
def test_codes_from_logic_is_0_for_other_codes(tmp_path, corner, codes):
    assert lane.codes_agree(stimulus(tmp_path / "stimulus.spice", corner, *codes), TRAINED) == 0


def test_codes_from_logic_fails_without_a_training_result(tmp_path, corner):
    path = stimulus(tmp_path / "stimulus.spice", corner, 49, 1)
    with pytest.raises(lane.CodeError):
        lane.codes_agree(path, tmp_path / "train" / "train_result.json")
    with pytest.raises(lane.CodeError):
        lane.codes_agree(path, CASES / "lane_train_result_truncated.json")


def test_codes_from_logic_fails_without_a_stimulus(tmp_path):
    with pytest.raises(lane.CodeError):
        lane.codes_agree(tmp_path / "stimulus.spice", TRAINED)


# bits launched

def test_the_bit_launched_at_settling_is_the_first_of_prbs7():
    lead = round((lane.LANE_SETTLE - lane.TX_START) / lane.UI)
    bits = lane.lane_bits(lead + 300)
    period = measure.prbs7(127)
    assert np.array_equal(bits[lead:lead + 127], period)
    assert np.array_equal(bits[lead + 127:lead + 254], period)
    assert np.array_equal(bits[:lead], period[127 - lead:])


def test_runs_read_enough_words_whatever_the_word_clock_phase():
    main_stop = lane.TX_START + lane.LANE_BITS * lane.UI + 2e-9
    edge_stop = lane.TX_START + lane.EDGE_ORDER_BITS * lane.UI
    for stop, words, settle in ((main_stop, lane.COMPARED_WORDS, lane.LANE_SETTLE),
                                (edge_stop, lane.EDGE_ORDER_WORDS, lane.EDGE_ORDER_SETTLE)):
        for first in np.linspace(settle + 1e-12, settle + lane.WORD_PERIOD, 9):
            rises = first + lane.WORD_PERIOD * np.arange(40)
            read = np.count_nonzero(rises < stop - 0.1e-9) - 1
            assert read >= words
    assert 8 * lane.COMPARED_WORDS >= 127
