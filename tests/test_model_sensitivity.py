import math

import numpy as np
import pytest

from model import bench
from model import sensitivity as estimate

CARRIER = estimate.CARRIER
TOP = 1e6


def flat(level, top=TOP):
    """White noise of level V^2/Hz up to top, none above."""
    return estimate.spectrum([1.0, top, top * 1.0001, 4 * top], [math.sqrt(level)] * 2 + [0.0, 0.0])


def test_signal_by_noise_of_white_noise():
    frequency, power = flat(1e-12)
    pole = 100.0
    signal_by_noise, _ = estimate.mixing_terms(frequency, power, (pole,), step=500.0)
    # both sidebands fold down: 2 x 2 S0 over the filter's noise bandwidth
    expected = 4e-12 * pole * math.atan(CARRIER / 2 / pole)
    assert signal_by_noise == pytest.approx(expected, rel=0.01)


def test_noise_by_noise_of_white_noise():
    frequency, power = flat(1e-12)
    pole = 100.0
    _, noise_by_noise = estimate.mixing_terms(frequency, power, (pole,), step=500.0)
    # one-sided spectrum of n^2 near dc is 2 B S0^2 for white noise of bandwidth B
    expected = 2 * TOP * 1e-24 * pole * math.atan(CARRIER / 2 / pole)
    assert noise_by_noise == pytest.approx(expected, rel=0.02)


def test_signal_by_noise_sees_only_the_carrier_band():
    frequency = np.array([1e3, 30e3, 30.5e3, 50.7e3, 51.2e3, 1e6])
    density = np.array([0, 0, 1e-6, 1e-6, 0, 0])
    frequency, power = estimate.spectrum(frequency, density)
    quiet, _ = estimate.mixing_terms(frequency, power, (10.0,))
    frequency, power = estimate.spectrum([1e3, 1e6], [1e-6, 1e-6])
    loud, _ = estimate.mixing_terms(frequency, power, (10.0,))
    assert quiet == pytest.approx(loud, rel=0.02)


def test_sensitivity_with_signal_by_noise_alone():
    gain, signal_by_noise = 1000.0, 4e-12 * 1000
    level = estimate.sensitivity(gain, 50e-6, 8e6, signal_by_noise, 0.0, 0.0)
    assert level == pytest.approx(math.sqrt(10 * signal_by_noise) / gain, rel=1e-9)


def test_sensitivity_with_a_fixed_noise_floor():
    gain, a2, transimpedance = 1000.0, 50e-6, 8e6
    floor = (300e-6) ** 2
    level = estimate.sensitivity(gain, a2, transimpedance, 0.0, 0.0, floor)
    step = a2 * transimpedance * gain**2 * level**2
    assert step**2 / floor == pytest.approx(10.0, rel=1e-9)
    assert estimate.sensitivity(gain, a2, transimpedance, 0.0, 0.0, floor, snr_db=16.0206) == pytest.approx(
        level * math.sqrt(2), rel=1e-4)


def test_sensitivity_falls_with_gain():
    low = estimate.sensitivity(500.0, 50e-6, 8e6, 4e-9, 1e-17, 1e-7)
    high = estimate.sensitivity(1000.0, 50e-6, 8e6, 4e-9, 1e-17, 1e-7)
    assert high < low


@pytest.mark.parametrize("arguments", [
    (-1000.0, 50e-6, 8e6, 4e-9, 0.0, 0.0),
    (1000.0, 0.0, 8e6, 4e-9, 0.0, 0.0),
    (1000.0, 50e-6, 8e6, -4e-9, 0.0, 0.0),
    (1000.0, 50e-6, 8e6, 4e-9, float("nan"), 0.0),
])
def test_sensitivity_rejects_unusable_figures(arguments):
    with pytest.raises(estimate.SensitivityError):
        estimate.sensitivity(*arguments)


