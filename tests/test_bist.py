from pathlib import Path

import numpy as np
import pytest

from madir import bist, lane, model
from madir.bist import BistError
from madir.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_typical.json"
STEP = 3.5e-3


def point(code, errors=(0, 0), samples=(127, 129), delay=32):
    return {"mon_off": code, "mon_dly": delay, "errors": list(errors), "samples": list(samples)}


def column(low, high, codes=range(64)):
    """A column open from low to high, closed elsewhere."""
    return [point(code, (0, 0) if low <= code <= high else (5, 7)) for code in codes]


# EYE HEIGHT OF A COLUMN

def test_open_span_counts_codes_times_step():
    found = bist.open_span(column(20, 40), STEP)
    assert (found["low"], found["high"], found["codes"]) == (20, 40, 21)
    assert found["height"] == pytest.approx(21 * STEP)
    assert bist.open_span(column(20, 40), 2 * STEP)["height"] == pytest.approx(42 * STEP)


def test_open_span_is_positive_for_a_reversed_dac():
    assert bist.open_span(column(20, 40), -STEP)["height"] == pytest.approx(21 * STEP)


def test_open_span_takes_skipped_codes_inside_the_run_as_open():
    codes = [0, 18, 19, 30, 45, 46, 63]
    found = bist.open_span(column(19, 45, codes), STEP)
    assert found["codes"] == 27


def test_open_span_counts_errors_after_either_bit():
    points = column(20, 40)
    points[20] = point(20, (0, 1))
    points[40] = point(40, (2, 0))
    assert bist.open_span(points, STEP)["codes"] == 19


def test_closed_centre_reads_zero():
    assert bist.open_span(column(70, 80), STEP)["height"] == 0.0


@pytest.mark.parametrize("points", [
    column(20, 40, codes=range(20, 41)),                              # no closed code scanned beside the run
    column(20, 40)[:-1] + [point(63, (0, 0), (0, 256))],              # no sample after a 0
    column(20, 40)[:-1] + [point(63, (9, 0), (5, 251))],              # more errors than samples
    column(20, 40) + [point(30, (1, 0))],                             # one code read two ways
    column(20, 40)[:30] + [point(30, (3, 3))] + column(20, 40)[31:],  # a hole in the open run
    column(20, 40)[:-1] + [point(63, delay=33)],                      # two columns mixed
    [],
])
def test_open_span_refuses_garbled_columns(points):
    with pytest.raises(BistError):
        bist.open_span(points, STEP)


def test_open_span_refuses_a_missing_step():
    for step in (0.0, float("nan"), None):
        with pytest.raises(BistError):
            bist.open_span(column(20, 40), step)


# LANE BENCH FIGURES

