import numpy as np
import pytest

from madir import characterise, noise
from madir.lane import BenchError


def test_white_noise_integrates_over_its_band():
    frequency = np.logspace(6, 11, 101)
    density = np.full(frequency.size, 10e-9)
    assert noise.integrate(frequency, density, 32e9) == pytest.approx(10e-9 * np.sqrt(32e9 - 1e6), rel=1e-6)
    assert noise.integrate(frequency, 2 * density, 1e11) == pytest.approx(20e-9 * np.sqrt(1e11 - 1e6), rel=1e-6)


@pytest.mark.parametrize("corner", [2e9, 5e9])
def test_single_pole_noise_integrates_to_its_noise_bandwidth(corner):
    frequency = np.logspace(6, 12, 121)
    density = 40e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    expected = 40e-9 * np.sqrt(corner * np.arctan(1e12 / corner) - corner * np.arctan(1e6 / corner))
    assert noise.integrate(frequency, density, 1e12) == pytest.approx(expected, rel=0.01)
    below = noise.integrate(frequency, density, 3.3e9)
    assert below == pytest.approx(40e-9 * np.sqrt(corner * np.arctan(3.3e9 / corner)), rel=0.01)


def test_garbled_spectra_fail():
    frequency = np.logspace(6, 11, 101)
    density = np.full(frequency.size, 10e-9)
    with pytest.raises(BenchError):
        noise.integrate(frequency, density, 2e11)
    with pytest.raises(BenchError):
        noise.integrate(frequency[::-1], density, 1e10)
    with pytest.raises(BenchError):
        noise.integrate(frequency, np.where(frequency > 1e9, np.nan, density), 1e10)
    with pytest.raises(BenchError):
        noise.integrate(frequency[:-1], density, 1e10)
    with pytest.raises(BenchError):
        noise.integrate([], [], 1e10)


def test_ramped_sources_become_dc():
    body = characterise.front_end({"ioff": 0.1, "hp": 2.0, "lp": 0.2, "h1": 1.0}, 56, 23, 22)
    text = noise.dc_sources(body)
    assert "pwl(" not in text
    assert "vvcc vcc 0 dc {vcc}" in text and "vlck_p lck_p 0 dc {vcc-0.3}" in text
    with pytest.raises(BenchError):
        noise.dc_sources("vvcc vcc 0 2.5")
    with pytest.raises(BenchError):
        noise.dc_sources("vvcc vcc 0 pwl(0 0 5e-9 {vcc})\nipd 0 pd pwl(0 0 1n 2u 2n 5u)")
