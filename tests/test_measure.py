import numpy as np
import pytest

from madir import characterise, measure
from madir.measure import MeasurementError
from madir.prbs import prbs7


# BIT COMPARE

def test_align_finds_latency_and_counts_errors():
    sent = prbs7(300)
    received = list(sent[37:37 + 254])
    received[10] ^= 1
    received[200] ^= 1
    errors, compared, offset = measure.align_bits(sent, received, range(0, 46))
    assert (errors, compared, offset) == (2, 254, 37)


def test_align_rejects_garbled_and_missing_input():
    with pytest.raises(MeasurementError):
        measure.align_bits(prbs7(10), [0, 1, 2], range(3))
    with pytest.raises(MeasurementError):
        measure.align_bits(prbs7(10), [], range(3))
    with pytest.raises(MeasurementError):
        measure.align_bits(prbs7(10), prbs7(10), range(5, 8))


def test_interleave_rebuilds_serial_order():
    serial = prbs7(64)
    order = [3, 0, 2, 1]
    lines = [[] for _ in range(4)]
    for m in range(16):
        for position, line in enumerate(order):
            lines[line].append(serial[4 * m + position])
    assert list(measure.interleave(lines, order)) == serial
    with pytest.raises(MeasurementError):
        measure.interleave(lines, [0, 1, 2, 2])


# EDGES

def test_crossings_rising_and_falling():
    t = np.linspace(0.1, 4.1, 401)
    v = np.sin(2 * np.pi * t)
    rising = measure.crossings(t, v, direction=1)
    falling = measure.crossings(t, v, direction=-1)
    assert np.allclose(rising, [1, 2, 3, 4], atol=1e-3)
    assert np.allclose(falling, [0.5, 1.5, 2.5, 3.5], atol=1e-3)


def test_skew_sign_and_size():
    reference = np.arange(10) * 125.0
    assert measure.skew(reference, reference + 4.0) == pytest.approx(4.0)
    assert measure.skew(reference + 4.0, reference) == pytest.approx(-4.0)
    with pytest.raises(MeasurementError):
        measure.skew([], reference)


# EYE

def test_eye_height_and_centre_known_answer():
    bits = [1, 0, 1, 1, 0, 0]
    values = [0.05, -0.03, 0.07, 0.04, -0.06, -0.02]
    assert measure.eye_height(values, bits) == pytest.approx(0.06)
    assert measure.eye_centre(values, bits) == pytest.approx(0.01)
    swapped = [1 - b for b in bits]
    assert measure.eye_height(values, swapped) == pytest.approx(-0.13)


def test_eye_height_needs_both_levels_and_equal_lengths():
    with pytest.raises(MeasurementError):
        measure.eye_height([0.1, 0.2], [1, 1])
    with pytest.raises(MeasurementError):
        measure.eye_height([0.1, 0.2, 0.3], [1, 0])


def test_eye_width_interpolates_edges():
    offsets = np.arange(-30.0, 31.0, 10.0)
    heights = np.array([-20, -10, 10, 30, 10, -10, -20], dtype=float)
    assert measure.eye_width(offsets, heights) == pytest.approx(30.0)
    assert measure.eye_width(offsets, -np.abs(heights) - 1) == 0.0
    skewed = np.array([-20, 10, 20, 30, 10, -30, -40], dtype=float)
    assert measure.eye_width(offsets, skewed) == pytest.approx(13.333333 + 25 - 2.5, rel=1e-3)


# RESIDUAL POSTCURSORS

def _channel(h, bits):
    symbols = 2.0 * np.asarray(bits) - 1.0
    return np.convolve(symbols, h)[:len(bits)]


def test_cursors_recover_a_known_channel():
    bits = prbs7(127 * 3)
    h = np.array([0.065, 0.02, 0.004, -0.002, 0.001, 0, 0, 0, 0.0005])
    values = _channel(h, bits) + 0.003
    found = measure.cursors(values, bits, taps=8)
    assert np.allclose(found, h, atol=1e-9)
    expected = 100 * (0.004 + 0.002 + 0.001 + 0.0005) / 0.065
    assert measure.residual_isi_pct(values, bits) == pytest.approx(expected)


