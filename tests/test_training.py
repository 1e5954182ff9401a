import re
from pathlib import Path

import numpy as np
import pytest

from madir import logic_bench, model, training
from madir.prbs import prbs7
from madir.training import BEAT_BITS, MON_BIT, WORD_BITS, LaneHarness, TrainingError

ROOT = Path(__file__).resolve().parents[1]


# LINE ORDER

def test_beat_lines_follow_the_tree():
    bits = np.zeros(BEAT_BITS, dtype=np.uint8)
    bits[16 * 2 + 5] = 1                       # line 5, third bit in time
    assert training.lines_from_bits(bits) == 1 << (4 * 5 + 2)
    bits = np.zeros(BEAT_BITS, dtype=np.uint8)
    bits[15] = 1                               # line 15, first bit
    assert training.lines_from_bits(bits) == 1 << 60


def test_beat_lines_round_trip():
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, BEAT_BITS).astype(np.uint8)
    assert np.array_equal(training.bits_from_lines(training.lines_from_bits(bits)), bits)


def test_lane_wires_tree_outputs_in_that_order():
    text = (ROOT / "circuits" / "lane.sp").read_text()
    trees = re.findall(r"^xtree_(\d+)\s+d1g_(\d+)\s+\S+\s+\S+\s+\S+\s+((?:d250_\d+\s+){4})", text, re.M)
    assert len(trees) == 16
    for tree, line, outputs in trees:
        assert tree == line
        assert [int(name[5:]) for name in outputs.split()] == [4 * int(line) + j for j in range(4)]


def test_beat_refuses_other_than_64_bits():
    with pytest.raises(TrainingError):
        training.lines_from_bits(np.zeros(63))
    with pytest.raises(TrainingError):
        training.lines_from_bits(np.full(64, 2))


# PRBS

def test_stream_is_prbs7():
    bits = training.Stream().bits(1000, 400).astype(int)
    assert np.all(bits[7:] == bits[1:-6] ^ bits[:-7])
    assert np.array_equal(training.Stream().bits(5, 20), training.Stream().bits(5 + 127, 20))
    assert np.array_equal(training.Stream().bits(0, 30), prbs7(30))


# WORD AND MONITOR

class Echo:
    """Sent bits as decisions, and the monitor deciding each bit as the data does."""

    def run(self, bits, codes):
        data = np.array(bits, dtype=np.uint8)
        return model.LaneRun(data, data.copy(), data.astype(float), data.astype(float))


@pytest.mark.parametrize("rotation", [0, 37, 100])
def test_monitor_sample_belongs_to_its_word(rotation):
    lane = LaneHarness(None, Echo(), rotation=rotation)
    codes = dict.fromkeys(training.CODE_NAMES, 0)
    lane._run_chunk(0, codes)
    beats, monitor = {}, {}
    for cycle in range(12):
        # the harness's order within one word clock
        lane._run_chunk(cycle + 1, codes)
        beats[2 * cycle] = training.bits_from_lines(lane._beat(2 * cycle))
        monitor[cycle] = lane._mon(cycle)
        beats[2 * cycle + 1] = training.bits_from_lines(lane._beat(2 * cycle + 1))
    previous = None
    for cycle in range(1, 12):
        # The gearbox pairs the beat at a coincident edge with the one at the next middle edge.
        word = np.concatenate([beats[2 * cycle - 1], beats[2 * cycle]])
        assert monitor[cycle] == word[MON_BIT]
        if previous is not None:
            joined = np.concatenate([previous, word]).astype(int)
            assert np.all(joined[7:] == joined[1:-6] ^ joined[:-7])
        previous = word


def test_model_result_of_wrong_length_fails():
    short = np.zeros(WORD_BITS - 1)
    with pytest.raises(TrainingError):
        training.split_result(model.LaneRun(short, short, short, short))
    data, monitor = training.split_result(Echo().run(np.ones(WORD_BITS), {}))
    assert data.sum() == monitor.sum() == WORD_BITS


# STATUS

def test_status_fields():
    found = training.status_fields(8 | 3 << 4 | 1 << 9 | 1 << 12)
    assert found["state"] == "FAIL" and found["fail_cause"] == "OFFSET"
    assert found["fail"] == 1 and found["ready"] == 0 and found["trimmed"] == 1
    assert training.status_fields(7 | 1 << 8)["fail_cause"] == ""


# MISSING INPUTS

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.Parameters.load(tmp_path / "none.json")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run(tmp_path, case=tmp_path / "none.json")
    assert not (tmp_path / "sim_build").exists()


def test_garbled_parameter_file_fails(tmp_path):
    case = tmp_path / "case.json"
    case.write_text('{"corner": "typical", "ui": ')
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run(tmp_path, case=case)


def test_missing_or_empty_results_fail(tmp_path):
    with pytest.raises(TrainingError):
        training.read_results(tmp_path / "results.xml")
    (tmp_path / "results.xml").write_text("<testsuites><testsuite/></testsuites>")
    with pytest.raises(TrainingError):
        training.read_results(tmp_path / "results.xml")


def test_results_count_failures_and_skips(tmp_path):
    (tmp_path / "results.xml").write_text(
        '<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure/></testcase>'
        '<testcase name="c"><skipped/></testcase></testsuite></testsuites>')
    assert training.read_results(tmp_path / "results.xml") == {"a": True, "b": False, "c": False}


def test_bench_finds_every_logic_test(tmp_path):
    names = logic_bench.test_names()
    assert {"reset_outputs_known", "training_typical", "dark_input", "too_much_light"} <= set(names)
    empty = tmp_path / "test_empty.py"
    empty.write_text("import cocotb\n\nasync def not_a_test(dut):\n    pass\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.test_names(empty)
