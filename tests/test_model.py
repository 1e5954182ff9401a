import json
from pathlib import Path

import numpy as np
import pytest
from scipy import special

from madir import model
from madir.model import ModelError
from madir.prbs import prbs7


# IOFF BALANCE

@pytest.mark.parametrize("balance", [58.3, 58.7, 12.49, 12.51])
@pytest.mark.parametrize("slope", [-2.5e-3, 2.5e-3])
def test_ioff_lands_within_one_lsb_from_both_sides(balance, slope):
    codes = np.arange(128)
    dc = slope * (codes - balance) + 1e-5 * (codes - balance) ** 2 * np.sign(slope)
    found = model.solve_ioff(codes, dc)
    assert abs(found - balance) <= 0.5 + 1e-9


def test_ioff_without_balance_point_fails():
    codes = np.arange(128)
    with pytest.raises(ModelError):
        model.solve_ioff(codes, 0.1 + 1e-3 * codes)
    with pytest.raises(ModelError):
        model.solve_ioff(codes[::-1], codes * 1e-3)


# CODES

def _responses(hp_code, lp_code, h1_code, precursor=0.0):
    k = np.arange(12)
    q_hp = np.where(k >= 1, 1e-3 * np.exp(-(k - 1) / 1.1), 0.0)
    q_lp = np.where(k >= 1, 2e-4 * (1 - np.exp(-(k - 1) / 0.8)) * np.exp(-(k - 1) / 4.0), 0.0)
    pulse = hp_code * q_hp + lp_code * q_lp
    pulse[0] = 0.065
    pulse[1] += h1_code * 0.7e-3
    return model.Responses(pulse=pulse, hp=q_hp, lp=q_lp, h1_step=0.7e-3, precursor=precursor)


def test_solve_codes_recovers_known_codes():
    codes = model.solve_codes(_responses(21, 40, 30))
    assert (codes["hp"], codes["lp"], codes["h1"]) == (21, 40, 30)
    h = model.equalised(_responses(21, 40, 30), codes["hp"], codes["lp"], codes["h1"])
    assert np.allclose(h[1:9], 0, atol=1e-12)
    assert model.peak_distortion_eye(h) == pytest.approx(0.13)


def test_solve_codes_clips_h1_to_its_range():
    codes = model.solve_codes(_responses(5, 5, 90))
    assert codes["h1"] == 63 and codes["h1_wanted"] == pytest.approx(90)


def test_decision_values_follow_the_bits():
    responses = _responses(10, 10, 10)
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1]
    codes = model.solve_codes(responses)
    y = model.decision_values(bits, responses, codes)
    assert np.all((y > 0) == np.array(bits, dtype=bool))
    assert np.allclose(np.abs(y), 0.065)


@pytest.mark.parametrize("precursor", [0.02, -0.02])
def test_decision_values_carry_the_next_bit_through_the_precursor(precursor):
    responses = _responses(10, 10, 10, precursor)
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1]
    symbols = 2 * np.array(bits) - 1
    y = model.decision_values(bits, responses, model.solve_codes(responses), offset=0.003)
    assert np.allclose(y[:-1], 0.003 + 0.065 * symbols[:-1] + precursor * symbols[1:])
    # The last bit has no successor, so its value leaves the precursor out.
    assert y[-1] == pytest.approx(0.003 + 0.065 * symbols[-1])


def test_responses_reject_garbled_input():
    with pytest.raises(ModelError):
        model.Responses(pulse=[0.06, np.nan, 0], hp=[0, 1, 0], lp=[0, 1, 0], h1_step=1e-3)
    with pytest.raises(ModelError):
        model.Responses(pulse=[0.06, 0, 0], hp=[0, 1, 0], lp=[0, 1, 0], h1_step=-1e-3)
    for precursor in (np.nan, "0.01", None):
        with pytest.raises(ModelError):
            model.Responses(pulse=[0.06, 0, 0], hp=[0, 1, 0], lp=[0, 1, 0], h1_step=1e-3, precursor=precursor)


# PARAMETER SETS

UI = 62.5e-12
BALANCED = {"h1": 0, "hp": 0, "lp": 0, "ioff": 60, "mon_off": 31, "mon_dly": 32}


