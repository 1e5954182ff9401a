import math
import re

import numpy as np
import pytest

from madir import delay_bench
from madir.delay_bench import DelayError, PERIOD_PS, SEGMENTS

BASE = 40.0
STEP = 1.5
# a code read from the power-up reads a little off its reading after a change
POWER_UP = 0.8


def staircase(step=STEP):
    return {code: BASE + step * code for code in range(64)}


def split(delays, offsets=(0, -1)):
    """The delays cut into the bench's segments, each moved by whole periods as a fresh run reads it."""
    return [(entry, delays[entry] + POWER_UP + offset * PERIOD_PS,
             {code: delays[code] + offset * PERIOD_PS for code in range(first, last + 1)})
            for (entry, first, last), offset in zip(SEGMENTS, offsets)]


# JOIN AND FIGURES

def test_segments_read_every_code_once_after_a_step():
    read = [code for _, first, last in SEGMENTS for code in range(first, last + 1)]
    assert sorted(read) == list(range(64))
    assert all(abs(entry - first) == 1 for entry, first, _ in SEGMENTS)


def test_join_recovers_a_known_staircase():
    joined = delay_bench.join(split(staircase()))
    result = delay_bench.figures(joined, [120.0])
    assert [joined[code] for code in range(64)] == pytest.approx(list(staircase().values()))
    assert result["step_max_ps"] == pytest.approx(STEP)
    assert result["step_min_ps"] == pytest.approx(STEP)
    assert result["range_ps"] == pytest.approx(63 * STEP)
    assert result["reversals"] == 0


def test_join_unwraps_a_segment_that_crosses_a_period():
    delays = {code: 100.0 + 1.5 * code for code in range(64)}
    folded = [(entry, entry_delay % PERIOD_PS, {code: delay % PERIOD_PS for code, delay in codes.items()})
              for entry, entry_delay, codes in split(delays)]
    joined = delay_bench.join(folded)
    assert [joined[code] - joined[0] for code in range(64)] == pytest.approx([1.5 * code for code in range(64)])


def test_join_keeps_no_power_up_reading():
    joined = delay_bench.join(split(staircase()))
    for entry, _, _ in SEGMENTS:
        assert joined[entry] == pytest.approx(BASE + entry * STEP)


@pytest.mark.parametrize("code, extra", [(10, 2.0), (50, -0.7)])
def test_figures_pick_the_worst_step_either_way(code, extra):
    delays = staircase()
    for later in range(code, 64):
        delays[later] += extra
    result = delay_bench.figures(delay_bench.join(split(delays)), [150.0, 90.0, 130.0])
    assert result["step_max_ps"] == pytest.approx(STEP + max(extra, 0))
    assert result["step_min_ps"] == pytest.approx(STEP + min(extra, 0))
    assert result["swing_min_mv"] == 90.0


def test_figures_count_a_reversal():
    delays = staircase()
    delays[33] = delays[32] - 0.1
    result = delay_bench.figures(delay_bench.join(split(delays)), [100.0])
    assert result["reversals"] == 1
    assert result["step_min_ps"] == pytest.approx(-0.1)


def test_figures_refuse_a_missing_code():
    delays = staircase()
    del delays[40]
    with pytest.raises(DelayError, match="40"):
        delay_bench.figures(delays, [100.0])


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_figures_refuse_a_reading_that_is_not_finite(value):
    delays = staircase()
    delays[12] = value
    with pytest.raises(DelayError):
        delay_bench.figures(delays, [100.0])
    with pytest.raises(DelayError):
        delay_bench.figures(staircase(), [100.0, value])


def test_join_refuses_an_entry_code_that_no_earlier_segment_read():
    segments = split(staircase())
    entry = SEGMENTS[1][0]
    del segments[0][2][entry]
    with pytest.raises(DelayError, match=f"entry code {entry}"):
        delay_bench.join(segments)