@pytest.mark.parametrize("frequency, density", [
    ([1e3, 2e3], [1e-6]),
    ([1e3, float("nan")], [1e-6, 1e-6]),
    ([-1e3, 2e3], [1e-6, 1e-6]),
    ([1e3], [1e-6]),
])
def test_spectrum_rejects_garbled_columns(frequency, density):
    with pytest.raises(estimate.SensitivityError):
        estimate.spectrum(frequency, density)


def test_spectrum_sorts_and_squares():
    frequency, power = estimate.spectrum([2e3, 1e3, 2e3], [2e-6, 1e-6, 2e-6])
    assert list(frequency) == [1e3, 2e3]
    assert list(power) == pytest.approx([1e-12, 4e-12])


def test_read_wrdata(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1.0e3  2.0e-6\n 2.0e3  1.0e-6\n")
    frequency, density = bench.read_wrdata(path)
    assert list(frequency) == [1e3, 2e3] and list(density) == [2e-6, 1e-6]


@pytest.mark.parametrize("text", ["", " 1.0e3  2.0e-6\n", " 1.0e3  2.0e-6\n 2.0e3\n", " 1.0e3  x\n 2.0e3 1\n"])
def test_read_wrdata_rejects_missing_or_garbled(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(path)
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(tmp_path / "absent.txt")


def test_mixer_inputs_follow_the_top(tmp_path):
    cells = bench.ROOT / "circuits" / "mixer.spice"
    assert bench.mixer_inputs(bench.ROOT / "circuits" / "savwake.spice", cells) == ("vga2p", "vga2n")
    top = tmp_path / "savwake.spice"
    text = (bench.ROOT / "circuits" / "savwake.spice").read_text()
    top.write_text(text.replace("xmixer vdd vss vga2p vga2n", "xmixer vdd vss vga1p vga1n"))
    assert bench.mixer_inputs(top, cells) == ("vga1p", "vga1n")
    top.write_text(text.replace("xmixer vdd vss vga2p vga2n mixp mixn nb pb mixer",
                                "xmixer vdd vss vga2p vga2n mixp mixn nb pb mixer\nxmixer2 vdd vss a b c d nb pb mixer"))
    with pytest.raises(bench.BenchError):
        bench.mixer_inputs(top, cells)


def test_decision_level_with_baseband_noise_alone():
    # step = u for unit scale and gain, so a mark at the slice plus 3.09 sigma gives u
    sigma, slice_level = 5e-3, 40e-3
    level = estimate.decision_level(1.0, 1.0, 1.0, 0.0, 0.0, sigma**2, slice_level)
    assert level**2 == pytest.approx(slice_level + 3.0902 * sigma, rel=1e-4)


def test_decision_level_rises_with_the_slice_and_the_error_rate_tightening():
    args = (1.0, 1.0, 1.0, 1e-6, 1e-6, 1e-6)
    assert estimate.decision_level(*args, 60e-3) > estimate.decision_level(*args, 40e-3)
    assert estimate.decision_level(*args, 40e-3, 1e-4) > estimate.decision_level(*args, 40e-3, 1e-3)


def test_false_calibrations_from_two_decisions_in_a_row():
    p, calibrations, wakes = estimate.false_wakes(10e-3, 30e-3, 0x0F35, 3)
    assert p == pytest.approx(1.3499e-3, rel=1e-3)
    assert calibrations == pytest.approx(3.6e6 * p * p, rel=1e-9)
    assert 0 <= wakes < calibrations


def test_false_wakes_grow_as_the_word_has_fewer_ones():
    few = estimate.false_wakes(10e-3, 15e-3, 0x000F, 3)[2]
    many = estimate.false_wakes(10e-3, 15e-3, 0x0F35, 3)[2]
    assert few > many > 0


@pytest.mark.parametrize("args", [(0.0, 40e-3, 0x0F35, 3), (-1e-3, 40e-3, 0x0F35, 3)])
def test_false_wakes_need_a_spread(args):
    with pytest.raises(estimate.SensitivityError):
        estimate.false_wakes(*args)