def _params(pulse, hp=None, lp=None, slope=None, rows=21, precursor=0.0, pre_slope=0.0, **changes):
    """Parameters of a made-up channel, flat in phase unless slope and pre_slope give dp_k/dphase."""
    pulse = np.asarray(pulse, dtype=float)
    count = pulse.size
    hp = np.zeros(count) if hp is None else np.asarray(hp, dtype=float)
    lp = np.zeros(count) if lp is None else np.asarray(lp, dtype=float)
    phases = (np.arange(rows) - rows // 2) * 1e-12
    tilt = np.zeros((rows, count)) if slope is None else np.asarray(slope, dtype=float)[None, :] * phases[:, None]
    values = dict(
        corner="test", ui=UI, pulse=pulse, precursor=precursor, hp=hp, lp=lp, h1_step=1e-3, z_dc=5e3,
        i_mean=30e-6, ioff_lsb=0.5e-6, ioff_bits=7, v_os=0.0, noise_sigma=0.0, jitter_sigma=0.0, phase_step=1e-12,
        pulse_phase=pulse[None, :] + tilt, pre_phase=precursor + pre_slope * phases,
        hp_phase=np.tile(hp, (rows, 1)), lp_phase=np.tile(lp, (rows, 1)),
        mon_offset=0.0, mon_gain=1.0, mon_h1_step=1e-3, mon_off_step=3.5e-3, mon_off_mid=31.5,
        mon_dly_step=1.5e-12, mon_dly_mid=32.0, sampling_phase=90e-12,
        note="made-up channel, noise and jitter as given")
    values.update(changes)
    return model.Parameters(**values)


def _codes(**changes):
    return dict(BALANCED, **changes)


def _reference(params, bits, codes, noise):
    """The decision variable one sample at a time, the feedback taken from the decisions.

    Sample n is of stream[n]: the mean light before the first bit, then every bit sent but the last.
    """
    stream = np.concatenate([[0], 2 * np.asarray(bits) - 1])
    count = params.pulse.size
    decided, values = [], []
    for n in range(stream.size - 1):
        y = params.dc_level(codes["ioff"]) + noise[n] + params.precursor * stream[n + 1]
        for k in range(count):
            if n - k >= 0:
                y += stream[n - k] * params.pulse[k]
        for k in range(1, count):
            if n - k >= 0:
                y -= decided[n - k] * (codes["hp"] * params.hp[k] + codes["lp"] * params.lp[k])
        if n >= 1:
            y -= decided[n - 1] * codes["h1"] * params.h1_step
        decided.append(1 if y > 0 else -1)
        values.append(y)
    return (np.array(decided) > 0).astype(int), np.array(values)


class _FixedNormal:
    def __init__(self, values):
        self.values = list(values)

    def standard_normal(self, size):
        taken, self.values = self.values[:size], self.values[size:]
        return np.array(taken)


# PEAK DISTORTION

@pytest.mark.parametrize("h, eye", [([0.05, 0.02], 0.06), ([0.05, 0.02, -0.01], 0.04),
                                    ([0.05, -0.01, 0.02], 0.04), ([0.05, 0.03, 0.03], -0.02)])
def test_peak_distortion_eye_of_known_cursors(h, eye):
    assert model.peak_distortion_eye(np.array(h)) == pytest.approx(eye)


@pytest.mark.parametrize("h, precursor, eye", [([0.05, 0.02, 0.0], 0.01, 0.04), ([0.05, 0.02, 0.0], -0.01, 0.04),
                                               ([0.05, -0.005, 0.01], 0.002, 0.066),
                                               ([0.05, 0.01, -0.005], -0.02, 0.03)])
def test_peak_distortion_eye_counts_the_precursor_once(h, precursor, eye):
    assert model.peak_distortion_eye(np.array(h), precursor) == pytest.approx(eye)
    assert model.peak_distortion_eye(np.array(h), precursor=precursor) == pytest.approx(eye)


# LANE MODEL
# A sample sees the next bit, so output m is the decision on bit m - 1, and output 0 samples the
# mean light before the first bit.

def test_open_eye_decides_every_bit():
    responses = _responses(21, 40, 30)
    codes = model.solve_codes(responses)
    params = _params(responses.pulse, responses.hp, responses.lp, h1_step=responses.h1_step)
    bits = np.array(prbs7(127 * 20))
    found = model.LaneModel(params, 1).run(bits, _codes(h1=codes["h1"], hp=codes["hp"], lp=codes["lp"]))
    assert found.data.size == bits.size
    assert np.array_equal(found.data[1:], bits[:-1])
    # Past the first cursors the equalised channel is exactly h0.
    assert np.allclose(np.abs(found.values[12:]), 0.065, atol=1e-9)


def test_two_cursor_channel_decides_known_bits():
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0])
    open_eye = model.LaneModel(_params([0.05, 0.02, 0.0]), 1).run(bits, BALANCED)
    assert np.array_equal(open_eye.data[1:], bits[:-1])
    assert np.allclose(np.abs(open_eye.values[2:]), [0.07 if bits[n] == bits[n - 1] else 0.03
                                                     for n in range(1, bits.size - 1)])
    # A postcursor above the main cursor hands every decision the bit before.
    late = model.LaneModel(_params([0.02, 0.05, 0.0]), 1).run(bits, BALANCED)
    assert np.array_equal(late.data[2:], bits[:-2])
    # The h1 tap removes it again, fed by the decisions, once the first bits have passed the tap's
    # answer to the power-up sample.
    tapped = model.LaneModel(_params([0.02, 0.05, 0.0]), 1).run(bits, _codes(h1=50))
    assert np.array_equal(tapped.data[3:], bits[2:-1])


