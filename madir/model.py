"""Bit-by-bit model of the lane at the data sampler input.

y[n] = p_-1 d[n+1] + sum_k d[n-k] p_k - sum_k dd[n-k] (g_hp q_k^hp + g_lp q_k^lp) - c_h1 dd[n-1]
       + Z_dc (I_mean - ioff I_lsb) + v_os

with d = +-1 the sent symbols and dd the decided ones. p is the front end's 1 UI pulse response at the
sampler input, q^hp and q^lp the injection paths' responses for one code step, each sampled at the
sampling instants. The pulse is wider than a UI, so p_-1, its value one UI before the sampling
instant, brings the next bit into the sample. g_hp and g_lp are codes, c_h1 is the h1 code times its
input-referred step. The monitor slicer sees the same node at its own phase, with its own gain,
offset, h1 tap and threshold.
"""

import json
import math
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy import optimize, special


class ModelError(ValueError):
    pass


@dataclass
class Responses:
    pulse: np.ndarray        # p_k, k = 0.., volts per unit symbol
    hp: np.ndarray           # q_k^hp per hp code, k = 0.. counted from the deciding bit
    lp: np.ndarray           # q_k^lp per lp code
    h1_step: float           # input-referred h1 per h1 code, volts
    code_max: int = 63
    precursor: float = 0.0   # p_-1, volts per unit symbol of the next bit

    def __post_init__(self):
        for name in ("pulse", "hp", "lp"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.ndim != 1 or value.size < 3 or not np.all(np.isfinite(value)):
                raise ModelError(f"{name}: needs at least three finite cursors")
            setattr(self, name, value)
        if not self.h1_step > 0:
            raise ModelError("h1_step must be positive")
        if not _finite_number(self.precursor):
            raise ModelError("precursor must be a finite number")
        self.precursor = float(self.precursor)


def _finite_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float, np.number)) and bool(np.isfinite(value))


def equalised(responses, hp_code, lp_code, h1_code, length=None):
    """Cursors h_k of the equalised channel at the sampler input, with the h1 tap applied to k = 1."""
    length = length or min(responses.pulse.size, responses.hp.size, responses.lp.size)
    h = (responses.pulse[:length] - hp_code * responses.hp[:length] - lp_code * responses.lp[:length])
    h = h.copy()
    h[1] -= h1_code * responses.h1_step
    return h


def peak_distortion_eye(h, precursor=0.0):
    """Worst-case inner eye height (differential) of cursors h, h[0] the main cursor, and precursor p_-1."""
    return 2.0 * (h[0] - np.sum(np.abs(h[1:])) - abs(precursor))


def solve_codes(responses, first=2, last=8):
    """Codes hp and lp minimising postcursors first..last in least squares, then h1 for the rest of h_1.

    Every integer pair in range is tried, so the result is the true optimum over the codes.
    """
    codes = np.arange(responses.code_max + 1)
    window = slice(first, last + 1)
    target = responses.pulse[window]
    q_hp = responses.hp[window]
    q_lp = responses.lp[window]
    residual = (target[None, None, :] - codes[:, None, None] * q_hp[None, None, :]
                - codes[None, :, None] * q_lp[None, None, :])
    cost = np.sum(residual ** 2, axis=2)
    hp_code, lp_code = np.unravel_index(int(np.argmin(cost)), cost.shape)
    h = equalised(responses, hp_code, lp_code, 0)
    h1_code = int(np.clip(np.rint(h[1] / responses.h1_step), 0, responses.code_max))
    return {"hp": int(hp_code), "lp": int(lp_code), "h1": h1_code,
            "h1_wanted": float(h[1] / responses.h1_step)}


def solve_ioff(codes, dc):
    """ioff code nearest the balance point of a measured DC transfer (differential DC per code).

    The transfer must cross zero once; the crossing is interpolated and rounded.
    """
    codes = np.asarray(codes, dtype=float)
    dc = np.asarray(dc, dtype=float)
    if codes.size < 2 or codes.shape != dc.shape or np.any(np.diff(codes) <= 0):
        raise ModelError("solve_ioff: codes must rise and match the DC values")
    sign = np.sign(dc)
    change = np.nonzero(sign[1:] != sign[:-1])[0]
    if change.size != 1:
        raise ModelError(f"solve_ioff: the DC transfer crosses zero {change.size} times")
    i = change[0]
    if dc[i] == 0:
        return int(codes[i])
    crossing = codes[i] + (0 - dc[i]) * (codes[i + 1] - codes[i]) / (dc[i + 1] - dc[i])
    return int(np.rint(crossing))


