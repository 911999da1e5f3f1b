import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import lane
from model import link
from model.loop import votes
from thocs import measure
from waves import pwl

CASES = Path(__file__).parent / "cases"
PS = 1e-12
UI = lane.UI
LOOP_TESTBENCH = """
module loop_direction;
    logic clk = 1'b0;
    logic rst = 1'b1;
    logic restart = 1'b0;
    logic run = 1'b0;
    integer early;
    integer late;
    logic signed [4:0] vote_low;
    logic signed [4:0] vote_high;
    logic [5:0] data_code;
    logic [5:0] edge_position;
    logic [5:0] data_gray;
    logic [5:0] edge_gray;
    logic [21:0] phase;
    logic signed [16:0] integrator;

    loop dut (.clk(clk), .rst(rst), .word_load(1'b1), .vote_low(vote_low), .vote_high(vote_high), .run(run),
              .restart(restart), .kp(8'd128), .ki(8'd0), .edge_start(6'd48), .initial_code(6'd32),
              .code(data_code), .edge_position(edge_position), .data_gray(data_gray), .edge_gray(edge_gray),
              .phase(phase), .integrator(integrator));

    always #1 clk = ~clk;

    initial begin
        if (!$value$plusargs("early=%d", early) || !$value$plusargs("late=%d", late))
            $fatal(1, "no votes given");
        vote_low = 5'(early - late);
        vote_high = 5'sd0;
        @(negedge clk);
        rst = 1'b0;
        restart = 1'b1;
        @(negedge clk);
        restart = 1'b0;
        run = 1'b1;
        repeat (16) @(negedge clk);
        $display("data_code = %0d", data_code);
        $finish;
    end
endmodule
"""

def sampled_words(bits, clock):
    """Data and edge words of a bit stream whose edge clock is early (old bit) or late (new bit)."""
    words = (len(bits) - 1) // 8
    data = np.asarray(bits[:8 * words]).reshape(words, 8)
    if clock == "early":
        return data, data.copy()
    return data, np.asarray(bits[1:8 * words + 1]).reshape(words, 8)


def transitions(data):
    """Transitions that the testbench votes on: every bit pair but the one before the first word."""
    stream = np.asarray(data).reshape(-1)
    return int(np.count_nonzero(np.diff(stream)))


# vote counts from rtl/bbpd.sv

def test_an_early_edge_clock_gives_early_votes_only(tmp_path):
    bits = measure.prbs7(64 + 1)
    data, edges = sampled_words(bits, "early")
    early, late = lane.count_votes(data, edges, tmp_path)
    assert (early, late) == (transitions(data), 0)
    assert early == 28


def test_a_late_edge_clock_gives_late_votes_only(tmp_path):
    bits = measure.prbs7(64 + 1)
    data, edges = sampled_words(bits, "late")
    early, late = lane.count_votes(data, edges, tmp_path)
    assert (early, late) == (0, transitions(data))
    assert late == 28


def test_votes_match_the_model_word_by_word(tmp_path):
    bits = measure.prbs7(64 + 1)
    data, edges = sampled_words(bits, "early")
    edges[1::2] = sampled_words(bits, "late")[1][1::2]
    expected = [0, 0]
    previous = None
    for data_row, edge_row in zip(data, edges):
        early, late = votes(data_row, edge_row, previous)
        expected[0] += early
        expected[1] += late
        previous = (data_row[7], edge_row[7])
    assert lane.count_votes(data, edges, tmp_path) == tuple(expected)
    assert min(expected) > 0


# sign of the loop and the interpolators

