"""The lane's step guard: each window edge on a whole period of its pair, so no source jumps."""

from madir import lane


def test_ramp_pair_ends_and_fine_pair_starts_on_whole_periods():
    text = lane.step_guard(45.01e-9, lane.BIAS_SETTLED, fine_frequency=50e9)
    # 26 ns is 130 periods of 5 GHz; 45.01 ns rounds up to 45.02 ns, 2251 periods of 50 GHz.
    assert "bramp_guard_s ramp_guard_s 0 v = (time < 2.600000e-08) ? sin(2*pi*5.0000e+09*time) : 0" in text
    assert "bguard_c guard_c 0 v = (time > 4.502000e-08) ? cos(2*pi*5.0000e+10*time) - 1 : 0" in text


def test_unclocked_ramp_pair_ends_at_the_ramp_guard():
    text = lane.step_guard(50e-9, lane.RAMP_GUARD)
    assert "(time < 6.000000e-09) ? sin(2*pi*5.0000e+09*time)" in text
    assert "(time > 5.000000e-08) ? sin(2*pi*1.0000e+11*time)" in text
    assert text.count("\n") == 11
