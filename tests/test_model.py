import numpy as np
import pytest

from madir import model
from madir.model import ModelError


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

def _responses(hp_code, lp_code, h1_code):
    k = np.arange(12)
    q_hp = np.where(k >= 1, 1e-3 * np.exp(-(k - 1) / 1.1), 0.0)
    q_lp = np.where(k >= 1, 2e-4 * (1 - np.exp(-(k - 1) / 0.8)) * np.exp(-(k - 1) / 4.0), 0.0)
    pulse = hp_code * q_hp + lp_code * q_lp
    pulse[0] = 0.065
    pulse[1] += h1_code * 0.7e-3
    return model.Responses(pulse=pulse, hp=q_hp, lp=q_lp, h1_step=0.7e-3)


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


def test_responses_reject_garbled_input():
    with pytest.raises(ModelError):
        model.Responses(pulse=[0.06, np.nan, 0], hp=[0, 1, 0], lp=[0, 1, 0], h1_step=1e-3)
    with pytest.raises(ModelError):
        model.Responses(pulse=[0.06, 0, 0], hp=[0, 1, 0], lp=[0, 1, 0], h1_step=-1e-3)
