"""Lane measurements: bit compare, eye, residual postcursors, energy, device voltages, clock skew."""

import itertools

import numpy as np


class MeasurementError(ValueError):
    pass


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name}: no bits")
    if not np.all((array == 0) | (array == 1)):
        raise MeasurementError(f"{name}: values other than 0 and 1")
    return array.astype(int)


def _wave(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2 or t.shape != v.shape:
        raise MeasurementError(f"{name}: time and values differ in shape or are empty")
    if not np.all(np.isfinite(v)) or np.any(np.diff(t) < 0):
        raise MeasurementError(f"{name}: non-finite values or time running backwards")
    return t, v


# EDGES AND SAMPLES

def crossings(t, v, level=0.0, direction=0):
    """Times where v crosses level, linearly interpolated. direction +1 rising, -1 falling, 0 both."""
    t, v = _wave(t, v, "crossings")
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[~above[index]]
    elif direction < 0:
        index = index[above[index]]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) * (t[index + 1] - t[index]) / (v1 - v0)


def sample(t, v, times):
    t, v = _wave(t, v, "sample")
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasurementError("sample: instant outside the waveform")
    return np.interp(times, t, v)


def skew(reference, other):
    """Mean delay of each edge in other after the nearest edge in reference."""
    reference = np.sort(np.asarray(reference, dtype=float))
    other = np.asarray(other, dtype=float)
    if reference.size == 0 or other.size == 0:
        raise MeasurementError("skew: no edges")
    position = np.clip(np.searchsorted(reference, other), 1, reference.size - 1)
    nearest = np.where(np.abs(other - reference[position - 1]) <= np.abs(other - reference[position]),
                       reference[position - 1], reference[position])
    if reference.size == 1:
        nearest = np.full_like(other, reference[0])
    return float(np.mean(other - nearest))


# BIT COMPARE

