"""Sampled noise from .noise spectra."""

from pathlib import Path

import numpy as np
import pytest

from mazer.noise import (checked_devices, device_spectra, frozen_variance, island_gains, node_ratio,
                         paired_variance, read_raw, sampled_variance, total)
from mazer.readings import ReadingError

CASES = Path(__file__).parent / "cases"
LEVEL = 1e-14


def white(top, points=200001):
    freq = np.linspace(0, top, points)
    return freq, np.full_like(freq, LEVEL)


def two_sample_white(low, top, delay):
    # integral of 4 sin^2(pi f d) from low to top
    return LEVEL * (2 * (top - low) - (np.sin(2 * np.pi * top * delay) - np.sin(2 * np.pi * low * delay))
                    / (np.pi * delay))


def test_white_noise_known_answer():
    print("two samples of white noise on a fine linear grid")
    top, delay = 10.3e6, 1e-6
    freq, psd = white(top)
    assert sampled_variance(freq, psd, delay) == pytest.approx(two_sample_white(0, top, delay), rel=1e-6)


def test_coarse_log_grid_does_not_alias():
    print("white noise on the benches' own grid, 20 points a decade, far coarser than the weight's ripple")
    freq = np.logspace(3, 9, 121)
    psd = np.full_like(freq, LEVEL)
    delay = 1e-6
    expected = two_sample_white(freq[0], freq[-1], delay)
    assert sampled_variance(freq, psd, delay) == pytest.approx(expected, rel=1e-9)
    assert frozen_variance(freq, psd, delay) == pytest.approx(expected / 2, rel=1e-9)


def test_slow_noise_is_cancelled():
    print("a 1 kHz band seen 1 us apart keeps at most (2 pi 1e3 1e-6)^2 of its power")
    freq = np.linspace(0, 1e3, 1001)
    psd = np.full_like(freq, 1e-10)
    assert sampled_variance(freq, psd, 1e-6) < 1e-10 * 1e3 * 4e-5


def test_delay_scales_slow_noise_by_its_square():
    freq = np.linspace(0, 1e3, 1001)
    psd = np.full_like(freq, 1e-10)
    ratio = sampled_variance(freq, psd, 2e-6) / sampled_variance(freq, psd, 1e-6)
    assert ratio == pytest.approx(4, rel=1e-3)


def test_frozen_white_noise_counts_once():
    top, delay = 50e6, 1e-6
    freq, psd = white(top)
    assert frozen_variance(freq, psd, delay) == pytest.approx(LEVEL * top, rel=1e-3)


def test_partner_sign_decides_slow_noise():
    print("slow noise: opposite signs cancel, equal signs double, no partner keeps it once")
    freq = np.linspace(1, 1e3, 1000)
    psd = np.full_like(freq, 1e-10)
    plain = 1e-10 * (1e3 - 1)
    assert paired_variance(freq, psd) == pytest.approx(plain, rel=1e-9)
    assert paired_variance(freq, psd, 1e-6, -1) < 1e-4 * plain
    assert paired_variance(freq, psd, 1e-6, 1) == pytest.approx(2 * plain, rel=1e-4)
    with pytest.raises(ValueError):
        paired_variance(freq, psd, 1e-6, 0)


def test_bad_spectra_fail():
    freq, psd = white(1e6, 11)
    with pytest.raises(ValueError):
        sampled_variance(freq[::-1], psd, 1e-6)
    with pytest.raises(ValueError):
        sampled_variance(freq, psd[:-1], 1e-6)
    bad = psd.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        sampled_variance(freq, bad, 1e-6)
    with pytest.raises(ValueError):
        sampled_variance(freq, -psd, 1e-6)
    with pytest.raises(ValueError):
        sampled_variance(freq, psd, 0)


def test_total():
    assert total([0.3, 0.4]) == pytest.approx(0.5)
    assert total([0.4, 0.3]) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        total([])
    with pytest.raises(ValueError):
        total([0.1, -0.2])


def island_case(island, ratio):
    # one run driven at OUT (V(out_int) hardly moves), one by the photodiode (V(s) hardly moves)
    node = [0.3 + 0.8j, 0.02 - 0.01j]
    source = [0.01j, 5 - 3j]
    return [((1 + island) * s - ratio * v, s, v) for s, v in zip(node, source)]


