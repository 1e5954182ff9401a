"""The held-phase cases: each process found at one end of temperature and supply and run at the other."""

from madir import phase, spice


def test_four_cases_cross_the_ends_of_each_process():
    assert sorted(phase.CASES.values()) == [
        ("fast", "cold_high", "hot_low"), ("fast", "hot_low", "cold_high"),
        ("slow", "cold_high", "hot_low"), ("slow", "hot_low", "cold_high"),
    ]


def test_slow_process_at_the_cold_high_end():
    header = spice.corner_header(phase.corner("slow", "cold_high"))
    assert "* slow_cold_high" in header
    assert "mos_ss" in header and "hbt_wcs" in header
    assert ".temp 0" in header and ".param vdd=1.26" in header and ".param vcc=2.625" in header