def decision_values(bits, responses, codes, offset=0.0):
    """y[n] at the sampler input for a bit sequence, with the h1 term removed as the summer does.

    The last bit has no successor in the sequence, so its value leaves out the precursor.
    """
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    h = equalised(responses, codes["hp"], codes["lp"], codes["h1"])
    values = np.convolve(symbols, h)[:symbols.size] + offset
    values[:-1] += responses.precursor * symbols[1:]
    return values


# PARAMETERS

ARRAY_FIELDS = ("pulse", "hp", "lp")
TABLE_FIELDS = ("pulse_phase", "hp_phase", "lp_phase")
POSITIVE_FIELDS = ("ui", "h1_step", "z_dc", "ioff_lsb", "phase_step", "mon_gain", "mon_h1_step",
                   "mon_dly_step")
MONITOR_KEYS = ("offset", "gain", "h1_step", "off_step", "off_mid", "dly_step", "dly_mid")
# Jitter is drawn and integrated to this many sigma, and the phase tables must reach that far.
JITTER_REACH = 8.0


@dataclass
class Parameters:
    corner: str
    ui: float                    # s
    pulse: np.ndarray            # p_k at the data phase, V per unit symbol
    precursor: float             # p_-1 at the data phase: the pulse one UI earlier, V per unit symbol
    hp: np.ndarray               # q_k^hp per hp code, k counted from the deciding instant
    lp: np.ndarray               # q_k^lp per lp code
    h1_step: float               # V per h1 code, data sampler, input referred
    z_dc: float                  # V at the sampler input per A of net summing-node current
    i_mean: float                # A
    ioff_lsb: float              # A per ioff code
    ioff_bits: int
    v_os: float                  # V at the sampler input node: front end and the ioff DAC at code zero
    noise_sigma: float           # V rms at the sampler input, from the .noise run
    jitter_sigma: float          # s rms, assumed
    phase_step: float            # s between rows of the phase tables
    pulse_phase: np.ndarray      # [phase, k], the centre row is the data phase
    pre_phase: np.ndarray        # [phase], p_-1 at each row's phase
    hp_phase: np.ndarray
    lp_phase: np.ndarray
    mon_offset: float            # V, the monitor's own, input referred
    mon_gain: float              # the monitor's gain on the sampler node, relative to the data sampler's
    mon_h1_step: float           # V per h1 code, input referred
    mon_off_step: float          # V of threshold rise per mon_off code
    mon_off_mid: float           # mon_off code of zero threshold
    mon_dly_step: float          # s per mon_dly code
    mon_dly_mid: float           # mon_dly code that meets the data phase
    sampling_phase: float        # s from the bit's leading edge to the data phase
    code_max: int = 63
    reference_codes: dict = field(default_factory=dict)
    note: str = ""

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError("corner must be a name")
        if not isinstance(self.note, str):
            raise ModelError("note must be text")
        for name, top in (("ioff_bits", 16), ("code_max", 1023)):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 < value <= top:
                raise ModelError(f"{name} must be an integer from 1 to {top}")
            setattr(self, name, int(value))
        scalars = [f.name for f in fields(self) if f.type is float]
        for name in scalars:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.number)) or not np.isfinite(value):
                raise ModelError(f"{name} must be a finite number")
            setattr(self, name, float(value))
        for name in POSITIVE_FIELDS:
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive")
        for name in ("i_mean", "noise_sigma", "jitter_sigma"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative")
        # An offset DAC wired the other way round has a negative step, and is modelled so.
        if self.mon_off_step == 0:
            raise ModelError("mon_off_step must not be zero")
        for name in ARRAY_FIELDS + TABLE_FIELDS + ("pre_phase",):
            try:
                value = np.array(getattr(self, name), dtype=float)
            except (TypeError, ValueError) as error:
                raise ModelError(f"{name}: not an array of numbers") from error
            if not np.all(np.isfinite(value)):
                raise ModelError(f"{name}: values not finite")
            setattr(self, name, value)
        count = self.pulse.size
        if count < 3 or any(getattr(self, name).shape != (count,) for name in ARRAY_FIELDS):
            raise ModelError("pulse, hp and lp need the same number of cursors, at least three")
        rows = self.pulse_phase.shape[0] if self.pulse_phase.ndim == 2 else 0
        if rows < 3 or rows % 2 == 0 or any(getattr(self, name).shape != (rows, count) for name in TABLE_FIELDS):
            raise ModelError("phase tables need an odd number of phases, each with every cursor")
        if self.pre_phase.shape != (rows,):
            raise ModelError("pre_phase needs one value for each row of the phase tables")
        for name in ARRAY_FIELDS:
            if not np.allclose(getattr(self, name + "_phase")[rows // 2], getattr(self, name), rtol=1e-9, atol=1e-12):
                raise ModelError(f"{name}_phase: its centre row is not {name}")
        if not np.isclose(self.pre_phase[rows // 2], self.precursor, rtol=1e-9, atol=1e-12):
            raise ModelError("pre_phase: its centre value is not precursor")
        codes = self.reference_codes
        if not isinstance(codes, dict) or not all(
                isinstance(key, str) and isinstance(value, int) and not isinstance(value, bool)
                for key, value in codes.items()):
            raise ModelError("reference_codes must map code names to integers")

    # DERIVED

    @property
    def phases(self):
        """Phase offset of each table row from the data phase, s."""
        middle = self.pulse_phase.shape[0] // 2
        return (np.arange(self.pulse_phase.shape[0]) - middle) * self.phase_step

    @property
    def phase_reach(self):
        return (self.pulse_phase.shape[0] // 2) * self.phase_step

    @property
    def ioff_max(self):
        return 2 ** self.ioff_bits - 1

    def dc_level(self, ioff):
        """Mean level at the sampler input for an ioff code, both samplers' node."""
        return self.z_dc * (self.i_mean - ioff * self.ioff_lsb) + self.v_os

    def monitor_phase(self, mon_dly):
        return (mon_dly - self.mon_dly_mid) * self.mon_dly_step

    def monitor_threshold(self, mon_off):
        return (mon_off - self.mon_off_mid) * self.mon_off_step

    def cursors(self, codes, phase=0.0):
        """Equalised cursors h_k of the data sampler at a phase offset, decisions taken as right."""
        codes = check_codes(codes, self, names=("h1", "hp", "lp"))
        pulse, hp, lp = (interpolate(table, self.phases, np.array([phase]))[0]
                         for table in (self.pulse_phase, self.hp_phase, self.lp_phase))
        h = pulse - codes["hp"] * hp - codes["lp"] * lp
        h[0] = pulse[0]
        h[1] -= codes["h1"] * self.h1_step
        return h

    def precursor_at(self, phase=0.0):
        """p_-1 at a phase offset; the injection paths are causal and add nothing to it."""
        return float(interpolate(self.pre_phase[:, None], self.phases, np.array([phase]))[0, 0])

    def at_light(self, scale):
        """The same lane under scale times the light: signal cursors, precursor and mean photocurrent.

        The front end is taken as linear; the injection paths, offsets and noise are unchanged.
        """
        return replace(self, pulse=self.pulse * scale, pulse_phase=self.pulse_phase * scale,
                       precursor=self.precursor * scale, pre_phase=self.pre_phase * scale,
                       i_mean=self.i_mean * scale)

    # FILES

    def to_dict(self):
        found = {}
        for item in fields(self):
            value = getattr(self, item.name)
            found[item.name] = value.tolist() if isinstance(value, np.ndarray) else value
        return found

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelError("parameters: not a table of fields")
        names = {item.name for item in fields(cls)}
        missing = sorted(names - set(data))
        unknown = sorted(set(data) - names)
        if {"precursor", "pre_phase"} & set(missing):
            raise ModelError(f"parameters: missing {missing}; a set without the precursor predates its "
                             f"modelling and must be built again from the block runs")
        if missing or unknown:
            raise ModelError(f"parameters: missing {missing}, unknown {unknown}")
        return cls(**data)

    def save(self, path):
        lines = []
        for name, value in self.to_dict().items():
            if isinstance(value, list) and value and isinstance(value[0], list):
                rows = ",\n  ".join(json.dumps(row, allow_nan=False) for row in value)
                text = f"[\n  {rows}\n ]"
            else:
                text = json.dumps(value, allow_nan=False)
            lines.append(f" {json.dumps(name)}: {text}")
        Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"{path}: {error}") from error
        return cls.from_dict(data)


def interpolate(table, phases, at):
    """Rows of a phase table at the phase offsets in at, linear between rows."""
    at = np.asarray(at, dtype=float)
    step = phases[1] - phases[0]
    position = (at - phases[0]) / step
    if at.size and (position.min() < -1e-9 or position.max() > phases.size - 1 + 1e-9):
        raise ModelError(f"phase {1e12 * np.abs(at).max():.1f} ps is outside the phase tables "
                         f"(+-{1e12 * phases[-1]:.1f} ps)")
    below = np.clip(np.floor(position).astype(int), 0, phases.size - 2)
    weight = (position - below)[:, None]
    return table[below] * (1 - weight) + table[below + 1] * weight


# CODES

def check_codes(codes, params, names=("h1", "hp", "lp", "ioff", "mon_off", "mon_dly")):
    if not isinstance(codes, dict):
        raise ModelError("codes must be a dict of code names")
    found = {}
    for name in names:
        top = params.ioff_max if name == "ioff" else params.code_max
        value = codes.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise ModelError(f"code {name} = {value!r}: needs an integer from 0 to {top}")
        found[name] = int(value)
    return found


def _bits(bits):
    try:
        array = np.asarray(bits, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError("bits: not numbers") from error
    if array.ndim != 1 or not np.all((array == 0) | (array == 1)):
        raise ModelError("bits must be a flat sequence of 0 and 1")
    return array


# LANE

@dataclass
class LaneRun:
    data: np.ndarray             # decided bits
    monitor: np.ndarray          # monitor decisions, 1 above its threshold
    values: np.ndarray           # data sampler's decision variable, V
    monitor_values: np.ndarray   # monitor's decision variable less its threshold, V

    def __getitem__(self, name):
        return getattr(self, name)


class LaneModel:
    """The lane bit by bit at one corner; consecutive runs continue one stream.

    The injection paths and the h1 taps are driven by the decided bits. The monitor takes the
    data sampler's decisions for its h1 tap, and the same noise sample, since both sample one node.
    """

    CHUNK = 32768

    def __init__(self, params, seed):
        if not isinstance(params, Parameters):
            raise ModelError("LaneModel needs Parameters")
        self.params = params
        noise_seed, jitter_seed = np.random.SeedSequence(seed).spawn(2)
        self._noise = np.random.default_rng(noise_seed)
        self._jitter = np.random.default_rng(jitter_seed)
        depth = params.pulse.size - 1
        # A lane fresh from power-up sits at the mean light with balanced decisions.
        self._sent = np.zeros(depth + 1)
        self._decided = np.zeros(depth)
        self._hp_codes = np.zeros(depth)
        self._lp_codes = np.zeros(depth)
        self._held_codes = None
        self._forward = np.concatenate([[params.precursor], params.pulse])
        self._forward_phase = np.column_stack([params.pre_phase, params.pulse_phase])

    def run(self, bits, codes):
        """Decisions one bit behind the light, one for each bit sent.

        A sample sees the next bit through the precursor, so the last bit of a call is held until
        the next call brings its successor: a call returns the held bit and then its own bits but
        the last, and the first output of a fresh lane samples the mean light before the stream.
        The held bit keeps the codes of the call that sent it.
        """
        bits = _bits(bits)
        codes = check_codes(codes, self.params)
        monitor_phase = self.params.monitor_phase(codes["mon_dly"])
        reach = JITTER_REACH * self.params.jitter_sigma
        if abs(monitor_phase) + reach > self.params.phase_reach + 1e-15:
            raise ModelError(f"mon_dly {codes['mon_dly']} puts the monitor at {1e12 * monitor_phase:.1f} ps, "
                             f"outside the phase tables with the jitter's reach")
        parts = [self._chunk(bits[start:start + self.CHUNK], codes)
                 for start in range(0, bits.size, self.CHUNK)]
        if not parts:
            empty = np.zeros(0)
            return LaneRun(empty.astype(np.uint8), empty.astype(np.uint8), empty, empty)
        return LaneRun(*(np.concatenate(column) for column in zip(*parts)))

    def _chunk(self, bits, codes):
        p = self.params
        size = bits.size
        depth = p.pulse.size - 1
        following = 2 * bits - 1
        noise = p.noise_sigma * self._noise.standard_normal(size)
        jitter = p.jitter_sigma * np.clip(self._jitter.standard_normal(size), -JITTER_REACH, JITTER_REACH)

        # CODES OF EACH SAMPLE
        held = self._held_codes or codes

        def per_sample(name):
            values = np.full(size, float(codes[name]))
            values[0] = held[name]
            return values

        h1 = per_sample("h1")
        level = p.dc_level(per_sample("ioff")) + noise
        monitor_phase = p.monitor_phase(per_sample("mon_dly"))
        threshold = p.monitor_threshold(per_sample("mon_off"))

        # PHASE ROWS
        tables = (self._forward_phase, p.hp_phase, p.lp_phase)
        if p.jitter_sigma > 0:
            rows = [interpolate(table, p.phases, jitter) for table in tables]
        else:
            rows = [np.broadcast_to(row, (size, row.size)) for row in (self._forward, p.hp, p.lp)]
        rows_monitor = [interpolate(table, p.phases, monitor_phase + jitter) for table in tables]

        def lagged(history, values, width=depth + 1):
            # [n, k] holds the value k bits before sample n
            return sliding_window_view(np.concatenate([history, values]), width)[:, ::-1]

        # [n, 0] is the bit after sample n, [n, k + 1] the bit k before it
        sent = lagged(self._sent, following, depth + 2)
        hp_codes = lagged(self._hp_codes, per_sample("hp"))
        lp_codes = lagged(self._lp_codes, per_sample("lp"))

        # DATA SAMPLER
        forward = np.sum(sent * rows[0], axis=1) + level
        feedback = hp_codes * rows[1] + lp_codes * rows[2]
        feedback[:, 0] = 0.0  # a decision never reaches its own sample
        feedback[:, 1] += h1 * p.h1_step
        decided = sent[:, 1].copy()
        values = forward - np.sum(lagged(self._decided, decided) * feedback, axis=1)
        wrong = np.flatnonzero(np.where(values > 0, 1.0, -1.0) != decided)
        if wrong.size:
            values = self._settle(values, decided, feedback, wrong)

        # MONITOR
        decided_lags = lagged(self._decided, decided)
        front = (np.sum(sent * rows_monitor[0], axis=1) + level
                 - np.sum(decided_lags * (hp_codes * rows_monitor[1] + lp_codes * rows_monitor[2]), axis=1))
        monitor_values = (p.mon_gain * front - h1 * p.mon_h1_step * decided_lags[:, 1]
                          + p.mon_offset - threshold)

        self._sent = np.concatenate([self._sent, following])[-(depth + 1):]
        self._decided = np.concatenate([self._decided, decided])[-depth:]
        self._hp_codes = hp_codes[-1, :depth][::-1].copy()
        self._lp_codes = lp_codes[-1, :depth][::-1].copy()
        self._held_codes = codes
        return ((decided > 0).astype(np.uint8), (monitor_values > 0).astype(np.uint8), values, monitor_values)

    @staticmethod
    def _settle(values, decided, feedback, wrong):
        """Decisions in order from the first that differs from the sent bit.

        values were computed with every decision right. A decision that differs changes the next
        depth values through feedback; only those and the bits first found wrong are visited.
        """
        size, width = feedback.shape
        reach = np.zeros_like(feedback)  # [n, j]: effect of decision n on value n + j
        for j in range(1, width):
            reach[:size - j, j] = feedback[j:, j]
        values = values.copy()
        window_end = -1
        index = int(wrong[0])
        while index < size:
            decision = 1.0 if values[index] > 0 else -1.0
            if decision != decided[index]:
                change = decision - decided[index]
                decided[index] = decision
                stop = min(size, index + width)
                values[index + 1:stop] -= change * reach[index, 1:stop - index]
                window_end = stop - 1
            index += 1
            if index > window_end:
                position = np.searchsorted(wrong, index)
                index = int(wrong[position]) if position < wrong.size else size
        return values


# STATISTICAL EYE

JITTER_NODES = 65
MERGE_SIZE = 1 << 14
MERGE_RESOLUTION = 1e-7
LEVEL_RESOLUTION = 1e-6


@dataclass
class StatisticalEye:
    eye_height: float            # V, differential, at target_ber, data phase
    eye_width: float             # s, at target_ber, data sampler's threshold
    ber_estimate: float          # data phase, data sampler's threshold
    target_ber: float
    noise_sigma: float           # V rms assumed
    jitter_sigma: float          # s rms assumed
    offset: float                # V, mean level at the sampler input
    phase_offsets: np.ndarray    # s, bathtub in phase
    ber_phase: np.ndarray
    thresholds: np.ndarray       # V, bathtub in threshold
    ber_threshold: np.ndarray


def merged(values, weights, resolution):
    """Values rounded to a grid of resolution, with the weights of equal values summed."""
    keys, inverse = np.unique(np.rint(values / resolution).astype(np.int64), return_inverse=True)
    return keys * resolution, np.bincount(inverse, weights)


def isi_distribution(h):
    """Values and probabilities of sum_k d_k h_k over every pattern of the cursors in h."""
    values = np.zeros(1)
    weights = np.ones(1)
    for cursor in np.asarray(h, dtype=float):
        if cursor == 0:
            continue
        values = np.concatenate([values + cursor, values - cursor])
        weights = np.concatenate([weights, weights]) / 2
        if values.size > MERGE_SIZE:
            values, weights = merged(values, weights, MERGE_RESOLUTION)
    return values, weights


def _jitter_nodes(sigma):
    if sigma == 0:
        return np.zeros(1), np.ones(1)
    nodes = np.linspace(-JITTER_REACH, JITTER_REACH, JITTER_NODES)
    weights = np.exp(-nodes ** 2 / 2)
    return nodes * sigma, weights / weights.sum()


class _Levels:
    """One and zero levels at the sampler input at one phase, over patterns and jitter."""

    def __init__(self, params, codes, phase):
        offsets, chances = _jitter_nodes(params.jitter_sigma)
        offset = params.dc_level(codes["ioff"])
        ones, zeros, weights = [], [], []
        for shift, chance in zip(offsets, chances):
            h = params.cursors(codes, phase + shift)
            isi = np.concatenate([[params.precursor_at(phase + shift)], h[1:]])
            values, probability = isi_distribution(isi)
            ones.append(offset + h[0] + values)
            zeros.append(offset - h[0] + values)
            weights.append(chance * probability)
        weights = np.concatenate(weights)
        self.ones, self.one_weights = merged(np.concatenate(ones), weights, LEVEL_RESOLUTION)
        self.zeros, self.zero_weights = merged(np.concatenate(zeros), weights, LEVEL_RESOLUTION)
        self.sigma = params.noise_sigma

    def log_one_error(self, threshold):
        """log P(a one reads below threshold)."""
        if self.sigma == 0:
            total = np.sum(self.one_weights[self.ones < threshold])
            return math.log(total) if total > 0 else -math.inf
        terms = special.log_ndtr((threshold - self.ones) / self.sigma)
        return float(special.logsumexp(terms, b=self.one_weights))

    def log_zero_error(self, threshold):
        """log P(a zero reads above threshold)."""
        if self.sigma == 0:
            total = np.sum(self.zero_weights[self.zeros > threshold])
            return math.log(total) if total > 0 else -math.inf
        terms = special.log_ndtr((self.zeros - threshold) / self.sigma)
        return float(special.logsumexp(terms, b=self.zero_weights))

    def ber(self, threshold):
        return 0.5 * (math.exp(self.log_one_error(threshold)) + math.exp(self.log_zero_error(threshold)))

    def top(self, target):
        """Highest threshold at which ones read low no more often than target."""
        if self.sigma == 0:
            chance = np.cumsum(self.one_weights)
            return float(self.ones[np.searchsorted(chance, target, side="right")])
        reach = 40 * self.sigma
        return optimize.brentq(lambda t: self.log_one_error(t) - math.log(target),
                               self.ones.min() - reach, self.ones.max() + reach, xtol=1e-9)

    def bottom(self, target):
        if self.sigma == 0:
            chance = np.cumsum(self.zero_weights[::-1])
            return float(self.zeros[::-1][np.searchsorted(chance, target, side="right")])
        reach = 40 * self.sigma
        return optimize.brentq(lambda t: self.log_zero_error(t) - math.log(target),
                               self.zeros.min() - reach, self.zeros.max() + reach, xtol=1e-9)


def statistical_eye(params, codes, target_ber=1e-12, threshold_points=201):
    """Eye at the data sampler over every pattern of the cursors and precursor, with Gaussian noise and jitter.

    Every decision is taken as right, so error bursts through the feedback are not counted.
    """
    codes = check_codes(codes, params, names=("h1", "hp", "lp", "ioff"))
    if not 0 < target_ber < 0.5:
        raise ModelError("target_ber must lie between 0 and 0.5")
    if JITTER_REACH * params.jitter_sigma >= params.phase_reach:
        raise ModelError("the jitter reaches past the phase tables")
    centre = _Levels(params, codes, 0.0)
    height = centre.top(target_ber) - centre.bottom(target_ber)

    # BATHTUB IN PHASE
    usable = params.phase_reach - JITTER_REACH * params.jitter_sigma
    half = min(params.ui / 2, usable)
    count = int(np.floor(half / params.phase_step + 1e-9))
    phase_offsets = np.arange(-count, count + 1) * params.phase_step
    ber_phase = np.array([_Levels(params, codes, phase).ber(0.0) if phase != 0 else centre.ber(0.0)
                          for phase in phase_offsets])

    # BATHTUB IN THRESHOLD
    spread = max(np.abs(centre.ones).max(), np.abs(centre.zeros).max()) + 4 * params.noise_sigma
    thresholds = np.linspace(-spread, spread, threshold_points)
    ber_threshold = np.array([centre.ber(t) for t in thresholds])

    return StatisticalEye(
        eye_height=float(height),
        eye_width=float(_opening(phase_offsets, ber_phase, target_ber)),
        ber_estimate=float(centre.ber(0.0)),
        target_ber=target_ber,
        noise_sigma=params.noise_sigma,
        jitter_sigma=params.jitter_sigma,
        offset=float(params.dc_level(codes["ioff"])),
        phase_offsets=phase_offsets,
        ber_phase=ber_phase,
        thresholds=thresholds,
        ber_threshold=ber_threshold,
    )


def _opening(x, ber, target):
    """Width around x = 0 where ber stays at or under target, edges interpolated in log BER."""
    centre = int(np.argmin(np.abs(x)))
    if ber[centre] > target:
        return 0.0
    log_ber = np.log(np.maximum(ber, 1e-300))
    log_target = math.log(target)
    edges = []
    for direction in (-1, 1):
        index = centre
        while 0 <= index + direction < x.size and ber[index + direction] <= target:
            index += direction
        outer = index + direction
        if not 0 <= outer < x.size:
            edges.append(x[index])
            continue
        fraction = (log_target - log_ber[index]) / (log_ber[outer] - log_ber[index])
        edges.append(x[index] + fraction * (x[outer] - x[index]))
    return edges[1] - edges[0]


def model_eye(params, codes):
    """Peak-distortion eye of the data sampler at the data phase, the figure compared with transistors."""
    return peak_distortion_eye(params.cursors(codes), params.precursor)


LOW_LIGHT = 30 / 50


def ber_30uapp(params, target_ber=1e-12):
    """Statistical eye at 30 uApp, with the lane trained again at that light.

    The signal cursors, the precursor and the mean photocurrent scale by 30/50: the front end is taken
    as linear at that level, and the noise and jitter as unchanged. hp and lp are the least-squares codes of the
    scaled channel, h1 the rest of its first postcursor, ioff the balance of the lower mean light.
    """
    low = params.at_light(LOW_LIGHT)
    responses = Responses(pulse=low.pulse, hp=low.hp, lp=low.lp, h1_step=low.h1_step, code_max=low.code_max,
                          precursor=low.precursor)
    codes = solve_codes(responses)
    balance = (low.z_dc * low.i_mean + low.v_os) / (low.z_dc * low.ioff_lsb)
    codes = {"h1": codes["h1"], "hp": codes["hp"], "lp": codes["lp"],
             "ioff": int(np.clip(np.rint(balance), 0, low.ioff_max))}
    eye = statistical_eye(low, codes, target_ber)
    return {
        "ber": eye.ber_estimate,
        "eye_height": eye.eye_height,
        "eye_width": eye.eye_width,
        "codes": codes,
        "noise_sigma": eye.noise_sigma,
        "jitter_sigma": eye.jitter_sigma,
        "assumption": "signal cursors, precursor and mean photocurrent scaled by 30/50 with the front end "
                      "linear, noise and jitter as at 50 uApp, codes trained again at the lower light",
    }


# PARAMETERS FROM THE BLOCK RUNS

PHASE_STEP = 1e-12
PHASE_REACH = 64e-12
DC_WINDOW = 8


def dc_fit(codes, dc, current, i_mean):
    """Z_dc, I_lsb and v_os from the DC transfer near its balance, by straight lines in the code.

    v_os is then whatever the line leaves at the sampler input besides Z_dc (I_mean - ioff I_lsb):
    the front end's offset and the DAC's current at code zero.
    """
    codes, dc, current = (np.asarray(value, dtype=float) for value in (codes, dc, current))
    if codes.ndim != 1 or codes.shape != dc.shape or codes.shape != current.shape or codes.size < 2:
        raise ModelError("dc transfer: codes, voltages and currents differ in shape")
    if not all(np.all(np.isfinite(value)) for value in (codes, dc, current)):
        raise ModelError("dc transfer: values not finite")
    order = np.argsort(codes)
    codes, dc, current = codes[order], dc[order], current[order]
    crossing = solve_ioff(codes, dc)
    near = np.abs(codes - crossing) <= DC_WINDOW
    if np.count_nonzero(near) < 3:
        raise ModelError("dc transfer: fewer than three codes near the balance")
    slope, intercept = np.polyfit(codes[near], dc[near], 1)
    lsb = abs(np.polyfit(codes[near], current[near], 1)[0])
    if not lsb > 0:
        raise ModelError("dc transfer: the ioff current does not change with the code")
    if slope >= 0:
        raise ModelError("dc transfer: the sampler input rises with ioff, so ioff adds to the photocurrent")
    z_dc = -slope / lsb
    return z_dc, lsb, intercept - z_dc * i_mean


def _record(offsets, response, times, name):
    offsets = np.asarray(offsets, dtype=float)
    response = np.asarray(response, dtype=float)
    if offsets.ndim != 1 or offsets.shape != response.shape or offsets.size < 2:
        raise ModelError(f"{name}: offsets and response differ in shape")
    if not np.all(np.isfinite(response)) or np.any(np.diff(offsets) <= 0):
        raise ModelError(f"{name}: response not finite or offsets not rising")
    if times.max() > offsets[-1] + 1e-15:
        raise ModelError(f"{name}: record ends at {1e12 * offsets[-1]:.0f} ps, the tables need "
                         f"{1e12 * times.max():.0f} ps")
    return np.interp(times, offsets, response, left=0.0)


def from_characterisation(found, noise_sigma, jitter_sigma, monitor, corner=None):
    """Parameters from madir.characterise.run_all, the noise run and the monitor's block runs.

    found needs 'dc' as (codes, dc, current) from the DC balance. monitor holds offset (V), gain,
    h1_step (V per code), off_step (V per code), off_mid (code), dly_step (s per code), dly_mid
    (code), and may hold a note.
    """
    from madir import lane

    try:
        responses = found["responses"]
        tau = float(found["tau"])
        pulse_offsets, pulse_response = found["pulse"]
        injection = {name: (found[name]["offsets"], found[name]["response"]) for name in ("hp", "lp")}
        dc_codes, dc, current = found["dc"]
        reference = {name: int(found["codes"][name]) for name in ("h1", "hp", "lp", "ioff")}
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"characterisation incomplete: {error!r}") from error
    corner = corner if corner is not None else found.get("corner")
    if not corner:
        raise ModelError("from_characterisation: no corner given")
    if not isinstance(monitor, dict):
        raise ModelError("monitor must be a dict")
    unknown = sorted(set(monitor) - set(MONITOR_KEYS) - {"note"})
    missing = [key for key in MONITOR_KEYS if key not in monitor]
    if missing or unknown:
        raise ModelError(f"monitor: missing {missing}, unknown {unknown}")
    for name, value in (("noise_sigma", noise_sigma), ("jitter_sigma", jitter_sigma)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.number)) or not value >= 0:
            raise ModelError(f"{name} must be a number, zero or more")

    # PHASE TABLES
    count = responses.pulse.size
    ui = lane.UI
    codes_range = max(abs(monitor["dly_mid"]), abs(responses.code_max - monitor["dly_mid"]))
    reach = max(PHASE_REACH, codes_range * monitor["dly_step"] + JITTER_REACH * jitter_sigma)
    rows = int(np.ceil(reach / PHASE_STEP - 1e-9))
    phases = np.arange(-rows, rows + 1) * PHASE_STEP
    cursors = np.arange(count) * ui
    pulse_phase = _record(pulse_offsets, pulse_response, tau + phases[:, None] + cursors[None, :], "pulse")
    pre_phase = _record(pulse_offsets, pulse_response, tau + phases - ui, "pulse")
    tables = {}
    for name, (offsets, response) in injection.items():
        times = phases[:, None] + cursors[None, :]
        table = _record(offsets, response, np.maximum(times, 0.0), name)
        # Injection is causal: nothing reaches the sampler before its decision.
        tables[name] = np.where(times > 0, table, 0.0)

    z_dc, lsb, v_os = dc_fit(dc_codes, dc, current, lane.I_MEAN)
    note = (f"{corner} corner. Noise {1e3 * noise_sigma:.3g} mV rms at the sampler input from the .noise "
            f"run; jitter {1e12 * jitter_sigma:.3g} ps rms assumed.")
    if monitor.get("note"):
        note += " " + monitor["note"]
    return Parameters(
        corner=corner, ui=ui,
        pulse=pulse_phase[rows], precursor=pre_phase[rows], hp=tables["hp"][rows], lp=tables["lp"][rows],
        h1_step=responses.h1_step, z_dc=z_dc, i_mean=lane.I_MEAN, ioff_lsb=lsb, ioff_bits=lane.CODE_BITS["ioff"],
        v_os=v_os, noise_sigma=noise_sigma, jitter_sigma=jitter_sigma, phase_step=PHASE_STEP,
        pulse_phase=pulse_phase, pre_phase=pre_phase, hp_phase=tables["hp"], lp_phase=tables["lp"],
        mon_offset=monitor["offset"], mon_gain=monitor["gain"], mon_h1_step=monitor["h1_step"],
        mon_off_step=monitor["off_step"], mon_off_mid=monitor["off_mid"], mon_dly_step=monitor["dly_step"],
        mon_dly_mid=monitor["dly_mid"], sampling_phase=tau, code_max=responses.code_max,
        reference_codes=reference, note=note)


def write_case(params, path):
    """The logic bench's parameter set: params as JSON, read back and checked."""
    if not isinstance(params, Parameters):
        raise ModelError("write_case needs Parameters")
    if "noise" not in params.note.lower() or "jitter" not in params.note.lower():
        raise ModelError("a case must say in its note what noise and jitter it assumes")
    params.save(path)
    if Parameters.load(path).to_dict() != params.to_dict():
        raise ModelError(f"{path}: did not read back as written")
    return path