@pytest.mark.parametrize("precursor", [0.02, -0.02])
def test_precursor_adds_the_next_bit(precursor):
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0])
    symbols = 2 * bits - 1
    found = model.LaneModel(_params([0.05, 0.01, 0.0], precursor=precursor), 1).run(bits, BALANCED)
    assert np.array_equal(found.data[1:], bits[:-1])
    expected = 0.05 * symbols[1:-1] + 0.01 * symbols[:-2] + precursor * symbols[2:]
    assert np.allclose(found.values[2:], expected, rtol=0, atol=1e-15)
    assert found.values[0] == pytest.approx(precursor * symbols[0])


@pytest.mark.parametrize("precursor", [0.05, -0.05])
def test_precursor_above_the_main_cursor_hands_every_decision_the_next_bit(precursor):
    bits = np.array(prbs7(127))
    found = model.LaneModel(_params([0.02, 0.0, 0.0], precursor=precursor), 1).run(bits, BALANCED)
    # Output m decides bit m - 1 and so reads bit m, inverted by a negative precursor.
    assert np.array_equal(found.data[1:], bits[1:] if precursor > 0 else 1 - bits[1:])


@pytest.mark.parametrize("seed, precursor", [(3, 0.004), (4, -0.004)])
def test_wrong_decisions_propagate_as_one_bit_at_a_time(seed, precursor):
    pulse = [0.03, 0.022, 0.012, 0.006, 0.003]
    hp = [0.0, 1e-4, 3e-4, -1e-4, 0.0]
    lp = [0.0, 0.0, 1e-4, 1e-4, 5e-5]
    params = _params(pulse, hp, lp, noise_sigma=0.012, precursor=precursor)
    codes = _codes(h1=15, hp=20, lp=30)
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, 3000)
    noise = 0.012 * rng.standard_normal(3000)
    lane_model = model.LaneModel(params, 0)
    lane_model._noise = _FixedNormal(noise / 0.012)
    found = lane_model.run(bits, codes)
    data, values = _reference(params, bits, codes, noise)
    assert 30 < np.count_nonzero(data[1:] != bits[:-1]) < 1500
    assert np.array_equal(found.data, data)
    assert np.allclose(found.values, values, atol=1e-12)


