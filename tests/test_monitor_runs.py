import math

import pytest

from madir import monitor_runs
from madir.lane import BenchError

GAIN = 0.95
STEP = 3.5e-3
H1 = 1.2e-3
OFFSET = 2e-3
H1_CODE = 32


def levels(gain=GAIN, step=STEP, h1=H1, offset=OFFSET):
    """Summer output of a linear monitor for every held case."""
    found = {}
    for case, (vin, fb, code) in monitor_runs.CASES.items():
        found[case] = gain * (vin + offset - (code - monitor_runs.MID_CODE) * step - fb * h1 * H1_CODE)
    return found


def test_terms_recover_a_known_monitor():
    terms = monitor_runs.terms(levels(), H1_CODE)
    assert terms["gain"] == pytest.approx(GAIN, rel=1e-9)
    assert terms["threshold_step"] == pytest.approx(STEP, rel=1e-9)
    assert terms["h1_step"] == pytest.approx(H1, rel=1e-9)
    assert terms["offset_mid"] == pytest.approx(OFFSET, rel=1e-9)


def test_terms_follow_unequal_values():
    terms = monitor_runs.terms(levels(gain=2.0, step=1e-3, h1=3e-3, offset=-5e-3), H1_CODE)
    assert (terms["gain"], terms["threshold_step"], terms["h1_step"], terms["offset_mid"]) == pytest.approx(
        (2.0, 1e-3, 3e-3, -5e-3), rel=1e-9)


@pytest.mark.parametrize("first, second", [("in_up", "in_down"), ("code_low", "code_high"), ("fb_up", "fb_down")])
def test_terms_reject_swapped_cases(first, second):
    found = levels()
    found[first], found[second] = found[second], found[first]
    with pytest.raises(BenchError):
        monitor_runs.terms(found, H1_CODE)


def test_terms_reject_missing_and_garbled_levels():
    found = levels()
    del found["fb_down"]
    with pytest.raises(BenchError):
        monitor_runs.terms(found, H1_CODE)
    found = levels()
    found["code_high"] = math.nan
    with pytest.raises(BenchError):
        monitor_runs.terms(found, H1_CODE)
    found = levels()
    found["in_up"] = "0.1"
    with pytest.raises(BenchError):
        monitor_runs.terms(found, H1_CODE)