def test_residual_isi_catches_factor_and_sign():
    bits = prbs7(127 * 3)
    h = np.array([0.05, 0.02, 0.01])
    assert measure.residual_isi_pct(_channel(h, bits), bits) == pytest.approx(20.0)
    assert measure.residual_isi_pct(_channel(h * [1, 1, 2], bits), bits) == pytest.approx(40.0)
    with pytest.raises(MeasurementError):
        measure.residual_isi_pct(_channel(-h, bits), bits)
    with pytest.raises(MeasurementError):
        measure.cursors([0.1] * 10, [1, 0] * 5)


# SUPPLIES

def test_energy_from_supply_currents():
    t = np.linspace(0, 10e-9, 1001)
    vcc_current = 0.040 + 0.004 * np.sin(2 * np.pi * 1e9 * t)
    vdd_current = np.full_like(t, 0.010)
    powers = measure.supply_power(t, {"vcc": (2.5, vcc_current), "vdd": (1.2, vdd_current)}, 0, 10e-9)
    assert powers["vcc"] == pytest.approx(0.100, rel=1e-4)
    assert powers["vdd"] == pytest.approx(0.012, rel=1e-4)
    assert measure.energy_per_bit(powers, 16e9) == pytest.approx(7.0e-12, rel=1e-4)
    with pytest.raises(MeasurementError):
        measure.supply_power(t, {"vcc": (2.5, vcc_current)}, 0, 20e-9)
    with pytest.raises(MeasurementError):
        measure.energy_per_bit({"vcc": -0.1}, 16e9)


# DEVICE VOLTAGES

def test_max_terminal_voltage_finds_worst_device_either_order():
    waves = {"a": np.array([0.0, 1.1]), "b": np.array([1.3, 0.0]), "c": np.array([0.2, 0.2])}
    devices = [["a", "c", "0", "0"], ["b", "a", "0", "0"]]
    assert measure.max_terminal_voltage(devices, waves) == (pytest.approx(1.3), 1)
    assert measure.max_terminal_voltage(devices[::-1], waves) == (pytest.approx(1.3), 0)
    with pytest.raises(MeasurementError):
        measure.max_terminal_voltage([["a", "missing", "0", "0"]], waves)


# PARALLEL LINES

def _lines(count=4, length=40):
    return [prbs7(length, phase=8 * i) for i in range(count)]


def test_align_lines_known_answer():
    sent = _lines()
    received = [line[5:29] for line in sent]
    assert measure.align_lines(sent, received, range(10)) == (0, 96, 5)

    received[2][7] ^= 1
    assert measure.align_lines(sent, received, range(10)) == (1, 96, 5)

    received = [line[5:29] for line in sent]
    received[3] = sent[3][6:30]
    assert measure.align_lines(sent, received, range(10)) == (13, 96, 5)


def test_align_lines_picks_best_shift_in_either_order():
    # PRBS7 repeats after 127 bits, so shift 127 matches too but over fewer bits.
    sent = _lines(count=2, length=140)
    received = [line[:20] for line in sent]
    for shifts in ([0, 127], [127, 0]):
        assert measure.align_lines(sent, received, shifts) == (0, 40, 0)

    received[0][15] ^= 1
    for shifts in ([0, 127], [127, 0]):
        assert measure.align_lines(sent, received, shifts) == (0, 26, 127)

    received = [line[:40] for line in sent]
    received[0][3] ^= 1
    received[1][30] ^= 1
    for shifts in ([0, 127], [127, 0]):
        assert measure.align_lines(sent, received, shifts) == (2, 80, 0)


def test_align_lines_rejects_missing_and_garbled_input():
    sent = _lines()
    received = [line[5:29] for line in sent]
    bad = [
        ([], [], range(10)),
        (None, received, range(10)),
        (sent, None, range(10)),
        (sent, received[:3], range(10)),
        (sent, received[:3] + [[]], range(10)),
        (sent, received[:3] + [[0, 2] * 12], range(10)),
        (sent, received[:3] + [received[3][:-1]], range(10)),
        (sent[:3] + [sent[3] + [1]], received, range(10)),
        (sent, received, range(40, 50)),
        (sent, received, []),
    ]
    for case in bad:
        with pytest.raises(MeasurementError):
            measure.align_lines(*case)


def test_settle_time_known_answer():
    t = np.linspace(0, 100e-9, 1001)
    v = 0.4 * (1 - np.exp(-t / 10e-9))
    # 1 % band: exp(-t/tau) < 0.01 from t = tau ln 100
    assert measure.settle_time(t, v, 0.4, 0.01, 100e-9) == pytest.approx(10e-9 * np.log(100), abs=0.2e-9)
    assert measure.settle_time(t, v, 0.4, 0.02, 100e-9) == pytest.approx(10e-9 * np.log(50), abs=0.2e-9)