@pytest.mark.parametrize("precursor", [0.0, 0.006])
def test_consecutive_runs_continue_one_stream(precursor):
    params = _params([0.03, 0.02, 0.01, 0.004], [0, 1e-4, 2e-4, 1e-4], slope=[5e8, -3e8, 1e8, 0],
                     noise_sigma=0.01, jitter_sigma=1e-12, rows=41, precursor=precursor, pre_slope=4e8)
    bits = np.random.default_rng(5).integers(0, 2, 1000)
    codes = _codes(h1=10, hp=20, mon_dly=30)
    whole = model.LaneModel(params, 9).run(bits, codes)
    parts = model.LaneModel(params, 9)
    edges = [0, 1, 1, 3, 128, 131] + list(range(140, 1000, 7)) + [1000]
    pieces = [parts.run(bits[a:b], codes) for a, b in zip(edges[:-1], edges[1:])]
    for piece, a, b in zip(pieces, edges[:-1], edges[1:]):
        assert piece.data.size == b - a
    for name in ("data", "monitor"):
        assert np.array_equal(np.concatenate([piece[name] for piece in pieces]), whole[name])
    for name in ("values", "monitor_values"):
        assert np.allclose(np.concatenate([piece[name] for piece in pieces]), whole[name], rtol=0, atol=1e-15)
    assert np.count_nonzero(whole.data[1:] != bits[:-1]) > 20


def test_the_held_bit_keeps_the_codes_it_was_sent_with():
    params = _params([0.05, 0.0, 0.0], hp=[0.0, 0.0, 1e-3], precursor=0.004)
    lane_model = model.LaneModel(params, 1)
    lane_model.run([1, 0, 1], _codes(hp=10))
    found = lane_model.run([1, 1, 0], _codes(hp=30, ioff=61))
    # Bits 2, 3 and 4, each two bits after the decisions 1 and 0 (hp 10) and 1 (hp 10, sent before
    # the change); bits 3 and 4 at the lower level of ioff 61.
    step = 5e3 * 0.5e-6
    assert np.allclose(found.values, [0.05 - 0.010 + 0.004, 0.05 + 0.010 + 0.004 - step,
                                      0.05 - 0.010 - 0.004 - step])
    # Bit 5 follows two bits after bit 3, decided with hp 30.
    last = lane_model.run([0], _codes(hp=30, ioff=61))
    assert np.allclose(last.values, [-0.05 - 0.030 - 0.004 - step])


@pytest.mark.parametrize("ioff", [40, 75])
def test_ioff_moves_the_level_by_z_dc_lsb_per_code(ioff):
    params = _params([0.05, 0.01, 0.0])
    bits = np.array(prbs7(200))
    low = model.LaneModel(params, 1).run(bits, _codes(ioff=ioff))
    high = model.LaneModel(params, 1).run(bits, _codes(ioff=ioff + 1))
    assert np.allclose(high.values - low.values, -5e3 * 0.5e-6)
    assert np.allclose(high.monitor_values - low.monitor_values, -5e3 * 0.5e-6)
    dark = model.LaneModel(params, 1).run(bits, _codes(ioff=0))
    assert np.all(dark.data == 1)


@pytest.mark.parametrize("step", [3.5e-3, -3.5e-3])
def test_monitor_threshold_follows_mon_off(step):
    params = _params([0.05, 0.01, 0.0], noise_sigma=0.004, mon_off_step=step)
    bits = np.array(prbs7(127 * 40))
    reference = model.LaneModel(params, 2).run(bits, _codes(mon_off=31))
    codes = (10, 31, 32, 46, 52, 63) if step > 0 else (53, 32, 31, 17, 11, 0)
    ones = []
    for mon_off in codes:
        found = model.LaneModel(params, 2).run(bits, _codes(mon_off=mon_off))
        ones.append(found.monitor.mean())
        assert np.allclose(found.monitor_values - reference.monitor_values, -(mon_off - 31) * step)
    assert np.all(np.diff(ones) <= 0)
    assert ones[0] > 0.95 and ones[-1] < 0.05
    # Threshold at 50.75 mV, above the upper data level of 40 mV and below the one of 60 mV.
    assert 0.1 < ones[3] < 0.4


def test_monitor_gain_offset_and_h1_tap():
    params = _params([0.05, 0.01, 0.0], mon_gain=0.8, mon_offset=0.004, mon_h1_step=2e-3, precursor=0.006)
    bits = np.array(prbs7(300))
    found = model.LaneModel(params, 1).run(bits, _codes(h1=5))
    previous = np.concatenate([[0], 2.0 * found.data[:-1] - 1])
    front = found.values + 5 * 1e-3 * previous
    expected = 0.8 * front - 5 * 2e-3 * previous + 0.004 + 1.75e-3
    assert np.allclose(found.monitor_values, expected)


