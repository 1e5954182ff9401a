"""Bit-by-bit model of the lane at the data sampler input.

y[n] = sum_k d[n-k] (p_k - g_hp q_k^hp - g_lp q_k^lp) - c_h1 d[n-1] + Z_dc (I_mean - ioff I_lsb) + v_os

with d = +-1. p is the front end's 1 UI pulse response at the sampler input, q^hp and q^lp the
injection paths' responses for one code step, each sampled at the sampling instants. g_hp and g_lp
are codes, c_h1 is the h1 code times its input-referred step.
"""

from dataclasses import dataclass

import numpy as np


class ModelError(ValueError):
    pass


@dataclass
class Responses:
    pulse: np.ndarray        # p_k, k = 0.., volts per unit symbol
    hp: np.ndarray           # q_k^hp per hp code, k = 0.. counted from the deciding bit
    lp: np.ndarray           # q_k^lp per lp code
    h1_step: float           # input-referred h1 per h1 code, volts
    code_max: int = 63

    def __post_init__(self):
        for name in ("pulse", "hp", "lp"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.ndim != 1 or value.size < 3 or not np.all(np.isfinite(value)):
                raise ModelError(f"{name}: needs at least three finite cursors")
            setattr(self, name, value)
        if not self.h1_step > 0:
            raise ModelError("h1_step must be positive")


def equalised(responses, hp_code, lp_code, h1_code, length=None):
    """Cursors h_k of the equalised channel at the sampler input, with the h1 tap applied to k = 1."""
    length = length or min(responses.pulse.size, responses.hp.size, responses.lp.size)
    h = (responses.pulse[:length] - hp_code * responses.hp[:length] - lp_code * responses.lp[:length])
    h = h.copy()
    h[1] -= h1_code * responses.h1_step
    return h


def peak_distortion_eye(h):
    """Worst-case inner eye height (differential) of cursors h, h[0] the main cursor."""
    return 2.0 * (h[0] - np.sum(np.abs(h[1:])))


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
    """y[n] at the sampler input for a bit sequence, with the h1 term removed as the summer does."""
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    h = equalised(responses, codes["hp"], codes["lp"], codes["h1"])
    return np.convolve(symbols, h)[:symbols.size] + offset