def test_join_refuses_codes_that_are_not_adjacent():
    segments = split(staircase())
    _, first, last = SEGMENTS[1]
    del segments[1][2][(first + last) // 2]
    with pytest.raises(DelayError, match="adjacent"):
        delay_bench.join(segments)


# LOGS

LOG = """entry code 15 delay_ps 44.8
scan code 16 delay_ps 45.25 swing_mv 140.5
scan code 17 delay_ps nan swing_mv 139
"""


def test_readings_take_the_entry_and_nan_from_the_log():
    found, entry = delay_bench.readings(LOG)
    assert entry == (15, 44.8)
    assert found[16] == (45.25, 140.5)
    assert math.isnan(found[17][0])


@pytest.mark.parametrize("log", [LOG.replace("45.25", "45.2.5"), LOG.replace("entry code 15 delay_ps 44.8\n", "")])
def test_readings_refuse_a_garbled_log(log):
    with pytest.raises(DelayError):
        delay_bench.readings(log)


# SETTLING

SETTLE_LOG = """scan code 32 delay_ps 80.0 swing_mv 500
settle code 32 after_ns 0.5 delay_ps 81.5
settle code 32 after_ns 1 delay_ps -44.95
settle code 32 after_ns 1.5 delay_ps 79.98
settle code 32 after_ns 2 delay_ps 80.0
"""


def test_settling_reads_each_window_against_the_final_reading():
    rows = delay_bench.settling(SETTLE_LOG, 80.0)
    assert [after for after, _ in rows] == [0.5, 1.0, 1.5, 2.0]
    # the reading at 1 ns lies one period down and 0.05 ps late
    assert [deviation for _, deviation in rows] == pytest.approx([1.5, 0.05, -0.02, 0.0])


@pytest.mark.parametrize("late, worst", [((0.05, -0.02), 0.05), ((-0.05, 0.02), -0.05)])
def test_settle_figure_takes_the_largest_late_deviation_of_either_sign(late, worst):
    rows = [(0.5, 3.0), (1.0, late[0]), (1.5, late[1]), (2.0, 0.0)]
    assert delay_bench.settle_figure(rows, after_ns=1.0) == pytest.approx(worst)


@pytest.mark.parametrize("log", [SETTLE_LOG.replace("79.98", "79.9.8"), SETTLE_LOG.replace("81.5", "nan"),
                                 "scan code 32 delay_ps 80.0 swing_mv 500\n"])
def test_settling_refuses_a_garbled_or_missing_reading(log):
    with pytest.raises(DelayError):
        delay_bench.settling(log, 80.0)


# HOLDS

def test_a_change_that_wakes_or_idles_a_vector_holds_longer():
    base, idle = delay_bench.HOLD_NS, delay_bench.IDLE_NS
    holds = delay_bench.holds(1, 0, 20)
    assert holds[0] == pytest.approx(base + idle)           # 1 to 0, vector A idle
    assert holds[1] == pytest.approx(base + idle)           # 0 to 1, A wakes
    assert holds[8] == pytest.approx(base)                  # 7 to 8, the same two vectors
    assert holds[16] == pytest.approx(base + idle)          # 15 to 16, I idle
    assert holds[17] == pytest.approx(base + idle)          # 16 to 17, B wakes
    assert holds[18] == pytest.approx(base)
    assert delay_bench.ends(1, 0, 20)[1:] == pytest.approx(list(np.cumsum(holds)))


def test_the_settling_step_is_held_long_and_read_in_one_segment():
    first, last = delay_bench.SETTLE
    holds = delay_bench.holds(1, 0, 40)
    assert holds[last] == pytest.approx(delay_bench.SETTLE_NS)
    assert holds[last + 1] == pytest.approx(delay_bench.HOLD_NS + delay_bench.IDLE_NS)   # 32 to 33
    assert delay_bench.settle_index(1, 0, 40) == last
    assert delay_bench.settle_index(first, last, last + 3) == 0
    assert delay_bench.settle_index(last, last + 1, last + 3) is None
    assert delay_bench.settle_index(*delay_bench.OTHER_SEGMENT) is None
    assert sum(delay_bench.settle_index(*segment) is not None for segment in SEGMENTS) == 1


def test_settle_windows_are_written_only_into_the_settling_segment():
    text = delay_bench.DECK.read_text()
    windows = round((delay_bench.SETTLE_NS - 0.5) / delay_bench.SETTLE_STEP_NS) + 1
    for segment in SEGMENTS:
        deck = delay_bench.segment_deck(text, "", "", *segment)
        index = delay_bench.settle_index(*segment)
        expected = (0, 0) if index is None else (index, windows)
        assert re.search(rf"^\.param settle_change={expected[0]} settle_windows={expected[1]} settle_step=250p$",
                         deck, re.M)


def test_the_join_code_has_the_same_idle_vectors_from_the_power_up_in_both_segments():
    for (_, first, last), (entry, _, _) in zip(SEGMENTS, SEGMENTS[1:]):
        idle_at_join = set(range(5)) - delay_bench.vectors(entry)
        ever_active = set().union(*(delay_bench.vectors(code) for code in range(first, last + 1)))
        assert not idle_at_join & ever_active


# DECK

def times_of(text, bit, sweep):
    """(time in ns, level) of one code source, its expressions evaluated."""
    body = re.search(rf"^vcode{bit} \S+ 0 pwl\((.*?)\)\s*$", text, re.M | re.S).group(1)
    words = re.findall(r"\{[^}]*\}|\S+", body.replace("\n+", " "))
    points = []
    for time, level in zip(words[0::2], words[1::2]):
        if time == "0":
            at = 0.0
        else:
            match = re.fullmatch(r"\{sweep(?: \+ ([\d.]+)n)?( \+ 50p)?\}", time)
            at = sweep + float(match.group(1) or 0) + (0.05 if match.group(2) else 0)
        points.append((at, int(level != "0")))
    return points


def test_full_sweep_sources_and_read_windows_match_the_deck():
    text = delay_bench.DECK.read_text()
    span = delay_bench.ends(1, 0, 63)[-1]
    assert re.search(rf"^\.param entry_code=1 first_code=0 last_code=63 span={span:.3f}n$", text, re.M)
    assert re.search(r"^\.param settle_change=32 settle_windows=15 settle_step=250p$", text, re.M)
    assert re.search(r"^compose ends values .*$", text, re.M).group(0) == delay_bench.ends_line(1, 0, 63)
    for bit in range(delay_bench.BITS):
        source = re.search(rf"^vcode{bit} .*?\)\s*$", text, re.M | re.S).group(0).strip()
        assert source == delay_bench.code_source(bit, 1, 0, 63)


def test_code_sources_step_one_code_a_hold():
    deck = delay_bench.segment_deck(delay_bench.DECK.read_text(), "", "", 20, 21, 42)
    starts = delay_bench.ends(20, 21, 42)
    codes = {}
    for bit in range(delay_bench.BITS):
        points = times_of(deck, bit, sweep=10.0)
        for index, start in enumerate([-1.0] + starts[:-1]):
            at = 10.0 + start + 0.5
            level = [value for time, value in points if time <= at][-1]
            codes[index] = codes.get(index, 0) | (level << bit)
    assert codes == {index: 20 + index for index in range(23)}


def test_segment_deck_sets_the_codes_the_clock_start_and_keeps_the_title():
    text = delay_bench.DECK.read_text()
    deck = delay_bench.segment_deck(text, "* HEADER\n", "* CELLS\n", 20, 21, 42, clock_start=20e-9)
    assert deck.splitlines()[:3] == [text.splitlines()[0], "* HEADER", "* CELLS"]
    assert re.search(r"^\.param entry_code=20 first_code=21 last_code=42 span=\S+n$", deck, re.M)
    assert re.search(r"^\.param clock_start=20n$", deck, re.M)
    assert delay_bench.ends_line(20, 21, 42) in deck
    # code 20 is 010100, applied from the start
    for bit in range(delay_bench.BITS):
        first = re.search(rf"^vcode{bit} \S+ 0 pwl\(\n\+ 0 (\S+)", deck, re.M).group(1)
        assert first == ("{vdd}" if (20 >> bit) & 1 else "0")


def test_no_time_after_the_supply_ramp_is_written_out():
    """Every time from the ramp guard's end on follows clock_start, so only that line names one."""
    for line in delay_bench.DECK.read_text().splitlines():
        if line.startswith(("*", ".param clock_start=", ".param entry_code=", "compose ends")):
            continue
        line = re.sub(r"\{(clock_start|sweep)[^}]*\}", "", line)
        for value in re.findall(r"(?<![\w.])(\d+(?:\.\d+)?)n\b", line):
            assert float(value) <= 26, line


def test_other_supply_end_takes_both_ends_at_typical():
    header = ".temp 25\n.param vdd=1.2\n.param vcc=2.5\n"
    assert delay_bench.other_ends(header) == list(delay_bench.SUPPLY_ENDS)
    slow = ".temp 85\n.param vdd=1.14\n.param vcc=2.375\n"
    (end,) = delay_bench.other_ends(slow)
    assert end == {"vcc": 2.625, "vdd": 1.26}
    moved = delay_bench.end_header(slow, end)
    assert ".param vdd=1.26" in moved and ".param vcc=2.625" in moved and ".temp 85" in moved


def test_other_supply_end_needs_both_supply_lines():
    with pytest.raises(DelayError):
        delay_bench.end_header(".temp 85\n.param vcc=2.375\n", delay_bench.SUPPLY_ENDS[1])