@pytest.mark.parametrize("slope, pre_slope", [(4e8, -1.5e8), (-4e8, 2.5e8)])
def test_monitor_delay_moves_its_phase(slope, pre_slope):
    params = _params([0.05, 0.0, 0.0], slope=[slope, 0.0, 0.0], precursor=0.01, pre_slope=pre_slope)
    bits = np.array(prbs7(127))
    at_data = model.LaneModel(params, 1).run(bits, _codes(mon_dly=32))
    later = model.LaneModel(params, 1).run(bits, _codes(mon_dly=36))
    sampled = np.concatenate([[0], 2 * bits[:-1] - 1])
    change = 4 * 1.5e-12 * (slope * sampled + pre_slope * (2 * bits - 1))
    assert np.allclose(later.monitor_values - at_data.monitor_values, change, rtol=0, atol=1e-12)
    with pytest.raises(ModelError):
        model.LaneModel(params, 1).run(bits, _codes(mon_dly=0))


@pytest.mark.parametrize("pre_slope", [1e9, -1e9])
def test_jitter_spreads_the_decision_variable_with_the_phase_slope(pre_slope):
    params = _params([0.05, 0.0, 0.0], slope=[2e9, 0.0, 0.0], jitter_sigma=1e-12, precursor=0.01,
                     pre_slope=pre_slope)
    bits = np.ones(20000, dtype=int)
    found = model.LaneModel(params, 7).run(bits, BALANCED)
    assert np.std(found.values[1:]) == pytest.approx((2e9 + pre_slope) * 1e-12, rel=0.03)


def test_lane_model_rejects_garbled_input():
    lane_model = model.LaneModel(_params([0.05, 0.01, 0.0]), 1)
    for bits in ([0, 1, 2], [0, np.nan], [[0, 1], [1, 0]], "0101"):
        with pytest.raises(ModelError):
            lane_model.run(bits, BALANCED)
    for codes in (_codes(h1=64), _codes(ioff=128), _codes(hp=-1), _codes(lp=3.0),
                  {key: value for key, value in BALANCED.items() if key != "mon_off"}, None):
        with pytest.raises(ModelError):
            lane_model.run([0, 1], codes)
    assert lane_model.run([], BALANCED).data.size == 0


# STATISTICAL EYE

@pytest.mark.parametrize("pulse", [[0.05, 0.012, -0.004, 0.002], [0.05, -0.004, 0.012, 0.002]])
@pytest.mark.parametrize("ioff", [58, 62])
@pytest.mark.parametrize("precursor", [0.0, 0.007, -0.007])
def test_statistical_eye_without_noise_is_the_peak_distortion_eye(pulse, ioff, precursor):
    params = _params(pulse, precursor=precursor)
    eye = model.statistical_eye(params, _codes(ioff=ioff))
    assert eye.eye_height == pytest.approx(2 * (0.05 - 0.018 - abs(precursor)), abs=2e-6)
    assert eye.eye_height == pytest.approx(model.model_eye(params, _codes(ioff=ioff)), abs=2e-6)
    assert eye.offset == pytest.approx(5e3 * 0.5e-6 * (60 - ioff))


@pytest.mark.parametrize("sigma", [0.004, 0.008])
def test_ber_matches_the_q_function(sigma):
    params = _params([0.02, 0.0, 0.0], noise_sigma=sigma)
    eye = model.statistical_eye(params, BALANCED, target_ber=1e-9)
    q = special.ndtr(-0.02 / sigma)
    assert eye.ber_estimate == pytest.approx(q, rel=0.02)
    assert eye.eye_height == pytest.approx(2 * (0.02 - sigma * -special.ndtri(1e-9)), rel=1e-4)


@pytest.mark.parametrize("ioff", [57, 63])
def test_ber_with_an_offset_counts_both_levels(ioff):
    params = _params([0.02, 0.0, 0.0], noise_sigma=0.004)
    eye = model.statistical_eye(params, _codes(ioff=ioff))
    offset = 5e3 * 0.5e-6 * (60 - ioff)
    expected = 0.5 * (special.ndtr(-(0.02 + offset) / 0.004) + special.ndtr(-(0.02 - offset) / 0.004))
    assert eye.ber_estimate == pytest.approx(expected, rel=0.02)
    worst = int(np.argmax(eye.ber_threshold))
    assert eye.ber_threshold[0] > 0.4 and eye.ber_threshold[-1] > 0.4
    assert abs(eye.thresholds[worst]) > 0.01