def align_bits(sent, received, offsets, minimum=1):
    """Compare received[i] with sent[i + offset] for each offset; keep the offset with fewest errors.

    Returns (errors, compared, offset). Every received bit must have a sent bit at the chosen offset.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    best = None
    for offset in offsets:
        if offset < 0 or offset + received.size > sent.size:
            continue
        errors = int(np.count_nonzero(sent[offset:offset + received.size] != received))
        if best is None or errors < best[0]:
            best = (errors, received.size, offset)
    if best is None or best[1] < minimum:
        raise MeasurementError("align_bits: no offset leaves enough bits to compare")
    return best


def align_lines(sent, received, shifts):
    """Bit errors over parallel lines, with received[i][k] checked against sent[i][k + shift].

    One shift holds for every line. The shift with the lowest error rate wins, and on a tie the
    one that compares more bits. Returns (errors, compared, shift).
    """
    if sent is None or received is None or len(sent) == 0 or len(sent) != len(received):
        raise MeasurementError("align_lines: needs the same number of sent and received lines")
    sent = [_bits(line, f"sent line {i}") for i, line in enumerate(sent)]
    received = [_bits(line, f"received line {i}") for i, line in enumerate(received)]
    if len({line.size for line in sent}) > 1 or len({line.size for line in received}) > 1:
        raise MeasurementError("align_lines: lines differ in length")
    sent, received = np.array(sent), np.array(received)
    best = None
    for shift in shifts:
        first = max(0, -shift)
        last = min(received.shape[1], sent.shape[1] - shift)
        if last <= first:
            continue
        compared = received.shape[0] * (last - first)
        errors = int(np.count_nonzero(sent[:, first + shift:last + shift] != received[:, first:last]))
        key = (errors / compared, -compared)
        if best is None or key < best[0]:
            best = (key, errors, compared, shift)
    if best is None:
        raise MeasurementError("align_lines: no shift leaves bits to compare")
    return best[1:]


def interleave(lines, order):
    """Serial bit stream from parallel lines: at each capture, lines taken in the given order."""
    lines = [_bits(line, f"line {i}") for i, line in enumerate(lines)]
    if sorted(order) != list(range(len(lines))):
        raise MeasurementError("interleave: order is not a permutation of the lines")
    length = min(line.size for line in lines)
    return np.array([lines[j][m] for m in range(length) for j in order], dtype=int)


# EYE

def _levels(values, bits, name):
    values = np.asarray(values, dtype=float)
    bits = _bits(bits, "bits")
    if values.shape != bits.shape:
        raise MeasurementError(f"{name}: values and bits differ in length")
    ones, zeros = values[bits == 1], values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasurementError(f"{name}: needs both ones and zeros")
    return ones, zeros


def eye_height(values, bits):
    """Inner eye opening: lowest one minus highest zero (negative when closed)."""
    ones, zeros = _levels(values, bits, "eye_height")
    return float(ones.min() - zeros.max())


def eye_centre(values, bits):
    """Middle of the inner eye, relative to the slicer threshold at zero."""
    ones, zeros = _levels(values, bits, "eye_centre")
    return float((ones.min() + zeros.max()) / 2)


def eye_width(offsets, heights):
    """Width of the open span (height > 0) that contains the highest point, in the offsets' unit."""
    offsets = np.asarray(offsets, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if offsets.size < 2 or offsets.shape != heights.shape or np.any(np.diff(offsets) <= 0):
        raise MeasurementError("eye_width: offsets must rise and match the heights")
    peak = int(np.argmax(heights))
    if heights[peak] <= 0:
        return 0.0
    left = peak
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = peak
    while right < heights.size - 1 and heights[right + 1] > 0:
        right += 1
    start = offsets[left]
    if left > 0:
        start = np.interp(0.0, [heights[left - 1], heights[left]], [offsets[left - 1], offsets[left]])
    end = offsets[right]
    if right < heights.size - 1:
        end = np.interp(0.0, [heights[right + 1], heights[right]], [offsets[right + 1], offsets[right]])
    return float(end - start)


# RESIDUAL POSTCURSORS

def cursors(values, bits, taps=8):
    """Least-squares h_k in y[n] = c + sum_k h_k * s[n-k], s = +-1, k = 0..taps."""
    values = np.asarray(values, dtype=float)
    bits = _bits(bits, "bits")
    if values.shape != bits.shape:
        raise MeasurementError("cursors: values and bits differ in length")
    symbols = 2.0 * bits - 1.0
    rows = values.size - taps
    if rows < 4 * (taps + 2):
        raise MeasurementError("cursors: too few bits for the regression")
    columns = [symbols[taps - k:taps - k + rows] for k in range(taps + 1)]
    matrix = np.column_stack(columns + [np.ones(rows)])
    solution, _, rank, _ = np.linalg.lstsq(matrix, values[taps:], rcond=None)
    if rank < taps + 2:
        raise MeasurementError("cursors: the bit pattern does not separate the cursors")
    return solution[:taps + 1]


def residual_isi_pct(values, bits, first=2, last=8):
    """Summed magnitude of postcursors first..last over the main cursor, in %."""
    h = cursors(values, bits, taps=last)
    if h[0] <= 0:
        raise MeasurementError("residual_isi_pct: main cursor is not positive")
    return float(100.0 * np.sum(np.abs(h[first:last + 1])) / h[0])


def settle_time(t, v, reference, band, before):
    """Last time before `before` at which v lies outside reference +- band * |reference|.

    Returns t[0] when v never leaves the band.
    """
    t, v = _wave(t, v, "settle_time")
    if not band > 0 or not np.isfinite(reference) or reference == 0:
        raise MeasurementError("settle_time: band must be positive and the reference finite and non-zero")
    outside = np.nonzero((np.abs(v - reference) > band * abs(reference)) & (t < before))[0]
    return float(t[outside[-1]]) if outside.size else float(t[0])


# PULSE AND TAIL

def pulse_difference(t_one, v_one, t_zero, v_zero, edge, offsets):
    """Response to a unit symbol from two runs alike but for one bit: half their difference
    at edge + offsets, so a baseline that drifts alike in both drops out."""
    t_one, v_one = _wave(t_one, v_one, "pulse_difference")
    t_zero, v_zero = _wave(t_zero, v_zero, "pulse_difference")
    times = edge + np.asarray(offsets, dtype=float)
    for t in (t_one, t_zero):
        if times[0] < t[0] or times[-1] > t[-1]:
            raise MeasurementError("pulse_difference: window outside a waveform")
    return (sample(t_one, v_one, times) - sample(t_zero, v_zero, times)) / 2


def drift(t, v, start, stop):
    """Slope of the least-squares line through v over start to stop, in units of v per s."""
    t, v = _wave(t, v, "drift")
    inside = (t >= start) & (t <= stop)
    if not t[0] <= start < stop <= t[-1] or np.count_nonzero(inside) < 3:
        raise MeasurementError("drift: window outside the waveform or too few points")
    return float(np.polyfit(t[inside] - start, v[inside], 1)[0])


def exponential_tail(t, v, start, shortest, longest):
    """final, amplitude and tau of v = final + amplitude exp(-(t - start) / tau) fitted from start on.

    tau is searched between shortest and longest. A fit that ends on either bound found no tail
    there and fails.
    """
    t, v = _wave(t, v, "exponential_tail")
    inside = t >= start
    if np.count_nonzero(inside) < 10 or not 0 < shortest < longest:
        raise MeasurementError("exponential_tail: too few points after start or a bad tau range")
    x, y = t[inside] - start, v[inside]

    def fit(tau):
        basis = np.column_stack([np.ones_like(x), np.exp(-x / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
        return float(np.sum((basis @ coefficients - y) ** 2)), coefficients

    taus = np.geomspace(shortest, longest, 200)
    errors = [fit(tau)[0] for tau in taus]
    best = int(np.argmin(errors))
    if best in (0, taus.size - 1):
        raise MeasurementError("exponential_tail: no tail between the bounds of tau")
    low, high = taus[best - 1], taus[best + 1]
    for _ in range(40):
        middle_low, middle_high = low + (high - low) / 3, high - (high - low) / 3
        if fit(middle_low)[0] < fit(middle_high)[0]:
            high = middle_high
        else:
            low = middle_low
    tau = (low + high) / 2
    final, amplitude = fit(tau)[1]
    return float(final), float(amplitude), float(tau)


# SUPPLIES

def average(t, v, start, stop):
    t, v = _wave(t, v, "average")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError("average: window outside the waveform")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    values = np.interp(grid, t, v)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def supply_power(t, supplies, start, stop):
    """Mean power of each supply in W. supplies maps a name to (volts, current drawn in A)."""
    if not supplies:
        raise MeasurementError("supply_power: no supplies")
    return {name: volts * average(t, current, start, stop) for name, (volts, current) in supplies.items()}


def energy_per_bit(powers, bit_rate):
    total = sum(powers.values())
    if total <= 0 or bit_rate <= 0:
        raise MeasurementError("energy_per_bit: power and bit rate must be positive")
    return total / bit_rate


# DEVICE VOLTAGES

def max_terminal_voltage(devices, waves):
    """Largest voltage between any two terminals of any device over the run.

    devices lists terminal node names for each device; waves maps a node name to its waveform.
    Ground names ('0', 'vss', 'gnd') read as zero. Returns (volts, device index).
    """
    if not devices:
        raise MeasurementError("max_terminal_voltage: no devices")
    ground = {"0", "vss", "gnd"}
    worst = (-1.0, -1)
    for index, nodes in enumerate(devices):
        series = []
        for node in nodes:
            if node.lower() in ground:
                series.append(None)
            elif node.lower() in waves:
                series.append(np.asarray(waves[node.lower()], dtype=float))
            else:
                raise MeasurementError(f"max_terminal_voltage: node {node} was not saved")
        for a, b in itertools.combinations(series, 2):
            if a is None and b is None:
                continue
            difference = a if b is None else (-b if a is None else a - b)
            value = float(np.max(np.abs(difference)))
            if value > worst[0]:
                worst = (value, index)
    return worst
