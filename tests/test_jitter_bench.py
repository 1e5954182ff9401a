import math

import numpy as np
import pytest

from madir import jitter_bench, lane
from madir.jitter_bench import HALF, LEVEL_EDGES, LEVELS_PS, SETTLE_EDGES, TRAIL_EDGES, JitterError

# EDGES

def test_edge_times_repeat_with_the_seed_and_settle_clean():
    times, starts = jitter_bench.edge_times()
    again, _ = jitter_bench.edge_times()
    assert np.array_equal(times, again)
    assert times[0] == lane.CLOCK_START
    fast = times[3:]
    ideal = times[2] + HALF * np.arange(1, fast.size + 1)
    assert np.allclose(fast[:SETTLE_EDGES], ideal[:SETTLE_EDGES], rtol=0, atol=1e-18)
    assert np.allclose(fast[-TRAIL_EDGES:], ideal[-TRAIL_EDGES:], rtol=0, atol=1e-18)
    assert starts == [SETTLE_EDGES + k * LEVEL_EDGES for k in range(3)]


@pytest.mark.parametrize("level", LEVELS_PS)
def test_each_level_spreads_the_half_periods_by_its_value(level):
    times, starts = jitter_bench.edge_times()
    start = starts[LEVELS_PS.index(level)]
    window = times[3:][start:start + LEVEL_EDGES]
    assert 1e12 * jitter_bench.spread(window) == pytest.approx(level, rel=0.2)


def test_the_clock_follows_the_clock_start(monkeypatch):
    times, _ = jitter_bench.edge_times()
    start = lane.CLOCK_START
    monkeypatch.setattr(lane, "CLOCK_START", start - 5e-9)
    early, _ = jitter_bench.edge_times()
    assert np.allclose(times - early, 5e-9, rtol=0, atol=1e-18)


# SOURCES

def test_pwl_alternates_with_ramps_centred_on_each_edge():
    times = np.array([1e-9, 2e-9, 2.0625e-9])
    points = jitter_bench.clock_pwl(times, swing=0.3, edge=20e-12)
    assert points[0] == (0.0, 0.0)
    assert points[1:3] == [(1e-9 - 10e-12, 0.0), (1e-9 + 10e-12, 0.3)]
    assert [value for _, value in points[2::2]] == [0.3, -0.3, 0.3]


def test_pwl_source_writes_sixteen_pairs_a_line():
    points = [(k * 1e-12, 0.3) for k in range(40)]
    text = jitter_bench.pwl_source("vck", "a", "b", points, sign=-1)
    lines = text.splitlines()
    assert lines[0] == "vck a b pwl("
    assert [len(line[2:].split()) for line in lines[1:]] == [32, 32, 16]
    assert text.endswith(")") and "-0.3" in lines[1]


def test_guard_pair_starts_and_ends_on_whole_periods():
    text = jitter_bench.pair("start", 50e9, 44.9e-9, 47.51e-9)
    assert "(time > 4.490000e-08 && time < 4.752000e-08)" in text
    assert "cstart_s start_s 0 10f" in text


# SPREAD AND EDGES

def test_spread_removes_a_drift_and_the_duty_cycle():
    count = 200
    halves = np.where(np.arange(count) % 2 == 0, 60e-12, 65e-12) + 1e-15 * np.arange(count)
    times = np.concatenate([[0.0], np.cumsum(halves)])
    assert jitter_bench.spread(times) == pytest.approx(0.0, abs=1e-18)


def test_spread_of_independent_edges_is_root_two_times_their_sigma():
    rng = np.random.default_rng(5)
    sigma = 1e-12
    times = HALF * np.arange(4000) + rng.normal(0, sigma, 4000)
    assert jitter_bench.spread(times) == pytest.approx(math.sqrt(2) * sigma, rel=0.05)


def test_spread_leaves_out_half_periods_at_an_unmatched_edge():
    times = HALF * np.arange(40)
    times[10] = np.nan
    assert jitter_bench.spread(times) == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(JitterError):
        jitter_bench.spread(np.full(8, np.nan))


def test_match_edges_counts_a_lost_and_an_added_edge():
    reference = HALF * np.arange(10)
    delay = 80e-12
    edges = list(reference + delay)
    del edges[3]
    edges.insert(6, reference[6] + delay + 20e-12)
    matched, errors = jitter_bench.match_edges(reference, np.sort(edges), delay)
    assert errors == 2
    assert np.isnan(matched[3]) and np.isnan(matched[6])
    assert matched[5] == pytest.approx(reference[5] + delay)


def test_runts_finds_a_swallowed_half_period():
    times = HALF * np.arange(12, dtype=float)
    assert jitter_bench.runts(times) == 0
    assert jitter_bench.runts(np.delete(times, 5)) == 1


# FIGURES

DELAYS = {"pins": 0.0, "ckr": 20e-12, "ckd": 50e-12, "latch": 55e-12}


def ideal_waves(swallow=None):
    """Every probe a copy of the pin clock delayed by a fixed time, as an ideal line gives it."""
    times, starts = jitter_bench.edge_times()
    points = np.array(jitter_bench.clock_pwl(times))
    t = np.arange(lane.CLOCK_START - 0.1e-9, times[-1] + 0.3e-9, 1e-12)
    waves = {"time": t}
    for name, (positive, negative) in jitter_bench.probes().items():
        delay = DELAYS.get(name, 40e-12 if name.startswith("data.") else 60e-12)
        v = np.interp(t - delay, points[:, 0], points[:, 1])
        if name == "ckd" and swallow is not None:
            held = (t > swallow) & (t < swallow + 2 * HALF)
            v[held] = v[np.nonzero(held)[0][0] - 1]
        waves[f"v({positive})"] = v / 2
        waves[f"v({negative})"] = -v / 2
    return waves, times, starts


def test_an_ideal_delay_line_has_unit_gain_and_no_lost_edge():
    waves, times, starts = ideal_waves()
    result = jitter_bench.figures(waves, times, starts)
    assert result["data_isolated_delay_ps"] == pytest.approx(50.0, abs=0.01)
    for level in ("025", "050", "100"):
        assert result[f"data_jitter_gain_{level}"] == pytest.approx(1.0, abs=1e-3)
        assert result[f"scan_jitter_gain_{level}"] == pytest.approx(1.0, abs=1e-3)
    assert result["data_edge_errors"] == 0 and result["scan_edge_errors"] == 0
    assert result["data_settled_pct"] == pytest.approx(100.0, abs=0.1)


def test_a_swallowed_data_clock_period_is_counted():
    times, starts = jitter_bench.edge_times()
    waves, times, starts = ideal_waves(swallow=times[3 + starts[1] + 20] + 40e-12)
    result = jitter_bench.figures(waves, times, starts)
    assert result["data_edge_errors"] >= 1
    assert result["scan_edge_errors"] == 0


def test_a_pin_clock_short_of_edges_is_refused():
    waves, times, starts = ideal_waves()
    with pytest.raises(JitterError, match="the pins cross"):
        jitter_bench.figures(waves, np.append(times, times[-1] + HALF), starts)