def test_jitter_adds_to_the_noise_through_the_phase_slope():
    slope, sigma, jitter = 3e9, 0.004, 1e-12
    params = _params([0.02, 0.0, 0.0], slope=[slope, 0, 0], noise_sigma=sigma, jitter_sigma=jitter)
    eye = model.statistical_eye(params, BALANCED)
    expected = special.ndtr(-0.02 / np.hypot(sigma, slope * jitter))
    assert eye.ber_estimate == pytest.approx(expected, rel=0.03)
    assert eye.jitter_sigma == jitter and eye.noise_sigma == sigma


@pytest.mark.parametrize("slope", [1.5e9, -1.5e9])
def test_bathtub_in_phase_falls_toward_the_better_side(slope):
    params = _params([0.02, 0.0, 0.0], slope=[slope, 0, 0], noise_sigma=0.004, rows=41)
    eye = model.statistical_eye(params, BALANCED)
    assert eye.phase_offsets[0] == pytest.approx(-20e-12) and eye.phase_offsets[-1] == pytest.approx(20e-12)
    better = eye.ber_phase[-1] < eye.ber_phase[0]
    assert better == (slope > 0)


@pytest.mark.parametrize("precursor, pre_slope", [(0.004, 2e8), (0.004, -2e8), (-0.004, 2e8), (-0.004, -2e8)])
def test_bathtub_in_phase_follows_the_precursor(precursor, pre_slope):
    params = _params([0.02, 0.0, 0.0], noise_sigma=0.004, rows=41, precursor=precursor, pre_slope=pre_slope)
    eye = model.statistical_eye(params, BALANCED)
    # The precursor grows toward the side where it and its slope share a sign.
    later_worse = eye.ber_phase[-1] > eye.ber_phase[0]
    assert later_worse == (precursor * pre_slope > 0)
    at = int(np.argmin(np.abs(eye.phase_offsets - 10e-12)))
    inner = 0.02 - abs(precursor + pre_slope * 10e-12)
    expected = 0.5 * (special.ndtr(-inner / 0.004) + special.ndtr(-(0.04 - inner) / 0.004))
    assert eye.ber_phase[at] == pytest.approx(expected, rel=0.02)


def test_statistical_eye_matches_the_lane_model_error_rate():
    # No feedback here: the statistical eye takes every decision as right, so it leaves out the
    # error bursts that a wrong decision starts through the h1 tap.
    params = _params([0.02, 0.006, -0.003], slope=[2e9, 0, 0], noise_sigma=0.006, jitter_sigma=1.5e-12,
                     rows=41, precursor=0.004, pre_slope=1e9)
    bits = np.random.default_rng(3).integers(0, 2, 200000)
    found = model.LaneModel(params, 11).run(bits, BALANCED)
    rate = np.count_nonzero(found.data[1:] != bits[:-1]) / (bits.size - 1)
    estimate = model.statistical_eye(params, BALANCED).ber_estimate
    assert 0.002 < estimate < 0.05
    assert rate == pytest.approx(estimate, rel=0.1)


def test_ber_at_30_uapp_scales_the_signal_and_states_its_assumptions():
    params = _params([0.05, 0.0, 0.0], noise_sigma=0.006, jitter_sigma=1e-12)
    low = model.ber_30uapp(params)
    assert low["ber"] == pytest.approx(special.ndtr(-0.03 / 0.006), rel=0.02)
    # The precursor scales with the signal: 6 mV at 30 uApp, not 10.
    low = model.ber_30uapp(_params([0.05, 0.0, 0.0], noise_sigma=0.006, jitter_sigma=1e-12, precursor=-0.01))
    expected = 0.5 * (special.ndtr(-0.024 / 0.006) + special.ndtr(-0.036 / 0.006))
    assert low["ber"] == pytest.approx(expected, rel=0.02)
    assert low["eye_height"] == pytest.approx(model.statistical_eye(
        _params([0.03, 0.0, 0.0], noise_sigma=0.006, jitter_sigma=1e-12, precursor=-0.006, i_mean=18e-6),
        _codes(ioff=36)).eye_height, rel=1e-6)
    assert low["codes"]["ioff"] == 36
    assert low["noise_sigma"] == 0.006 and low["jitter_sigma"] == 1e-12
    assert "30/50" in low["assumption"]