@pytest.mark.parametrize("early, late, direction", [(3, 0, 1), (0, 3, -1)])
def test_early_votes_raise_the_codes_in_rtl_loop(tmp_path, early, late, direction):
    testbench = tmp_path / "loop_direction.sv"
    testbench.write_text(LOOP_TESTBENCH)
    program = tmp_path / "loop_direction.vvp"
    sources = [str(path) for path in sorted((lane.ROOT / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-s", "loop_direction", "-o", str(program), str(testbench)] + sources,
                   check=True)
    output = subprocess.run(["vvp", "-n", str(program), f"+early={early}", f"+late={late}"],
                            check=True, capture_output=True, text=True).stdout
    code = int(output.split("data_code = ")[1].split()[0])
    assert (code - 32) * direction >= 6


def test_a_higher_code_is_a_later_clock_at_tt():
    tables = json.loads((CASES / "pi_tables_tt.json").read_text())
    for load in ("data", "edge"):
        table = np.asarray(tables[f"pi_{load}_ps"]) * PS
        assert table.shape == (link.CODES,)
        moved = link.wrap(np.roll(table, -lane.EDGE_ORDER_SHIFTS["late"]) - table, lane.PERIOD)
        assert np.all(moved > 30 * PS) and np.all(moved < 100 * PS)


# net votes

def test_net_votes_count_back_towards_the_trained_codes():
    assert lane.net_votes(lane.EDGE_ORDER_SHIFTS["early"], 12, 3) == 9
    assert lane.net_votes(lane.EDGE_ORDER_SHIFTS["late"], 12, 3) == -9
    assert lane.net_votes(lane.EDGE_ORDER_SHIFTS["late"], 2, 14) == 12
    assert lane.net_votes(lane.EDGE_ORDER_SHIFTS["early"], 2, 14) == -12
    with pytest.raises(ValueError):
        lane.net_votes(0, 5, 1)


def test_shifts_move_both_codes_the_same_way_by_four():
    assert lane.EDGE_ORDER_SHIFTS == {"early": -4, "late": 4}


# vote testbench output

def test_the_testbench_output_is_read():
    text = (CASES / "edge_order_good.txt").read_text()
    assert lane.parse_votes(text, 4) == (17, 2)


@pytest.mark.parametrize("case", ["edge_order_missing.txt", "edge_order_garbled.txt", "edge_order_twice.txt"])
def test_a_missing_or_garbled_output_fails(case):
    with pytest.raises(lane.VoteError):
        lane.parse_votes((CASES / case).read_text(), 4)


def test_an_output_that_read_too_few_words_fails():
    with pytest.raises(lane.VoteError, match="3 words of 4"):
        lane.parse_votes((CASES / "edge_order_short.txt").read_text(), 4)
    with pytest.raises(lane.VoteError):
        lane.parse_votes("", 4)


def test_a_garbled_word_file_stops_the_testbench(tmp_path, monkeypatch):
    original = lane.write_words

    def garbled(path, data, edges):
        original(path, data, edges)
        text = Path(path).read_text().splitlines()
        text[1] = text[1][:-1] + "x"
        Path(path).write_text("\n".join(text) + "\n")

    monkeypatch.setattr(lane, "write_words", garbled)
    data, edges = sampled_words(measure.prbs7(33), "early")
    with pytest.raises(lane.VoteError, match="vote testbench failed"):
        lane.count_votes(data, edges, tmp_path)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    data, edges = sampled_words(measure.prbs7(33), "early")
    with pytest.raises(lane.VoteError, match="not installed"):
        lane.count_votes(data, edges, tmp_path)


def test_words_other_than_bits_are_refused(tmp_path):
    data, edges = sampled_words(measure.prbs7(33), "early")
    edges[0, 0] = 2
    with pytest.raises(lane.VoteError):
        lane.write_words(tmp_path / "words.txt", data, edges)
    with pytest.raises(lane.VoteError):
        lane.write_words(tmp_path / "words.txt", data[:, :7], edges[:, :7])


# words read off the waveforms

def test_data_and_edge_words_are_read_before_each_word_clock_edge():
    vdd = 1.8
    step = 5 * PS
    t = np.arange(0, 40e-9, step)
    rising = lane.LANE_SETTLE + 1e-9 + 8 * UI * np.arange(5)
    wave = {"time": t, "v(ck_word)": pwl(t, 0.0, np.ravel(np.column_stack([rising, rising + 4 * UI])),
                                         np.tile([vdd, 0.0], rising.size), 50 * PS)}
    data = measure.prbs7(32).reshape(4, 8)
    edges = 1 - data
    for index in range(8):
        wave[f"v(data{index})"] = pwl(t, 0.0, rising[:-1] + 1e-9, vdd * data[:, index], 50 * PS)
        wave[f"v(edge{index})"] = pwl(t, 0.0, rising[:-1] + 1e-9, vdd * edges[:, index], 50 * PS)
    wave["v(edge5)"][np.abs(t - (rising[3] - 50 * PS)) < 100 * PS] = vdd / 2

    read_data, read_edges, unsettled = lane.received_words(wave, vdd)
    assert np.array_equal(read_data, data)
    assert np.array_equal(read_edges[[0, 1, 3]], edges[[0, 1, 3]])
    assert np.argwhere(unsettled).tolist() == [[2, 5]]