def test_settle_time_sees_a_late_excursion_and_a_settled_wave():
    t = np.linspace(0, 100e-9, 1001)
    v = np.full_like(t, 0.9)
    v[700] = 0.5
    assert measure.settle_time(t, v, 0.9, 0.01, 100e-9) == pytest.approx(70e-9)
    assert measure.settle_time(t, v, 0.9, 0.01, 60e-9) == pytest.approx(0.0)


def test_settle_time_rejects_garbled_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        measure.settle_time(t, np.full(10, 1.0), 1.0, 0.01, 1e-9)
    with pytest.raises(MeasurementError):
        measure.settle_time(t, np.full(11, np.nan), 1.0, 0.01, 1e-9)
    with pytest.raises(MeasurementError):
        measure.settle_time(t, np.ones(11), 0.0, 0.01, 1e-9)


# CENTRED ONE

def test_centred_one_picks_the_one_nearest_an_instant():
    ui = characterise.UI
    ones = (1e-9, 1e-9 + 40.5 * ui)
    on_first = 1e-9 + ui / 2 + np.arange(-20, 200) * 2 * ui
    assert characterise.centred_one(ones, on_first) == pytest.approx(ones[0] + ui / 2)
    on_second = on_first + ui / 2
    assert characterise.centred_one(ones, on_second) == pytest.approx(ones[1] + ui / 2)
    assert characterise.centred_one(ones[::-1], on_second) == pytest.approx(ones[1] + ui / 2)


def test_centred_one_without_instants_fails():
    with pytest.raises(characterise.BenchError):
        characterise.centred_one((1e-9,), [])


# PULSE AND TAIL

def test_pulse_difference_removes_a_drifting_baseline():
    t = np.linspace(0, 2e-9, 4001)
    baseline = 5e-3 - 0.4e-3 * t / 62.5e-12
    pulse = 60e-3 * np.exp(-((t - 1.1e-9) / 40e-12) ** 2)
    offsets = np.arange(0, 0.5e-9, 1e-12)
    found = measure.pulse_difference(t, baseline + 2 * pulse, t, baseline, 1.0e-9, offsets)
    assert np.allclose(found, np.interp(1.0e-9 + offsets, t, pulse), atol=1e-6)
    naive = (np.interp(1.0e-9 + offsets, t, baseline + 2 * pulse) - baseline[2000]) / 2
    assert np.max(np.abs(naive - found)) > 1e-3


def test_pulse_difference_rejects_a_short_run():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasurementError):
        measure.pulse_difference(t, t, t, t, 0.9e-9, np.arange(0, 0.3e-9, 1e-12))
    with pytest.raises(measure.MeasurementError):
        measure.pulse_difference(t, t[:-1], t, t, 0.1e-9, [0.0])


def test_drift_slope_and_sign():
    t = np.linspace(0, 1e-9, 101)
    assert measure.drift(t, 3e-3 - 2e6 * t, 0.2e-9, 0.8e-9) == pytest.approx(-2e6)
    assert measure.drift(t, 3e-3 + 4e6 * t, 0.2e-9, 0.8e-9) == pytest.approx(4e6)
    with pytest.raises(measure.MeasurementError):
        measure.drift(t, t, 0.8e-9, 1.2e-9)


@pytest.mark.parametrize("amplitude", [-0.6e-3, 1.2e-3])
def test_exponential_tail_known_answer(amplitude):
    t = np.linspace(0, 40e-9, 801)
    v = 0.25 + amplitude * np.exp(-t / 6e-9)
    final, found, tau = measure.exponential_tail(t, v, 2e-9, 0.5e-9, 100e-9)
    assert tau == pytest.approx(6e-9, rel=1e-3)
    assert found == pytest.approx(amplitude * np.exp(-2e-9 / 6e-9), rel=1e-3)
    assert final == pytest.approx(0.25, abs=1e-6)


def test_exponential_tail_fails_without_a_tail():
    t = np.linspace(0, 40e-9, 801)
    with pytest.raises(measure.MeasurementError):
        measure.exponential_tail(t, 0.25 + 1e-3 * t / 40e-9, 2e-9, 0.5e-9, 10e-9)
    with pytest.raises(measure.MeasurementError):
        measure.exponential_tail(t[:5], t[:5], 0.0, 0.5e-9, 10e-9)