def test_statistical_eye_rejects_bad_input():
    params = _params([0.05, 0.01, 0.0])
    with pytest.raises(ModelError):
        model.statistical_eye(params, _codes(ioff=200))
    with pytest.raises(ModelError):
        model.statistical_eye(params, BALANCED, target_ber=0)


# FILES

def test_parameters_round_trip(tmp_path):
    params = _params([0.05, 0.01, 0.002], [0, 1e-4, 2e-4], slope=[1e9, 0, 0], noise_sigma=0.005,
                     reference_codes={"h1": 3, "hp": 4, "lp": 5, "ioff": 60}, precursor=0.011, pre_slope=3e8)
    path = model.write_case(params, tmp_path / "case.json")
    loaded = model.Parameters.load(path)
    assert loaded.to_dict() == params.to_dict()
    assert np.array_equal(loaded.pulse_phase, params.pulse_phase)
    assert np.array_equal(loaded.pre_phase, params.pre_phase) and loaded.precursor == 0.011
    bits = np.array(prbs7(500))
    a = model.LaneModel(params, 4).run(bits, BALANCED)
    b = model.LaneModel(loaded, 4).run(bits, BALANCED)
    assert np.array_equal(a.values, b.values)


def test_missing_or_garbled_parameters_fail(tmp_path):
    params = _params([0.05, 0.01, 0.002])
    good = params.to_dict()
    with pytest.raises(ModelError):
        model.Parameters.load(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text(json.dumps(good)[:-40])
    with pytest.raises(ModelError):
        model.Parameters.load(tmp_path / "cut.json")
    for change in ({"noise_sigma": None}, {"z_dc": float("nan")}, {"pulse": [0.05, 0.01]},
                   {"hp_phase": good["hp_phase"][:-1]}, {"mon_off_step": 0.0}, {"ioff_bits": 7.5},
                   {"pulse": [0.05, 0.011, 0.002]}, {"extra": 1}, {"precursor": 0.001},
                   {"precursor": None}, {"pre_phase": good["pre_phase"][:-1]},
                   {"pre_phase": [[value] for value in good["pre_phase"]]}):
        text = json.dumps({**good, **change})
        (tmp_path / "bad.json").write_text(text)
        with pytest.raises(ModelError):
            model.Parameters.load(tmp_path / "bad.json")
    del good["v_os"]
    (tmp_path / "short.json").write_text(json.dumps(good))
    with pytest.raises(ModelError):
        model.Parameters.load(tmp_path / "short.json")


@pytest.mark.parametrize("absent", [("precursor",), ("pre_phase",), ("precursor", "pre_phase")])
def test_parameters_without_the_precursor_fail(tmp_path, absent):
    data = {key: value for key, value in _params([0.05, 0.01, 0.002], precursor=0.01).to_dict().items()
            if key not in absent}
    (tmp_path / "old.json").write_text(json.dumps(data))
    with pytest.raises(ModelError, match="precursor"):
        model.Parameters.load(tmp_path / "old.json")


def test_case_must_state_noise_and_jitter(tmp_path):
    with pytest.raises(ModelError):
        model.write_case(_params([0.05, 0.01, 0.0], note="typical"), tmp_path / "case.json")


def test_committed_case_loads():
    params = model.Parameters.load(Path(__file__).parent / "cases" / "model_typical.json")
    assert params.corner == "typical" and params.noise_sigma > 0 and params.jitter_sigma > 0
    assert "assumed" in params.note and "nominal" in params.note
    assert 0 < params.precursor < params.pulse[0]
    codes = dict(params.reference_codes, mon_off=31, mon_dly=32)
    assert model.statistical_eye(params, codes).ber_estimate < 1e-12


# FROM THE BLOCK RUNS

def _found(tau=90e-12):
    offsets = np.arange(0, 1.4e-9, 1e-12)
    pulse = np.where(offsets > 0, 0.14 * (offsets / 90e-12) * np.exp(1 - offsets / 90e-12), 0.0)
    injection = np.arange(0, 0.9e-9, 1e-12)
    hp = 1e-4 * np.exp(-((injection - 120e-12) / 40e-12) ** 2)
    lp = 2e-4 * np.exp(-((injection - 180e-12) / 80e-12) ** 2)
    codes = np.array([0, 50, 51, 52, 53, 54, 55, 56, 57, 58, 127])
    current = 0.1e-6 + 0.5e-6 * codes
    dc = 5e3 * (29.6e-6 - current) + 0.002
    pulse_cursors = np.interp(tau + np.arange(12) * UI, offsets, pulse)
    responses = model.Responses(pulse=pulse_cursors, hp=np.interp(np.arange(12) * UI, injection, hp),
                                lp=np.interp(np.arange(12) * UI, injection, lp), h1_step=1.2e-3)
    return {"responses": responses, "tau": tau, "pulse": (offsets, pulse),
            "hp": {"offsets": injection, "response": hp}, "lp": {"offsets": injection, "response": lp},
            "dc": (codes, dc, current), "codes": {"h1": 20, "hp": 10, "lp": 12, "ioff": 59, "h1_wanted": 20.2}}


MONITOR = {"offset": 0.001, "gain": 1.1, "h1_step": 1.3e-3, "off_step": 3.5e-3, "off_mid": 31.5,
           "dly_step": 1.5e-12, "dly_mid": 32}


def test_parameters_from_block_runs():
    found = _found()
    params = model.from_characterisation(found, 0.005, 1e-12, MONITOR, corner="slow")
    assert np.allclose(params.pulse, found["responses"].pulse)
    assert np.allclose(params.hp[1:], found["responses"].hp[1:]) and params.hp[0] == 0
    assert params.z_dc == pytest.approx(5e3) and params.ioff_lsb == pytest.approx(0.5e-6)
    # 2 mV of front-end offset less 0.1 uA of DAC current at code zero
    assert params.v_os == pytest.approx(0.002 - 5e3 * 0.1e-6)
    assert params.dc_level(57) == pytest.approx(found["dc"][1][8])
    assert params.phase_reach >= 48e-12 + 8e-12
    row = np.argmin(np.abs(params.phases - 10e-12))
    assert np.allclose(params.pulse_phase[row], np.interp(100e-12 + np.arange(12) * UI, *found["pulse"]))
    # p_-1 is the pulse 62.5 ps before the data phase, and nothing before the light's edge.
    assert params.precursor == pytest.approx(np.interp(27.5e-12, *found["pulse"]), rel=1e-12)
    assert params.precursor == pytest.approx(0.14 * (27.5 / 90) * np.exp(1 - 27.5 / 90), rel=1e-3)
    assert params.pre_phase[row] == pytest.approx(np.interp(37.5e-12, *found["pulse"]), rel=1e-12)
    assert params.precursor_at(10e-12) == pytest.approx(params.pre_phase[row])
    assert np.all(params.pre_phase[params.phases < -27.5e-12] == 0)
    assert model.model_eye(params, dict(params.reference_codes, mon_off=31, mon_dly=32)) == pytest.approx(
        model.peak_distortion_eye(params.cursors(params.reference_codes), params.precursor))
    assert params.mon_gain == 1.1 and params.corner == "slow" and "1 ps rms assumed" in params.note


def test_parameters_from_incomplete_block_runs_fail():
    found = _found()
    del found["dc"]
    with pytest.raises(ModelError):
        model.from_characterisation(found, 0.005, 1e-12, MONITOR, corner="slow")
    with pytest.raises(ModelError):
        model.from_characterisation(_found(), 0.005, 1e-12, {**MONITOR, "dly_stp": 1e-12}, corner="slow")
    with pytest.raises(ModelError):
        model.from_characterisation(_found(), 0.005, 1e-12, MONITOR)
    rising = _found()
    codes, dc, current = rising["dc"]
    rising["dc"] = (codes, -dc, current)
    with pytest.raises(ModelError):
        model.from_characterisation(rising, 0.005, 1e-12, MONITOR, corner="slow")