def maps(quiet, noisy):
    found = [{"name": "quiet", "columns": {"32": column(32 - quiet // 2, 32 - quiet // 2 + quiet - 1)}}]
    for seed, count in zip(bist.NOISY_SEEDS, noisy):
        found.append({"name": f"noisy_{seed}", "columns": {"32": column(32 - count // 2, 32 - count // 2 + count - 1)}})
    return found


def test_figures_compare_the_quiet_map_with_the_transistor_eye():
    codes = {"mon_dly": 32}
    high, _ = bist.figures(maps(30, [25, 27, 24, 28, 26]), codes, STEP, 84e-3)
    assert high["bist_eye_height_mv"] == pytest.approx(105.0)
    assert high["bist_eye_error_pct"] == pytest.approx(25.0)
    low, _ = bist.figures(maps(24, [25, 27, 24, 28, 26]), codes, STEP, 105e-3)
    assert low["bist_eye_error_pct"] == pytest.approx(20.0)


@pytest.mark.parametrize("noisy", [[25, 27, 24, 28, 26], [28, 24, 27, 26, 25]])
def test_figures_pick_the_noisy_spread_in_either_order(noisy):
    found, _ = bist.figures(maps(30, noisy), {"mon_dly": 32}, STEP, 100e-3)
    assert found["bist_eye_noisy_min_mv"] == pytest.approx(24 * 3.5)
    assert found["bist_eye_noisy_max_mv"] == pytest.approx(28 * 3.5)


def test_figures_refuse_a_missing_seed_or_column_or_eye():
    codes = {"mon_dly": 32}
    with pytest.raises(BistError):
        bist.figures(maps(30, [25, 27, 24, 28]), codes, STEP, 100e-3)
    with pytest.raises(BistError):
        bist.figures(maps(30, [25, 27, 24, 28, 26]), {"mon_dly": 31}, STEP, 100e-3)
    for eye in (0.0, float("nan")):
        with pytest.raises(BistError):
            bist.figures(maps(30, [25, 27, 24, 28, 26]), codes, STEP, eye)


# TRANSISTOR MONITOR COUNTS

START = 1e-9
TAU = 50e-12


def monitor_waves(bits, flip=()):
    """A scan clock rising where odd bits are sampled, and a slave output that shows each decision
    from shortly after its clock edge; flip lists bits the monitor decides wrong."""
    t = np.arange(0.0, START + TAU + bits.size * lane.UI, 0.5e-12)
    hold = START + TAU + lane.UI - lane.APERTURE
    clock = -np.cos(np.pi * (t - hold) / lane.UI + np.pi / 2)
    output = np.zeros_like(t)
    for edge in bist.measure.crossings(t, clock, direction=1):
        index = int(np.rint((edge + lane.APERTURE - TAU - START) / lane.UI))
        if 0 <= index < bits.size:
            decision = bits[index] ^ (index in flip)
            output[t > edge + 5e-12] = 1.0 if decision else -1.0
    return t, output, clock


def decided_window(bits):
    decided = np.full(bits.size, -1)
    decided[32:286] = bits[32:286]
    return decided


def test_monitor_counts_every_odd_bit_of_the_window():
    bits = np.array(prbs7(320))
    t, output, clock = monitor_waves(bits)
    found = bist.monitor_counts(t, output, clock, decided_window(bits), START, TAU)
    assert found["errors"] == [0, 0]
    assert sum(found["samples"]) in (126, 127)


def test_monitor_counts_a_wrong_decision_after_its_previous_bit():
    bits = np.array(prbs7(320))
    wrong = [index for index in range(101, 200, 2) if bits[index - 1] == 1][:3]
    t, output, clock = monitor_waves(bits, flip=wrong)
    found = bist.monitor_counts(t, output, clock, decided_window(bits), START, TAU)
    assert found["errors"] == [0, 3]


def test_monitor_counts_every_decision_wrong_with_the_output_crossed():
    bits = np.array(prbs7(320))
    t, output, clock = monitor_waves(bits)
    found = bist.monitor_counts(t, -output, clock, decided_window(bits), START, TAU)
    assert found["errors"] == found["samples"]


def test_monitor_counts_refuse_garbled_waves():
    bits = np.array(prbs7(320))
    t, output, clock = monitor_waves(bits)
    with pytest.raises(BistError):
        bist.monitor_counts(t, output[:-1], clock, decided_window(bits), START, TAU)
    broken = output.copy()
    broken[100] = np.nan
    with pytest.raises(BistError):
        bist.monitor_counts(t, broken, clock, decided_window(bits), START, TAU)
    with pytest.raises(BistError):
        bist.monitor_counts(t, output, clock, np.full(bits.size, -1), START, TAU)


# THE RTL'S SCAN ON THE TYPICAL MODEL

def test_quiet_map_equals_the_peak_distortion_eye():
    params = model.Parameters.load(CASE)
    codes = {**params.reference_codes, "mon_off": 32, "mon_dly": int(round(params.mon_dly_mid))}
    wanted = model.model_eye(params, codes)
    entries = [{"name": f"quiet_{seed}", "noise": False, "seed": seed, "delays": [codes["mon_dly"]]}
               for seed in bist.NOISY_SEEDS]
    found, _ = bist.scan_model(params, codes, ROOT / "build" / "test-bist", entries)
    heights = [bist.open_span(entry["columns"][str(codes["mon_dly"])], params.mon_off_step)["height"]
               for entry in found]
    assert len(set(heights)) == 1, f"seeds differ without noise: {heights}"
    assert abs(heights[0] - wanted) <= abs(params.mon_off_step), (heights[0], wanted)