def test_island_gains_known_answer():
    print("island gains G = 2.6, k = 0.98 from exact phasors, in both orders")
    responses = island_case(2.6, 0.98)
    assert island_gains(responses) == pytest.approx((2.6, 0.98), rel=1e-9)
    assert island_gains(responses[::-1]) == pytest.approx((2.6, 0.98), rel=1e-9)
    assert island_gains(island_case(1.3, 0.98))[0] == pytest.approx(1.3, rel=1e-9)
    assert island_gains(island_case(2.6, 1.96))[1] == pytest.approx(1.96, rel=1e-9)


def test_island_gains_catch_a_wrong_sign():
    print("V(out) built with +k V(out_int) must be refused")
    flipped = [(out + 2 * 0.98 * v, s, v) for out, s, v in island_case(2.6, 0.98)]
    with pytest.raises(ValueError):
        island_gains(flipped)


def test_island_gains_refuse_bad_runs():
    responses = island_case(2.6, 0.98)
    with pytest.raises(ValueError):
        island_gains(responses[:1])
    with pytest.raises(ValueError):
        island_gains([responses[0], responses[0]])
    with pytest.raises(ValueError):
        island_gains([responses[0], (complex("nan"), 1, 1)])
    with pytest.raises(ValueError):
        island_gains([responses[0], (0, 0, 0)])
    with pytest.raises(ValueError):
        island_gains([responses[0], (5 + 1j, 0.3 - 2j, 0.1)])


def test_node_ratio():
    assert node_ratio(1.7 + 0.017j, 1 + 0.01j) == pytest.approx(1.7)
    with pytest.raises(ValueError):
        node_ratio(-1.7, 1)
    with pytest.raises(ValueError):
        node_ratio(1 + 1j, 1)
    with pytest.raises(ValueError):
        node_ratio(1, 0)


def test_raw_file_known_answer():
    print("2, 3 and 6 nV/rtHz from three devices make the 7 nV/rtHz total")
    vectors = read_raw(CASES / "noise_spectra.raw")
    freq, psd, devices = checked_devices(vectors)
    assert list(freq) == [1e3, 1e4, 1e5]
    assert psd == pytest.approx([49e-18] * 3)
    assert sorted(devices) == ["rpd", "xlux.xcds.xamp.xr1.rbody", "xlux.xint.xamp.xm1"]
    assert devices["xlux.xint.xamp.xm1"] == pytest.approx([4e-18] * 3)
    assert devices["rpd"] == pytest.approx([36e-18] * 3)


def test_garbled_raw_files_fail(tmp_path):
    with pytest.raises(ReadingError):
        read_raw(CASES / "noise_spectra_garbled.raw")
    with pytest.raises(ReadingError):
        read_raw(tmp_path / "missing.raw")
    text = (CASES / "noise_spectra.raw").read_text()
    for name, broken in [("value", text.replace("6.000000000000000e-09", "6.0e-09x", 1)),
                         ("count", text.replace("No. Variables: 8", "No. Variables: 9")),
                         ("flags", text.replace("Flags: real", "Flags: complex")),
                         ("values", text.replace("Values:", "Data:"))]:
        path = tmp_path / f"{name}.raw"
        path.write_text(broken)
        with pytest.raises(ReadingError):
            read_raw(path)


def test_missing_device_fails():
    vectors = read_raw(CASES / "noise_spectra.raw")
    del vectors["onoise_rpd"]
    with pytest.raises(ReadingError):
        checked_devices(vectors)
    vectors = read_raw(CASES / "noise_spectra.raw")
    del vectors["onoise_spectrum"]
    with pytest.raises(ReadingError):
        checked_devices(vectors)


def test_device_names():
    vectors = {
        "onoise.m.xlux.xbias.xm1.msky130_fd_pr__nfet_01v8": [1.0],
        "onoise.m.xlux.xbias.xm1.msky130_fd_pr__nfet_01v8.id": [1.0],
        "onoise_r.xlux.xbias.xr1.rhead": [2.0],
        "onoise_r.xlux.xbias.xr1.rhead_1overf": [2.0],
        "onoise_rvref": [3.0],
        "onoise_rvref_thermal": [3.0],
        "inoise_spectrum": [4.0],
        "onoise_spectrum": [5.0],
    }
    assert {name: list(value) for name, value in device_spectra(vectors).items()} == {
        "xlux.xbias.xm1": [1.0], "xlux.xbias.xr1.rhead": [4.0], "rvref": [9.0]}
